Design review
=============

The plan was reviewed before any design work, and its layout and model sections again in a second
round. Both rounds worked concrete cases through the plan by reading and hand calculation from the
kit's model cards and DRC deck, with no simulation. Each finding below was then checked against the
circuit as built. The last column names the testbench, row or test that now covers it. Figures
quoted here come from the schematic runs of ``signoff run signoff/dorbias.toml`` unless a row says
otherwise.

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
     - The core is not drawn yet. It will get a configuration of kind analog and its layout key.
     - listed in ``signoff/pending``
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
