* pd: supply current and the largest output or loop current at pd = 1, as the startup bench takes them

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice
.include benches/sense.spice

* At pd = 1 many nodes sit between off devices, and the operating point does not converge without a
* path to ground. 1 TOhm on every node adds a few pA.
.options rshunt=1e12

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
alterparam pdlevel = 1
reset
op

* the sense units draw from the same supply
let pd_idd_ua = 1e6 * abs(-i(vsup) - i(vsense_p) - i(vsense_c))
* the largest loop, output or tap current
let pd_leak_ua = 1e6 * abs(5 * i(vsense_p))
if 1e6 * abs(5 * i(vsense_c)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(5 * i(vsense_c))
end
if 1e6 * abs(i(vl_isnk0)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isnk0))
end
if 1e6 * abs(i(vl_isnk1)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isnk1))
end
if 1e6 * abs(i(vl_isnk2)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isnk2))
end
if 1e6 * abs(i(vl_isnk3)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isnk3))
end
if 1e6 * abs(i(vl_isrc0)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isrc0))
end
if 1e6 * abs(i(vl_isrc1)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vl_isrc1))
end
if 1e6 * abs(i(vtap)) > pd_leak_ua
  let pd_leak_ua = 1e6 * abs(i(vtap))
end
print pd_idd_ua pd_leak_ua
.endc
.end
