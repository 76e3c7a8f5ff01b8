* core: the core with both start-ups and its pin buffers, into a 67-unit copy of the summing diode

.include cells/startup.spice
.include cells/pd_driver.spice
.include benches/pins.spice
.include benches/taps.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdrv vdd vss pd trim4 trim3 trim2 trim1 trim0 pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ pd_driver
xcore vdd vss pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vgs vcn vgp_p vcp_p vgn_p xp vgp_c vcp_c vgn_c xc
+ dorbias_core
xsup vdd vss pdi pdb vgp_p vcp_p vcn xp startup
xsuc vdd vss pdi pdb vgp_c vcp_c vcn xc startup

* next stage: one output sink of out_mirror, 67 units under its cascode, into a mid-rail load
xmcopy copy_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
xmcopycas isum vcn copy_mid vss sg13_hv_nmos w=48u l=2u ng=8
vl_isum lsum 0 {vdd/2}
rl_isum isum lsum 10k
cl_isum isum 0 1p

* loop sense: one 2u/8u mirror unit under its cascode carries a fifth of its loop current
xmsense_p sp vgp_p vdd vdd sg13_hv_pmos w=2u l=8u
xmsensec_p sense_p vcp_p sp vdd sg13_hv_pmos w=2u l=1u
vsense_p sense_p 0 1
xmsense_c sc vgp_c vdd vdd sg13_hv_pmos w=2u l=8u
xmsensec_c sense_c vcp_c sc vdd sg13_hv_pmos w=2u l=1u
vsense_c sense_c 0 1

.control
set num_threads=1
op
let i_ptat = 5 * i(vsense_p)
let i_ctat = 5 * i(vsense_c)
print i_ptat i_ctat
if i_ptat < 0.5e-6
  echo core: the PTAT loop carries no current
  quit 1
end
if i_ctat < 0.5e-6
  echo core: the CTAT loop carries no current
  quit 1
end
let isum_ua = -1e6 * i(vl_isum)
print isum_ua
.endc
.end
