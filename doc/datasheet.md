# dorbias datasheet

dorbias is the bias-current generator of the optical-link receiver in IHP SG13G2. It gives four cascoded 10 uA sinks and two cascoded 10 uA sources, meant for the TIA, the limiting amplifier and the CDR charge pump, so those blocks no longer need a resistor, a diode and a drift margin of their own. The current is the sum of a mobility-based PTAT loop and a CTAT loop with a stacked diode. pMOS copies of 9 and 12 units add the two loop currents in an nMOS summing diode, a 5-bit static trim switches binary-weighted segments of that diode, and cascoded mirrors copy the sum 1:1 to the six outputs. Every transistor is an sg13_hv MOS, and the resistors and capacitors are the kit's (rppd in the loops, rhigh and cap_cmim in the source gate filter, sg13_hv MOS capacitors on the gate lines).

There is no logic in dorbias. The trim, tap-bit and pd pins are static and are buffered by transistor inverters, so no RTL testbench, OpenROAD flow or logic fault applies.

## Where the figures come from

Unless a line says otherwise, every figure is from `signoff run signoff/dorbias.toml` in a run of `.ci/run` at commit a88dbc1 on a clean clone on this machine, with the output taps drawn. The run of `.ci/run` at commit 33d0390 gave the same figures and ended in SIGNOFF PASS on every configuration. dorbias is drawn as a whole, so every testbench that instantiates it simulates the netlist that Magic extracts from the whole macro, with capacitance, the leaves, the taps and the wiring between them included. We call these figures "extracted macro". The startup testbench wires the leaves itself, so its figures are from each leaf's own extracted netlist, without the wiring between them, and we call them "extracted leaves". The macro's start-up after a pd release is judged on the whole macro as well (the second settling line below). signoff's own table labels all of them "configured". Model figures come from `model/dorbias.va` with the card that the model bench fitted at the same corner.

The five corners are:

| corner | MOS | poly resistors | supply | temperature |
|---|---|---|---|---|
| tt | typical | typical | 3.3 V | 27 C |
| ss_cold | slow | low (bcs) | 2.97 V | -40 C |
| ff_hot | fast | high (wcs) | 3.63 V | 125 C |
| sf_cold | slow n, fast p | high (wcs) | 2.97 V | -40 C |
| fs_hot | fast n, slow p | low (bcs) | 3.63 V | 125 C |

Some rows also sweep the temperature or supply inside a corner, as the conditions column says.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 2.97 to 3.63 V |
| vss | supply | ground |
| pd | input, static | high holds both loops, both start-ups and every output off |
| trim4 .. trim0 | input, static | trim code n, trim4 the most significant bit. Code 0 gives the least current and 31 the most, and 16 is mid-code |
| isnk0 .. isnk3 | output | 10 uA into the pin |
| isrc0, isrc1 | output | 10 uA out of the pin |
| tap | analog, test | the current of every output whose tap bit is set, into the pin for a sink and out of it for a source, held by a tester between 1.0 V and vdd - 1.0 V |
| tap_isnk0 .. tap_isnk3, tap_isrc0, tap_isrc1 | input, static, test | high steers that output's current from its own pin to `tap`. An open pin reads low |

pd and the trim bits are 3.3 V CMOS gates, must be driven to a rail and draw no static current. The tap bits are 3.3 V CMOS gates with a weak pull-down each, described under Output taps.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply vdd | 2.97 | 3.63 | V |
| junction temperature | -40 | 125 | C |
| sink terminal voltage, for the output accuracy below | 1.0 | vdd - 1.0 | V |
| source terminal voltage, for the output accuracy below | 1.0 | vdd - 1.0 | V |
| supply ramp time from 0 V | 10 us | 1 ms | |

## Electrical characteristics

Min and max are over the five corners and the conditions named, and typical is the tt corner. Each output is judged on its own, and a figure is the worst of the six.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| output current, untrimmed | mid-code, at the corner's supply and temperature | 8.08 (ff_hot) | 9.95 | 12.07 (ss_cold) | uA | extracted macro |
| untrimmed deviation from 10 uA | mid-code, 27 C, 3.3 V | -17.6 (ff_hot) | -0.5 | +21.0 (ss_cold) | % | extracted macro |
| trimmed error from 10 uA | nearest code, 27 C, 3.3 V | | 0.51 | 0.62 (sf_cold) | % | extracted macro |
| trim step | from code n to n + 1 | 1.2 (n = 0) | | 1.9 (n = 30) | % | code law |
| drift against 27 C, 3.3 V | mid-code, -40 to 125 C at the corner's supply | | 0.70 | 1.95 (ff_hot) | % | extracted macro |
| drift, every code and supply | -40 to 125 C, 2.97 to 3.63 V | | 0.81 | 2.19 (ff_hot) | % | model, `make sweeps` |
| line change | 2.97 to 3.63 V, at -40 and 125 C | | 0.24 | 0.32 (ff_hot, 125 C) | % | extracted macro |
| output change over the terminal range | 1.0 V to vdd - 1.0 V, 2.97 V, -40 and 125 C | | 0.048 | 0.051 (ff_hot) | % | extracted macro |
| mismatch between outputs, sigma | deviation from the mean of the six, 50 samples | | 0.42 to 0.66 | | % | extracted macro, tt |
| supply current, outputs excluded | mid-code | | 32.7 | | uA | extracted macro, tt |
| supply current at pd high | -40 and 125 C | 0.087 (ss_cold) | 0.19 | 0.31 (ff_hot) | uA | extracted leaves |
| output or loop current at pd high | -40 and 125 C | | 0.0002 | 0.0003 (ff_hot) | uA | extracted leaves |
| settling error 20 us after the supply passes 2.97 V or pd falls | 10 us and 1 ms ramps, pd release, -40 and 125 C | | 0.09 | 0.30 (ff_hot) | % | extracted leaves |
| settling error 20 us after pd falls, whole macro | from the pd = 1 point | | 0.0003 | 0.002 (ff_hot) | % | extracted macro, `signoff/dorbias_macro.toml` |
| time to settle within 1 % | after the supply passes 2.97 V on a 10 us ramp, or after pd falls, -40 and 125 C | | 13.0 | 15.9 (ss_cold, pd release) | us | extracted leaves |
| peak of each output over its final value | 10 us and 1 ms ramps, pd release, -40 and 125 C | | 1.00 | 1.00 | | extracted leaves |
| start-up circuit draw once settled | -40 and 125 C | 0.083 (ss_cold) | 0.18 | 0.31 (ff_hot) | uA | extracted leaves |
| output noise current density | 1 kHz, mid-code | | 12.7 (isnk0), 13.6 (isrc0) | | pA/rtHz | extracted macro, tt, estimate from .noise |
| output noise current density | 100 kHz, mid-code | | 3.7 (isnk0), 4.4 (isrc0) | | pA/rtHz | extracted macro, tt, estimate from .noise |
| output noise current | 10 Hz to 10 MHz | | 4.8 (isnk0), 4.1 (isrc0) | | nA rms | extracted macro, tt, estimate from .noise |
| change per 100 mV on the supply | current in the 10 kOhm of a load of 10 kOhm to vdd/2 with 1 pF at the pin, 1 Hz to 100 MHz, mid-code, peak over the band | | 0.39 | 0.47 (sf_cold, 0.89 MHz) | % | extracted macro |
| change per 100 mV on the supply | current in the 10 kOhm of a load of 10 kOhm to vdd/2 with 1 pF at the pin, 100 MHz to 1 GHz, mid-code, peak over the band | | 0.54 | 0.66 (ff_hot, isrc0 at 0.79 GHz) | % | extracted macro |
| output peak under supply ripple | 100 mV, 100 kHz on vdd | | 0.22 | 0.27 (ff_hot) | % | extracted macro |
| loop return ratio, peak | 1 Hz to 1 GHz, each loop | | 0.61 | 0.62 (fs_hot) | | extracted macro |
| model against transistors | -40 to 125 C, mid-code at 2.97, 3.1, 3.3, 3.5 and 3.63 V, codes 0, 5, 11, 22 and 31 at 3.3 V | | 0.19 | 0.20 (ff_hot) | % | model against extracted macro |

The noise figures come from `signoff sim signoff/dorbias.toml noise --corner tt` on the extracted macro with the taps (run by `make plots` at commit e4dbc23, which gave the figures of commit 88bf14e before the taps to the digits printed), because no row of the sign-off run uses that testbench. ngspice's `.noise` is a small-signal estimate about the operating point. The kit's rppd resistors do make noise in it. In a run with the noise of every device listed, before the gate-line capacitors went in, the 41 rppd pieces of the core gave 1.9 % of the isnk0 noise power at 1 kHz, 16.5 % at 100 kHz and 6.3 % of the integral, and the rest is MOS flicker and channel noise. The capacitor on vgs filters the core's noise above about 100 kHz, which took the integral from 6.5 to 4.9 nA rms on isnk0.

The specification's limits are 4 % for drift, 1 % for the line change, 1.5 % for the trimmed error, 1 % over the terminal range, 1 % sigma for mismatch, 1 % for settling with at most 1 uA of start-up draw, 45 uA of supply current and 1 % between the model and the transistors. The design's own rows hold the change of the current in the load's 10 kOhm over the band to 0.5 % per 100 mV on the supply and the start-up peak to 1.5 times the final value. The full table of rows and limits is in the README.

## Typical curves

The points are the transistor circuit with the extracted macro and the lines are the model fitted at the same corner.

![output against temperature](temperature.png)

![output against code](code.png)

![output against supply](supply.png)

![output against terminal voltage](compliance.png)

![start-up](startup.png)

![supply rejection](psrr.png)

![noise](noise.png)

`doc/plots.py` draws these from the sign-off run of `.ci/run` at commit a88dbc1 and the noise run (`make plots RUN=build/signoff/dorbias`). The supply-rejection plot is the psrr testbench at tt and at the worst corner, sf_cold: the change of the current in the load's 10 kOhm on isnk0 and isrc0 per 100 mV of supply, driven through the benches' 2 Ohm, with each load's reference held quiet. The plot's labels, drawn at a88dbc1, say output change; they mean this current. Above about 16 MHz the load's 1 pF takes most of the change, so the current into the pin itself changes more than these figures, and a block biased from an output should filter its own bias node. The compliance plot's left half is out_mirror alone, on the model bench's replica of the summing diode, with the terminal swept from its rail.

## Choosing the trim code

At code n the summing diode holds 52 + 31 - n units and each output holds 67, so every output is

    I_out(n) = I_mid x 67 / (83 - n)

where I_mid is the output at mid-code. The code range covers 0.807 to 1.288 times I_mid, so any part whose mid-code output lies between 7.8 and 12.4 uA can be brought to 10 uA. For a measured I_mid in uA, the nearest code is

    n = round(83 - 6.7 x I_mid)

For example, a part that gives 12.10 uA at mid-code, 27 C and 3.3 V (ss_cold) takes n = round(1.9) = 2, and one that gives 8.24 uA at 27 C and 3.3 V (ff_hot) takes n = round(27.8) = 28. These are exactly the codes that the trim testbench picks from all 32 simulated codes at those corners. The step from code n to n + 1 is 1 / (82 - n), from 1.2 % at the bottom to 1.9 % at the top, so the nearest code leaves at most about 1 % from the rounding alone. The trim scales the magnitude and leaves the temperature coefficient where it was, because the segments are units of the same summing diode. The model bench checks codes 0, 5, 11, 22 and 31 against the transistors over the whole temperature range, and the model, whose drift does not depend on the code, agrees there within 0.20 %.

## Output taps

Every output can be steered to one test pin, `tap`, where a production tester can measure it. Each output has a second cascode, the tap cascode, of the same size as its own and sharing its mirror device, with its drain on the tap bus. Static gate switches give exactly one of the two cascodes its bias (vcn for a sink, vcp for a source) and hold the other at its rail, so it is off with V_GS of about -0.3 V. No switch sits in an output's current path, and the current at the tap is the one that the output delivers to its pin, within the two cascodes' match. With tap_<output> high the output's own pin carries no current, and with every bit clear the tap carries none.

| parameter | conditions | typ | max | unit | source |
|---|---|---|---|---|---|
| tap against its own pin | each output tapped alone, tap at 1.65 V through 1 kOhm | 0.003 | 0.012 (ss_cold) | % | extracted macro |
| current left at a tapped output's pin | each output tapped alone | 4e-7 | 0.00008 (ff_hot) | uA | extracted macro |
| current at the tap, every bit clear | | 4e-7 | 0.00016 (ff_hot) | uA | extracted macro |
| DC move of an untapped output | any one other output tapped | 1e-8 | 3e-8 (ff_hot) | % | extracted macro |
| time until the untapped outputs are back within 1 % | after a bit is set or cleared, or the four sink bits are set together | 2.3 | 2.8 (ff_hot) | us | extracted macro |

The tester must hold `tap` between 1.0 V and vdd - 1.0 V while a bit is set, and must not drive it above vdd while the supply is off or ramping, because the sources' tap cascodes then run backwards into the source outputs. A sink and a source tapped together with `tap` open pass 10 uA from one to the other. With `tap` open and only sinks, or only sources, tapped, the tap bus goes to its rail and the tapped outputs turn off while the others do not move (at most 0.0006 uA at a disabled pin and 0.00002 % on the others), so the bits also serve as a per-output disable.

The tap bits are test pins, and a chip may leave them open. Each has a weak pull-down inside pd_driver, a 0.5u/10u nMOS with its gate on vdd, so an open pin reads 0 at every corner and leaves the supply and pd currents where they are (rows supply_current_open, pd_idd_open and pd_leak_open). A tap-bit pin driven high takes about 16 (14 to 18 over the process corners) uA through its pull-down at 27 C and 3.3 V. pd and the trim bits have no pull-down and must always be driven.

## Production trim

The code is picked on the tester at 27 C and 3.3 V from the four sinks' tap, which averages their own mismatch:

1. Set code 16 and the four sink tap bits, hold `tap` at 1.65 V, and read I_tap (about 40 uA) and the voltage on the pin.
2. Take n = round(83 - 67 x I_tap / 40 uA), held to 0..31.
3. Set code n and read I_tap again. Where the next code up or down brings I_tap / 4 nearer to 10 uA, take it (one step at most).
4. Clear the tap bits and write the code.

The part fails, and no code is written, when the first reading gives I_tap / 4 outside 7.76 to 12.39 uA (the trim's reach, 52/67 to 83/67 of 10 uA), when the last reading leaves I_tap / 4 further from 10 uA than half a step, 1 / (2 (82 - n)), plus 0.2 %, or when any reading was taken with the tap pin outside 1.0 V to vdd - 1.0 V. A lost contact reads 0 and fails the part instead of shipping it at code 31. A tap held near 0.5 V reads only 0.1 to 0.2 % low, which no current check can tell, so the voltage check is needed. For example, at tt the first reading gives 9.95 uA an output, the procedure picks code 16, and every output lands within 0.51 % of 10 uA.

| parameter | conditions | typ | max | unit | source |
|---|---|---|---|---|---|
| error of each output after the production trim | five corners, no mismatch | 0.51 | 0.62 (sf_cold, code 22) | % | extracted macro |
| sigma of an output's trimmed error | tt, 30 mismatch samples | 0.93 | | % | extracted macro |
| share of outputs within 1.5 % after the production trim | tt, 30 mismatch samples | 96.7 | | % | extracted macro |

At every corner the code that the procedure picks is the one that a sweep of all 32 codes finds nearest. With mismatch, each output's own deviation from the four sinks' mean (a sigma of about 0.6 %) adds to the half step, so not every output lands within 1.5 %, and the share above is what a part can expect. The tester's own current accuracy is not simulated here and adds to the error.

## Power-down and start-up

pd_driver buffers pd into pdi and pdb. With pd high, switches in the core pull the pMOS gate lines of both loops to vdd and the summing diode's gate to vss, a switch in out_mirror pulls its pMOS gate line to vdd, and the start-ups' injectors are switched off. Every output then carries less than 0.001 uA. The supply draws 0.09 to 0.31 uA, nearly all of it the start-ups' threshold branches, which stay on so that a loop that collapses is restarted and each sense node waits at its threshold level through pd.

Each loop has a level-sensing start-up that injects current while its loop carries none and is turned off by a mirrored copy of the loop current. The injectors take their current from a copy of the threshold branch, so a pd release and a slow supply ramp inject about the same current. Once the loops run, the start-ups together draw at most 0.31 uA. The outputs settle to within 0.30 % of their final value 20 us after the supply passes 2.97 V on a 10 us or 1 ms ramp, or after pd falls (extracted leaves). On the whole extracted macro, with the wiring between blocks, every output is within 0.002 % of its final value 20 us after pd falls, at the five corners (row macro_settle of `signoff/dorbias_macro.toml`). The gate-line capacitors set the settling time: every output stays within 1 % of its final value from 9.8 to 15.9 us after the supply passes 2.97 V on a 10 us ramp or after pd falls, and is already there when a 1 ms ramp passes 2.97 V.

No output rises above its final value after any of these events: the peak over the final value is 1.00 at every corner, at -40 and 125 C (row startup_peak, at most 1.5). The first start-up, whose injectors took their current from the sense node alone, peaked at 3.4 to 5.4 times the final value. The start-ups let go (their injector current falls below a tenth of its peak) 0.02 to 0.09 us after pd falls, 10 to 20 us after the start of a 10 us ramp, and 400 to 750 us into a 1 ms ramp. Start-up is not part of the Verilog-A model.

## Verilog-A model

`model/dorbias.va` has the ports of dorbias and compiles with OpenVAF (`make osdi`). The loop currents are written as I_P = ip0 / (mu(T) R_P(T)^2) and I_C = V_GS(T) / R_C(T), with mu and V_GS cubic and the resistors quadratic in T - 300.15 K, and each has a linear supply term. The copies add them with 9 and 12 units, the code law and the output ratio of 1 are constants of the design, and each output has a tanh compliance knee and a small output conductance. The supply current is kq I_sum for the loops, copies and cascode biases plus 74 / 67 of the trimmed output for out_mirror's feed and bias branches, so it follows the code. It agrees with the circuit's supply current within 0.61 % at every corner. pd, the trim bits and the tap bits are read through smooth steps at half the supply. A set tap bit moves its output's current from its own pin to `tap` with the same knee, taken at the tap's voltage. With the four sinks tapped and `tap` at 1.65 V, the model gives the tap current and the two sources within 0.16 % of the transistors at every corner. The tap-bit pull-downs are not modelled, so the bit pins draw no current in the model.

The model bench (`benches/model.py`) fits a card at every corner from short block simulations and writes it to `model.spice` in its run folder. A card for another corner must be fitted by the same bench. The model is meant for system simulations and sweeps too long for transistors, such as `make sweeps` (`doc/sweeps.md`), and it holds within 1 % of the transistors over -40 to 125 C at every corner.

## Layout

![dorbias macro layout](dorbias_layout.png)

dorbias is a hard macro of 471.5 x 196.0 um (92,398 um2). The core sits on top, and under it, from left to right, are pd_driver, the PTAT start-up, the CTAT start-up and out_mirror. The nets between them run in a band of Metal2 tracks under the core, with the ground-side lines and the tap lines between vss rails and the pMOS gate lines, cascode biases and inverse tap lines between vdd rails. vdd and vss are two 4 um Metal5 straps across the whole macro over that band, which a chip's grid can reach from above, and no capacitor lies under them. Every signal pin is a 0.3 um Metal3 pin at the bottom edge. The macro is clean in the kit's DRC, matches its schematic in LVS with all its leaves (265 devices, 21 ports), and its LEF passes signoff's lef check, all in `signoff run signoff/dorbias_macro.toml`. The kit's antenna deck, which signoff's DRC leaves out, finds no violation on the whole macro (row antenna_violations of the same configuration).

The LEF abstract is built by `make lef`, which runs Magic's `lef write` on `build/layout/dorbias.gds` and writes `build/lef/dorbias.lef` with the rest of the metal under OBS. Inputs are pd, the trim bits and the tap bits, the six outputs and tap have USE ANALOG, and vdd and vss have USE POWER and USE GROUND. The origin is the macro's lower left corner. Pin positions are the centres in that LEF.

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

![dorbias_core layout](dorbias_core.png)

The drawn core is 417.6 x 96.2 um. It holds both loops, their resistors and mirrors, the summing diode with its trim segments, and the gate-line capacitors (4 pF from vgp_p and 6 pF from vgp_c to vdd, 10 pF from vgs to vss, all MOS capacitors on their own rail). The 1:4 PTAT pair is a 3 x 3 common centroid, the CTAT pair is ABBA with end dummies, and the summing diode is one row of 83 fingers with its segments spread about the centre.

![out_mirror layout](out_mirror_layout.png)

out_mirror is 260.9 x 71.7 um. The four sinks and the feed sink form one array of 11 rows with each device's centroid at the array's centre, their cascodes a row beside it, and the pMOS diode and both sources one interleaved row under their cascodes. Every output has a tap cascode of its own cascode's size beside it, sharing its mirror device, and static gate switches that give exactly one of the two its cascode bias. The source gate filter is an rhigh in the nWell and a 2.4 pF cap_cmim, and vcp has 0.34 pF, both with their bottom plate on vdd and a vdd shield on TopMetal2 over the top plate. Each output copies 10 uA fed into a replica of the summing diode within 0.12 % (row out_mirror_ratio, 0.99 to 1.01).

![pd_driver layout](pd_driver_layout.png)

pd_driver is 69.0 x 8.8 um, three inverters for each of its twelve pins, with a weak pull-down (0.5u/10u, gate on vdd) on each tap-bit pin so that an open bit reads 0. The lines come from the second and third inverters, so each stays within 0.011 mV of its rail with its pin at 0.3 or 0.7 of the supply (row pd_driver_levels, at most 50 mV).

![start-up layout](startup_layout.png)

The start-up is a 54.4 x 39.4 um cell, used once for each loop, with 0.11 uA of draw at most per start-up once its loop runs.

Each leaf is clean in DRC and LVS and judged alone in its own configuration (`signoff/dorbias_core.toml`, `startup.toml`, `out_mirror.toml`, `pd_driver.toml`), and each ended in SIGNOFF PASS in the same CI run.
