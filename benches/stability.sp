* stability: return ratio of each self-biased loop from four low-frequency injections

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/loads.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 dorbias

* test currents into the nMOS and pMOS diode node of each loop
iinj_np 0 xdut.vgn_p dc 0 ac 0
iinj_pp 0 xdut.vgp_p dc 0 ac 0
iinj_nc 0 xdut.vgn_c dc 0 ac 0
iinj_pc 0 xdut.vgp_c dc 0 ac 0

.control
set num_threads=1
op
if @n.xdut.xcore.xmp1.nsg13_hv_nmos[ids] < 0.5e-6
  echo stability: the PTAT loop carries no current
  quit 1
end
if @n.xdut.xcore.xmc5.nsg13_hv_nmos[ids] < 0.5e-6
  echo stability: the CTAT loop carries no current
  quit 1
end

alter iinj_np acmag = 1
ac lin 1 1 1
let zn = real(v(xdut.vgn_p))
let zp = real(v(xdut.vgp_p))
alter iinj_np acmag = 0

alter iinj_pp acmag = 1
ac lin 1 1 1
let zn = real(v(xdut.vgn_p))
let zp = real(v(xdut.vgp_p))
alter iinj_pp acmag = 0

alter iinj_nc acmag = 1
ac lin 1 1 1
let zn = real(v(xdut.vgn_c))
let zp = real(v(xdut.vgp_c))
alter iinj_nc acmag = 0

alter iinj_pc acmag = 1
ac lin 1 1 1
let zn = real(v(xdut.vgn_c))
let zp = real(v(xdut.vgp_c))

* z_ab is the voltage at a per current into b
let z_nn_ptat = ac1.zn
let z_pn_ptat = ac1.zp
let z_np_ptat = ac2.zn
let z_pp_ptat = ac2.zp
let z_nn_ctat = ac3.zn
let z_pn_ctat = ac3.zp
let z_np_ctat = ac4.zn
let z_pp_ctat = ac4.zp
set wr_singlescale
set wr_vecnames
wrdata stability.txt z_nn_ptat z_np_ptat z_pn_ptat z_pp_ptat z_nn_ctat z_np_ctat z_pn_ctat z_pp_ctat
.endc
.end
