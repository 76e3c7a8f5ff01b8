* function: operating point of the whole circuit at mid-code

.include cells/dorbias.spice
.include benches/fixture.spice

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 dorbias

.control
set num_threads=1
op
let i_ptat = @n.xdut.xcore.xmp1.nsg13_hv_nmos[ids]
let i_ctat = @n.xdut.xcore.xmc5.nsg13_hv_nmos[ids]
if i_ptat < 0.5e-6 or i_ctat < 0.5e-6
  echo function: a loop carries no current
  quit 1
end
foreach out isnk0 isnk1 isnk2 isnk3
  let iout_ua = -1e6 * i(vl_$out)
  print iout_ua
end
foreach out isrc0 isrc1
  let iout_ua = 1e6 * i(vl_$out)
  print iout_ua
end
let idd_ua = -1e6 * i(vsup)
print idd_ua
.endc
.end
