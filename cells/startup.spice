* startup: level-sensing start-up for one loop

.subckt startup vdd vss pdi pdb vgp vcp vcn vsn

* threshold source, 0.04 to 0.16 uA over corners, supply and temperature
* A diode and one long pMOS in 8 pieces of 0.3u/10u. It stays on, pd included, so that a loop that
* collapses is restarted and the sense node waits at its own level through pd. Longer stacks stopped
* ngspice with 'timestep too small' at the pd release.
XMLD ld ld vdd vdd sg13_hv_pmos w=0.3u l=10u $ drops one VSG off the stack's drive
XML1 l1 vss ld vdd sg13_hv_pmos w=0.3u l=10u
XML2 l2 vss l1 vdd sg13_hv_pmos w=0.3u l=10u
XML3 l3 vss l2 vdd sg13_hv_pmos w=0.3u l=10u
XML4 l4 vss l3 vdd sg13_hv_pmos w=0.3u l=10u
XML5 l5 vss l4 vdd sg13_hv_pmos w=0.3u l=10u
XML6 l6 vss l5 vdd sg13_hv_pmos w=0.3u l=10u
XML7 l7 vss l6 vdd sg13_hv_pmos w=0.3u l=10u
XML8 ns vss l7 vdd sg13_hv_pmos w=0.3u l=10u

* sense copy of the loop's nMOS diode, which is fed through the loop's pMOS cascodes
XMS1 ns vsn vss vss sg13_hv_nmos w=12u l=1u ng=2 $ 0.3 of the CTAT diode, 24x the PTAT unit: 3.9x the threshold or more at every corner

* The diode takes what the sense copy leaves of the threshold current, and the injectors mirror it.
* A dead loop gives the same injector current at every event, and it fades to zero as the sense
* copy reaches the threshold, well before the loop reaches its final current.
XMB ns ns vss vss sg13_hv_nmos w=1u l=2u $ weak inversion at the threshold current, ns 0.45 to 0.7 V

* injectors: the pMOS gate line and its cascode bias, each with its own pd switch
* The cascode bias sits near vdd - VT with no loop current, so pulling the gate line alone leaves the
* cascodes off. With the cascodes on, the loop's pMOS diode takes the injector current and the gate line
* stops above its final level; with them off it falls past it, and the loop overshoots when it starts.
* Separate switches keep the two lines apart while pd holds them at opposite rails.
XMJ1 vgp ns aj1 vss sg13_hv_nmos w=8u l=2u ng=2 $ 8x the diode, 0.3 to 1.3 uA, under the smallest loop current
XMJ2 aj1 pdb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMJ3 vcp ns aj3 vss sg13_hv_nmos w=16u l=2u ng=4 $ 16x, 0.7 to 2.5 uA, so the cascodes conduct from 1.9 V on a slow ramp
XMJ4 aj3 pdb vss vss sg13_hv_nmos w=0.5u l=0.5u

* pull-up on the output cascode bias vcn while the loop is dead
* vcn is made from the CTAT loop alone and forms microseconds after the gate lines. Until it does, the
* summing diode's cascode is off and vgs runs up to 1.9 V, which the sinks pass as a spike of 3 to 4
* times their final current once vcn comes up.
XMJ5 ak ns aj5 vss sg13_hv_nmos w=8u l=2u ng=2 $ 8x the diode
XMJ6 aj5 pdb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMK1 ak ak vdd vdd sg13_hv_pmos w=2u l=2u
XMK2 vcn ak vdd vdd sg13_hv_pmos w=8u l=2u ng=2 $ 4x, 1.3 to 5 uA against the 1 uA that sets vcn

* pd holds the sense copy off, so the sense node rests at the threshold level and not at vdd
XMD1 vsn pdi vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends
