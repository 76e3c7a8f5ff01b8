* pd_driver: buffers for the power-down and trim pins

.subckt pd_driver vdd vss pd trim4 trim3 trim2 trim1 trim0 pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1
+ tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1

* Each pin sees a minimum inverter that drives only the next stage. With the pin at 0.3 or 0.7 of
* the supply both of its devices conduct, and its output stays up to 0.17 V off the rail (ff_hot), so
* no line is taken from it. Every pMOS has the nMOS length, so that a pair shares one gate column.

* power-down
XMnpdx pdx pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, one inverter of load
XMppdx pdx pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width for a trip point near mid-rail
XMnpdi pdi pdx vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ ten gates in dorbias (4 um2), 0.4 ns at ss_cold at minimum
XMppdi pdi pdx vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width
XMnpdb pdb pdi vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ nine gates in dorbias (2.5 um2), 0.6 ns at ss_cold at minimum
XMppdb pdb pdi vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width

* trim bits
XMnt4x t4x trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, one inverter of load
XMpt4x t4x trim4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width for a trip point near mid-rail
XMnt4 t4 t4x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ one segment switch and the next stage, minimum
XMpt4 t4 t4x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width
XMnt4b t4b t4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ one segment switch, minimum
XMpt4b t4b t4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width
XMnt3x t3x trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt3x t3x trim3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt3 t3 t3x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt3 t3 t3x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt3b t3b t3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt3b t3b t3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt2x t2x trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt2x t2x trim2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt2 t2 t2x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt2 t2 t2x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt2b t2b t2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt2b t2b t2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt1x t1x trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt1x t1x trim1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt1 t1 t1x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt1 t1 t1x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt1b t1b t1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt1b t1b t1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt0x t0x trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt0x t0x trim0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt0 t0 t0x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt0 t0 t0x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4
XMnt0b t0b t0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as bit 4
XMpt0b t0b t0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as bit 4

* tap bits
* A chip may leave these test pins open. A long nMOS with its gate on vdd holds an open pin at vss, so
* its first inverter draws nothing and the bit reads 0. It conducts only while the pin is driven high.
XMpull_isnk0 tap_isnk0 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ weak pull-down, a few uA at a driven 1, pA of leakage to beat when open
XMn_isnk0x tk_isnk0x tap_isnk0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum, one inverter of load
XMp_isnk0x tk_isnk0x tap_isnk0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width for a trip point near mid-rail
XMn_isnk0 tk_isnk0 tk_isnk0x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ two switch gates in out_mirror and the next stage, minimum
XMp_isnk0 tk_isnk0 tk_isnk0x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width
XMn_isnk0b tkb_isnk0 tk_isnk0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ two switch gates in out_mirror, minimum
XMp_isnk0b tkb_isnk0 tk_isnk0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the nMOS width
XMpull_isnk1 tap_isnk1 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ as tap_isnk0
XMn_isnk1x tk_isnk1x tap_isnk1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk1x tk_isnk1x tap_isnk1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk1 tk_isnk1 tk_isnk1x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk1 tk_isnk1 tk_isnk1x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk1b tkb_isnk1 tk_isnk1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk1b tkb_isnk1 tk_isnk1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMpull_isnk2 tap_isnk2 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ as tap_isnk0
XMn_isnk2x tk_isnk2x tap_isnk2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk2x tk_isnk2x tap_isnk2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk2 tk_isnk2 tk_isnk2x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk2 tk_isnk2 tk_isnk2x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk2b tkb_isnk2 tk_isnk2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk2b tkb_isnk2 tk_isnk2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMpull_isnk3 tap_isnk3 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ as tap_isnk0
XMn_isnk3x tk_isnk3x tap_isnk3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk3x tk_isnk3x tap_isnk3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk3 tk_isnk3 tk_isnk3x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk3 tk_isnk3 tk_isnk3x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isnk3b tkb_isnk3 tk_isnk3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isnk3b tkb_isnk3 tk_isnk3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMpull_isrc0 tap_isrc0 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ as tap_isnk0
XMn_isrc0x tk_isrc0x tap_isrc0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc0x tk_isrc0x tap_isrc0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isrc0 tk_isrc0 tk_isrc0x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc0 tk_isrc0 tk_isrc0x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isrc0b tkb_isrc0 tk_isrc0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc0b tkb_isrc0 tk_isrc0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMpull_isrc1 tap_isrc1 vdd vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ as tap_isnk0
XMn_isrc1x tk_isrc1x tap_isrc1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc1x tk_isrc1x tap_isrc1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isrc1 tk_isrc1 tk_isrc1x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc1 tk_isrc1 tk_isrc1x vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0
XMn_isrc1b tkb_isrc1 tk_isrc1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as tap_isnk0
XMp_isrc1b tkb_isrc1 tk_isrc1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 $ as tap_isnk0

.ends pd_driver
