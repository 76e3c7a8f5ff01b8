* pins: static pin drivers powered from the supply, shared by the testbenches

.param code=16 pdlevel=0
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={floor(code)-2*floor(code/2)}

* a driver on the same supply, with its output resistance
epd pd_src 0 vdd_src 0 {pdlevel}
rpd pd_src pd 1k
etrim4 trim4_src 0 vdd_src 0 {b4}
rtrim4 trim4_src trim4 1k
etrim3 trim3_src 0 vdd_src 0 {b3}
rtrim3 trim3_src trim3 1k
etrim2 trim2_src 0 vdd_src 0 {b2}
rtrim2 trim2_src trim2 1k
etrim1 trim1_src 0 vdd_src 0 {b1}
rtrim1 trim1_src trim1 1k
etrim0 trim0_src 0 vdd_src 0 {b0}
rtrim0 trim0_src trim0 1k

