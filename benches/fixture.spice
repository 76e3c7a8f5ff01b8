* fixture: supply, pin drivers and output loads shared by the testbenches

.param code=16 pdlevel=0
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={floor(code)-2*floor(code/2)}

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

* static pins through a driver's output resistance
vpd pd_src 0 {pdlevel*vdd}
rpd pd_src pd 1k
vtrim4 trim4_src 0 {b4*vdd}
rtrim4 trim4_src trim4 1k
vtrim3 trim3_src 0 {b3*vdd}
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 {b2*vdd}
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 {b1*vdd}
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 {b0*vdd}
rtrim0 trim0_src trim0 1k

* loads: each output into a mid-rail bias node of the next stage
vl_isnk0 lsnk0 0 {vdd/2}
rl_isnk0 isnk0 lsnk0 10k
cl_isnk0 isnk0 0 1p
vl_isnk1 lsnk1 0 {vdd/2}
rl_isnk1 isnk1 lsnk1 10k
cl_isnk1 isnk1 0 1p
vl_isnk2 lsnk2 0 {vdd/2}
rl_isnk2 isnk2 lsnk2 10k
cl_isnk2 isnk2 0 1p
vl_isnk3 lsnk3 0 {vdd/2}
rl_isnk3 isnk3 lsnk3 10k
cl_isnk3 isnk3 0 1p
vl_isrc0 lsrc0 0 {vdd/2}
rl_isrc0 isrc0 lsrc0 10k
cl_isrc0 isrc0 0 1p
vl_isrc1 lsrc1 0 {vdd/2}
rl_isrc1 isrc1 lsrc1 10k
cl_isrc1 isrc1 0 1p
