# dorbias

dorbias is a bias-current generator for the optical-link receiver in IHP SG13G2. It gives four cascoded 10 uA sinks and two cascoded 10 uA sources, which bias the TIA, the limiting amplifier and the CDR charge pump. The current is the sum of a mobility-based PTAT loop and a CTAT loop with a stacked diode, added in an nMOS summing diode, trimmed by 5 static bits and distributed by cascoded mirrors. Every transistor is an sg13_hv MOS, and the resistors and capacitors are the kit's (rppd, rhigh, cap_cmim and sg13_hv MOS capacitors), on a 2.97 to 3.63 V supply.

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
 pd, trim4..0 ─ pd_driver: buffered pd and trim bits                           │
 vss ──────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/dorbias.toml` at commit 4204768, run by `make signoff` on this machine, at the five corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, low-resistance poly, 2.97 V, -40 C), ff_hot (ff, high-resistance poly, 3.63 V, 125 C), sf_cold and fs_hot. In that run dorbias_core and both start-ups are the netlists that Magic extracts from their drawn layouts (capacitance only), and out_mirror and pd_driver are their schematics. signoff's table and `spec/values.csv` label every figure of this configuration "schematic", while the decks that it ran hold the extracted core and start-ups, which we read in the run's `cells.spice`. That run ended in SIGNOFF PASS, and only SIGNOFF PASS is signed off.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| iout_typ, each output at mid-code, typical | 9.7 to 10.3 uA | 9.949 uA | tt | extracted core |
| iout_corners, untrimmed at the corner | 5 to 15 uA | 8.08 to 12.07 uA | ff_hot, ss_cold | extracted core |
| drift, -40 to 125 C against 27 C, 3.3 V | 4 % | 1.95 % | ff_hot | extracted core |
| line, 2.97 to 3.63 V | 1 % | 0.32 % | ff_hot, 125 C | extracted core |
| trim_error, nearest code | 1.5 % | 0.62 % | sf_cold | extracted core |
| untrimmed spread (printed) | | -17.6 to +21.0 % | ff_hot, ss_cold | extracted core |
| compliance, 1.0 V to vdd - 1.0 V at 2.97 V | 1 % | 0.051 % | ff_hot, -40 C | extracted core |
| mismatch, sigma of deviation from the mean of six | 1 % | 0.74 % | tt, 50 samples | extracted core |
| startup_settle, 20 us after a 10 us or 1 ms ramp or pd release | 1 % | 0.30 % | ff_hot, 125 C | extracted core and start-ups |
| startup_draw, once settled | 1 uA | 0.31 uA | ff_hot, -40 C | extracted core and start-ups |
| supply_current, outputs excluded | 45 uA | 32.7 uA | tt | extracted core |
| loop_gain, peak of the return ratio T over 1 Hz to 1 GHz | 0.8 | 0.62 at 1 Hz | fs_hot (PTAT loop) | extracted core |
| ripple, 100 mV amplitude at 100 kHz (stretch) | 0.5 % | 0.25 % | ff_hot | extracted core |
| drift_stretch | 2.5 % | 1.95 % | ff_hot | extracted core |
| model_agreement, Verilog-A model against the whole circuit over -40 to 125 C | 1 % | 0.20 % | ff_hot | model against extracted core |

Rows of the design's own, from its reviews, in the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| psrr_band, peak output change per 100 mV on the supply, 1 Hz to 100 MHz | at most 0.5 % | 0.42 % (isnk0, 0.71 MHz) | sf_cold |
| startup_peak, peak of each output over its final value after each 10 us or 1 ms ramp and pd release | at most 1.5 | 1.00 | every corner, -40 and 125 C |
| saturation margin, every biased device of the core (through replicas) and of out_mirror (by name) | at least 50 mV | 73 mV | ff_hot (XMSC) |
| release_margin, start-up sense copy over its threshold once settled | at least 2 | 3.9 | ff_hot, 125 C |
| pd_leak, output or loop current at pd = 1 | at most 0.01 uA | 0.0003 uA | ff_hot, 125 C |
| pd_idd, supply current at pd = 1 | at most 1 uA | 0.31 uA | ff_hot, -40 C |
| drift_mismatch, 30 fixed-seed mismatch samples | at most 4 % | 1.04 % at tt, 2.34 % at ff_hot | |

psrr_band by corner: 0.35 % at tt, 0.38 % at ss_cold, 0.39 % at ff_hot, 0.42 % at sf_cold and 0.29 % at fs_hot. Before this step the extracted core gave 1.7 to 2.8 % near 1.4 to 3.5 MHz at every corner; the path search and the fixes (the sources' gate filter in out_mirror, the pMOS gate lines rerouted over the nWell, and MOS capacitors from vgp_p and vgp_c to vdd and from vgs to vss) are in `doc/failures.md`. The 100 kHz ripple at ff_hot is now 0.25 %, against 0.41 % on the first extracted core and 0.19 % on the schematic of that time. The start-up's injector takes its current from a copy of the threshold branch, and pd holds the sense node at the threshold stack's level, so no output rises above its final value after any event (the first start-up peaked at 3.4 to 5.4 times). pd_idd is higher than before (0.31 uA against 0.009 uA) because the threshold branch stays on through pd. The planted faults each fail their row: `tests/faults/sources_pd_polarity.patch` fails iout_corners, `tests/faults/model_ctat_copy_11_units.patch` (the CTAT copy XMC6 drawn and netlisted with 11 units instead of 12) fails model_agreement, and `tests/faults/source_filter_to_vss.patch` (out_mirror's source gate capacitor returned to vss) fails psrr_band.

The drawn core is judged alone by `signoff run signoff/dorbias_core.toml` (kind analog, corners tt, ss_cold and ff_hot), and the drawn start-up by `signoff run signoff/startup.toml` (the same corners). Both ended in SIGNOFF PASS in the same `make signoff`:

| item | limit | dorbias_core | startup |
|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation | no violation |
| LVS, Magic and netgen | match | 93 devices and 24 ports match | 20 devices and 8 ports match |
| core_sum, a 67-unit copy of the summing diode at mid-code, start-ups running | 5 to 15 uA | 8.08 to 12.07 uA | |
| startup_cell_draw, one start-up once its loop runs | at most 0.5 uA | | 0.111 uA (ff_hot) |
| tie_distance, own measurement of LU.b | at most 20 um | 11.8 um | 11.4 um |
| wide_margin, own measurement of the wide-line spaces | at least 0 um | 0.26 um | 1 um (no wide line) |
| wiring capacitance (printed) | | 2657 fF | 149 fF |

The core's planted layout fault (`tests/faults/layout_rc_segment_shorted.patch`, one R_C segment shorted by a Metal1 strap) fails LVS. The range crossings, four pairings of process, resistors, supply and temperature that the locked corners leave out, were run once outside CI with `make crossings` at commit 4204768, on the extracted core and start-ups, and every row holds there, psrr_band and startup_peak included (`doc/crossings.md`).

## Model

`model/dorbias.va` is a Verilog-A model of the whole IP for OpenVAF, with the ports of `dorbias`. The PTAT loop current goes as 1 / (mu(T) R_P(T)^2) and the CTAT loop current as V_GS(T) / R_C(T), each with a cubic or quadratic in T - 300.15 K and a linear supply term. The copies add them with 9 and 12 units, the code law is 67 / (52 + 31 - n), and each output carries the sum at a ratio of 1 with a smooth compliance knee. Start-up is not modelled. The unit counts and the code law are constants, so a slip in a count shows as a model error. The model bench (`benches/model.py`) fits the loop currents through the sense copies at five temperatures and two supplies, the resistor laws from the kit's rppd strings, and out_mirror's knee and conductance from a replica of the summing diode fed with a known current. It then compares the model with the whole circuit, extracted core included, at 1 C steps, at 2.97, 3.1, 3.3, 3.5 and 3.63 V and at codes 0, 5, 11, 22 and 31 (the fit used only its five temperatures at 2.97 and 3.63 V, at mid-code). The supply current is kq I_sum for the loops, copies and cascode biases plus 74 / 67 of the trimmed output for out_mirror's feed and bias branches, and it agrees with the circuit within 0.61 % at every corner (the model bench's supply_error_pct in the same run).

`make sweeps` runs the fitted model over -40 to 125 C in 1 C steps, 2.97 to 3.63 V in 67 steps and all 32 codes at the five corners, and writes `doc/sweeps.md`. Every limit of rows 1 and 2 holds there, at every code and supply. The datasheet is `doc/datasheet.md`.

There is no logic in this design. The trim and pd pins are static and buffered by transistor inverters, so no RTL testbench, OpenROAD flow or logic fault applies.

## Layout

![dorbias_core](doc/dorbias_core.png)

The core is 417.6 x 96.2 um. The summing diode runs along the bottom as one row of 83 fingers with its trim segments spread about the centre. Above it, on the left, are the 3 x 3 common-centroid PTAT pair, the ABBA CTAT pair and the stacked diode, and on the right R_P and R_C as unit segments under the two pMOS mirror rows, each with its cascode row. A ptap ring closes around the resistor block and around the PTAT pair. Metal3 columns between the two halves carry the shared nets: the ground-side ones left of the vss and vdd columns, and the pMOS gate lines and cascode biases (vgp_p, vcp_p, vgp_c, vcp_c) right of them, over the nWell. In the routing zones a pMOS gate line has vdd beside it and an nMOS gate line vss, with a vdd and a vss shield track where the two kinds meet. The cascodes sit at the channel end of their rows and reach their mirror devices through short Metal3 straps, so the cascode inner nodes stay out of the channel. The gate-line capacitors are MOS capacitors on their own rail: 4 pF from vgp_p and 6 pF from vgp_c to vdd at the far ends of the two cascode rows, and 10 pF from vgs to vss beside the resistors. `layout/dorbias_core.py` draws the core from the kit's PCells.

![startup](doc/startup_layout.png)

The start-up is one 54.4 x 39.4 um cell, used once for each loop. One nWell at the top holds the threshold stack of nine long pMOS devices, in three rows, and the vcn pull-up pair. The nMOS row below it holds the sense copy, the bias diode and the three injectors with their pd switches, under a ptap strip, and Metal3 columns on the right carry the ports. `layout/startup.py` draws it in the style of the core's script.

`layout/picture.py` renders both pictures, and no GDS is committed. Antenna rules are not run by signoff and were not checked. out_mirror and pd_driver are not drawn yet.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V |
| pd | input | 1 holds both loops, both start-ups and every output off. 3.3 V CMOS, static |
| trim4 .. trim0 | input | trim code, 3.3 V CMOS, static. Code 0 gives the least current and 31 the most; 16 is mid-code. A set bit removes its segment from the summing diode |
| isnk0 .. isnk3 | output | 10 uA into the pin, compliance 1.0 V to vdd - 1.0 V |
| isrc0, isrc1 | output | 10 uA out of the pin, compliance 1.0 V to vdd - 1.0 V |

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and the klayout module runs the measurement scripts, pytest their tests, and matplotlib the plots; `.ci/run` installs them into a fresh venv.

```
make layout       # draws the core and the start-up into build/layout/
make osdi         # compiles the model into build/model/dorbias.osdi
make typical      # the whole circuit at typical, printing the output currents
make test         # the measurement tests
```

`make tempco CORNER=ff_hot` runs one testbench at one corner, and `make signoff` runs the three configurations whole, as CI does (`.ci/run`). Three targets are not part of CI: `make crossings` runs the range crossings (about 26 minutes on two cores), `make sweeps` the model sweeps (about 4 minutes), and `make plots RUN=build/signoff/dorbias` draws the datasheet's plots from a whole run and the noise testbench. The layout needs KLayout with the kit's PCell library (`KLAYOUT_PATH` is set by the Makefile), and DRC, LVS and extraction run inside `signoff` on KLayout, Magic and netgen.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `dorbias_core`, `startup`, `out_mirror`, `pd_driver`, and the top `dorbias` |
| `layout/` | the layout scripts of the core and the start-up, the drawing helpers they share (`pcells.py`), the pictures (`picture.py`), and the own measurement of LU.b and the wide-line spaces (`rules.py`) |
| `benches/` | ngspice testbenches, one for each group of rows, the sense copies and core replicas they share, and the Python that turns their data into figures (`measure.py`) |
| `tests/` | tests of the measurement code and of `rules.py`, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the three configurations (the whole IP, the drawn core alone, the drawn start-up alone), the locked limits and the pending list |
| `model/` | the Verilog-A model and the script of its sweeps |
| `crossings/` | the configuration of the range crossings, run by `make crossings` outside CI |
| `doc/` | the datasheet and its plots (`plots.py`), the model sweeps, the error budget, the design review, the range crossings, the design failures and the layout picture |
