* core_replica: the core's biased devices on copies of its labelled nets, for saturation margins

* Each net of the core is copied by a unity VCVS, so the replicas carry the core's bias without
* loading it. The sizes must follow the dorbias_core schematic.
ecopy_vdd c_vdd 0 vdd 0 1
ecopy_vss c_vss 0 vss 0 1
ecopy_xp c_xp 0 xdut.xp 0 1
ecopy_vgn_p c_vgn_p 0 xdut.vgn_p 0 1
ecopy_vgp_p c_vgp_p 0 xdut.vgp_p 0 1
ecopy_vcp_p c_vcp_p 0 xdut.vcp_p 0 1
ecopy_xc c_xc 0 xdut.xc 0 1
ecopy_vgn_c c_vgn_c 0 xdut.vgn_c 0 1
ecopy_vgp_c c_vgp_c 0 xdut.vgp_c 0 1
ecopy_vcp_c c_vcp_c 0 xdut.vcp_c 0 1
ecopy_vgs c_vgs 0 xdut.vgs 0 1
ecopy_vcn c_vcn 0 xdut.vcn 0 1
ecopy_dp2 c_dp2 0 xdut.xcore.dp2 0 1
ecopy_rp c_rp 0 xdut.xcore.rp 0 1
ecopy_ap3 c_ap3 0 xdut.xcore.ap3 0 1
ecopy_ap4 c_ap4 0 xdut.xcore.ap4 0 1
ecopy_ap5 c_ap5 0 xdut.xcore.ap5 0 1
ecopy_sbp c_sbp 0 xdut.xcore.sbp 0 1
ecopy_rc c_rc 0 xdut.xcore.rc 0 1
ecopy_ac3 c_ac3 0 xdut.xcore.ac3 0 1
ecopy_ac4 c_ac4 0 xdut.xcore.ac4 0 1
ecopy_ac6 c_ac6 0 xdut.xcore.ac6 0 1
ecopy_sbc c_sbc 0 xdut.xcore.sbc 0 1
ecopy_an1 c_an1 0 xdut.xcore.an1 0 1
ecopy_ds c_ds 0 xdut.xcore.ds 0 1
ecopy_g0 c_g0 0 xdut.xcore.g0 0 1
ecopy_g1 c_g1 0 xdut.xcore.g1 0 1
ecopy_g2 c_g2 0 xdut.xcore.g2 0 1
ecopy_g3 c_g3 0 xdut.xcore.g3 0 1

xreplica c_vdd c_vss c_xp c_vgn_p c_vgp_p c_vcp_p c_xc c_vgn_c c_vgp_c c_vcp_c c_vgs c_vcn
+ c_dp2 c_rp c_ap3 c_ap4 c_ap5 c_sbp c_rc c_ac3 c_ac4 c_ac6 c_sbc c_an1 c_ds c_g0 c_g1 c_g2 c_g3
+ core_replica

.subckt core_replica vdd vss xp vgn_p vgp_p vcp_p xc vgn_c vgp_c vcp_c vgs vcn
+ dp2 rp ap3 ap4 ap5 sbp rc ac3 ac4 ac6 sbc an1 ds g0 g1 g2 g3

* PTAT loop
XMP1 xp xp vss vss sg13_hv_nmos w=4u l=8u
XMP2 dp2 xp rp vss sg13_hv_nmos w=16u l=8u ng=4
XMP6 vgn_p vgn_p xp vss sg13_hv_nmos w=4u l=2u
XMP7 vgp_p vgn_p dp2 vss sg13_hv_nmos w=16u l=2u ng=2
XMP3 ap3 vgp_p vdd vdd sg13_hv_pmos w=10u l=8u ng=5
XMP3C vgp_p vcp_p ap3 vdd sg13_hv_pmos w=10u l=1u ng=2
XMP4 ap4 vgp_p vdd vdd sg13_hv_pmos w=10u l=8u ng=5
XMP4C vgn_p vcp_p ap4 vdd sg13_hv_pmos w=10u l=1u ng=2
XMP5 ap5 vgp_p vdd vdd sg13_hv_pmos w=18u l=8u ng=9
XMP5C vgs vcp_p ap5 vdd sg13_hv_pmos w=18u l=1u ng=3
XMPB2 vcp_p vcp_p sbp vdd sg13_hv_pmos w=0.7u l=8u
XMPB3 vcp_p xp vss vss sg13_hv_nmos w=1u l=8u

* CTAT loop
XMC5 xc xc vss vss sg13_hv_nmos w=40u l=1u ng=4
XMC1 vgn_c vgn_c xc vss sg13_hv_nmos w=80u l=2u ng=8
XMC2 vgp_c vgn_c rc vss sg13_hv_nmos w=80u l=2u ng=8
XMC3 ac3 vgp_c vdd vdd sg13_hv_pmos w=10u l=8u ng=5
XMC3C vgp_c vcp_c ac3 vdd sg13_hv_pmos w=10u l=1u ng=2
XMC4 ac4 vgp_c vdd vdd sg13_hv_pmos w=10u l=8u ng=5
XMC4C vgn_c vcp_c ac4 vdd sg13_hv_pmos w=10u l=1u ng=2
XMC6 ac6 vgp_c vdd vdd sg13_hv_pmos w=24u l=8u ng=12
XMC6C vgs vcp_c ac6 vdd sg13_hv_pmos w=24u l=1u ng=4
XMCB2 vcp_c vcp_c sbc vdd sg13_hv_pmos w=0.7u l=8u
XMCB3 vcp_c xc vss vss sg13_hv_nmos w=8u l=1u

* nMOS cascode bias
XMN1 an1 vgp_c vdd vdd sg13_hv_pmos w=4u l=8u ng=2
XMN1C vcn vcp_c an1 vdd sg13_hv_pmos w=4u l=1u
XMN2 vcn vcn vss vss sg13_hv_nmos w=0.6u l=8u

* summing diode and the segments that are on at mid-code
XMSC vgs vcn ds vss sg13_hv_nmos w=48u l=2u ng=8
XMSB ds vgs vss vss sg13_hv_nmos w=31.2u l=4u ng=52
XMS0 ds g0 vss vss sg13_hv_nmos w=0.6u l=4u
XMS1 ds g1 vss vss sg13_hv_nmos w=1.2u l=4u ng=2
XMS2 ds g2 vss vss sg13_hv_nmos w=2.4u l=4u ng=4
XMS3 ds g3 vss vss sg13_hv_nmos w=4.8u l=4u ng=8
.ends core_replica
