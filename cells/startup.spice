* startup: level-sensing start-up for one loop

.subckt startup vdd vss pdi pdb vgp vcp vsn

* threshold source, 0.04 to 0.16 uA over corners, supply and temperature
* A diode and one long pMOS in 8 pieces of 0.3u/10u. Its current is the whole draw of the start-up
* once the loop runs, and it stays on so that a loop that collapses is restarted. Longer stacks
* stopped ngspice with 'timestep too small' at the pd release.
XMLD ld ld vdd vdd sg13_hv_pmos w=0.3u l=10u $ drops one VSG off the stack's drive
XML1 l1 pdi ld vdd sg13_hv_pmos w=0.3u l=10u
XML2 l2 pdi l1 vdd sg13_hv_pmos w=0.3u l=10u
XML3 l3 pdi l2 vdd sg13_hv_pmos w=0.3u l=10u
XML4 l4 pdi l3 vdd sg13_hv_pmos w=0.3u l=10u
XML5 l5 pdi l4 vdd sg13_hv_pmos w=0.3u l=10u
XML6 l6 pdi l5 vdd sg13_hv_pmos w=0.3u l=10u
XML7 l7 pdi l6 vdd sg13_hv_pmos w=0.3u l=10u
XML8 ns pdi l7 vdd sg13_hv_pmos w=0.3u l=10u

* sense copy of the loop's nMOS diode, which is fed through the loop's pMOS cascodes
XMS1 ns vsn vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 0.3 of the CTAT diode, 24x the PTAT unit: 4x the threshold or more at every corner

* injector: pulls the pMOS gate line and its cascode bias down while the loop is dead
* The cascode bias sits near vdd - VT with no loop current, so pulling the gate line alone
* leaves the cascodes off and the loop dead.
* Each has its own pd switch, so the two lines are never joined while pd holds them apart.
XMJ1 vgp ns aj1 vss sg13_hv_nmos w=0.5u l=2u $ some 10 uA at full drive, sub-nA once ns is low
XMJ2 aj1 pdb vss vss sg13_hv_nmos w=0.5u l=0.5u $ opens at pd
XMJ3 vcp ns aj3 vss sg13_hv_nmos w=0.5u l=2u
XMJ4 aj3 pdb vss vss sg13_hv_nmos w=0.5u l=0.5u

* pd holds ns high, so the injector fires the moment pd falls
* Without this the pMOS gate line floats after release until ns has charged, and the cascode
* bias rising under it couples it above vdd.
XMD1 ns pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* wire load estimate
Cns ns vss 5f
Cld ld vss 2f
Caj1 aj1 vss 2f
Caj3 aj3 vss 2f
.ends
