* mismatch: deviation of each output from the mean of the six, one sample a run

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
op
if 5 * i(vsense_p) < 0.5e-6
  echo mismatch: the PTAT loop carries no current
  quit 1
end
if 5 * i(vsense_c) < 0.5e-6
  echo mismatch: the CTAT loop carries no current
  quit 1
end
let mean_ua = -1e6 * (i(vl_isnk0) + i(vl_isnk1) + i(vl_isnk2) + i(vl_isnk3) - i(vl_isrc0) - i(vl_isrc1)) / 6
let dev_isnk0_pct = 100 * (-1e6 * i(vl_isnk0) / mean_ua - 1)
let dev_isnk1_pct = 100 * (-1e6 * i(vl_isnk1) / mean_ua - 1)
let dev_isnk2_pct = 100 * (-1e6 * i(vl_isnk2) / mean_ua - 1)
let dev_isnk3_pct = 100 * (-1e6 * i(vl_isnk3) / mean_ua - 1)
let dev_isrc0_pct = 100 * (1e6 * i(vl_isrc0) / mean_ua - 1)
let dev_isrc1_pct = 100 * (1e6 * i(vl_isrc1) / mean_ua - 1)
print mean_ua
print dev_isnk0_pct dev_isnk1_pct dev_isnk2_pct dev_isnk3_pct dev_isrc0_pct dev_isrc1_pct
.endc
.end
