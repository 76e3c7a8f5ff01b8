* taps: the tap-bit pin drivers and the tester on the tap pin, shared by the testbenches

* tap bits, one bit of tapbits each (isnk0 in bit 0 to isrc1 in bit 5); pinsopen = 1 leaves the six pins
* unconnected, as a chip may
.param tapbits=0
.param pinsopen=0
.param k0={floor(tapbits)-2*floor(tapbits/2)} k1={floor(tapbits/2)-2*floor(tapbits/4)}
.param k2={floor(tapbits/4)-2*floor(tapbits/8)} k3={floor(tapbits/8)-2*floor(tapbits/16)}
.param k4={floor(tapbits/16)-2*floor(tapbits/32)} k5={floor(tapbits/32)-2*floor(tapbits/64)}
.param rbit={1k+pinsopen*1e18}
etap_isnk0 tap_isnk0_src 0 vdd_src 0 {k0}
rtap_isnk0 tap_isnk0_src tap_isnk0 {rbit}
etap_isnk1 tap_isnk1_src 0 vdd_src 0 {k1}
rtap_isnk1 tap_isnk1_src tap_isnk1 {rbit}
etap_isnk2 tap_isnk2_src 0 vdd_src 0 {k2}
rtap_isnk2 tap_isnk2_src tap_isnk2 {rbit}
etap_isnk3 tap_isnk3_src 0 vdd_src 0 {k3}
rtap_isnk3 tap_isnk3_src tap_isnk3 {rbit}
etap_isrc0 tap_isrc0_src 0 vdd_src 0 {k4}
rtap_isrc0 tap_isrc0_src tap_isrc0 {rbit}
etap_isrc1 tap_isrc1_src 0 vdd_src 0 {k5}
rtap_isrc1 tap_isrc1_src tap_isrc1 {rbit}

* the tester on the tap pin: a forced voltage through its cable and probe; tapopen = 1 leaves it open
.param vtap=1.65
.param tapopen=0
vtap tap_force 0 {vtap}
rtap tap_force tap {1k+tapopen*1e18}
ctap tap 0 5p
