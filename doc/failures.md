# Design failures

Each entry is a failure that a simulation showed while the circuit was being built, with its cause and the fix. All were seen on the schematic.

## Start-up latch released during a slow ramp

The first start-up latched off once the sense copy beat its threshold, so it drew nothing when settled. On the 1 ms ramp at ss_cold and 125 C the sense node rose with the supply through the leakage of the sense pMOS before the supply could run either loop, so the latch came up released. The PTAT loop stayed in a leakage state (vgn_p near 0.44 V) and the outputs settled at 43 % of their DC value. The startup bench caught it because its final value is the DC operating point and the late transient must agree with it within 1 %. A flatness check on the transient alone would have passed.

Fix: the start-up no longer latches. A weak threshold source (0.04 to 0.16 uA) stays on, the sense is an nMOS copy of the loop's own diode, and the injector fires whenever the sense is below the threshold.

## Long threshold stack stopped ngspice

A threshold source of 56 series nMOS pieces, and then of 16 pMOS pieces, each 0.3u/10u, made the operating point fail at 125 C and the pd-release transient stop with 'timestep too small'. An 8-piece stack ran cleanly.

Fix: 8 pMOS pieces under a diode-connected pMOS of the same size, which gives the same current range with fewer nodes.

## Injector on the gate line alone left the loop dead

Pulling the pMOS gate line down turned the mirror devices fully on, but the cascode bias sat near vdd - VT with no loop current, so the cascodes stayed off and no current reached the nMOS diode (ss_cold, -40 C, 10 us ramp).

Fix: a second injector device pulls the cascode bias down together with the gate line.

## Injectors joined the gate line and the cascode bias at pd

The two injector devices first shared one pd switch. At pd the gate line is clamped to vdd and the cascode bias to vss, and with ns high the two injector devices joined them: 79 uA from the supply at pd = 1. The power-down check of the startup bench caught it.

Fix: each injector device has its own pd switch.

## Trim steps not binary

The first summing diode used single fingers of 0.6, 1.2, 2.4, 4.8 and 9.6 um. Narrow-width effects made the step from code 7 to 8 26 % larger than W_b and u predict, which the trim step check rejected.

Fix: every unit is one 0.6 um finger (the base is 52 fingers, the segments 1 to 16 fingers, each output 67 fingers).

## Line regulation of the loops

With the 1:4 pair unaided the PTAT current moved 0.5 to 1.0 % over 2.97 to 3.63 V, because the K-side drain follows the supply and the loop multiplies its DIBL. The CTAT pair at L = 1 um moved 0.6 to 1.0 %.

Fix: a self-biased nMOS cascode on the pair (XMP6 stacked on the diode, XMP7 on the K side), which brings the PTAT loop to 0.01 %, and L = 2 um on the CTAT pair.

## Headroom of the pMOS copies

At ss_cold the copy devices had 28 to 43 mV above V_DSsat, under the 50 mV the design needs, because their cascodes carried more current per width than the mirror's.

Fix: cascode widths in proportion to current, and a weaker cascode bias diode (0.7u/8u) for about 120 mV.

## Summing diode cascode unlike the sink cascodes

The summing diode's cascode was 10u/1u against 48u/2u in the sinks, so its drain sat 70 mV away from theirs and the outputs came out 0.75 to 1.05 % high.

Fix: the same 48u/2u cascode.

## Simulator failures in the startup bench

The pd = 1 operating point did not converge, because many nodes sit between off devices. 1 TOhm from every node to ground (rshunt) fixed it, but then the 1 ms ramp stopped at 0.5 ms with 'timestep too small'. A 1 nF supply decoupling capacitor in the testbench, which the product has on its supply in any case, let both run.

## Small Metal3 pads in the layout

The first Metal3 landing pads under the Via2 and Via3 stacks, where a Metal2 track leaves on Metal4 into the routing channel, were smaller than the kit's minimum Metal3 area of 0.144 um2, and the kit's DRC reported M3.d. The pads are now 0.5 x 0.3 um.

## Layout script failures ended with status 0

In `klayout -zz -r` a script that raises SystemExit with a message ends with status 0 and prints nothing, so a layout that could not be drawn would have left an old GDS in place without any error. The layout script now writes its message to stderr and calls `sys.exit(1)`, and CI checks that the GDS exists.

## Extracted gate-line capacitance far above the estimate

The schematic carried 5 to 10 fF of wire load on each gate line. Extraction gives 2.2 pF of wiring over the core, with 336 fF on vgs, 164 fF on vgp_c and 130 fF on vgp_p, because the Metal2 tracks that join each row run up to 400 um. The DC rows moved by at most 0.001 % (drift at ff_hot 1.9625 % on the schematic, 1.9629 % extracted), and the return ratio still peaks at the lowest frequency of the sweep. The supply ripple did move: at ff_hot the outputs swing 0.41 % under the 100 mV, 100 kHz ripple on the extracted core against 0.19 % on the schematic (`signoff sim signoff/dorbias.toml ripple --corner ff_hot`, with and without `--schematic`). The ripple row is a stretch row and is still met, so the layout was kept. A kit capacitor from each pMOS gate line to vdd is the next step if that row must gain margin.

## Model mobility as a quadratic

The first model wrote the PTAT loop's mobility as a quadratic in T - 300.15 K. At typical it left 0.27 % at the fit points themselves and 0.32 % against the whole circuit (`signoff sim signoff/dorbias.toml model --corner tt`), because the mobility goes as a power of T and a quadratic cannot follow it over 165 K. A cubic brought the fit residual to 0.04 % and the model error to 0.19 %. The CTAT voltage took a cubic term too, for 0.005 % instead of 0.04 %.

## Cascode on the CTAT pair does not fit at ss_cold

XMC1 is a diode at about 0.72 V while XMC2's drain sits on the pMOS side at 1.70 V (typical), so DIBL puts 2.4 mV between their gate-source voltages. That is 0.42 % of I_C, and it follows the supply, so it is the CTAT loop's whole line term. We tried the PTAT pair's cure on a copy of the core: a diode XMC7 stacked on XMC1 and a cascode XMC8 under vgp_c, both 80u/2u like the pair, with XMC4C's drain moved to the new cascode gate. It runs at tt, but at ss_cold (2.97 V, -40 C) the cascode gate sits at 2.60 V and leaves 0.37 V for the pMOS mirror and its cascode. XMC4C then has V_DS 139 mV below V_DSsat. A weak-inversion XMC7 (320u/1u) only brings the gate to 2.54 V and XMC4C to -90 mV. The run was a scratch operating-point deck on the schematic at ss_cold and tt.

A longer L on the pair would hold the drains no closer and would put about 330 fF of drain capacitance on vgp_c, which costs more supply rejection than the routing fixes gain. So the pair stays as it is, and the 0.42 % term stays inside row 2 (1 %). The line bench prints the CTAT loop's own change as `ctat_change_pct`.

## Ring strips bridged across the channel

The first substrate rings joined each vertical ptap strip in Metal1 to every tie strip in its height, wherever that strip ended. The bridge from the resistor ring ran 40 um across the channel and the resistor block, and LVS found vdd, vss and most signal ports shorted through the substrate net. A strip now joins only a tie that ends within 1 um of it. The pieces of a strip first stopped 0.3 um short of the tie strips they cross, which put their pSD 0.24 um apart and broke pSD.b (0.31 um). They now stop 0.5 um short, and Metal1 joins them.

## Local straps off the 5 nm grid

The Metal3 straps between a mirror's drain track and its cascode's source track were first placed at the exact middle of the overlap of the two tracks, so their Via2 and Metal3 fell off the kit's 5 nm drawing grid. The strap position is now rounded to 10 nm. Once the cascodes moved to the channel end of their rows, a lone-pin source track (an1) was no longer lengthened for its strap and fell under the minimum Metal2 area (M2.d, 0.144 um2). Lone-pin tracks are now drawn 0.6 um long.

## Ripple left after the gate lines moved to the vdd side

With every pMOS gate line and cascode bias in vdd-side columns and shielded zones, the 100 kHz ripple at ff_hot fell from 0.41 % to 0.255 %. We then took the extracted netlist of that run and removed groups of couplings in the ripple deck (transient, whole circuit, ff_hot). Without any core wiring at all the outputs move 0.178 % (the sources; the sinks 0.133 %), so the rest comes from out_mirror and the devices. The remaining 40 fF from the four pMOS lines to ground-side nets was worth 0.057 %, and every coupling between a vdd-side and a ground-side net together (61 fF) 0.065 %. Most of the first was inside the CTAT pair, where each XMC2 drain faced the source of the next unit (rc or xc), and in the cascode rows, where vgs, vgn_p, vgn_c and vcn ran 100 um over the nWell from the cascodes at the row centre to the channel. Every other CTAT unit is now mirrored so that the two drains of a BB pair face each other, and the cascodes sit at the channel end of their rows. The figure is 0.241 %. The four lines still have 28 fF to ground-side nets, worth 0.047 % in the same test, and the nMOS gate lines 16 fF to vdd-side nets, worth 0.024 %. Most of the first is each line's capacitance to the substrate (4 to 7 fF, about half of it under the nMOS-side wiring and the nMOS drains that the line serves) and 3 fF from XMC2's drains to their own gate (vgn_c), which the routing cannot remove.

## Supply rejection above 10 kHz

The psrr testbench (`signoff sim signoff/dorbias.toml psrr`, extracted core) showed every output moving by 1.7 to 2.8 % per 100 mV on the supply, peaking between 1.4 and 3.5 MHz at every corner, against 0.5 % for row psrr_band. We looked for the path before changing anything. Scratch copies of the testbench's own deck, with the whole circuit, had one coupling capacitor of the extracted core removed or one capacitor added at a time, and the same was done on out_mirror's pgate and vcp. Each entry below is the worst sink and the worst source, peak in % per 100 mV and its frequency, at tt and at sf_cold (the worst corner).

| change | tt sinks | tt sources | sf_cold sinks | sf_cold sources |
|---|---|---|---|---|
| none | 2.30 at 2.8 MHz | 2.29 at 2.2 MHz | 2.76 at 3.2 MHz | 2.76 at 2.5 MHz |
| vgs held by 1 uF to vss | 0.07 at 100 MHz | 1.04 at 10 MHz | 0.08 at 100 MHz | 1.23 at 11 MHz |
| vgs and vcn held by 1 uF to vss | 0.02 | 1.03 at 10 MHz | 0.03 | 1.23 at 11 MHz |
| core, vgp_p to vss removed (16.8 fF) | 2.08 at 2.8 MHz | 2.11 at 2.2 MHz | 2.54 at 3.2 MHz | 2.57 at 2.5 MHz |
| core, vgp_p to vgn_p removed (13.6 fF) | 2.10 at 3.2 MHz | 2.12 at 2.2 MHz | 2.57 at 3.5 MHz | 2.59 at 2.5 MHz |
| core, vgp_p to xc removed (9.2 fF) | 2.17 | 2.19 | 2.63 | 2.65 |
| core, vgp_c to vss removed (10.0 fF) | 2.14 | 2.15 | 2.57 | 2.58 |
| core, vgp_c to vgn_c removed (4.8 fF) | 2.22 | 2.22 | 2.66 | 2.67 |
| core, vgp_c to xp, xc or rc removed (3.6, 3.0, 16.7 fF) | 2.23 to 2.28 | 2.24 to 2.28 | 2.69 to 2.74 | 2.69 to 2.74 |
| core, one ground-side coupling of vcp_p or vcp_c removed | 2.28 to 2.29 | 2.28 to 2.29 | 2.75 to 2.76 | 2.74 to 2.75 |
| core, vcp_c to dp2 removed (4.5 fF) | 2.33 | 2.32 | 2.80 | 2.79 |
| core, every ground-side coupling of vgp_p, vgp_c, vcp_p, vcp_c removed | 1.49 at 6.3 MHz | 1.60 at 4.0 MHz | 1.78 at 5.6 MHz | 1.93 at 4.0 MHz |
| core, vgs to the pMOS-side nets ap4, ap5, ac6, an1 and vdd removed (80 fF) | 2.07 at 2.2 MHz | 2.06 at 1.8 MHz | 2.45 at 2.5 MHz | 2.42 at 2.0 MHz |
| both of the last two | 0.93 at 2.5 MHz | 1.04 at 2.0 MHz | | |
| core, 2 pF from each of vgp_p, vgp_c, vcp_p, vcp_c to vdd | 1.40 at 7.9 MHz | 1.48 at 5.0 MHz | | |
| core, 10 pF from vgs to vss | 1.48 at 1.1 MHz | 1.51 at 1.0 MHz | | |
| out_mirror, pgate's 10 fF wire estimate removed | 2.30 | 2.24 at 2.2 MHz | 2.76 | 2.69 at 2.5 MHz |
| out_mirror, vcp's 10 fF wire estimate removed | 2.30 | 2.30 | 2.76 | 2.77 |
| vgs, vcn quiet, and 1 pF from pgate to vdd | | 0.66 at 7.9 MHz | | |
| vgs, vcn quiet, and pgate held to vdd by 1 uF | | 0.42 at 100 MHz | | |
| vgs, vcn quiet, and pgate and vcp held to vdd by 1 uF | | 0.31 at 100 MHz | | |

There are two paths. The first is vgs, which carries every output. It moves because the core's pMOS gate lines lag the supply through their ground-side couplings, so the copies into the summing diode change their current, and because vgs itself is coupled by 80 fF of wiring to cascode nodes that follow vdd. No single coupling dominates, and the sum of them does. The second is out_mirror's pgate, which only the sources see. The feed cascode's drain junction and its gate overlap to vcn put about 18 fF from pgate to ground, beside the 10 fF wire estimate. The pMOS diode supplies the current of that capacitance, and the sources copy it, about 1 % near 10 MHz. Cutting pgate's wire estimate gained only 0.05 %, and the feed cascode must match the sink cascodes, so the ground-side capacitance could not be cut further. A capacitor from pgate to vdd is a weak lever because below pgate's pole the error goes as omega times the ground-side capacitance over the output current and does not depend on the capacitance to vdd.

Fix in out_mirror: the two sources now take their gates (sgate) from pgate through a 100 kOhm rhigh and a 2.4 pF cap_cmim to vdd, with its bottom plate on vdd. Above about 0.6 MHz the source gates follow vdd, whatever pgate does, and no DC current flows in the resistor. A 0.34 pF cap_cmim from vcp to vdd takes the sources' peak near 100 MHz at ff_hot from 0.48 to 0.39 % (with the rerouted core below). Note that any capacitance from sgate to ground counts gm R (about 7) times as much as on pgate below the corner. With 200 kOhm and the same 10 fF wire estimate on sgate as on pgate, the 100 kHz figure of the sources at ff_hot rose from 0.41 to 0.48 %. With 100 kOhm and a 3 fF estimate for the short sgate strap it is 0.41 %, as before. The figures below are from `signoff sim signoff/dorbias.toml psrr` on the extracted core.

| corner | sinks before and after | sources before | sources after |
|---|---|---|---|
| tt | 2.30 at 2.8 MHz | 2.29 at 2.2 MHz | 0.82 at 0.56 MHz |
| ss_cold | 2.45 at 3.5 MHz | 2.45 at 2.8 MHz | 0.77 at 0.63 MHz |
| ff_hot | 2.00 at 2.0 MHz | 2.03 at 1.4 MHz | 0.96 at 0.45 MHz |
| sf_cold | 2.76 at 3.2 MHz | 2.76 at 2.5 MHz | 0.70 at 0.45 MHz |
| fs_hot | 1.74 at 2.2 MHz | 1.76 at 1.8 MHz | 0.95 at 0.63 MHz |

What is left on the sources is vgs, through the feed branch, below the filter's corner. The filter slows the sources' gates by about 0.3 us, which also takes the sources' start-up overshoot away (at ss_cold the sources peak at 1.00 to 1.04 times their final value on every event, where the sinks reach 1.6 to 3.9). The resistor adds noise below the corner, and the filter removes the core's noise above it: at tt isrc0 has 4.76 pA/rtHz at 100 kHz (4.38 before) and 4.47 nA rms from 10 Hz to 10 MHz (6.88 before).

The sinks need the core. In scratch copies of the extracted core with out_mirror as fixed, we modelled the rerouted core by removing every ground-side coupling of vgp_p, vgp_c, vcp_p and vcp_c and the couplings of vgs to the pMOS-side nets, then added kit-sized capacitors as ideal ones. Each entry is the worst output at that corner, in % per 100 mV.

| core as modelled | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| rerouted | 0.93 | 1.06 | 0.74 | 1.18 | 0.66 |
| rerouted, 1 pF from vgp_p and vgp_c to vdd, 5 pF from vgs to vss | 0.50 | 0.57 | 0.40 | 0.63 | 0.36 |
| rerouted, 2 pF from vgp_p and vgp_c to vdd | 0.43 | 0.49 | 0.39 | 0.56 | 0.34 |
| rerouted, 2 pF from vgp_p and vgp_c to vdd, 10 pF from vgs to vss | 0.34 | 0.38 | 0.39 | 0.43 | 0.29 |
| the same with 2 pF from vcp_p and vcp_c to vdd as well | 0.33 | 0.37 | 0.39 | 0.42 | 0.29 |

The last but one meets psrr_band at every corner, so the core needs the reroute, a 2 pF cap_cmim from each of vgp_p and vgp_c to vdd (about 1330 um2 each) and 10 pF from vgs to vss (about 6700 um2 of cap_cmim, which can sit above the devices). The capacitors on vcp_p and vcp_c add nothing worth their area. With these capacitors the startup bench's decks at ss_cold still settle within 0.0001 % at 20 us, and the sinks' start-up peak falls from 3.9 to 1.4 times the final value after a pd release at -40 C and from 2.5 to 1.1 on the 10 us ramp. The return ratio at fs_hot is unchanged (0.62 and 0.19, peaking at 1 Hz). The core was then redrawn and given its capacitors; the next note has the figures.

## Gate-line capacitors on the rerouted core

The redrawn core (pMOS gate lines and cascode biases over the nWell, vdd beside them, local straps, substrate rings round the resistors and the PTAT pair) still missed psrr_band without capacitors: `signoff sim signoff/dorbias.toml psrr --corner sf_cold` on the extracted core gave 2.01 % on the sinks at 3.2 MHz and 0.51 % on the sources at 0.50 MHz. The 2 pF and 10 pF found above on the modelled core were not enough on the drawn one. Three attempts, each a scratch copy of the psrr deck at sf_cold with ideal capacitors added to the extracted core (worst sink, worst source, in % per 100 mV):

| attempt | sinks | sources |
|---|---|---|
| 1: 2 pF from vgp_p and vgp_c to vdd, 10 pF from vgs to vss | 0.711 at 0.89 MHz | 0.394 at 0.32 MHz |
| 1 with 10 pF more on vgs | 0.582 | |
| 1 with 2 pF from vcp_p and vcp_c to vdd | 0.693 | |
| 1 with 10 pF from vcn to vss | 0.706 | |
| 2: 1 with 2 pF more on each of vgp_p and vgp_c | 0.509 | |
| vgp_p and vgp_c held to vdd by 1 uF | 0.376 at 5 MHz | |
| vgp_c alone held | 0.365 | |
| vgp_p alone held | 0.583 | |
| 1 with 2, 4 or 6 pF more on vgp_c | 0.564, 0.482, 0.430 | |
| 3: 1 with 4 pF more on vgp_c and 2 pF more on vgp_p | 0.426 | |
| vgs held to vss by 1 uF | 0.047 | 0.333 at 100 MHz |

vgp_c is the dominant line. It carries XMC2's 80 um drain junction and its overlap to vgn_c, both to the ground side, more than any other pMOS line, and the drawn core could not cut them: the pair must match and the cascode on it does not fit (above). So the capacitors went where the search shows they help: 4 pF from vgp_p and 6 pF from vgp_c to vdd, and 10 pF from vgs to vss. They are MOS capacitors in the empty ends of the cascode rows and beside the resistors (`cells/dorbias_core.spice`, XCGP, XCGC and XCGS). A MOS capacitor gives 3.1 to 4.2 fF/um2 here at the lines' bias against 1.5 fF/um2 for cap_cmim, so the three fit in the rows and the core grew to 417.6 by 96.2 um. The pMOS capacitors have source, drain and well on vdd and the nMOS one on vss, so each one sits on its own rail's side.

With the drawn capacitors, `signoff sim signoff/dorbias.toml psrr` on the extracted core gives 0.422 % at sf_cold (sinks at 0.71 MHz, sources 0.333 % at 100 MHz), 0.346 % at tt, 0.380 % at ss_cold, 0.393 % at ff_hot and 0.288 % at fs_hot, every corner under row psrr_band (0.5 %). The capacitors slow the lines that the start-up charges. The startup bench at ss_cold still gives startup_peak 1.0, settles within 0.023 %, keeps release_margin at 15.6 or more, and draws 0.09 uA after start-up. The stability bench at fs_hot gives a return-ratio peak of 0.62, at 1 Hz, the lowest frequency of the sweep.


## One step of a temperature sweep 1 % off

After the gate-line capacitors went in, row model_agreement failed at tt (1.78 %) and sf_cold (2.58 %) in `signoff run signoff/dorbias.toml`. The model was not at fault: in the model bench's transistor sweep at code 11, 3.3 V, the outputs were 1 % low at -32 C alone, and smooth at -33 and -31 C. In a scratch copy of that deck, a sweep that started at -32 C gave the smooth value, and so did an operating point started from the low one by nodesets. So the low point was no solution of the circuit. Stepping from -33 C, Newton's method did not converge (itl2 = 200 did not help), and ngspice's gmin stepping ended on that point. The extracted core holds 41 nets that touch no device, the bodies of the rppd segments, which signoff ties to ground by 1 POhm, and the start-ups' pull-up diodes carry only leakage. A 10 TOhm shunt from every node (`rshunt=1e13` in the configuration's ngspice options) makes the sweep smooth at every step, and it moves the outputs by 0.001 %.

## pd_driver: lines taken from the inverter at the pin

In the two-inverter pd_driver, pdb and t4b..t0b came from the inverter that sees the pin. The pd_driver_cell bench (every pin at 0.3 and at 0.7 of the supply through 1 kOhm, each line loaded by the gates it drives in dorbias), run on that schematic in a scratch copy, put these lines 91 mV below vdd at tt, 40 mV at ss_cold and 140 mV at ff_hot with the pins at 0.3 of the supply, against the 50 mV of row pd_driver_levels. At these input levels both devices of that inverter conduct.

Fix: three inverters a pin. The first drives only the second, pdi and t4..t0 come from the second, and pdb and t4b..t0b from the third. The first stage's output still sits up to 0.17 V off its rail (ff_hot), which leaves the second stage's off device below threshold. `signoff run signoff/pd_driver.toml` on the extracted pd_driver gives 0.011 mV at ff_hot as the worst line.

## rules.py: a wide line facing another wide line not measured

In the drawn pd_driver the vss and vdd Metal3 columns are 1 um wide and 0.5 um apart, a margin of 0.26 um to M3.e, but `python3 layout/rules.py build/layout/pd_driver.gds` reported no neighbour and the defined pass of 1 um. The start-up's 1 um vss and vdd columns gave the same. The script checks every metal shape against the opened copy of its layer (the lines wider than the class width) in one separation check, as the kit's deck does. A wide line is in both inputs, and KLayout's shielding lets the copy's edge, which lies exactly on the line's own edge, hide every pair from that line to another wide line. Only narrow shapes, which have no such copy, were measured.

Fix: the wide lines are also checked against each other in a space check, where each merged polygon carries its own number as a property and only pairs from different polygons count. A notch inside one polygon stays out as before. The script now gives 0.260 um on pd_driver (M3.e at (1.450, 5.352) um) and on the start-up (M3.e at (45.330, 25.230) um), against 1.000 um before, and 0.260 um on dorbias_core as before. Note that the kit's deck has the same blind spot. Its metaln table passes two 1 um Metal3 lines 0.22 um apart over a 5 um run, which the script reports as a margin of -0.020 um.

## out_mirror drawn

### Sources' supply rejection near 100 MHz

The first drawing of out_mirror missed psrr_band on both sources: `signoff sim signoff/dorbias.toml psrr --corner sf_cold -j 2` gave 0.530 % on isrc0 and 0.512 % on isrc1, both at 100 MHz, and ff_hot gave 0.603 %. The sinks were unchanged (0.418 % at 0.71 MHz). Each source drain ran down to the bottom edge on Metal3 through the pMOS rows, over the nWell and the sources' gates and under the filter capacitor's bottom plate, and picked up 1.4 fF from vdd, 0.7 fF from vcp and 0.4 fF from sgate. Near 100 MHz an output node is held only by its load's 1 pF, so every fF from a net that follows the supply puts about a thousandth of the supply's swing on it, and the 10 kOhm load turns that into current.

We found the path on scratch copies of the psrr deck with the extracted out_mirror, removing the couplings of isrc0 and isrc1 one group at a time (worst of the two sources in % per 100 mV).

| couplings of isrc0 and isrc1 removed | sf_cold | ff_hot |
|---|---|---|
| none | 0.530 | 0.603 |
| all of them | 0.313 at 0.25 MHz | 0.310 |
| to vdd (2.3 fF) | 0.412 | |
| to vcp (1.4 fF) | 0.453 | |
| to sgate (0.7 fF) | 0.491 | |
| to their own cascode's source (2.4 fF) | 0.518 | |
| to vdd and sgate | 0.379 | 0.434 |
| to vdd, sgate and vcp | 0.313 | 0.347 |

Most of the vcp share sits inside the cascodes, between their drain contacts and gates, and stays. The fix took the rest away. The source cascodes now sit side by side at the channel end of their row, each drain goes up to Metal4 at its cascode and leaves the nWell at once, and the drains run down to the bottom edge in two channel columns beside vgs and vss. The filter capacitor (now 54.2 by 29.5 um, still 2.4 pF) was moved clear of them. Which source's cascode sat nearer the channel, and which lane its drain took, moved the worst source at ff_hot between 0.449 and 0.486 %. The best arrangement has src1's cascode nearest the channel with its drain in the lane next to the fingers, so the pMOS row was turned round (src1's pairs at its ends) to keep the cascodes in its order. The worst source at ff_hot went from 0.603 % through 0.523 % and 0.486 % to 0.453 %.

With out_mirror extracted (`signoff sim signoff/dorbias.toml psrr --corner NAME -j 2`, pd_driver still schematic), psrr_band holds at every corner:

| corner | worst output | sinks | sources |
|---|---|---|---|
| tt | 0.374 % | 0.344 % at 0.63 MHz | 0.374 % at 100 MHz |
| ss_cold | 0.378 % | 0.378 % at 0.79 MHz | 0.319 % at 100 MHz |
| ff_hot | 0.453 % | 0.294 % at 0.50 MHz | 0.453 % at 100 MHz |
| sf_cold | 0.420 % | 0.420 % at 0.71 MHz | 0.399 % at 100 MHz |
| fs_hot | 0.343 % | 0.259 % at 0.56 MHz | 0.343 % at 100 MHz |

The figure at sf_cold, the corner that the row was closest to with out_mirror schematic (0.42 %), is 0.420 %. The planted fault with the filter capacitor on vss, applied to a clone of the project and rebuilt with `make layout`, gives 46.5 % at sf_cold and 37.2 % at tt on the sources.

### Extracted capacitance on pgate and sgate

The schematic carried 10 fF from pgate and 3 fF from sgate to vss as wire estimates. From `signoff extract signoff/out_mirror.toml out_mirror` the drawn pgate has 1.5 fF to vss, and with its 3.5 fF to feed_mid and 1.8 fF to vcn 6.9 fF to ground-side nets in all, against 42.5 fF to vdd. These come from the feed cascode, whose drain is pgate and which sits among the sinks' cascodes; the rest of pgate runs over the nWell beside vdd. sgate has 5.6 fF to vss against 62.8 fF to vdd, most of the latter from the TopMetal2 shield. Note that Magic gives a cap_cmim's top plate a capacitance to the substrate as if its own bottom plate were not under it: a 20 by 20 um cap_cmim alone in a scratch cell, extracted the same way, gave its top plate 3.2 fF to the substrate. Much of sgate's 5.6 fF is therefore a pessimism of the extraction. An nWell under the capacitor only took it to 5.3 fF and was left out. The sources meet psrr_band with it.

### Kit DRC on the first drawings

Each finding of the kit's deck on the new script, with its fix:
- M1.d on every gate contact of the sink array, where a Via1 lands straight on the PCell's gate pad (0.081 um2). The pad is now drawn 0.28 by 0.34 um.
- TGO.b with the sink rows' tie strip 0.8 um below the fingers. It is 0.9 um.
- M3.b between the Metal3 landing pads of two Metal4 entries 0.6 um apart, with 0.5 by 0.5 um pads. The shared helper's pads are 0.5 by 0.3 um.
- TM1.b between a shield's TopMetal1 island and the capacitor's top plate (1.62 um). The island moved 0.2 um out.
- M5.c1 at a bottom-plate stack placed past the end of the plate, and V2.c1 at a Via2 left on the sgate tab where no Metal2 runs. The stacks now follow the plate's width, and the tab has no Via2.

## The whole macro

### Supply rejection with the wiring between blocks

On the whole extracted macro psrr_band at sf_cold rose from 0.420 % (out_mirror extracted, the leaves wired ideally) to 0.471 % (`signoff run signoff/dorbias.toml` in the CI run of commit 08da0d6), on the sinks at 0.89 MHz. The row still holds, with 0.03 % to spare. The macro brings the core's port columns out of its bottom edge, so the vdd-side columns run 40 to 80 um further down the channel beside each other and past the summing diode's tracks, and then into the band. vgp_c gained 20 fF to vcp_c, 9 fF to vcp_p, 4.6 fF to pdb and 1.8 fF to vss.

We looked for the path on copies of the sf_cold psrr deck with the macro's extracted netlist, removing wiring capacitors one group at a time. Each entry is the worst output in % per 100 mV.

| wiring capacitors removed | psrr_pct |
|---|---|
| none | 0.471 |
| every one on vgp_c except to vdd | 0.414 |
| every one on vgp_p except to vdd | 0.417 |
| every one on vgs except to vss | 0.422 |
| every one on vcp_p except to vdd | 0.454 |
| every one on vcp_c except to vdd | 0.456 |
| every one on vcn except to vss | 0.464 |
| vgp_c to vss alone (9.1 fF, 7.3 fF of it in the core itself) | 0.441 |
| vgp_c to vcp_c alone (29.7 fF) | 0.459 |
| vgp_c to vcp_p alone (10.8 fF) | 0.468 |
| vgp_c to pdb alone (8.1 fF) | 0.471 |

No single coupling dominates. Each fF from vgp_c to vss costs about 0.003 %, and a fF to a cascode bias about a fifth of that, because the cascode biases follow vdd less closely than vdd itself. The larger lever is the order of the core's columns, which puts vcp_c and vcp_p beside vgp_c for the whole extension, and changing it means redrawing the core's channel. We left it, because the row holds at every corner and in the range crossings (`doc/crossings.md`).

### The pd-polarity fault stopped the function bench

In the first whole run with the macro drawn the planted fault `tests/faults/sources_pd_polarity.patch` was not caught: function ended with status 1 at every corner, which signoff counts as a crash and not as a missed row. With the sources held off, the check that out_mirror's replica carries the current of its own devices compared the feed branch with the mean source current, about zero, and stopped the deck. The feed branch is a copy of a sink and now is compared with the mean sink. Below 0.1 uA the error is taken against 0.1 uA, so a branch that is off in the circuit and in its replica alike reads as agreeing. With the fault applied function prints the two sources at -3e-7 uA and row iout_corners misses, as it should.

### Planted faults that broke each other's layout

In the CI run of commit 5cc9436 the planted fault `model_ctat_copy_11_units.patch` was reported as a failed build, which is no catch: `make layout` in its copy of the project stopped because KLayout found no SG13_dev library. The kit's PCell library writes a preprocessed module to a file of a fixed name in the temporary folder (`bondpad_code_pre.py`), imports it and deletes it, every time KLayout starts. signoff builds the three faults of `signoff/dorbias.toml` at once, each with `make layout`, so one copy deleted the file while another read it. The earlier run passed by chance. `make layout` now gives KLayout a temporary folder inside each copy's build/, so the copies no longer share the file.

## Output taps and the production trim

### A tap held at 0.5 V is no failing reading

The plan expected a tap held outside its compliance to read low, so that the procedure's last check (the reading further from 10 uA than half a step plus 0.2 %) would fail the part. On the schematic at all five corners, with the tester's 1 kOhm the tap pin sat at 0.46 V and read only 0.08 to 0.24 % low (`signoff sim signoff/dorbias.toml production_trim --schematic --samples 0`). The tap cascodes go into triode there, but the mirror devices under them stay saturated, and at ff_hot the reading is 1 % low only below about 0.3 V at the pin. A reading that is a little low but steady moves the code by nothing or by one step, and the last check passes it, so row production_trim_tap_low missed at every corner. The tester now reads back the voltage on the tap with each current, as a force-and-measure source does, and the procedure fails the part when the pin lies outside 1.0 V to vdd - 1.0 V. With that, the 0.5 V case fails the part at every corner.

### The sources back-driven from the tap during a supply ramp

The first run of the startup bench with the taps drawn gave startup_peak 8.56 at tt, -40 C on both sources, after both supply ramps (`signoff sim signoff/dorbias.toml ... startup --corner tt`, extracted leaves). The bench held the tap pin at 1.65 V while the supply ramped from 0 V. Below 1.65 V of supply the sources' tap cascodes run backwards: the tap becomes their source, their gates sit at the low supply, and they feed the tester's current through src_mid and the output cascodes into the source outputs. A tester holds the tap only with the chip powered, so the bench now holds it at half the ramping supply like the loads, and the datasheet says that the tap must not be driven above vdd.

### Supply rejection with the taps

The taps' share of psrr_band is budgeted at 0.02 % per 100 mV. On the whole extracted macro, before the taps (commit a849e00) and with them, `signoff sim signoff/dorbias.toml psrr --corner sf_cold,ff_hot` gave, in % per 100 mV:

| corner | outputs | before the taps | tap held at 1.65 V | tap open |
|---|---|---|---|---|
| sf_cold | sinks | 0.469 to 0.471 | up to 0.4735 | 0.4716 to 0.4735 |
| sf_cold | sources | 0.399, 0.355 | | 0.334, 0.334 |
| ff_hot | isnk0 | 0.338 | | 0.350 (8.9 MHz) |
| ff_hot | isnk1 to isnk3 | 0.338 | | 0.344 |
| ff_hot | sources | 0.454, 0.408 | 0.372 at most | 0.372, 0.328 |

The runs with the tap held printed only each corner's range (0.334 to 0.4735 % at sf_cold, 0.329 to 0.372 % at ff_hot), which equal the open-tap figures within 0.001 %. The taps cost the sinks 0.003 % at sf_cold and up to 0.012 % at ff_hot (isnk0), inside the share. The sources improved by 0.06 to 0.08 %. Their cascodes moved 1.2 um up into a row with two more gate lanes, and we did not trace which coupling that removed. In out_mirror alone, with the other blocks from their schematics, vcn swung 21 % more at 14 MHz with the taps: its sink switches have their gates on tkb lines, which follow vdd, and sink0_mid's wiring turns that swing into output current. 48 fF from vcn to vss took back about 0.009 % there. We added no capacitor, because the share holds on the whole macro. Above 100 MHz the same path shows more: the sinks' psrr_hf peak at 100 MHz rose from 0.146 to 0.223 % at sf_cold and from 0.123 to 0.191 % at ff_hot (isnk0), which no row bounds.

### Testbenches that still wired the old pins

The first run of `.ci/run` with the taps drawn (commit a88dbc1) ended in SIGNOFF FAIL on `signoff/dorbias_core.toml`: its core testbench instantiated pd_driver with the pins it had before the taps, and ngspice stopped with too few parameters for the subcircuit. Every other configuration passed. The testbench now gives pd_driver its six tap-bit pins and lines. In the same step `make plots` stopped because `benches/pins.spice` included the tap drivers by a path from the project's root, which the plots' and the sweeps' decks, run in a temporary folder, do not share. Each testbench now includes `benches/taps.spice` itself, as it includes the pin drivers.
