* function: operating point of the whole circuit at mid-code

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/loads.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 dorbias

.control
set num_threads=1
op

* both loops must be running
let i_ptat = @n.xdut.xcore.xmp1.nsg13_hv_nmos[ids]
let i_ctat = @n.xdut.xcore.xmc5.nsg13_hv_nmos[ids]
print i_ptat i_ctat
if i_ptat < 0.5e-6
  echo function: the PTAT loop carries no current
  quit 1
end
if i_ctat < 0.5e-6
  echo function: the CTAT loop carries no current
  quit 1
end

* output currents
foreach out isnk0 isnk1 isnk2 isnk3
  let iout_ua = -1e6 * i(vl_{$out})
  print iout_ua
end
foreach out isrc0 isrc1
  let iout_ua = 1e6 * i(vl_{$out})
  print iout_ua
end

* worst saturation margin of the devices that carry bias current
let sat_margin_mv = 1e4
foreach dev xcore.xmp1 xcore.xmp2 xcore.xmp6 xcore.xmp7 xcore.xmpb3 xcore.xmc5 xcore.xmc1 xcore.xmc2 xcore.xmcb3 xcore.xmn2 xcore.xmsc xcore.xmsb xcore.xms0 xcore.xms1 xcore.xms2 xcore.xms3 xout.xmsink0 xout.xmsink1 xout.xmsink2 xout.xmsink3 xout.xmsinkcas0 xout.xmsinkcas1 xout.xmsinkcas2 xout.xmsinkcas3 xout.xmfeed xout.xmfeedcas xout.xmbias xout.xmbiascas
  let margin = 1e3 * (abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = $dev
  end
end
foreach dev xcore.xmp3 xcore.xmp3c xcore.xmp4 xcore.xmp4c xcore.xmp5 xcore.xmp5c xcore.xmpb2 xcore.xmc3 xcore.xmc3c xcore.xmc4 xcore.xmc4c xcore.xmc6 xcore.xmc6c xcore.xmcb2 xcore.xmn1 xcore.xmn1c xout.xmpdiode xout.xmpdiodecas xout.xmsrc0 xout.xmsrc1 xout.xmsrccas0 xout.xmsrccas1 xout.xmbiasload
  let margin = 1e3 * (abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = $dev
  end
end
echo worst saturation margin in $worst_device
print sat_margin_mv

let idd_ua = -1e6 * i(vsup)
print idd_ua
.endc
.end
