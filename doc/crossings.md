# Range crossings

The five sign-off corners pair each process corner with the supply, temperature and resistor corner that stress it most. Slow MOS goes with low-resistance poly, cold and 2.97 V (headroom), fast MOS with high-resistance poly, hot and 3.63 V (leakage), and sf and fs cross the nMOS and pMOS corners. The specification's ranges allow other pairings as well. We ran four of them once, outside CI, with the testbench of each block, to check that no block stops working or misses a row there.

| testbench | blocks it exercises |
|---|---|
| function | whole circuit, saturation margins of the core and out_mirror |
| tempco, line | both loops and the summing mirror |
| compliance | out_mirror |
| startup | both start-ups and pd_driver |
| trim | summing diode, trim segments and their switches |
| stability | both loops |
| psrr | every block, through the supply |
| tap | out_mirror's tap cascodes and their switches, pd_driver's tap-bit chains |

## Corners

| corner | process | resistors | supply | temperature | why |
|---|---|---|---|---|---|
| ss_cold_high | ss | bcs (low R) | 3.63 V | -40 C | slow and cold at the high supply |
| ff_hot_low | ff | wcs (high R) | 2.97 V | 125 C | fast and hot at the low supply |
| ff_lowres_hot | ff | bcs (low R) | 3.63 V | 125 C | most loop current on the fastest devices |
| ss_highres_cold | ss | wcs (high R) | 3.63 V | -40 C | least loop current on the slowest devices |

The first two corners keep the resistor corner of ss_cold and ff_hot and only swap the supply. For the two resistor crossings we picked the supply and temperature from a scratch run of function, tempco and startup at both supply ends, on a configuration that was not kept. The saturation margin follows the temperature and is least where the summing cascode (fast, hot) or the loop mirrors (slow, cold) have the least headroom. The high supply gives more drift and makes the start-up's threshold source strongest, which brings the release margin down.

| candidate | saturation margin mV | drift % | release margin |
|---|---|---|---|
| ff, low R, 125 C, 2.97 V | 68.1 | 0.37 | 9.18 |
| ff, low R, 125 C, 3.63 V | 67.4 | 0.61 | 5.04 |
| ff, low R, -40 C, 2.97 V | 116.4 | | |
| ss, high R, -40 C, 2.97 V | 101.4 | 1.01 | 12.96 |
| ss, high R, -40 C, 3.63 V | 102.1 | 1.13 | 6.58 |
| ss, high R, 125 C, 3.63 V | 123.6 | | |

## Running them

```
make crossings
```

runs

```
signoff sim crossings/dorbias_crossings.toml function tempco line compliance startup trim stability psrr tap --samples 0 -j 2
```

and keeps the log in `build/crossings.log`. The configuration includes the sign-off configuration, so it holds the locked limits, the testbenches and the project's own rows, and adds the four corners. The run covers all nine corners, because `--corner` would judge the rows of typical alone (iout_typ here) at the crossings as well. It took 26 minutes on two cores with the extracted core and start-ups, before the macro was drawn. `--samples 0` leaves out the mismatch rows, and one mismatch run at ff_hot_low is given separately below.

## Results

Every figure below is from the command of `make crossings` run with `-j 6` at commit a88dbc1, the circuit with the output taps drawn, in which every testbench that instantiates dorbias simulates the whole extracted macro and the startup testbench the extracted leaves. It took 21 minutes on six cores. Each entry is the worst over the six outputs, both temperature ends and every event that the row covers, and the last column is the worst of the five sign-off corners in the same run. The tap rows hold every tap bit clear except where the row sets one, as in CI.

| row | limit | ss_cold_high | ff_hot_low | ff_lowres_hot | ss_highres_cold | worst sign-off corner |
|---|---|---|---|---|---|---|
| iout_corners, uA | 5 to 15 | 12.10 | 8.06 | 10.79 | 9.42 | 8.09 to 12.07 |
| drift, % | 4 | 1.59 | 2.18 | 0.61 | 1.13 | 1.95 (ff_hot) |
| line, % | 1 | 0.21 | 0.32 | 0.26 | 0.22 | 0.32 (ff_hot) |
| trim_error, % | 1.5 | 0.18 | 0.29 | 0.15 | 0.65 | 0.62 (sf_cold) |
| untrimmed, % (printed) | | 21.0 | 17.6 | 7.3 | 6.8 | 21.0 (ss_cold) |
| compliance, % | 1 | 0.044 | 0.051 | 0.049 | 0.047 | 0.051 (ff_hot) |
| startup_settle, % | 1 | 0.19 | 0.01 | 0.24 | 0.21 | 0.30 (ff_hot) |
| startup_peak | 1.5 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 (every corner) |
| startup_draw, uA | 1 | 0.22 | 0.15 | 0.31 | 0.22 | 0.31 (ff_hot) |
| loop_gain, the larger loop | 0.8 | 0.603 | 0.611 | 0.618 | 0.601 | 0.620 (fs_hot) |
| sat_margin, mV | at least 50 | 123.8 | 73.6 | 67.1 | 102.1 | 72.9 (ff_hot) |
| release_margin | at least 2 | 7.85 | 7.08 | 4.85 | 6.38 | 3.91 (ff_hot) |
| pd_leak, uA | 0.01 | 0.00017 | 0.00032 | 0.00032 | 0.00017 | 0.00032 (ff_hot) |
| pd_idd, uA | 1 | 0.22 | 0.15 | 0.31 | 0.22 | 0.31 (ff_hot) |
| psrr_band, current in the load's 10 kOhm, % per 100 mV | 0.5 | 0.414 | 0.408 | 0.304 | 0.465 | 0.474 (sf_cold) |
| psrr_hf, current in the load's 10 kOhm, % per 100 mV, 100 MHz to 1 GHz (printed) | | 0.45 | 0.67 | 0.49 | 0.58 | 0.66 (ff_hot) |
| settle_time, us (printed) | | 12.2 | 14.3 | 11.1 | 13.1 | 15.9 (ss_cold) |
| tap_ratio, % | 0.1 | 0.0023 | 0.0059 | 0.0035 | 0.0035 | 0.012 (ss_cold) |
| tap_isolation, uA | 0.01 | 4e-7 | 0.00006 | 0.00008 | 4e-7 | 0.00008 (ff_hot) |
| tap_isolation_bus, uA | 0.01 | 4e-7 | 0.00011 | 0.00016 | 4e-7 | 0.00016 (ff_hot) |
| tap_isolation_others, % | 0.05 | 2e-8 | 7e-8 | 1e-8 | 1e-8 | 3e-8 (ff_hot) |
| tap_disable, uA | 0.01 | 4e-7 | 0.00061 | 0.00062 | 4e-7 | 0.00062 (ff_hot) |
| tap_disable_others, % | 0.05 | 0.00001 | 0.00001 | 0.00002 | 0.00001 | 0.00002 (ff_hot) |

The run at commit 88bf14e, the macro before the taps, gave every row above that it had within one in the last digit printed here, apart from psrr_band, which was 0.411, 0.471, 0.336 and 0.462 % at the four crossings and 0.471 % at sf_cold.

Row compliance runs at 2.97 V and row trim_error at 27 C and 3.3 V at every corner, so for these two rows ss_cold_high and ff_hot_low repeat the figures of ss_cold and ff_hot. The return ratio of both loops is largest at 1 Hz, the bottom of the 1 Hz to 1 GHz sweep, at every crossing, so neither loop peaks. pd_idd is mostly the start-ups' threshold branches, which stay on through pd. The first run of these crossings, before the gate-line capacitors, the biased injector and the drawn start-up, gave iout_corners, line, trim_error and compliance to the digits printed here, drift within 0.01 % and sat_margin within 0.4 mV. The start-up rows moved with the start-up: release_margin was then 5.04 to 8.19 at the crossings, and pd_idd 0.0041 to 0.0086 uA, because the threshold branches were off at pd.

## Findings

Every row is met at every crossing, so no block was changed. Three crossings set a new worst figure:

- ff_lowres_hot has the least saturation margin, 67.1 mV in the summing cascode XMSC against 72.8 mV at ff_hot. The loops carry 3.60 and 1.79 uA there, against 2.58 and 1.43 uA at ff_hot, so the sum is about a third larger and raises the VDSsat of XMSC, while vcn was set for ff_hot. The margin is still 17 mV above the row.
- ff_hot_low has the largest drift, 2.18 % against 1.95 % at ff_hot. The reference point stays at 3.3 V while the sweep runs at 2.97 V, and at 125 C the output falls by about 0.3 % over the supply range.
- ss_highres_cold has the largest trim error, 0.65 % at code 21, against 0.62 % at sf_cold.

With the taps the supply rejection on the whole macro is worst at sf_cold, 0.474 %, and 0.465 % at ss_highres_cold. At ff_hot_low it fell from 0.471 to 0.408 %, because the sources' peak near 100 MHz came down with the taps (`doc/failures.md`). The row holds with 0.026 % to spare.

In the first run, at ff_hot_low, we also ran the 30 fixed-seed mismatch samples of the tempco testbench, on the schematic, and have not run them again since:

```
signoff sim crossings/dorbias_crossings.toml tempco --corner ff_hot_low -j 2
```

The worst sample drifts 2.61 % (sample 27), with a mean of 2.31 % and a sigma of 0.17 % over the per-sample worst of six outputs, inside the 4 % limit. The stretch row drift_stretch judges the nominal drift only. Because `--corner` was given, both drift_mismatch and drift_mismatch_ff_hot were judged at ff_hot_low in this run, on the same samples.
