* macro: each output of the whole macro 20 us after a pd release, from the pd = 1 operating point

.include cells/dorbias.spice

.param pdhi=0 t0=5u

* At pd = 1 many nodes sit between off devices, and the operating point does not converge without a
* path to ground. 1 TOhm on every node adds a few pA.
.options rshunt=1e12

* supply through its resistance and decoupling, pd falling at t0 from pdhi*vdd with a 10 ns edge
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
cdec vdd 0 1n
vgnd vss 0 0
vpd pd_src 0 pwl(0 {pdhi*vdd} {t0} {pdhi*vdd} {t0+10n} 0)
rpd pd_src pd 1k

* mid-code, the set bit driven from the same supply
etrim4 trim4_src 0 vdd_src 0 1
rtrim4 trim4_src trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

.include benches/loads.spice
.include benches/taps.spice

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled point at pd = 0, the final value
op
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata macro_dc.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1

* pd released at t0 from the pd = 1 point, followed for 100 us
alterparam pdhi = 1
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 20n 105u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata macro_pdrelease.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
.endc
.end
