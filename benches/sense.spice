* sense: mirror units on the core's gate lines, a fifth of each loop current into a bench source

* The drains sit at ground, so they stay reverse-biased while the supply ramps from 0 V. Benches that
* measure supply current take i(vsense_p) and i(vsense_c) off it.
xmsense_p sense_p_mid xdut.vgp_p vdd vdd sg13_hv_pmos w=2u l=8u
xmsensecas_p sense_p xdut.vcp_p sense_p_mid vdd sg13_hv_pmos w=2u l=1u
vsense_p sense_p 0 0
xmsense_c sense_c_mid xdut.vgp_c vdd vdd sg13_hv_pmos w=2u l=8u
xmsensecas_c sense_c xdut.vcp_c sense_c_mid vdd sg13_hv_pmos w=2u l=1u
vsense_c sense_c 0 0
