* tempco: output drift over -40 to 125 C at the corner's supply, against 27 C and 3.3 V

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
let vcorner = @vsup[dc]

* reference point, 27 C and 3.3 V, from a sweep so the corner's own temperature stays set
alter vsup dc = 3.3
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
+ i(vsense_p) i(vsense_c)
dc temp 27 27 1
let ref_ptat = 5 * i(vsense_p)
let ref_ctat = 5 * i(vsense_c)
if ref_ptat < 0.5e-6
  echo tempco: the PTAT loop carries no current at the reference point
  quit 1
end
if ref_ctat < 0.5e-6
  echo tempco: the CTAT loop carries no current at the reference point
  quit 1
end
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  let ref_{$out} = i(vl_{$out})
end

* 1 C sweep at the corner's supply
alter vsup dc = $&vcorner
dc temp -40 125 1
let ip = 5 * i(vsense_p)
let ic = 5 * i(vsense_c)
if vecmin(ip) < 0.2e-6
  echo tempco: the PTAT loop stops somewhere in the sweep
  quit 1
end
if vecmin(ic) < 0.2e-6
  echo tempco: the CTAT loop stops somewhere in the sweep
  quit 1
end

foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  let ratio = i(vl_{$out}) / dc1.ref_{$out}
  let drift_pct = 100 * vecmax(abs(ratio - 1))
  print drift_pct
end

* each loop's own slope and the balance, for the error budget
* XMP5 and XMC6 copy 9 and 12 units of the loops' 5-unit mirrors into the summing diode
set ptat_units = 9
set ctat_units = 12
let ptat_slope_ppm = 1e6 * (ip[165] - ip[0]) / (165 * dc1.ref_ptat)
let ctat_slope_ppm = 1e6 * (ic[165] - ic[0]) / (165 * dc1.ref_ctat)
let ptat_share = $ptat_units * dc1.ref_ptat / ($ptat_units * dc1.ref_ptat + $ctat_units * dc1.ref_ctat)
print ptat_slope_ppm ctat_slope_ppm ptat_share

* mirror scaling: the output against the copy-weighted loop sum, over temperature
let loop_sum = $ptat_units * ip + $ctat_units * ic
let scaling = i(vl_isnk0) / loop_sum
let mirror_pct = 100 * vecmax(abs(scaling / scaling[67] - 1))
print mirror_pct
* index 67 is 27 C: the shift from 3.3 V to the corner's supply alone
let supply_shift_pct = 100 * (i(vl_isnk0)[67] / dc1.ref_isnk0 - 1)
print supply_shift_pct
let cold_pct = 100 * (i(vl_isnk0)[0] / dc1.ref_isnk0 - 1)
let hot_pct = 100 * (i(vl_isnk0)[165] / dc1.ref_isnk0 - 1)
print cold_pct hot_pct
.endc
.end
