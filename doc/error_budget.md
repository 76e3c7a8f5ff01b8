# Error budget

dorbias must hold each output within 4 % of its own 27 C, 3.3 V value from -40 to 125 C at every corner (row drift), and within 1 % over the supply range (row line). The drift comes mostly from how well the PTAT and CTAT slopes cancel, and that cancellation moves with the process and resistor corner. This page splits the 4 % into shares and puts the measured figures beside them. Unless a table says otherwise, every figure is from `signoff run signoff/dorbias.toml`, which simulates the core from its extracted layout and the other blocks from their schematics, or from `signoff sim signoff/dorbias.toml tempco` on the same netlists, which gives the same figures.

## How the sum is built

The PTAT loop sets I_P from the gate-source difference of a 1:4 pair across R_P (rppd, 58 kOhm), so I_P goes as 1 / (mu Cox R_P^2). The CTAT loop sets I_C from the VGS of the stacked diode XMC5 across R_C (rppd, 259 kOhm). pMOS copies of 9 and 12 units (0.5 uA a unit at typical) add them in the summing diode, so the PTAT share of the sum is about 0.44. With rppd in both loops the resistor corner moves both currents the same way, and the balance moves only through the different dependence on R (1/R^2 against 1/R) and on the nMOS corner.

## Drift shares

| source | share of the 4 % | measured, worst corner | where |
|---|---|---|---|
| curvature left at typical | 0.8 | 0.69 | tt |
| PTAT to CTAT balance moving with the corner | 1.7 | 1.17 | ff_hot (1.96 less the typical 0.69 and the supply's 0.10) |
| supply, since the reference is 3.3 V and the sweep runs at the corner's supply | 0.3 | 0.10 | ff_hot |
| mirror scaling: output conductance, leakage, off segments, junctions | 0.3 | 0.016 | fs_hot |
| mismatch of the pair, the loop mirrors and the copies | 0.4 | 0.39 | ff_hot, worst of 30 fixed-seed samples (2.36 against 1.96 nominal), and 0.23 at tt (0.92 against 0.69) |
| extraction | 0.1 | 0.0004 | ff_hot (1.9629 extracted against 1.9625 on the schematic) |
| margin | 0.4 | | |

The mismatch share was missing from the first plan. A pair offset d changes I_P by 2 d / (I_P R_P). With XMP1 at 32 um2 and XMP2 at 128 um2 the offset is 1.4 mV sigma, against 0.14 V across R_P, so I_P moves 1.9 % sigma. That changes the slope of the sum by share x (1 - share) x 1.9 % x (2413 + 2072) ppm/K, about 21 ppm/K sigma, which is 0.17 % sigma at the ends of the range. The loop mirrors (80 um2 a side) and the copies add less.

Two rows hold the mismatch samples to the 4 % drift limit, both on the tempco testbench with 30 fixed seeds: drift_mismatch at typical, and drift_mismatch_ff_hot at ff_hot, the corner with the largest nominal drift. Each row names its corner with `corners`. `signoff sim signoff/dorbias.toml tempco` without `--corner` runs each row's samples at its own corner, as the sign-off run does. With `--corner`, every row (these two as well) is judged at the corner given, on the same 30 seeds. The figures below are from the sign-off run on the extracted core, at the corner's supply (3.3 V at tt, 3.63 V at ff_hot). A sample's drift is the largest of its six outputs. The extracted netlist orders its devices differently from the schematic, so the same seeds give other draws than on the schematic, where the worst samples were 1.00 % at tt and 2.34 % at ff_hot.

| corner | nominal drift % | worst sample % | worst less nominal |
|---|---|---|---|
| tt | 0.69 | 0.92 (sample 6) | 0.23 |
| ff_hot | 1.96 | 2.36 (sample 6) | 0.39 |

Mismatch raises the drift more at ff_hot than at typical, and the worst sample there uses 0.39 of the 0.4 share. The samples at ff_hot have a sigma of 0.18 %, so three sigma above their mean of about 2.1 % is near 2.6 %, and the limit keeps about 1.4 % in hand even for a sample well outside the 30.

## Figures at each corner

| corner | drift % | at -40 C % | at 125 C % | PTAT slope ppm/K | CTAT slope ppm/K | PTAT share | supply shift % | mirror scaling % | untrimmed % | picked code |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.69 | +0.69 | -0.29 | 2440 | -2059 | 0.444 | 0.00 | 0.002 | -0.5 | 16 |
| ss_cold | 1.42 | -0.20 | +1.42 | 2520 | -1861 | 0.447 | -0.08 | 0.002 | +21.0 | 2 |
| ff_hot | 1.96 | +1.59 | -1.96 | 2378 | -2308 | 0.446 | +0.10 | 0.015 | -17.6 | 28 |
| sf_cold | 1.27 | +1.02 | -1.25 | 2395 | -2009 | 0.425 | -0.08 | 0.004 | -9.5 | 22 |
| fs_hot | 0.88 | +0.28 | +0.84 | 2493 | -2115 | 0.466 | +0.09 | 0.016 | +10.8 | 9 |

The slopes are (I(125 C) - I(-40 C)) / (165 K x I(27 C)) of each loop's own current. The CTAT slope is steepest at ff_hot, where the fast nMOS and the high-resistance poly leave the least CTAT current, and the sum then tilts negative (cold high, hot low). At ss_cold the CTAT slope is flattest and the sum tilts the other way. We set the PTAT share so that these two ends come out about even, rather than flattening typical alone. Every drift figure is inside 4 %, and inside the 2.5 % stretch figure too. Against the first cut, which had one long resistor in each loop, typical and ff_hot drift less (0.82 to 0.69 % and 2.17 to 1.96 %) and ss_cold more (1.19 to 1.42 %), because the contact heads of the 37 segments carry a negative temperature coefficient (-950 ppm/K in the kit's model). That lowers the resistors' own slope, so the PTAT slope steepens (2413 to 2440 ppm/K at typical), the CTAT slope flattens (-2072 to -2059 ppm/K), and the sum tilts a little towards hot.

## Line

Row line allows 1 %, and 0.3 % is budgeted. The figures are from `signoff sim signoff/dorbias.toml line` at the five corners and both temperature ends, on the extracted core. The PTAT pair is cascoded by XMP6 and XMP7, so the PTAT loop current, read through its sense unit, moves only 0.02 to 0.11 % over 2.97 to 3.63 V. The CTAT loop moves 0.32 to 0.54 %, because its pair (L = 2 um) sees the supply on the drain of XMC2. The outputs move 0.14 to 0.32 %, the sources a little more than the sinks.

## Trim and untrimmed spread

The untrimmed mid-code output at 27 C and 3.3 V spans -17.6 % (ff_hot) to +21.0 % (ss_cold), against a reach of 0.807 to 1.288 (codes 0 and 31). Every corner lands on a code inside the range, with the error at the picked code at most 0.62 % (sf_cold). ss_cold picks code 2, so the downward reach is the short side, as expected. The extracted core did not move ss_cold, and typical still sits at 9.95 uA.

## Range crossings

The document Range crossings runs the testbenches at four pairings of process, resistors, supply and temperature that the sign-off corners leave out. The drift there, from `make crossings` on the schematic and again on the extracted core (the two agree to the digits printed), stays inside the shares above:

| crossing | drift % | at -40 C % | at 125 C % | PTAT share | supply shift % |
|---|---|---|---|---|---|
| ss_cold_high (ss, low R, 3.63 V) | 1.59 | -0.03 | +1.57 | 0.447 | +0.08 |
| ff_hot_low (ff, high R, 2.97 V) | 2.19 | +1.39 | -2.16 | 0.446 | -0.09 |
| ff_lowres_hot (ff, low R, 3.63 V) | 0.61 | +0.41 | +0.55 | 0.473 | +0.09 |
| ss_highres_cold (ss, high R, 3.63 V) | 1.13 | +1.09 | -0.84 | 0.419 | +0.08 |

ff_hot_low is the worst, 0.23 % above ff_hot, because the sweep runs at 2.97 V against a 3.3 V reference and the output falls by about 0.3 % over the supply range at 125 C. That falls in the supply share. Its 30 mismatch samples reach 2.61 % (mean 2.31 %, sigma 0.17 %), so mismatch adds 0.42 there, just over its 0.4 share, and the margin of 0.4 covers it. The resistor crossings drift little. Low-resistance poly on fast MOS raises the PTAT share to 0.473 and turns the tilt slightly positive, which gives the least drift of all nine corners (0.61 %). High-resistance poly on slow MOS lowers the share to 0.419, and its 1.13 % lies between fs_hot and sf_cold.

## What is not in these figures

The mismatch runs cover tt, ff_hot and the crossing ff_hot_low, and no other corner.

The 1 C sweeps over supply and all 32 codes (`make sweeps`, summarised in `doc/sweeps.md`) come from the Verilog-A model, not from transistors. The model is fitted at each corner and agrees with the whole circuit within 0.20 % (row model_agreement), and its worst drift is 2.20 % at ff_hot (code 31, 2.97 V, 125 C). That is 0.24 % above the tempco testbench's 1.96 %, because the sweep takes every supply from 2.97 to 3.63 V against the 3.3 V reference, as the crossing ff_hot_low does. The model scales the magnitude alone with the code, so by itself it cannot show a drift that changes with the code. The model bench, though, compares codes 0, 5, 11, 22 and 31 with the transistors over the whole temperature range, and the largest error there is 0.20 %, so the transistors' drift at those codes lies within 0.4 % of the model's.
