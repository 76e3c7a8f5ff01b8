* dorbias: bias-current generator, four 10 uA sinks and two 10 uA sources, with a test tap

.subckt dorbias vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
xdrv vdd vss pd trim4 trim3 trim2 trim1 trim0 pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ pd_driver
xcore vdd vss pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vgs vcn vgp_p vcp_p vgn_p xp vgp_c vcp_c vgn_c xc
+ dorbias_core
xsup vdd vss pdi pdb vgp_p vcp_p vcn xp startup
xsuc vdd vss pdi pdb vgp_c vcp_c vcn xc startup
xout vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ out_mirror
.ends
