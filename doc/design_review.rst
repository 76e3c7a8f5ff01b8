Design review
=============

The plan was reviewed before any design work, and its layout and model sections again in a second
round. Both rounds worked concrete cases through the plan by reading and hand calculation from the
kit's model cards and DRC deck, with no simulation. Each finding below was then checked against the
circuit as built. The last column names the testbench, row or test that now covers it. Figures
quoted here come from the schematic runs of ``signoff run signoff/dorbias.toml`` unless a row says
otherwise. A third round, on supply rejection, the start-up transient and the whole macro, ran short
ngspice decks on the extracted core; its findings are in the third table. A fourth round, on the
drawing of out_mirror and pd_driver and the assembly of the whole macro, is in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Injecting a current into a loop's diode node with the loop closed reads T / (1 - T). A sound
       1:4 loop (T near 0.6) would print about 1.5 and fail row loop_gain.
     - high
     - The stability bench injects at the nMOS and the pMOS diode node in turn, inverts the 2 x 2
       transimpedance matrix and prints T = x / (1 + x). It also prints x, so the difference is visible.
     - stability bench at every corner; ``tests/test_measure.py`` checks a synthetic loop of T = 0.5
       and T = 0.2, which a T / (1 - T) slip would print as 1.0 and 0.25
   * - R2
     - With rhigh in the CTAT loop its -2300 ppm/K cancels most of the CTAT slope and its spread
       overruns the trim.
     - high
     - rppd in both loops. The PTAT share (9 of 21 copy units) was set from the corner table, not from
       typical alone.
     - tempco bench prints ptat_slope_ppm, ctat_slope_ppm and ptat_share at every corner
   * - R3
     - The untrimmed output lands near +22 % at ss_cold and -18 % at ff_hot, and the 1 / (W_b + n u)
       law reaches only 0.815 downward with the code direction reversed.
     - high
     - A set bit removes its segment, W_b = 52 units, reach 0.807 to 1.288. Every unit is the same
       0.6 um finger, so the steps stay binary.
     - trim bench prints untrimmed_pct and trim_code at every corner; a pick at 0 or 31 shows short reach
   * - R4
     - A release at half the final loop current never releases at ff, -40 C, 3.63 V.
     - high
     - The threshold is a fixed 0.04 to 0.16 uA source, and the sense copy is 0.3 or more of the loop
       current, so the margin is 4 or more.
     - startup bench prints release_margin for both loops at every corner and both temperature ends;
       own row release_margin (at least 2)
   * - R5
     - A cascode bias made from a loop copy sits near vdd - VT after a long pd, the cascodes pass only
       leakage and the loop restarts in seconds.
     - high
     - At pd each pMOS cascode bias diode is switched off and the bias is pulled to vss, and the injector pulls
       the cascode bias down together with the gate line. The sense copy is the loop's nMOS diode,
       which gets current only through the cascodes.
     - startup bench: pd release from the pd = 1 operating point, printing vcp_p_pd, vcp_c_pd and
       vcn_pd at every corner and both temperature ends
   * - R6
     - The drain of the K-side device follows the supply and its DIBL is multiplied by 1 / (1 - T).
     - medium
     - The 1:4 pair is L = 8 um and cascoded by a self-biased nMOS pair (XMP6, XMP7), so both pair
       drains sit one VGS above ground. The CTAT pair is L = 2 um.
     - line bench prints ptat_change_pct and the PTAT current at 2.97, 3.3 and 3.63 V
   * - R7
     - A measured 2.97 V crossing fails or reuses an old value when the ramp ends at 2.97 V.
     - medium
     - The crossing is computed as t_ramp x 2.97 / vdd and a ramp that never reaches 2.97 V fails.
     - ``tests/test_measure.py``: a ramp ending exactly at 2.97 V, one that never reaches it, a waveform
       that ends too early
   * - R8
     - A drawn core would pass a configuration of kind models without DRC, LVS or extraction.
     - high
     - ``signoff/dorbias_core.toml`` (kind analog) includes the locked ``dorbias_core.limits.toml``
       and judges the core alone, and ``signoff/dorbias.toml`` gives dorbias_core its layout key, so
       every row there simulates the extracted core.
     - drc, lvs and pex items of ``signoff run signoff/dorbias_core.toml``; the planted layout fault
       ``tests/faults/layout_rc_segment_shorted.patch`` fails lvs
   * - S1
     - A loop that never starts can pass the start-up row, because the final value came from the
       same transient and was only checked to be flat.
     - high
     - The final value is the DC operating point at the same supply and temperature, with both loops
       checked to conduct, and the late transient value must agree with it within 1 %. This check
       caught a real failure of the first start-up (see ``doc/failures.md``).
     - startup bench and ``benches/startup_post.py``; tests for a loop that never started
   * - S2
     - The drift budget had no share for mismatch in the loops.
     - medium
     - The budget now carries it (``doc/error_budget.md``). The 1:4 pair has 32 and 128 um2 of gate.
     - own row drift_mismatch: the tempco bench on 30 fixed-seed samples at typical
   * - S3
     - Nothing checked that pd turns the circuit off.
     - medium
     - The startup bench measures every output, both loop currents and the supply current at pd = 1
       and fails above 0.01 uA on any output or loop and 1 uA of supply.
     - startup bench and its post script; own rows pd_leak and pd_idd
   * - S4
     - The trim bench passes with the code reversed or two bits swapped.
     - medium
     - The trim post script fails unless every output rises at every step from code 0 to 31 by the
       step that W_b and u give, within a quarter of that step.
     - trim bench at every corner; tests with a reversed code and two swapped bits
   * - L1
     - Extraction renumbers devices, so every bench that read ``@n.xdut.xcore.xmp1...`` would stop
       with an ngspice error on the extracted core, and nearly every row would fail.
     - high
     - The benches read each loop current through a sense unit on the core's gate and cascode lines
       (``benches/sense.spice``, a fifth of the loop current). The core's saturation margin comes from
       replicas driven by copies of its labelled nets (``benches/core_replica.spice``), and the
       function testbench fails if a replica's current is more than 2 % from its expected share.
     - every bench in ``signoff run signoff/dorbias.toml``, which simulates the extracted core; no
       bench names a core device
   * - L2
     - One tightest-space figure cannot be held to the five wide-line rules of Metal1 to Metal5 and
       TopMetal2.
     - medium
     - ``layout/rules.py`` prints the worst margin (space less the rule of its class) with class and
       place in its log, and a class with no wide line prints the defined pass of 1 um.
     - own rows tie_distance and wide_margin in ``signoff/dorbias_core.toml``;
       ``tests/test_rules.py`` draws one violation of each class, a legal 0.22 um Metal1 space, ties
       19 and 21 um away, and a missing and a garbled GDS
   * - L3
     - Each series resistor segment adds two contact heads, so 12 and 25 segments of the original
       length would drop typical by about 2 %.
     - medium
     - The schematic holds the drawn segments (XRP1 to XRP12 at 18.25 um, XRC1 to XRC25 at 19.66 um),
       with the length re-centred for the same total resistance. Typical stays at 9.95 uA.
     - function at tt and core_sum, both on the extracted core; LVS compares the segment sizes
   * - L4
     - A fitted mirror factor in the model would absorb a copy-count slip, so the planted model fault
       would pass.
     - medium
     - Unit counts, the code law and every output's ratio of 1 are local parameters of
       ``model/dorbias.va``, never fitted. Only the loop currents, the resistor laws, the out_mirror
       knee and conductance and the quiescent current are fitted.
     - row model_agreement, and ``tests/faults/model_ctat_copy_11_units.patch`` (XMC6 drawn and
       netlisted with 11 units), whose ``[[fault]]`` fails that row
   * - L5
     - The first circuit fault was planned two steps after the circuits that it guards.
     - medium
     - ``tests/faults/sources_pd_polarity.patch`` wires out_mirror's pd input to pdi instead of pdb,
       which holds both sources off in normal operation.
     - its ``[[fault]]`` in ``signoff/dorbias.toml`` fails row iout_corners

Third round
-----------

Figures in this table are from ``signoff sim signoff/dorbias.toml`` runs of the named bench on the
extracted core, as recorded in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - With vgs held quiet the sources still peaked at 1.03 % per 100 mV near 10 MHz through
       out_mirror's pgate and vcp, which a core-only search would miss. Capacitors on the loop lines
       alone took the tt peak only from 2.28 to 1.13 %.
     - high
     - The path search ran on the whole circuit, on the extracted core and on pgate and vcp. The
       sources take their gates from pgate through a 100 kOhm rhigh and 2.4 pF to vdd; the core's
       pMOS lines were rerouted over the nWell; then 4 pF and 6 pF MOS capacitors from vgp_p and
       vgp_c to vdd and 10 pF from vgs to vss, sized by the search. The worst corner is now 0.422 %
       at sf_cold.
     - psrr bench at all five corners with own row psrr_band (at most 0.5 %); the planted fault
       ``tests/faults/source_filter_to_vss.patch`` returns the source-gate capacitor to vss and
       fails psrr_band
   * - M2
     - Reading the start-up's devices by name would fail once the start-up is extracted.
     - high
     - The startup bench takes the start-ups' draw at their own ground source, and ran on the
       ``signoff extract`` output of the start-up before its layout key was set. Since out_mirror was
       drawn, function reads its margins on a replica fed from its labelled nets.
     - startup bench with the start-up extracted in ``signoff run signoff/dorbias.toml``;
       ``signoff/startup.toml`` judges the drawn start-up alone (DRC, LVS, startup_cell_draw)
   * - M3
     - Moving the summing diode out of the core breaks core_sum and the core's LVS.
     - medium
     - Not built yet: the diode, its segments and its cascode stay in the core, as now. The fifth
       step folds them at the edge that faces the sinks.
     - core_sum and the core's LVS, which pass with the diode in the core
   * - M4
     - A size-limited injector could not serve both the pd release (62 to 66 uA) and the ss_cold
       10 us ramp (7.4 uA).
     - high
     - The injector's current comes from a copy of the threshold branch, and pd holds the sense node
       at the threshold stack's level, so every event injects about the same current. The peak over
       the final value is 1.0 at ss_cold on every event.
     - startup bench at every corner and both temperature ends, printing each event's peak and
       release time; own row startup_peak (at most 1.5) beside startup_settle
   * - M5
     - Both CTAT drain fixes collide with other rows.
     - medium
     - A cascode on XMC2 left XMC4C 139 mV below V_DSsat at ss_cold, 2.97 V, -40 C, and a longer L
       would add about 330 fF to vgp_c, so neither was used; the 0.42 % line term stays inside row 2.
     - line bench printing ctat_change_pct at every corner; the note in ``doc/failures.md``


Fourth round
------------

The plan's step that draws out_mirror and pd_driver and assembles the whole macro was reviewed by
reading the plan, the netlists, the benches, ``signoff help`` and the kit's Magic rules, with hand
estimates from the model cards and no simulation. Figures in this table are from the CI run of commit
08da0d6 (``signoff run`` on every configuration, on the extracted layouts) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N1
     - pdb and t4b..t0b came from the inverter that sees the pin. With the pin at 0.3 or 0.7 of the
       supply both its devices conduct, and its output sits 0.07 to 0.1 V off the rail, against
       50 mV.
     - high
     - Three inverters a pin. The first drives only the second, pdi and t4..t0 come from the second
       and pdb and t4b..t0b from the third. The worst line is now 0.011 mV off its rail (ff_hot).
       The old schematic gave 91 mV at tt in the same bench.
     - row pd_driver_levels in ``signoff/pd_driver.toml`` at tt, ss_cold and ff_hot on the
       extracted pd_driver
   * - N2
     - The ports were labelled on the text layer, which the kit's Magic rules do not make ports of,
       so ``lef write`` would have written no PIN.
     - high
     - The top draws each signal port as a Metal3 pin shape (30/2) at the bottom edge and the
       supplies as Metal5 pin shapes (67/2) over the straps, each with its label on the pin layer.
       ``make lef`` runs Magic's ``lef write`` with USE POWER and USE GROUND, and ``.ci/run`` builds
       it. The lef check finds 14 pins and no metal outside a PIN or OBS.
     - the lef check in ``signoff/dorbias_macro.toml``
   * - N3
     - The supply-rejection fault edited only out_mirror's schematic, which the rows no longer
       simulate once it is drawn.
     - high
     - The patch moves the capacitor's plate in ``layout/out_mirror.py`` too and rebuilds with
       ``make layout``. On a copy it gives 46.5 % at sf_cold. ``sources_pd_polarity.patch`` makes
       the same slip in the macro's band. It first stopped the function bench instead of failing a
       row, and the replica check was mended (``doc/failures.md``).
     - the faults of ``signoff/dorbias.toml``
   * - N4
     - The wiring between blocks was judged nowhere in the specification's rows.
     - high
     - ``signoff/dorbias.toml`` gives the top cell its layout key, so every bench that instantiates
       dorbias runs on the whole extracted macro (read in each run's ``cells.spice``). The startup
       bench wires the leaves itself and gets each leaf's own extracted netlist. psrr_band on the
       whole macro is 0.471 % at sf_cold, against 0.420 % with the leaves alone.
     - every row of ``signoff/dorbias.toml``; macro_settle at the five corners in
       ``signoff/dorbias_macro.toml`` (0.002 % at most)
   * - N5
     - A supply strap on Metal5 across out_mirror would short to a cap_cmim's bottom plate, and a
       chip's wiring over sgate would add ground-side capacitance to it.
     - medium
     - The supply straps run on Metal5 across the band between the core and the leaves below it,
       where there is no capacitor. Each cap_cmim's top plate has a vdd shield on TopMetal2.
     - DRC and LVS of ``signoff/out_mirror.toml`` and ``signoff/dorbias_macro.toml``; psrr_band on
       the whole macro


Fifth round
-----------

The plan's step that adds the output taps and the production trim, and its later packing of the
macro, were reviewed by reading the plan, the netlists, the benches and ``signoff help``, with hand
estimates and four short ngspice decks (off-state leakage, the pass devices, the pin's first
inverter). Five faults were found and the plan was fixed before the taps were built. The figures in the
last column are from the runs on this machine named in ``doc/failures.md`` and the README, on the whole
extracted macro unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - Near 100 MHz each fF from a supply-following net onto a source output costs about 0.1 % per
       100 mV, and moving the source cascodes alone had moved psrr_band between 0.449 and 0.486 % at
       ff_hot. The plan called the figure unchanged, with no budget.
     - medium
     - A share of 0.02 % for the taps. Each source's tap cascode shares src_mid on the side away from
       the output's drain, the tap bus leaves the pMOS row beyond a vdd rail, and in the band the tk
       lines count as ground-side and the tkb lines as vdd-side. The taps cost the sinks up to
       0.012 % (isnk0, ff_hot) and the sources improved, so psrr_band is 0.4735 % at sf_cold.
     - row psrr_band at every corner; psrr at ff_hot and sf_cold with the tap held and open, before
       and after the taps (``doc/failures.md``)
   * - P2
     - A lost contact on the tap reads 0, rounds to code 83 and is clamped to 31, so the part ships at
       12.8 uA. A part outside the trim's reach is clamped the same way, and a tap held at 0.5 V
       was expected to read low.
     - medium
     - The part fails when the first reading lies outside the trim's reach or the last one is further
       from 10 uA than half a step plus 0.2 %. A tap at 0.5 V turned out to read only 0.1 to 0.2 %
       low, which no current check can see, so the tester also reads back the tap's voltage and the
       part fails outside 1.0 V to vdd - 1.0 V.
     - tests of ``benches/production_trim.py`` (readings of 0, 25 and 55 uA, the last reading, the
       tap voltage); row production_trim_tap_low at every corner
   * - P3
     - An open tap-bit pin puts 54 uA through pd_driver's minimum first inverter at tt, so the supply
       takes 87 uA against row 7's 45 uA, pd current fails, and the bit is undefined.
     - medium
     - A weak pull-down on each tap-bit pin inside pd_driver (0.5u/10u nMOS, gate on vdd), which
       draws current only while the pin is driven high. pd and trim must be driven, and the
       datasheet says so.
     - rows supply_current_open, pd_idd_open and pd_leak_open at -40 and 125 C on the whole macro;
       row pd_driver_open in ``signoff/pd_driver.toml``
   * - P4
     - The packing's area goal could not be met: the leaves alone took 60,100 um2, and the bottom row
       of pd_driver, start-ups and out_mirror sets the width as well as the core's summing row.
     - high
     - The packing gets an area budget per block and a floorplan near 65,000 um2, after this step.
       With the taps the macro is 471.5 x 196.0 um (92,398 um2).
     - the macro's area printed by LVS in ``signoff/dorbias_macro.toml``
   * - P5
     - A production_trim sample sweeping all 32 codes on the whole extracted macro takes about 38
       operating points, so 30 samples and five corners come to about 166 CPU-minutes.
     - medium
     - A mismatch sample runs only the procedure's readings and the readout at the chosen code and
       its neighbours, and the 32-code sweep and the 0.5 V case run only at the five corners without
       mismatch. One sample took 43 s and one nominal corner 231 s on one core.
     - ``signoff sim signoff/dorbias.toml production_trim --corner tt --samples 2 -j 1``; the CI time
       in the README
