* compliance: each output terminal swept from 1.0 V to supply - 1.0 V, the others at mid-rail

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vmid = @vsup[dc] / 2
let vtop = @vsup[dc] - 1
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  alter rl_{$out} = 1
  dc vl_{$out} 1.0 $&vtop 0.01
  let iout = i(vl_{$out})
  let change_pct = 100 * (vecmax(iout) - vecmin(iout)) / abs(mean(iout))
  print change_pct
  wrdata compliance_{$out}.txt iout
  alter rl_{$out} = 10k
  alter vl_{$out} dc = $&vmid
end
.endc
.end
