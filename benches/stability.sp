* stability: return ratio of each self-biased loop over 1 Hz to 1 GHz, from four injections

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice
.include benches/sense.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

* The sense units add one mirror unit to the gate lines of each loop, 4 to 5 % of their gate load.

* test currents into the nMOS and pMOS diode node of each loop
iinj_np 0 xdut.vgn_p dc 0 ac 0
iinj_pp 0 xdut.vgp_p dc 0 ac 0
iinj_nc 0 xdut.vgn_c dc 0 ac 0
iinj_pc 0 xdut.vgp_c dc 0 ac 0

.control
set num_threads=1
op
if 5 * i(vsense_p) < 0.5e-6
  echo stability: the PTAT loop carries no current
  quit 1
end
if 5 * i(vsense_c) < 0.5e-6
  echo stability: the CTAT loop carries no current
  quit 1
end

alter iinj_np acmag = 1
ac dec 20 1 1g
let zn = v(xdut.vgn_p)
let zp = v(xdut.vgp_p)
alter iinj_np acmag = 0

alter iinj_pp acmag = 1
ac dec 20 1 1g
let zn = v(xdut.vgn_p)
let zp = v(xdut.vgp_p)
alter iinj_pp acmag = 0

alter iinj_nc acmag = 1
ac dec 20 1 1g
let zn = v(xdut.vgn_c)
let zp = v(xdut.vgp_c)
alter iinj_nc acmag = 0

alter iinj_pc acmag = 1
ac dec 20 1 1g
let zn = v(xdut.vgn_c)
let zp = v(xdut.vgp_c)

* z_ab is the voltage at a per current into b, written as real and imaginary parts
* A plot of our own has a real first vector as its scale, where the ac plots' scale is complex.
setplot new
let frequency_hz = real(ac1.frequency)
foreach part real imag
  let z_nn_ptat_{$part} = {$part}(ac1.zn)
  let z_pn_ptat_{$part} = {$part}(ac1.zp)
  let z_np_ptat_{$part} = {$part}(ac2.zn)
  let z_pp_ptat_{$part} = {$part}(ac2.zp)
  let z_nn_ctat_{$part} = {$part}(ac3.zn)
  let z_pn_ctat_{$part} = {$part}(ac3.zp)
  let z_np_ctat_{$part} = {$part}(ac4.zn)
  let z_pp_ctat_{$part} = {$part}(ac4.zp)
end
set wr_singlescale
set wr_vecnames
wrdata stability.txt frequency_hz
+ z_nn_ptat_real z_nn_ptat_imag z_np_ptat_real z_np_ptat_imag z_pn_ptat_real z_pn_ptat_imag z_pp_ptat_real z_pp_ptat_imag
+ z_nn_ctat_real z_nn_ctat_imag z_np_ctat_real z_np_ctat_imag z_pn_ctat_real z_pn_ctat_imag z_pp_ctat_real z_pp_ctat_imag
.endc
.end
