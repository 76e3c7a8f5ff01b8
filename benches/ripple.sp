* ripple: outputs under a 100 mV, 100 kHz sine on the supply

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice

* supply, 100 mV amplitude
vsup vdd_src 0 dc {vdd} sin({vdd} 0.1 100k 20u)
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 50n 60u
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  meas tran i_avg avg i(vl_{$out}) from=40u to=60u
  meas tran i_max max i(vl_{$out}) from=40u to=60u
  meas tran i_min min i(vl_{$out}) from=40u to=60u
  let iout_pk_pct = 100 * max(abs(i_max - i_avg), abs(i_min - i_avg)) / abs(i_avg)
  print iout_pk_pct
end
.endc
.end
