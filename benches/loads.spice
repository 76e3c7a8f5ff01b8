* loads: each output into a mid-rail bias node of the next stage, shared by the testbenches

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
