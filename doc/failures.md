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
