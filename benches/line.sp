* line: outputs and loop currents over a 2.97 to 3.63 V supply sweep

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
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
+ i(vsense_p) i(vsense_c)
dc vsup 2.97 3.63 0.01
let ip = 5 * i(vsense_p)
let ic = 5 * i(vsense_c)
if vecmin(ip) < 0.2e-6
  echo line: the PTAT loop stops somewhere in the sweep
  quit 1
end
if vecmin(ic) < 0.2e-6
  echo line: the CTAT loop stops somewhere in the sweep
  quit 1
end

* index 33 is 3.3 V
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  let iout = i(vl_{$out})
  let change_pct = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[33])
  print change_pct
end

let ptat_change_pct = 100 * (vecmax(ip) - vecmin(ip)) / ip[33]
let ctat_change_pct = 100 * (vecmax(ic) - vecmin(ic)) / ic[33]
print ptat_change_pct ctat_change_pct
let ptat_297_ua = 1e6 * ip[0]
let ptat_330_ua = 1e6 * ip[33]
let ptat_363_ua = 1e6 * ip[66]
print ptat_297_ua ptat_330_ua ptat_363_ua
.endc
.end
