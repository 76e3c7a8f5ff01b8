* supply: supply current less the sourced outputs, from a transient at mid-code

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

.control
set num_threads=1
save i(vsup) i(vl_isrc0) i(vl_isrc1) i(vsense_p) i(vsense_c)
tran 0.1u 40u
let ip = 5 * i(vsense_p)
let ic = 5 * i(vsense_c)
meas tran ip_end avg ip from=30u to=40u
meas tran ic_end avg ic from=30u to=40u
if ip_end < 0.5e-6
  echo supply: the PTAT loop carries no current
  quit 1
end
if ic_end < 0.5e-6
  echo supply: the CTAT loop carries no current
  quit 1
end
* the sense units draw from the same supply
let inet = -i(vsup) - i(vl_isrc0) - i(vl_isrc1) - i(vsense_p) - i(vsense_c)
meas tran inet_avg avg inet from=30u to=40u
let idd_ua = 1e6 * inet_avg
print idd_ua
.endc
.end
