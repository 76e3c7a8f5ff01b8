# dorbias

dorbias is a bias-current generator for the optical-link receiver in IHP SG13G2. It gives four cascoded 10 uA sinks and two cascoded 10 uA sources, which bias the TIA, the limiting amplifier and the CDR charge pump. The current is the sum of a mobility-based PTAT loop and a CTAT loop with a stacked diode, added in an nMOS summing diode, trimmed by 5 static bits and distributed by cascoded mirrors. Every device is an sg13_hv MOS or a kit resistor, on a 2.97 to 3.63 V supply.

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

The figures below come from `signoff run signoff/dorbias.toml`, as `.ci/run` ran it at commit 65b0063, at the five corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, low-resistance poly, 2.97 V, -40 C), ff_hot (ff, high-resistance poly, 3.63 V, 125 C), sf_cold and fs_hot. In that run dorbias_core is the netlist that Magic extracts from the drawn core (capacitance only), and startup, out_mirror and pd_driver are their schematics. signoff's table and `spec/values.csv` label every figure of this configuration "schematic", while the decks that it ran hold the extracted core, which we read in the run's `cells.spice`. That run ended in SIGNOFF PASS, and only SIGNOFF PASS is signed off.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| iout_typ, each output at mid-code, typical | 9.7 to 10.3 uA | 9.949 uA | tt | extracted core |
| iout_corners, untrimmed at the corner | 5 to 15 uA | 8.08 to 12.07 uA | ff_hot, ss_cold | extracted core |
| drift, -40 to 125 C against 27 C, 3.3 V | 4 % | 1.96 % | ff_hot | extracted core |
| line, 2.97 to 3.63 V | 1 % | 0.32 % | ff_hot, 125 C | extracted core |
| trim_error, nearest code | 1.5 % | 0.62 % | sf_cold | extracted core |
| untrimmed spread (printed) | | -17.6 to +21.0 % | ff_hot, ss_cold | extracted core |
| compliance, 1.0 V to vdd - 1.0 V at 2.97 V | 1 % | 0.051 % | ff_hot, -40 C | extracted core |
| mismatch, sigma of deviation from the mean of six | 1 % | 0.70 % | tt, 50 samples | extracted core |
| startup_settle, 20 us after a 10 us or 1 ms ramp or pd release | 1 % | 0.30 % | ff_hot, 125 C | extracted core |
| startup_draw, once settled | 1 uA | 0.31 uA | ff_hot, -40 C | extracted core |
| supply_current, outputs excluded | 45 uA | 32.7 uA | tt | extracted core |
| loop_gain, peak of the return ratio T over 1 Hz to 1 GHz | 0.8 | 0.62 at 1 Hz | fs_hot (PTAT loop) | extracted core |
| ripple, 100 mV amplitude at 100 kHz (stretch) | 0.5 % | 0.41 % | ff_hot | extracted core |
| drift_stretch | 2.5 % | 1.96 % | ff_hot | extracted core |
| model_agreement, Verilog-A model against the whole circuit over -40 to 125 C | 1 % | 0.20 % | ff_hot | model against extracted core |

Rows of the design's own, from its review, in the same run: worst saturation margin 73 mV (at least 50, XMSC at ff_hot, over every biased device of the core through replicas and of out_mirror by name), start-up release margin 4.0 (at least 2), output and loop leakage at pd 0.0003 uA (at most 0.01), supply at pd 0.009 uA (at most 1), and the drift of 30 fixed-seed mismatch samples, 0.92 % worst at tt and 2.36 % worst at ff_hot (at most 4). The planted circuit fault (`tests/faults/sources_pd_polarity.patch`) fails row iout_corners, and the planted model fault (`tests/faults/model_ctat_copy_11_units.patch`, the CTAT copy XMC6 drawn and netlisted with 11 units instead of 12) fails row model_agreement at every corner by about 5.5 %.

The drawn core is judged alone by `signoff run signoff/dorbias_core.toml` (kind analog, corners tt, ss_cold and ff_hot), which ends in SIGNOFF PASS:

| item | limit | figure | source |
|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation | drawn core |
| LVS, Magic and netgen | match | 90 devices and 24 ports match | drawn core |
| core_sum, a 67-unit copy of the summing diode at mid-code | 5 to 15 uA | 8.08 to 12.07 uA | extracted core |
| tie_distance, own measurement of LU.b | at most 20 um | 14.8 um | drawn core |
| wide_margin, own measurement of the wide-line spaces | at least 0 um | 0.21 um | drawn core |
| wiring capacitance (printed) | | 2224 fF | extracted core |

Its planted layout fault (`tests/faults/layout_rc_segment_shorted.patch`, one R_C segment shorted by a Metal1 strap) fails LVS. The range crossings, four pairings of process, resistors, supply and temperature that the locked corners leave out, were run once outside CI with `make crossings` on the extracted core, and every row holds there (`doc/crossings.md`).

## Model

`model/dorbias.va` is a Verilog-A model of the whole IP for OpenVAF, with the ports of `dorbias`. The PTAT loop current goes as 1 / (mu(T) R_P(T)^2) and the CTAT loop current as V_GS(T) / R_C(T), each with a cubic or quadratic in T - 300.15 K and a linear supply term. The copies add them with 9 and 12 units, the code law is 67 / (52 + 31 - n), and each output carries the sum at a ratio of 1 with a smooth compliance knee. Start-up is not modelled. The unit counts and the code law are constants, so a slip in a count shows as a model error. The model bench (`benches/model.py`) fits the loop currents through the sense copies at five temperatures and two supplies, the resistor laws from the kit's rppd strings, and out_mirror's knee and conductance from a replica of the summing diode fed with a known current. It then compares the model with the whole circuit, extracted core included, at 1 C steps, at 3.1, 3.3 and 3.5 V and at codes 0, 5, 11, 22 and 31, none of which the fit used.

`make sweeps` runs the fitted model over -40 to 125 C in 1 C steps, 2.97 to 3.63 V in 67 steps and all 32 codes at the five corners, and writes `doc/sweeps.md`. Every limit of rows 1 and 2 holds there, at every code and supply. The datasheet is `doc/datasheet.md`.

There is no logic in this design. The trim and pd pins are static and buffered by transistor inverters, so no RTL testbench, OpenROAD flow or logic fault applies.

## Layout

![dorbias_core](doc/dorbias_core.png)

The core is 418 x 92 um. The summing diode runs along the bottom as one row of 83 fingers with its trim segments spread about the centre. Above it, on the left, are the 3 x 3 common-centroid PTAT pair, the ABBA CTAT pair and the stacked diode, and on the right R_P and R_C as unit segments under the two pMOS mirror rows, each with its cascode row. A ptap ring closes around the resistor block and around the PTAT pair. Metal3 columns between the two halves carry the shared nets: the ground-side ones left of the vss and vdd columns, and the pMOS gate lines and cascode biases (vgp_p, vcp_p, vgp_c, vcp_c) right of them, over the nWell. In the routing zones a pMOS gate line has vdd beside it and an nMOS gate line vss, with a vdd and a vss shield track where the two kinds meet. The cascodes sit at the channel end of their rows and reach their mirror devices through short Metal3 straps, so the cascode inner nodes stay out of the channel. A MOS capacitor on a gate line can be added to a row as one more part (`mos_capacitor`). `layout/dorbias_core.py` draws it from the kit's PCells, `layout/picture.py` renders the picture, and the GDS is never committed. Antenna rules are not run by signoff and were not checked.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V |
| pd | input | 1 holds both loops, both start-ups and every output off. 3.3 V CMOS, static |
| trim4 .. trim0 | input | trim code, 3.3 V CMOS, static. Code 0 gives the least current and 31 the most; 16 is mid-code. A set bit removes its segment from the summing diode |
| isnk0 .. isnk3 | output | 10 uA into the pin, compliance 1.0 V to vdd - 1.0 V |
| isrc0, isrc1 | output | 10 uA out of the pin, compliance 1.0 V to vdd - 1.0 V |

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy and the klayout module runs the measurement scripts, pytest their tests, and matplotlib the plots.

```
make layout       # draws the core into build/layout/dorbias_core.gds
make osdi         # compiles the model into build/model/dorbias.osdi
make typical      # the whole circuit at typical, printing the output currents
make test         # the measurement tests
```

`make tempco CORNER=ff_hot` runs one testbench at one corner, and `make signoff` runs both configurations whole, as CI does (`.ci/run`). Three targets are not part of CI: `make crossings` runs the range crossings (about 20 minutes on two cores), `make sweeps` the model sweeps (about 4 minutes), and `make plots RUN=build/signoff/dorbias` draws the datasheet's plots from a whole run and the noise testbench. The layout needs KLayout with the kit's PCell library (`KLAYOUT_PATH` is set by the Makefile), and DRC, LVS and extraction run inside `signoff` on KLayout, Magic and netgen.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `dorbias_core`, `startup`, `out_mirror`, `pd_driver`, and the top `dorbias` |
| `layout/` | the core's layout script, its picture, and the own measurement of LU.b and the wide-line spaces (`rules.py`) |
| `benches/` | ngspice testbenches, one for each group of rows, the sense copies and core replicas they share, and the Python that turns their data into figures (`measure.py`) |
| `tests/` | tests of the measurement code and of `rules.py`, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `model/` | the Verilog-A model and the script of its sweeps |
| `crossings/` | the configuration of the range crossings, run by `make crossings` outside CI |
| `doc/` | the datasheet and its plots (`plots.py`), the model sweeps, the error budget, the design review, the range crossings, the design failures and the layout picture |
