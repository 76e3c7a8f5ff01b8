* tap_settle: the untapped outputs after a tap bit is set, after it is cleared, and after the four sink bits are set

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/loads.spice

* supply through its resistance and decoupling
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
cdec vdd 0 1n
vgnd vss 0 0

* tap bits with 10 ns edges through the driver's 1 kOhm: isnk0 set at 5 us and cleared at 35 us, the four sinks
* set at 65 us
vbit0 bit0_src 0 pwl(0 0 5u 0 5.01u {vdd} 35u {vdd} 35.01u 0 65u 0 65.01u {vdd})
vbits bits_src 0 pwl(0 0 65u 0 65.01u {vdd})
rtap_isnk0 bit0_src tap_isnk0 1k
rtap_isnk1 bits_src tap_isnk1 1k
rtap_isnk2 bits_src tap_isnk2 1k
rtap_isnk3 bits_src tap_isnk3 1k
rtap_isrc0 tap_isrc0 0 1k
rtap_isrc1 tap_isrc1 0 1k

* the tester holding the tap pin
vtap tap_force 0 1.65
rtap tap_force tap 1k
ctap tap 0 5p

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every bit clear, the value that each untapped output returns to
op
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata tap_settle_dc.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1

save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 20n 95u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata tap_settle.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
.endc
.end
