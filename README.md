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

From `signoff run signoff/dorbias.toml` on the schematic of every block (no layout is extracted yet), at the five corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, low-resistance poly, 2.97 V, -40 C), ff_hot (ff, high-resistance poly, 3.63 V, 125 C), sf_cold and fs_hot. The verdict is SIGNOFF OPEN, because the items in `signoff/pending` are not built yet. Only SIGNOFF PASS is signed off.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| iout_typ, each output at mid-code, typical | 9.7 to 10.3 uA | 9.950 uA | tt | schematic |
| iout_corners, untrimmed at the corner | 5 to 15 uA | 8.05 to 12.12 uA | ff_hot, ss_cold | schematic |
| drift, -40 to 125 C against 27 C, 3.3 V | 4 % | 2.17 % | ff_hot | schematic (the row asks for the extracted core, pending) |
| line, 2.97 to 3.63 V | 1 % | 0.32 % | ff_hot, 125 C | schematic |
| trim_error, nearest code | 1.5 % | 0.77 % | sf_cold | schematic |
| untrimmed spread (printed) | | -17.7 to +21.2 % | ff_hot, ss_cold | schematic |
| compliance, 1.0 V to vdd - 1.0 V at 2.97 V | 1 % | 0.051 % | ff_hot, -40 C | schematic |
| mismatch, sigma of deviation from the mean of six | 1 % | 0.63 % | tt, 50 samples | schematic |
| startup_settle, 20 us after a 10 us or 1 ms ramp or pd release | 1 % | 0.31 % | ff_hot, 125 C | schematic |
| startup_draw, once settled | 1 uA | 0.31 uA | ff_hot, -40 C | schematic |
| supply_current, outputs excluded | 45 uA | 32.7 uA | tt | schematic |
| loop_gain, return ratio T | 0.8 | 0.62 | fs_hot (PTAT loop) | schematic |
| ripple, 100 mV amplitude at 100 kHz (stretch) | 0.5 % | 0.25 % | ff_hot | schematic |
| drift_stretch | 2.5 % | 2.17 % | ff_hot | schematic |
| model_agreement | 1 % | not built | | pending |

Rows of the design's own, from its review: worst saturation margin 73 mV (at least 50, ff_hot), start-up release margin 4.0 (at least 2), output and loop leakage at pd 0.0003 uA (at most 0.01), supply at pd 0.008 uA (at most 1), and the drift of 30 fixed-seed mismatch samples at typical, 1.17 % worst (at most 4).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 2.97 to 3.63 V |
| pd | input | 1 holds both loops, both start-ups and every output off. 3.3 V CMOS, static |
| trim4 .. trim0 | input | trim code, 3.3 V CMOS, static. Code 0 gives the least current and 31 the most; 16 is mid-code. A set bit removes its segment from the summing diode |
| isnk0 .. isnk3 | output | 10 uA into the pin, compliance 1.0 V to vdd - 1.0 V |
| isrc0, isrc1 | output | 10 uA out of the pin, compliance 1.0 V to vdd - 1.0 V |

## Using it

The project needs `signoff`, the sign-off command installed on these machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy runs the measurement scripts, and pytest their tests.

```
make typical      # the whole circuit at typical, printing the output currents
make test         # the measurement tests
```

`make tempco CORNER=ff_hot` runs one testbench at one corner, and `make signoff` runs every row at every corner, as CI does (`.ci/run`).

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `dorbias_core`, `startup`, `out_mirror`, `pd_driver`, and the top `dorbias` |
| `benches/` | ngspice testbenches, one for each group of rows, and the Python that turns their data into figures (`measure.py`) |
| `tests/` | tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the error budget, the design review and the design failures |
