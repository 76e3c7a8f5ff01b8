* dorbias_core: PTAT and CTAT loops, summing diode with trim, cascode bias

.subckt dorbias_core vdd vss pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ vgs vcn vgp_p vcp_p vgn_p xp vgp_c vcp_c vgn_c xc

* PTAT loop, 1:4 pair with self-biased nMOS cascodes
XMP1 xp xp vss vss sg13_hv_nmos w=4u l=8u $ unit of the pair, VGT 0.35 V, 32 um2 for offset
XMP2 dp2 xp rp vss sg13_hv_nmos w=16u l=8u ng=4 $ K = 4 units, T about 0.6
XMP6 vgn_p vgn_p xp vss sg13_hv_nmos w=4u l=2u $ sets the cascode gate one VGS above xp
XMP7 vgp_p vgn_p dp2 vss sg13_hv_nmos w=16u l=2u ng=2 $ holds dp2 near xp, so the pair sees no supply

* R_P as 12 series segments of the drawn length, 57.4 kOhm with their contact heads
XRP1 rp rp1 vss rppd w=1u l=18.25u
XRP2 rp1 rp2 vss rppd w=1u l=18.25u
XRP3 rp2 rp3 vss rppd w=1u l=18.25u
XRP4 rp3 rp4 vss rppd w=1u l=18.25u
XRP5 rp4 rp5 vss rppd w=1u l=18.25u
XRP6 rp5 rp6 vss rppd w=1u l=18.25u
XRP7 rp6 rp7 vss rppd w=1u l=18.25u
XRP8 rp7 rp8 vss rppd w=1u l=18.25u
XRP9 rp8 rp9 vss rppd w=1u l=18.25u
XRP10 rp9 rp10 vss rppd w=1u l=18.25u
XRP11 rp10 rp11 vss rppd w=1u l=18.25u
XRP12 rp11 vss vss rppd w=1u l=18.25u

* PTAT mirror, units of 2u/8u at 0.49 uA
XMP3 ap3 vgp_p vdd vdd sg13_hv_pmos w=10u l=8u ng=5 $ 5 units, VGT 0.34 V
XMP3C vgp_p vcp_p ap3 vdd sg13_hv_pmos w=10u l=1u ng=2 $ LV cascode, diode side
XMP4 ap4 vgp_p vdd vdd sg13_hv_pmos w=10u l=8u ng=5 $ 5 units
XMP4C vgn_p vcp_p ap4 vdd sg13_hv_pmos w=10u l=1u ng=2

* PTAT share of the sum, 9 units
XMP5 ap5 vgp_p vdd vdd sg13_hv_pmos w=18u l=8u ng=9 $ sets the PTAT share near 0.45
XMP5C vgs vcp_p ap5 vdd sg13_hv_pmos w=18u l=1u ng=3 $ width follows current, same VSD as the mirror

* gate-line capacitors to the supply rail of their devices
* Each pMOS gate line carries about 25 to 40 fF to ground-side nets (drains of the nMOS pair, tracks), so
* above the loop's bandwidth it lags the supply and the copies' VSG moves by dvdd C_gnd / (C_vdd + C_gnd).
* The capacitor to vdd sets that share; the summing node's capacitor holds vgs to vss. Sizes from the
* supply-rejection search (doc/failures.md), in the empty parts of the rows.
XCGP vdd vgp_p vdd vdd sg13_hv_pmos w=96u l=10u ng=16 $ 4 pF to vdd at VGT 0.34 V, in the PTAT cascode row
XCGC vdd vgp_c vdd vdd sg13_hv_pmos w=144u l=10u ng=18 $ 6 pF to vdd against XMC2's drain, in the CTAT cascode row
XCGS vss vgs vss vss sg13_hv_nmos w=270u l=10u ng=15 $ 10 pF to vss at VGS 0.72 V, beside the resistors

* PTAT cascode bias
XMPB1 sbp pdi vdd vdd sg13_hv_pmos w=1u l=1u $ opens the bias branch at pd
XMPB2 vcp_p vcp_p sbp vdd sg13_hv_pmos w=0.7u l=8u $ weak diode, 0.12 V over VDSsat at ss_cold
XMPB3 vcp_p xp vss vss sg13_hv_nmos w=1u l=8u $ 0.56 uA copy of the pair unit
XMPB4 vcp_p pdi vss vss sg13_hv_nmos w=0.5u l=0.5u $ pd leaves vcp at its conducting side

* CTAT loop, stacked diode under the reference device
XMC5 xc xc vss vss sg13_hv_nmos w=40u l=1u ng=4 $ stacked diode, IC about 0.4, sets the CTAT slope
XMC1 vgn_c vgn_c xc vss sg13_hv_nmos w=80u l=2u ng=8 $ reference device, IC about 0.4
XMC2 vgp_c vgn_c rc vss sg13_hv_nmos w=80u l=2u ng=8 $ matches XMC1, L of 2 for line

* R_C as 25 series segments of the drawn length, 256 kOhm with their contact heads
XRC1 rc rc1 vss rppd w=0.5u l=19.66u
XRC2 rc1 rc2 vss rppd w=0.5u l=19.66u
XRC3 rc2 rc3 vss rppd w=0.5u l=19.66u
XRC4 rc3 rc4 vss rppd w=0.5u l=19.66u
XRC5 rc4 rc5 vss rppd w=0.5u l=19.66u
XRC6 rc5 rc6 vss rppd w=0.5u l=19.66u
XRC7 rc6 rc7 vss rppd w=0.5u l=19.66u
XRC8 rc7 rc8 vss rppd w=0.5u l=19.66u
XRC9 rc8 rc9 vss rppd w=0.5u l=19.66u
XRC10 rc9 rc10 vss rppd w=0.5u l=19.66u
XRC11 rc10 rc11 vss rppd w=0.5u l=19.66u
XRC12 rc11 rc12 vss rppd w=0.5u l=19.66u
XRC13 rc12 rc13 vss rppd w=0.5u l=19.66u
XRC14 rc13 rc14 vss rppd w=0.5u l=19.66u
XRC15 rc14 rc15 vss rppd w=0.5u l=19.66u
XRC16 rc15 rc16 vss rppd w=0.5u l=19.66u
XRC17 rc16 rc17 vss rppd w=0.5u l=19.66u
XRC18 rc17 rc18 vss rppd w=0.5u l=19.66u
XRC19 rc18 rc19 vss rppd w=0.5u l=19.66u
XRC20 rc19 rc20 vss rppd w=0.5u l=19.66u
XRC21 rc20 rc21 vss rppd w=0.5u l=19.66u
XRC22 rc21 rc22 vss rppd w=0.5u l=19.66u
XRC23 rc22 rc23 vss rppd w=0.5u l=19.66u
XRC24 rc23 rc24 vss rppd w=0.5u l=19.66u
XRC25 rc24 vss vss rppd w=0.5u l=19.66u

* CTAT mirror
XMC3 ac3 vgp_c vdd vdd sg13_hv_pmos w=10u l=8u ng=5 $ 5 units
XMC3C vgp_c vcp_c ac3 vdd sg13_hv_pmos w=10u l=1u ng=2
XMC4 ac4 vgp_c vdd vdd sg13_hv_pmos w=10u l=8u ng=5 $ 5 units
XMC4C vgn_c vcp_c ac4 vdd sg13_hv_pmos w=10u l=1u ng=2

* CTAT share of the sum, 12 units
XMC6 ac6 vgp_c vdd vdd sg13_hv_pmos w=24u l=8u ng=12
XMC6C vgs vcp_c ac6 vdd sg13_hv_pmos w=24u l=1u ng=4

* CTAT cascode bias
XMCB1 sbc pdi vdd vdd sg13_hv_pmos w=1u l=1u
XMCB2 vcp_c vcp_c sbc vdd sg13_hv_pmos w=0.7u l=8u
XMCB3 vcp_c xc vss vss sg13_hv_nmos w=8u l=1u $ 0.58 uA copy of the stacked diode
XMCB4 vcp_c pdi vss vss sg13_hv_nmos w=0.5u l=0.5u

* nMOS cascode bias, shared with out_mirror
XMN1 an1 vgp_c vdd vdd sg13_hv_pmos w=4u l=8u ng=2 $ 2 units, 0.92 uA
XMN1C vcn vcp_c an1 vdd sg13_hv_pmos w=4u l=1u
XMN2 vcn vcn vss vss sg13_hv_nmos w=0.6u l=8u $ vcn about VGS + 0.41 V, for 50 mV over VDSsat at ff_hot

* summing diode, 52 base units plus 31 trim units
* Every unit is one 0.6u finger, the same finger as the output devices, so narrow-width
* effects scale with the unit count and the trim steps stay binary.
XMSC vgs vcn ds vss sg13_hv_nmos w=48u l=2u ng=8 $ same as the sink cascodes, so ds matches their drains
XMSB ds vgs vss vss sg13_hv_nmos w=31.2u l=4u ng=52 $ W_b = 52 units
XMS0 ds g0 vss vss sg13_hv_nmos w=0.6u l=4u $ 1 unit
XMS1 ds g1 vss vss sg13_hv_nmos w=1.2u l=4u ng=2 $ 2 units
XMS2 ds g2 vss vss sg13_hv_nmos w=2.4u l=4u ng=4 $ 4 units
XMS3 ds g3 vss vss sg13_hv_nmos w=4.8u l=4u ng=8 $ 8 units
XMS4 ds g4 vss vss sg13_hv_nmos w=9.6u l=4u ng=16 $ 16 units

* segment gate switches, a set bit grounds its segment
XMG0P vgs t0b g0 vss sg13_hv_nmos w=0.5u l=0.5u
XMG0N g0 t0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG1P vgs t1b g1 vss sg13_hv_nmos w=0.5u l=0.5u
XMG1N g1 t1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG2P vgs t2b g2 vss sg13_hv_nmos w=0.5u l=0.5u
XMG2N g2 t2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG3P vgs t3b g3 vss sg13_hv_nmos w=0.5u l=0.5u
XMG3N g3 t3 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMG4P vgs t4b g4 vss sg13_hv_nmos w=0.5u l=0.5u
XMG4N g4 t4 vss vss sg13_hv_nmos w=0.5u l=0.5u

* power-down clamps
XMDP1 vgp_p pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMDP2 vgn_p pdi vss vss sg13_hv_nmos w=0.5u l=0.5u
XMDP3 xp pdi vss vss sg13_hv_nmos w=0.5u l=0.5u
XMDC1 vgp_c pdb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMDC2 vgn_c pdi vss vss sg13_hv_nmos w=0.5u l=0.5u
XMDS vgs pdi vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends
