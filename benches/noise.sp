* noise: output noise current of one sink and one source at mid-code, an estimate from .noise

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice
.include benches/sense.spice

* supply, with an AC value only so that it can name the noise input
vsup vdd_src 0 {vdd} ac 1
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 pin_isnk0 isnk1 isnk2 isnk3 pin_isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

* The output current into its load (10 kOhm and 1 pF to mid-rail) is read by a 0 V source and turned into
* a voltage by a noiseless CCVS of 1 V/A, so the noise voltage at n_isnk0 in V/sqrt(Hz) is the output
* noise current in A/sqrt(Hz), and its integral in V rms is the current in A rms. With the output
* resistance far above 10 kOhm the load's own noise stays in the load.
vo_isnk0 pin_isnk0 isnk0 0
hn_isnk0 n_isnk0 0 vo_isnk0 1
vo_isrc0 pin_isrc0 isrc0 0
hn_isrc0 n_isrc0 0 vo_isrc0 1

.control
set num_threads=1
op

* both loops must be running
let i_ptat = 5 * i(vsense_p)
let i_ctat = 5 * i(vsense_c)
print i_ptat i_ctat
if i_ptat < 0.5e-6
  echo noise: the PTAT loop carries no current
  quit 1
end
if i_ctat < 0.5e-6
  echo noise: the CTAT loop carries no current
  quit 1
end

* 20 points a decade from 10 Hz, so 1 kHz is point 40 and 100 kHz point 80. Each analysis makes two
* plots, the densities and the integrals, so isnk0 lands in noise1 and noise2 and isrc0 in noise3 and noise4.
set wr_singlescale
set wr_vecnames
noise v(n_isnk0) vsup dec 20 10 10meg
noise v(n_isrc0) vsup dec 20 10 10meg

setplot noise1
if abs(frequency[40] / 1e3 - 1) > 1e-6 | abs(frequency[80] / 1e5 - 1) > 1e-6 | abs(frequency[120] / 1e7 - 1) > 1e-6
  echo noise: the sweep of isnk0 misses 1 kHz, 100 kHz or 10 MHz
  quit 1
end
let isnk0_1k_pa = 1e12 * onoise_spectrum[40]
let isnk0_100k_pa = 1e12 * onoise_spectrum[80]
print isnk0_1k_pa isnk0_100k_pa
let density = onoise_spectrum
wrdata noise_isnk0.txt density

* integrated over the whole sweep, 10 Hz to 10 MHz
setplot noise2
let isnk0_rms_na = 1e9 * onoise_total
print isnk0_rms_na

setplot noise3
if abs(frequency[40] / 1e3 - 1) > 1e-6 | abs(frequency[80] / 1e5 - 1) > 1e-6 | abs(frequency[120] / 1e7 - 1) > 1e-6
  echo noise: the sweep of isrc0 misses 1 kHz, 100 kHz or 10 MHz
  quit 1
end
let isrc0_1k_pa = 1e12 * onoise_spectrum[40]
let isrc0_100k_pa = 1e12 * onoise_spectrum[80]
print isrc0_1k_pa isrc0_100k_pa
let density = onoise_spectrum
wrdata noise_isrc0.txt density

* integrated over the whole sweep, 10 Hz to 10 MHz
setplot noise4
let isrc0_rms_na = 1e9 * onoise_total
print isrc0_rms_na
.endc
.end
