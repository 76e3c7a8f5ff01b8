* startup: latching level-sensing start-up for one loop

.subckt startup vdd vss pdi vgp vcp vgn

* sense copy through the loop's own cascode bias
XMS1 as vgp vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ about 5x the loop current, cheap in area
XMS2 ns vcp as vdd sg13_hv_pmos w=4u l=1u

* threshold sink, 0.3 to 0.7 uA while armed
* The latch turns it off once the loop runs, so the start-up draws only leakage when settled.
XML1 ns nsb l1 vss sg13_hv_nmos w=0.3u l=10u
XML2 l1 nsb l2 vss sg13_hv_nmos w=0.3u l=10u
XML3 l2 nsb l3 vss sg13_hv_nmos w=0.3u l=10u
XML4 l3 nsb l4 vss sg13_hv_nmos w=0.3u l=10u
XML5 l4 nsb l5 vss sg13_hv_nmos w=0.3u l=10u
XML6 l5 nsb l6 vss sg13_hv_nmos w=0.3u l=10u
XML7 l6 nsb l7 vss sg13_hv_nmos w=0.3u l=10u
XML8 l7 nsb vss vss sg13_hv_nmos w=0.3u l=10u

* latch inverter
XMI1 nsb ns vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMI2 nsb ns vss vss sg13_hv_nmos w=0.5u l=0.5u

* injector into the nMOS diode node
XMJ1 aj ns vdd vdd sg13_hv_pmos w=0.5u l=2u $ a few uA while armed
XMJ2 vgn pdi aj vdd sg13_hv_pmos w=0.5u l=0.5u $ opens at pd

* pd re-arms the latch
XMD1 ns pdi vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire load estimate
Cns ns vss 5f
Cnsb nsb vss 2f
Cas as vss 2f
Caj aj vss 2f
.ends
