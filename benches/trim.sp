* trim: all 32 codes at 27 C and 3.3 V, nearest code picked by the post script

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

* made before any analysis, so they live in the const plot
let c_code = vector(32)
let c_isnk0 = vector(32)
let c_isnk1 = vector(32)
let c_isnk2 = vector(32)
let c_isnk3 = vector(32)
let c_isrc0 = vector(32)
let c_isrc1 = vector(32)

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  if 5 * i(vsense_p) < 0.5e-6
    echo trim: the PTAT loop carries no current at code $c
    quit 1
  end
  if 5 * i(vsense_c) < 0.5e-6
    echo trim: the CTAT loop carries no current at code $c
    quit 1
  end
  let const.c_isnk0[$c] = -i(vl_isnk0)
  let const.c_isnk1[$c] = -i(vl_isnk1)
  let const.c_isnk2[$c] = -i(vl_isnk2)
  let const.c_isnk3[$c] = -i(vl_isnk3)
  let const.c_isrc0[$c] = i(vl_isrc0)
  let const.c_isrc1[$c] = i(vl_isrc1)
  let const.c_code[$c] = $c
end

* wrdata needs a plot whose scale is 32 long; a 1 nV sweep of the ground source gives one cheaply
dc vgnd 0 31n 1n
let code = const.c_code
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  let i_{$out} = const.c_{$out}
end
set wr_singlescale
set wr_vecnames
wrdata trim.txt code i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
.endc
.end
