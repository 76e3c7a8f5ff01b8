* tap: each output steered to the tap pin in turn, the idle bus, and the per-output disable with the tap open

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
set wr_singlescale
set wr_vecnames

* one operating point a state: its tap bits, plus 100 where the tester leaves the tap pin open
foreach state 0 1 2 4 8 16 32 115 148
  let bits = $state
  let open = 0
  if $state > 99
    let bits = $state - 100
    let open = 1
  end
  alterparam tapbits = $&bits
  alterparam tapopen = $&open
  reset
  op
  if 5 * i(vsense_p) < 0.5e-6
    echo tap: the PTAT loop carries no current in state $state
    quit 1
  end
  if 5 * i(vsense_c) < 0.5e-6
    echo tap: the CTAT loop carries no current in state $state
    quit 1
  end
  let i_isnk0 = -i(vl_isnk0)
  let i_isnk1 = -i(vl_isnk1)
  let i_isnk2 = -i(vl_isnk2)
  let i_isnk3 = -i(vl_isnk3)
  let i_isrc0 = i(vl_isrc0)
  let i_isrc1 = i(vl_isrc1)
  let i_tap = -i(vtap)
  let v_tap = v(tap)
  wrdata tap_{$state}.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_tap v_tap
end
.endc
.end
