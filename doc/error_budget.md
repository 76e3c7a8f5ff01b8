# Error budget

dorbias must hold each output within 4 % of its own 27 C, 3.3 V value from -40 to 125 C at every corner (row drift), and within 1 % over the supply range (row line). The drift comes mostly from how well the PTAT and CTAT slopes cancel, and that cancellation moves with the process and resistor corner. This page splits the 4 % into shares and puts the first-cut figures beside them. Every figure here is from the schematic (no layout is extracted yet), from the tempco, line, trim and function testbenches of `signoff/dorbias.toml`, run with `signoff sim` at each corner and in the schematic run of `signoff run signoff/dorbias.toml`.

## How the sum is built

The PTAT loop sets I_P from the gate-source difference of a 1:4 pair across R_P (rppd, 58 kOhm), so I_P goes as 1 / (mu Cox R_P^2). The CTAT loop sets I_C from the VGS of the stacked diode XMC5 across R_C (rppd, 259 kOhm). pMOS copies of 9 and 12 units (0.5 uA a unit at typical) add them in the summing diode, so the PTAT share of the sum is about 0.44. With rppd in both loops the resistor corner moves both currents the same way, and the balance moves only through the different dependence on R (1/R^2 against 1/R) and on the nMOS corner.

## Drift shares

| source | share of the 4 % | first cut, worst corner | where |
|---|---|---|---|
| curvature left at typical | 0.8 | 0.82 | tt |
| PTAT to CTAT balance moving with the corner | 1.7 | 1.25 | ff_hot (2.17 less the typical 0.82 and the supply's 0.10) |
| supply, since the reference is 3.3 V and the sweep runs at the corner's supply | 0.3 | 0.10 | ff_hot |
| mirror scaling: output conductance, leakage, off segments, junctions | 0.3 | 0.03 | ff_hot |
| mismatch of the pair, the loop mirrors and the copies | 0.4 | 0.38 | ff_hot, worst of 30 fixed-seed samples (2.34 against 1.96 nominal), and 0.31 at tt (1.00 against 0.70) |
| extraction | 0.1 | not run | |
| margin | 0.4 | | |

The mismatch share was missing from the first plan. A pair offset d changes I_P by 2 d / (I_P R_P). With XMP1 at 32 um2 and XMP2 at 128 um2 the offset is 1.4 mV sigma, against 0.14 V across R_P, so I_P moves 1.9 % sigma. That changes the slope of the sum by share x (1 - share) x 1.9 % x (2413 + 2072) ppm/K, about 21 ppm/K sigma, which is 0.17 % sigma at the ends of the range. The loop mirrors (80 um2 a side) and the copies add less.

Two rows hold the mismatch samples to the 4 % drift limit, both on the tempco testbench with 30 fixed seeds: drift_mismatch at typical, and drift_mismatch_ff_hot at ff_hot, the corner with the largest nominal drift. Each row names its corner with `corners`. `signoff sim signoff/dorbias.toml tempco` without `--corner` runs each row's samples at its own corner, as the sign-off run does. With `--corner`, every row (these two as well) is judged at the corner given, on the same 30 seeds. The figures below are from the first of these runs, on the schematic, at the corner's supply (3.3 V at tt, 3.63 V at ff_hot). A sample's drift is the largest of its six outputs.

| corner | nominal drift % | mean of 30 samples % | sigma % | worst sample % | worst less nominal |
|---|---|---|---|---|---|
| tt | 0.70 | 0.79 | 0.12 | 1.00 (sample 27) | 0.31 |
| ff_hot | 1.96 | 2.08 | 0.17 | 2.34 (sample 9) | 0.38 |

Mismatch raises the drift by about the same amount at both corners, a little more at ff_hot, and the worst sample there uses 0.38 of the 0.4 share. Three sigma above the sample mean at ff_hot is 2.58 %, so the limit keeps about 1.4 % in hand even for a sample well outside the 30.

## First-cut figures at each corner

| corner | drift % | at -40 C % | at 125 C % | PTAT slope ppm/K | CTAT slope ppm/K | PTAT share | supply shift % | mirror scaling % | untrimmed % | picked code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.82 | +0.82 | -0.51 | 2413 | -2072 | 0.444 | 0.00 | 0.024 | -0.5 | 16 |
| ss_cold | 1.19 | -0.07 | +1.19 | 2489 | -1876 | 0.448 | -0.08 | 0.018 | +21.2 | 2 |
| ff_hot | 2.17 | +1.71 | -2.17 | 2356 | -2320 | 0.446 | +0.10 | 0.030 | -17.7 | 28 |
| sf_cold | 1.48 | +1.14 | -1.46 | 2370 | -2022 | 0.425 | -0.08 | 0.023 | -9.6 | 22 |
| fs_hot | 0.65 | +0.41 | +0.61 | 2466 | -2128 | 0.466 | +0.09 | 0.024 | +11.0 | 9 |

The slopes are (I(125 C) - I(-40 C)) / (165 K x I(27 C)) of each loop's own current. The CTAT slope is steepest at ff_hot, where the fast nMOS and the high-resistance poly leave the least CTAT current, and the sum then tilts negative (cold high, hot low). At ss_cold the CTAT slope is flattest and the sum tilts the other way. We set the PTAT share so that these two ends come out about even, rather than flattening typical alone. Every drift figure is inside 4 %, and inside the 2.5 % stretch figure too.

## Line

Row line allows 1 %, and 0.3 % is budgeted. The PTAT pair is cascoded by XMP6 and XMP7, so its current moves under 0.011 % over 2.97 to 3.63 V at every corner and both temperature ends. The CTAT loop moves 0.27 to 0.48 %, because its pair (L = 2 um) sees the supply on the drain of XMC2. The outputs move 0.14 to 0.32 %, the sources a little more than the sinks.

## Trim and untrimmed spread

The untrimmed mid-code output at 27 C and 3.3 V spans -17.7 % (ff_hot) to +21.2 % (ss_cold), against a reach of 0.807 to 1.288 (codes 0 and 31). Every corner lands on a code inside the range, with the error at the picked code at most 0.78 %. ss_cold picks code 2, so the downward reach is the short side, as expected. If the extracted core moves ss_cold up by more than about 2 %, the next step is to centre typical a little lower (it sits at 9.95 uA, and row iout_typ allows 9.7).

## Range crossings

The document Range crossings runs the testbenches at four pairings of process, resistors, supply and temperature that the sign-off corners leave out. The drift there, on the schematic from `make crossings`, stays inside the shares above:

| crossing | drift % | at -40 C % | at 125 C % | PTAT share | supply shift % |
|---|---|---|---|---|---|
| ss_cold_high (ss, low R, 3.63 V) | 1.59 | -0.03 | +1.57 | 0.447 | +0.08 |
| ff_hot_low (ff, high R, 2.97 V) | 2.19 | +1.39 | -2.16 | 0.446 | -0.09 |
| ff_lowres_hot (ff, low R, 3.63 V) | 0.61 | +0.41 | +0.55 | 0.473 | +0.09 |
| ss_highres_cold (ss, high R, 3.63 V) | 1.13 | +1.09 | -0.84 | 0.419 | +0.08 |

ff_hot_low is the worst, 0.23 % above ff_hot, because the sweep runs at 2.97 V against a 3.3 V reference and the output falls by about 0.3 % over the supply range at 125 C. That falls in the supply share. Its 30 mismatch samples reach 2.61 % (mean 2.31 %, sigma 0.17 %), so mismatch adds 0.42 there, just over its 0.4 share, and the margin of 0.4 covers it. The resistor crossings drift little. Low-resistance poly on fast MOS raises the PTAT share to 0.473 and turns the tilt slightly positive, which gives the least drift of all nine corners (0.61 %). High-resistance poly on slow MOS lowers the share to 0.419, and its 1.13 % lies between fs_hot and sf_cold.

## What is not in these figures

Nothing here comes from an extracted layout, and the extraction share is a guess until the core is drawn. The mismatch runs cover tt, ff_hot and the crossing ff_hot_low. The 1 C sweeps over supply and all 32 codes, and the Verilog-A model fitted from them, are not built yet.
