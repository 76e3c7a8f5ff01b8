* psrr: change of the current in each output load's 10 kOhm under a small signal on the supply, 1 Hz to 1 GHz;
* the load's 1 pF takes most of the pin's change above about 16 MHz

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice

* supply, 1 V of AC through the bench's 2 Ohm
vsup vdd_src 0 dc {vdd} ac 1
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* DC current of each output, into its load
let isnk0_dc = -i(vl_isnk0)
let isnk1_dc = -i(vl_isnk1)
let isnk2_dc = -i(vl_isnk2)
let isnk3_dc = -i(vl_isnk3)
let isrc0_dc = i(vl_isrc0)
let isrc1_dc = i(vl_isrc1)
wrdata psrr_dc.txt isnk0_dc isnk1_dc isnk2_dc isnk3_dc isrc0_dc isrc1_dc

* 20 points a decade
ac dec 20 1 1g
let isnk0_ac = -i(vl_isnk0)
let isnk1_ac = -i(vl_isnk1)
let isnk2_ac = -i(vl_isnk2)
let isnk3_ac = -i(vl_isnk3)
let isrc0_ac = i(vl_isrc0)
let isrc1_ac = i(vl_isrc1)

* A plot of our own has a real first vector as its scale, where the ac plot's scale is complex.
setplot new
let frequency_hz = real(ac1.frequency)
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  let {$out}_real = real(ac1.{$out}_ac)
  let {$out}_imag = imag(ac1.{$out}_ac)
end
wrdata psrr.txt frequency_hz isnk0_real isnk0_imag isnk1_real isnk1_imag isnk2_real isnk2_imag
+ isnk3_real isnk3_imag isrc0_real isrc0_imag isrc1_real isrc1_imag
.endc
.end
