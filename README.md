# dorbias

dorbias is a bias-current generator for the optical-link receiver in IHP SG13G2. It gives four cascoded 10 uA sinks and two cascoded 10 uA sources, which bias the TIA, the limiting amplifier and the CDR charge pump. The current is the sum of a mobility-based PTAT loop and a CTAT loop with a stacked diode, added in an nMOS summing diode, trimmed by 5 static bits and distributed by cascoded mirrors. Every transistor is an sg13_hv MOS, and the resistors and capacitors are the kit's (rppd, rhigh, cap_cmim and sg13_hv MOS capacitors), on a 2.97 to 3.63 V supply. Any output can be steered to a test pin, `tap`, from which a production tester picks the trim code with one short procedure. It is a hard macro of 471.5 x 196.0 um with its pins on the bottom edge, its supplies on Metal5 straps across it, and a LEF abstract that Magic writes from its GDS.

```
 vdd ─┬──────────────────┬───────────────────────────┬─────────────────────────┐
      │ PTAT loop        │ CTAT loop                 │ startup x2              │
      │ 1:4 pair, R_P    │ pair + stacked diode, R_C │ (one for each loop)     │
      │ LV-cascoded pMOS │ LV-cascoded pMOS          │                         │
      │   │ 9 units      │   │ 12 units              │                         │
      │   └──────┬───────┴───┘                       │                         │
      │          ▼ vgs                               │                         │
      │   summing diode: 52 units + trim segments of 1, 2, 4, 8, 16 units       │
      │          │ vgs, vcn                                                     │
      │   out_mirror: 4 cascoded sinks ───────────────────────► isnk0..isnk3    │
      │               feed sink ─► pMOS diode ─► 2 cascoded sources ─► isrc0, isrc1
      │               a tap cascode beside each output's own ─────────► tap     │
 pd, trim4..0, tap bits ─ pd_driver: buffered pd, trim and tap bits            │
 vss ──────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from a run of `.ci/run` at commit a88dbc1 on a clean clone on this machine, with an empty HOME and a fresh venv, which runs `signoff run` whole on every configuration in `signoff/`, at the five corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, low-resistance poly, 2.97 V, -40 C), ff_hot (ff, high-resistance poly, 3.63 V, 125 C), sf_cold and fs_hot. Every testbench that instantiates dorbias simulated the netlist that Magic extracts from the whole drawn macro (capacitance only), so the leaves, the taps and the wiring between them are in every figure. The startup testbench wires the leaves itself and simulated each leaf's own extracted netlist, without the wiring between them. signoff's table and `spec/values.csv` label the figures of this configuration "configured". Every row and planted fault passed in that run, and five configurations ended in SIGNOFF PASS. `signoff/dorbias_core.toml` ended in SIGNOFF FAIL, because its core testbench still instantiated pd_driver without its tap-bit pins (`doc/failures.md`). With the testbench mended (commit 7d9f210), `signoff run signoff/dorbias_core.toml` ended in SIGNOFF PASS with the figures below. Only SIGNOFF PASS is signed off. A second run of `.ci/run` on a clean clone at commit 33d0390 gave every figure below to the last digit of `spec/values.csv`, caught every planted fault, and ended in SIGNOFF PASS on all six configurations in 29 minutes on eight cores.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| iout_typ, each output at mid-code, typical | 9.7 to 10.3 uA | 9.949 uA | tt | extracted macro |
| iout_corners, untrimmed at the corner | 5 to 15 uA | 8.08 to 12.07 uA | ff_hot, ss_cold | extracted macro |
| drift, -40 to 125 C against 27 C, 3.3 V | 4 % | 1.95 % | ff_hot | extracted macro |
| line, 2.97 to 3.63 V | 1 % | 0.32 % | ff_hot, 125 C | extracted macro |
| trim_error, nearest code | 1.5 % | 0.62 % | sf_cold | extracted macro |
| untrimmed spread (printed) | | -17.6 to +21.0 % | ff_hot, ss_cold | extracted macro |
| compliance, 1.0 V to vdd - 1.0 V at 2.97 V | 1 % | 0.051 % | ff_hot, -40 C | extracted macro |
| mismatch, sigma of deviation from the mean of six | 1 % | 0.66 % (isnk0) | tt, 50 samples | extracted macro |
| startup_settle, 20 us after a 10 us or 1 ms ramp or pd release | 1 % | 0.30 % | ff_hot, 125 C | extracted leaves |
| startup_draw, once settled | 1 uA | 0.31 uA | ff_hot, -40 C | extracted leaves |
| supply_current, outputs excluded | 45 uA | 32.7 uA | tt | extracted macro |
| loop_gain, peak of the return ratio T over 1 Hz to 1 GHz | 0.8 | 0.62 at 1 Hz | fs_hot (PTAT loop) | extracted macro |
| ripple, 100 mV amplitude at 100 kHz (stretch) | 0.5 % | 0.27 % | ff_hot | extracted macro |
| drift_stretch | 2.5 % | 1.95 % | ff_hot | extracted macro |
| model_agreement, Verilog-A model against the whole circuit over -40 to 125 C | 1 % | 0.20 % | ff_hot | model against extracted macro |

The mismatch sigma was 0.45 to 0.60 % before the taps. The 50 samples draw every device of the extracted netlist in its order, and the taps changed that netlist, so these are other samples of the same spread; a sigma from 50 samples is known to about 10 %.

Rows of the design's own, from its reviews, in the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| psrr_band, peak change of the current in the load's 10 kOhm per 100 mV on the supply, 1 Hz to 100 MHz | at most 0.5 % | 0.474 % (isnk1, 0.89 MHz) | sf_cold |
| startup_peak, peak of each output over its final value after each 10 us or 1 ms ramp and pd release | at most 1.5 | 1.00 | every corner, -40 and 125 C |
| saturation margin, every biased device of the core and of out_mirror, read on replicas | at least 50 mV | 73 mV | ff_hot (XMSC) |
| release_margin, start-up sense copy over its threshold once settled | at least 2 | 3.9 | ff_hot, 125 C |
| pd_leak, output or loop current at pd = 1 | at most 0.01 uA | 0.0003 uA | ff_hot, 125 C |
| pd_idd, supply current at pd = 1 | at most 1 uA | 0.31 uA | ff_hot, -40 C |
| drift_mismatch, 30 fixed-seed mismatch samples | at most 4 % | 0.95 % at tt, 2.34 % at ff_hot | |
| psrr_hf, peak change of the current in the load's 10 kOhm per 100 mV on the supply, 100 MHz to 1 GHz (printed) | | 0.66 % (isrc0, 0.79 GHz) | ff_hot |
| settle_time, time after which every output stays within 1 % (printed) | | 15.9 us (pd release) | ss_cold, 125 C |

Rows of the taps and the production trim, in the same run. Every row runs with every tap bit clear and the tap pin held at 1.65 V through a tester's 1 kOhm, except where it sets a bit or leaves a pin open.

| row | limit | worst figure | where |
|---|---|---|---|
| tap_ratio, each output at the tap against its own pin with every bit clear | at most 0.1 % | 0.012 % | ss_cold |
| tap_isolation, current left at a tapped output's own pin | at most 0.01 uA | 0.00008 uA | ff_hot |
| tap_isolation_bus, current at the tap with every bit clear | at most 0.01 uA | 0.00016 uA | ff_hot |
| tap_isolation_others, DC move of an untapped output | at most 0.05 % | 3e-8 % | ff_hot |
| tap_disable, pin of a tapped output with the tap open | at most 0.01 uA | 0.0006 uA | ff_hot |
| tap_disable_others, the other outputs in that case | at most 0.05 % | 0.00002 % | ff_hot |
| tap_settle, untapped outputs back within 1 % after a bit changes or the four sink bits are set (printed) | | 2.8 us | ff_hot |
| supply_current_open, tap-bit pins open, -40 and 125 C | at most 45 uA | 32.9 uA | tt, -40 C |
| pd_idd_open, tap-bit pins open, -40 and 125 C | at most 1 uA | 0.31 uA | ff_hot, -40 C |
| pd_leak_open, tap-bit pins open, -40 and 125 C | at most 0.01 uA | 0.0003 uA | ff_hot, 125 C |
| production_trim_error, each output at its pin after the production trim, no mismatch | at most 1.5 % | 0.62 % (code 22) | sf_cold |
| production_trim_tap_low, the tap held at 0.5 V passes the part | 0 | 0 | every corner |
| production_trim_sigma, an output's trimmed error, 30 samples (printed) | | 0.93 % | tt |
| production_trim_share, outputs within 1.5 % after the trim, 30 samples (printed) | | 96.7 % | tt |
| model_tap, model against transistors with the four sinks tapped (printed) | | 0.16 % | ff_hot |

At every corner the production trim picks the code that a sweep of all 32 codes finds nearest: 16 at tt, 2 at ss_cold, 28 at ff_hot, 22 at sf_cold and 9 at fs_hot. Over the 30 samples it picked codes 16 to 18, and the worst of the 180 outputs landed 2.17 % from 10 uA. One sample took 43 s on one core and one corner without mismatch 231 s, since a sample runs only the procedure's readings and the readout at the chosen code and its neighbours.

psrr_band by corner: 0.394 % at tt, 0.427 % at ss_cold, 0.372 % at ff_hot, 0.474 % at sf_cold and 0.305 % at fs_hot. Before the taps the same corners gave 0.390, 0.424, 0.454, 0.471 and 0.345 %. The taps cost the sinks up to 0.012 % (isnk0 at ff_hot), inside the 0.02 % that the plan gives them, and the sources' peak near 100 MHz came down, so ff_hot improved. Held at 1.65 V or left open, the tap gives the same figures within 0.001 % at sf_cold and ff_hot (`doc/failures.md`). Above 100 MHz the sources' change keeps rising, to 0.45 to 0.66 % near 1 GHz at every corner. The sinks peak at 100 MHz, at most 0.22 % (isnk0 at sf_cold), where they were at most 0.15 % before the taps. With the taps vcn follows the supply more at high frequency, through the sink switches whose gates sit on the tkb lines (`doc/failures.md`). Both rows read the current in the 10 kOhm of the testbenches' load, 10 kOhm to vdd/2 with 1 pF at the pin. Above about 16 MHz the load's 1 pF takes most of the change, so the current into the pin itself changes more than these figures, and a block biased from an output should filter its own bias node.

The outputs settle within 1 % of their final value 9.8 to 15.9 us after the supply passes 2.97 V on a 10 us ramp or after pd falls, at every corner and both temperature ends, and are already there when a 1 ms ramp passes 2.97 V. The gate-line capacitors set this time, against the 20 us of row 6.

The planted faults each fail their check:

| fault | what it plants | fails |
|---|---|---|
| `tests/faults/sources_pd_polarity.patch` | out_mirror's pd input on pdi instead of pdb, in the schematic and in the macro's band | iout_corners |
| `tests/faults/model_ctat_copy_11_units.patch` | the CTAT copy XMC6 drawn and netlisted with 11 units instead of 12 | model_agreement |
| `tests/faults/source_filter_to_vss.patch` | out_mirror's source gate capacitor returned to vss, in the schematic and the layout | psrr_band |
| `tests/faults/tap_bits_crossed.patch` | the tap bits of isnk1 and isnk2 crossed in out_mirror's schematic and layout, which LVS still matches | tap_isolation |
| `tests/faults/layout_rc_segment_shorted.patch` | one R_C segment shorted by a Metal1 strap in the core | LVS of the core |
| `tests/faults/macro_trim_lines_crossed.patch` | the trim lines t4 and t3 crossed in the macro's band | LVS of the macro |

With the tap bits crossed, setting isnk1's bit steers isnk2 to the tap, so isnk1's own pin keeps 9.95 uA at tt and tap_isolation misses, while tap_ratio still holds, because isnk2 delivers the same current as isnk1.

Each drawn leaf is judged alone, and the whole macro in its own configuration, by `signoff run` on `signoff/dorbias_core.toml`, `startup.toml`, `out_mirror.toml` and `pd_driver.toml` (kind analog, corners tt, ss_cold and ff_hot) and `dorbias_macro.toml` (the five corners):

| item | limit | dorbias_core | startup | out_mirror | pd_driver | dorbias (macro) |
|---|---|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation | no violation | no violation | no violation | no violation |
| LVS, Magic and netgen | match | 93 devices, 24 ports | 20 devices, 8 ports | 54 devices, 24 ports | 78 devices, 38 ports | 265 devices, 21 ports |
| lef check, `build/lef/dorbias.lef` | pass | | | | | 21 pins, no metal outside a PIN or OBS |
| antenna_violations, the kit's antenna deck | 0 | | | | | 0 |
| core_sum, a 67-unit copy of the summing diode at mid-code | 5 to 15 uA | 8.08 to 12.07 uA | | | | |
| startup_cell_draw, one start-up once its loop runs | at most 0.5 uA | | 0.111 uA (ff_hot) | | | |
| out_mirror_ratio, each output over 10 uA fed into a replica of the summing diode | 0.99 to 1.01 | | | 1.0004 to 1.0012 | | |
| pd_driver_levels, each line's distance from its rail with the twelve pins at 0.3 and 0.7 of the supply | at most 50 mV | | | | 0.011 mV (ff_hot) | |
| pd_driver_open, each tap line's distance from its rail with the tap-bit pins open | at most 50 mV | | | | 0.0007 mV (ff_hot) | |
| macro_settle, each output 20 us after a pd release, from the pd = 1 point | at most 1 % | | | | | 0.002 % (ff_hot) |
| tie_distance, own measurement of LU.b | at most 20 um | 11.8 um | 11.4 um | 7.8 um | 1.3 um | 11.8 um |
| wide_margin, own measurement of the wide-line spaces | at least 0 um | 0.26 um | 0.26 um | 0.26 um | 0.26 um | 0.06 um |
| wiring capacitance (printed) | | 2657 fF | 149 fF | 2684 fF | 62 fF | 7236 fF |
| area (printed) | | 40,173 um2 | 2,144 um2 | 18,695 um2 | 605 um2 | 92,398 um2 |

The range crossings, four pairings of process, resistors, supply and temperature that the locked corners leave out, were run once outside CI with the command of `make crossings` (with `-j 6`) at commit a88dbc1 on the whole extracted macro, the tap bench included (`doc/crossings.md`), and every row holds there. psrr_band is 0.465 % at ss_highres_cold and 0.408 % at ff_hot_low.

## Model

`model/dorbias.va` is a Verilog-A model of the whole IP for OpenVAF, with the ports of `dorbias`. The PTAT loop current goes as 1 / (mu(T) R_P(T)^2) and the CTAT loop current as V_GS(T) / R_C(T), each with a cubic or quadratic in T - 300.15 K and a linear supply term. The copies add them with 9 and 12 units, the code law is 67 / (52 + 31 - n), and each output carries the sum at a ratio of 1 with a smooth compliance knee. A set tap bit moves its output's current from its own pin to `tap` by a smooth step, with the same knee taken at the tap's voltage. Start-up is not modelled. The unit counts and the code law are constants, so a slip in a count shows as a model error. The model bench (`benches/model.py`) fits the loop currents through the sense copies at five temperatures and two supplies, the resistor laws from the kit's rppd strings, and out_mirror's knee and conductance from a replica of the summing diode fed with a known current. It then compares the model with the whole circuit, the extracted macro, at 1 C steps, at 2.97, 3.1, 3.3, 3.5 and 3.63 V and at codes 0, 5, 11, 22 and 31 (the fit used only its five temperatures at 2.97 and 3.63 V, at mid-code). The supply current is kq I_sum for the loops, copies and cascode biases plus 74 / 67 of the trimmed output for out_mirror's feed and bias branches, and it agrees with the circuit within 0.61 % at every corner (the model bench's supply_error_pct in the same run). The bench also compares one tapped case, the four sinks on `tap` at 1.65 V, and prints the error of the tap current and of both sources (stretch row model_tap).

`make sweeps` runs the fitted model over -40 to 125 C in 1 C steps, 2.97 to 3.63 V in 67 steps and all 32 codes at the five corners, and writes `doc/sweeps.md`. Every limit of rows 1 and 2 holds there, at every code and supply. The datasheet is `doc/datasheet.md`.

There is no logic in this design. The trim, tap-bit and pd pins are static and buffered by transistor inverters, so no RTL testbench, OpenROAD flow or logic fault applies.

## Layout

![dorbias](doc/dorbias_layout.png)

The macro is 471.5 x 196.0 um (92,398 um2, printed by LVS as dorbias.area_um2). The taps made out_mirror 12.8 um taller and pd_driver twice as wide, and the band holds twelve more tracks. Packing the macro to about 65,000 um2 comes after this step. The core sits on top and its channel of Metal3 port columns runs down its middle. Under it, from left to right, are pd_driver, the PTAT start-up, the CTAT start-up (mirrored, so that both start-ups face the channel) and out_mirror under the summing diode. The core's columns leave its bottom edge straight into a band of Metal2 tracks, and the other leaves' columns rise into the same band. In the band the ground-side lines (xp, xc, vgs, vcn, pdi and the tap lines tk_isnk0 to tk_isrc1, which sit at vss while their bits are clear) lie between vss rails, the loops' pMOS gate lines and cascode biases lie between vdd rails with pdb and the inverse tap lines (tkb_isnk0 to tkb_isrc1), and the static trim lines run beside the core, so that no gate line runs beside a net of the other side. The twelve tap lines run the width of the band from pd_driver to out_mirror. The supplies are two 4 um Metal5 straps across the whole macro over that band, with their via stacks down to the rails, and no capacitor lies under them. `layout/dorbias.py` places the leaves from their own GDS files, draws the band, the straps and the pins, and is no router. The bottom row of pd_driver, the start-ups and out_mirror sets the width, and packing it comes after this step.

![dorbias_core](doc/dorbias_core.png)

The core is 417.6 x 96.2 um. The summing diode runs along the bottom as one row of 83 fingers with its trim segments spread about the centre. Above it, on the left, are the 3 x 3 common-centroid PTAT pair, the ABBA CTAT pair and the stacked diode, and on the right R_P and R_C as unit segments under the two pMOS mirror rows, each with its cascode row. A ptap ring closes around the resistor block and around the PTAT pair. Metal3 columns between the two halves carry the shared nets: the ground-side ones left of the vss and vdd columns, and the pMOS gate lines and cascode biases (vgp_p, vcp_p, vgp_c, vcp_c) right of them, over the nWell. In the routing zones a pMOS gate line has vdd beside it and an nMOS gate line vss, with a vdd and a vss shield track where the two kinds meet. The cascodes sit at the channel end of their rows and reach their mirror devices through short Metal3 straps, so the cascode inner nodes stay out of the channel. The gate-line capacitors are MOS capacitors on their own rail: 4 pF from vgp_p and 6 pF from vgp_c to vdd at the far ends of the two cascode rows, and 10 pF from vgs to vss beside the resistors. `layout/dorbias_core.py` draws the core from the kit's PCells.

![out_mirror](doc/out_mirror_layout.png)

out_mirror is 260.9 x 71.7 um. The four sinks and the feed sink are one array of 11 rows, each device's 67 fingers placed so that its centroid sits at the array's centre in x and y, with dummies at the row ends, and their cascodes are one row beside it in the same order. The sinks' tap cascodes are a row under that one, each under its own output's cascode and sharing its mirror node, and the sinks' gate switches (one nMOS of 16 fingers) sit under the feed cascode. The pMOS diode and the two sources are one row interleaved about the diode, with their cascodes above in the same order, and the source drains leave the nWell at once on Metal4 into columns beside vss and vgs. src0's tap cascode continues src0's cascode past a shared src0_mid column on the side away from its drain, src1's follows it, and the sources' pMOS gate switches come next. The tap bus runs in the sinks' tap row beside the vss strip, down a channel column beside vss to the bottom edge and up to just beyond the top vdd strip, where one short strap joins it to the sources' tap cascodes. The tap-bit lines leave their switches straight up to the top edge on Metal3, the sinks' beside the spine and the sources' past their tap cascodes, clear of the source outputs, sgate and the tap bus. The filter resistor lies in the nWell beside the pMOS rows. Both capacitors are cap_cmim with their bottom plate on vdd and a vdd shield on TopMetal2 over their top plate. The picture shows Metal1 to Metal4 only, so the capacitors are not drawn in it. `layout/out_mirror.py` draws it.

![pd_driver](doc/pd_driver_layout.png)

pd_driver is 69.0 x 8.8 um: one nMOS row and one pMOS row, three inverters for each of its twelve pins, each inverter's pair in a column with one gate poly through both. Each tap-bit chain follows a pd or trim chain. The six weak pull-downs (0.5u/10u, gate on vdd) lie in a row under the substrate tie, with their gates on a vdd rail along the bottom, and each drain reaches its pin's column by a short Metal2 jog. The pins enter at its bottom edge and the buffered lines leave at its top edge. `layout/pd_driver.py` draws it.

![startup](doc/startup_layout.png)

The start-up is one 54.4 x 39.4 um cell, used once for each loop. One nWell at the top holds the threshold stack of nine long pMOS devices, in three rows, and the vcn pull-up pair. The nMOS row below it holds the sense copy, the bias diode and the three injectors with their pd switches, under a ptap strip, and Metal3 columns on the right carry the ports. `layout/startup.py` draws it in the style of the core's script.

`layout/picture.py` renders the pictures, and no GDS is committed. signoff's DRC leaves out the kit's antenna rules, so the macro's configuration runs the kit's antenna deck on the whole macro in a testbench of its own (`layout/antenna.py`, which reads and counts the deck's report), and row antenna_violations holds the count at 0.

### Pins and LEF

`make lef` runs Magic's `lef write` on `build/layout/dorbias.gds` through `layout/lef.tcl` and writes `build/lef/dorbias.lef`, with all metal that is not a pin under OBS. The script first checks that the top cell has exactly its 21 ports, and gives each its direction and use: pd, the trim bits and the tap bits are inputs, the six outputs are analog outputs, tap is an analog inout, and vdd and vss are power and ground. `.ci/run` builds it with the layouts, and the macro's configuration judges it. Each port is a shape on its metal's pin layer in the top cell, with its label on that layer (Metal3 pin 30/2, Metal5 pin 67/2), since the kit's Magic rules make no port of a label on a text layer. The origin is the macro's lower left corner, and the positions are the pin centres in the LEF that `make lef` wrote in the run of `.ci/run` at commit a88dbc1, where `signoff run signoff/dorbias_macro.toml` ended in SIGNOFF PASS.

| pin | side | layer | position (um) |
|---|---|---|---|
| vss | across, left to right edge | Metal5 | y = 76.65, 4 um wide |
| vdd | across, left to right edge | Metal5 | y = 90.75, 4 um wide |
| pd | bottom | Metal3 | x = 4.80 |
| tap_isnk0 | bottom | Metal3 | x = 10.00 |
| trim4 | bottom | Metal3 | x = 15.19 |
| tap_isnk1 | bottom | Metal3 | x = 20.38 |
| trim3 | bottom | Metal3 | x = 25.56 |
| tap_isnk2 | bottom | Metal3 | x = 30.76 |
| trim2 | bottom | Metal3 | x = 35.95 |
| tap_isnk3 | bottom | Metal3 | x = 41.13 |
| trim1 | bottom | Metal3 | x = 46.33 |
| tap_isrc0 | bottom | Metal3 | x = 51.52 |
| trim0 | bottom | Metal3 | x = 56.70 |
| tap_isrc1 | bottom | Metal3 | x = 61.89 |
| isrc0 | bottom | Metal3 | x = 363.59 |
| isrc1 | bottom | Metal3 | x = 364.19 |
| tap | bottom | Metal3 | x = 366.49 |
| isnk0 | bottom | Metal3 | x = 374.23 |
| isnk1 | bottom | Metal3 | x = 394.07 |
| isnk2 | bottom | Metal3 | x = 413.91 |
| isnk3 | bottom | Metal3 | x = 433.75 |

Every signal pin is 0.3 um wide and reaches the bottom edge.

`cells/dorbias.v` is a Verilog view of the macro for a chip's netlist: module dorbias with the same 21 ports and no logic. signoff's checks for a block of kind analog do not read it, so it is not named in the macro's configuration. `tests/test_views.py` checks its ports, their order and directions against the schematic, and the Verilog-A model's ports too.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V |
| pd | input | 1 holds both loops, both start-ups and every output off. 3.3 V CMOS, static |
| trim4 .. trim0 | input | trim code, 3.3 V CMOS, static. Code 0 gives the least current and 31 the most; 16 is mid-code. A set bit removes its segment from the summing diode |
| isnk0 .. isnk3 | output | 10 uA into the pin, compliance 1.0 V to vdd - 1.0 V |
| isrc0, isrc1 | output | 10 uA out of the pin, compliance 1.0 V to vdd - 1.0 V |
| tap | analog, inout | test tap: the current of every output whose tap bit is set, into the pin for a sink and out of it for a source, with the tester holding it between 1.0 V and vdd - 1.0 V |
| tap_isnk0 .. tap_isnk3, tap_isrc0, tap_isrc1 | input | 1 steers that output's current from its own pin to tap. 3.3 V CMOS, static. A weak pull-down inside holds an open pin at 0 |

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and the klayout module runs the measurement scripts, pytest their tests, and matplotlib the plots; `.ci/run` installs them into a fresh venv.

```
make layout       # draws the leaves and the whole macro into build/layout/
make lef          # the macro's LEF abstract, build/lef/dorbias.lef, by Magic
make osdi         # compiles the model into build/model/dorbias.osdi
make typical      # the whole circuit at typical, printing the output currents
make production_trim CORNER=tt   # the tester's trim procedure on the whole extracted macro
make test         # the measurement tests
```

`make tempco CORNER=ff_hot` runs one testbench at one corner, and `make signoff` runs every configuration whole, as CI does (`.ci/run`, 29 minutes on eight cores). Three targets are not part of CI: `make crossings` runs the range crossings (21 minutes with `-j 6` in place of its `-j 2`), `make sweeps` the model sweeps (about 4 minutes), and `make plots RUN=build/signoff/dorbias` draws the datasheet's plots from a whole run and the noise testbench. The layout needs KLayout with the kit's PCell library (`KLAYOUT_PATH` is set by the Makefile), and DRC, LVS and extraction run inside `signoff` on KLayout, Magic and netgen.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `dorbias_core`, `startup`, `out_mirror`, `pd_driver`, and the top `dorbias`, with the top's Verilog view `dorbias.v` |
| `layout/` | the layout script of each leaf and of the whole macro (`dorbias.py`), the drawing helpers they share (`pcells.py`), the Magic script of the LEF (`lef.tcl`), the pictures (`picture.py`), the own measurement of LU.b and the wide-line spaces (`rules.py`), and the kit's antenna deck with its report read (`antenna.py`) |
| `benches/` | ngspice testbenches, one for each group of rows and one for each drawn block alone, the sense copies, replicas, pin drivers and loads they share, the Python that turns their data into figures (`measure.py` and the post scripts), and the production trim (`production_trim.py`) |
| `tests/` | tests of the measurement code, the production trim, `rules.py`, `antenna.py` and the macro's views, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (the whole IP, each drawn leaf alone, and the whole macro with its LEF), the locked limits and the pending list |
| `model/` | the Verilog-A model and the script of its sweeps |
| `crossings/` | the configuration of the range crossings, run by `make crossings` outside CI |
| `doc/` | the datasheet and its plots (`plots.py`), the model sweeps, the error budget, the design review, the range crossings, the design failures and the layout pictures |
