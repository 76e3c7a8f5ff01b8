* function: operating point of the whole circuit at mid-code

.include cells/dorbias.spice
.include benches/pins.spice
.include benches/taps.spice
.include benches/loads.spice
.include benches/sense.spice
.include benches/core_replica.spice
.include benches/out_mirror_replica.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1 dorbias

.control
set num_threads=1
op

* both loops must be running
let i_ptat = 5 * i(vsense_p)
let i_ctat = 5 * i(vsense_c)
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

* replica currents against the loop currents that the sense units read
* A replica whose size has left the core's shows here, and its margin would be wrong.
let unit_p = i(vsense_p)
let unit_c = i(vsense_c)
let loop_sum = 9 * unit_p + 12 * unit_c
let replica_error_pct = 0
foreach dev xmp3 xmp3c xmp4 xmp4c
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (5 * unit_p) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmp5 xmp5c
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (9 * unit_p) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmp1 xmp2 xmp6 xmp7
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (5 * unit_p) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmc3 xmc3c xmc4 xmc4c
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (5 * unit_c) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmc6 xmc6c
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (12 * unit_c) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmn1 xmn1c
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (2 * unit_c) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmc5 xmc1 xmc2
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (5 * unit_c) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmn2
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (2 * unit_c) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmsc
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmsb
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (52 / 67 * loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xms0
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (1 / 67 * loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xms1
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (2 / 67 * loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xms2
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (4 / 67 * loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xms3
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_nmos[ids]) / (8 / 67 * loop_sum) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmpb2
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (abs(@n.xreplica.xmpb3.nsg13_hv_nmos[ids])) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmcb2
  let error = 100 * abs(abs(@n.xreplica.{$dev}.nsg13_hv_pmos[ids]) / (abs(@n.xreplica.xmcb3.nsg13_hv_nmos[ids])) - 1)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
* out_mirror's replicas against the currents that their devices carry: each sink and source its own
* output, the feed branch the mean sink (it is a sink's copy), the pMOS diode the mean source and the bias
* branch 7 units of the mean sink. Below 0.1 uA the error is taken against 0.1 uA, so that a branch that a
* fault has turned off, in the circuit and in its replica alike, reads as agreeing and the outputs are
* still printed.
define replica_error(current, expected) 100 * abs(current - expected) / (expected + (expected lt 1e-7) * (1e-7 - expected))
let sink_mean = -(i(vl_isnk0) + i(vl_isnk1) + i(vl_isnk2) + i(vl_isnk3)) / 4
let source_mean = (i(vl_isrc0) + i(vl_isrc1)) / 2
foreach k 0 1 2 3
  let expected = abs(i(vl_isnk{$k}))
  foreach dev xmsink{$k} xmsinkcas{$k}
    let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_nmos[ids]), expected)
    if error > replica_error_pct
      let replica_error_pct = error
      set replica_worst = $dev
    end
  end
end
foreach k 0 1
  let expected = abs(i(vl_isrc{$k}))
  foreach dev xmsrc{$k} xmsrccas{$k}
    let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_pmos[ids]), expected)
    if error > replica_error_pct
      let replica_error_pct = error
      set replica_worst = $dev
    end
  end
end
foreach dev xmfeed xmfeedcas
  let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_nmos[ids]), sink_mean)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmbias xmbiascas
  let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_nmos[ids]), 7 / 67 * sink_mean)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmpdiode xmpdiodecas
  let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_pmos[ids]), source_mean)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
foreach dev xmbiasload
  let error = replica_error(abs(@n.xout_replica.{$dev}.nsg13_hv_pmos[ids]), 7 / 67 * sink_mean)
  if error > replica_error_pct
    let replica_error_pct = error
    set replica_worst = $dev
  end
end
print replica_error_pct
if replica_error_pct > 2
  echo function: the replica of $replica_worst does not carry the current of its own device
  quit 1
end

* worst saturation margin of the devices that carry bias current, read on the replicas
set core_nmos = ( xmp1 xmp2 xmp6 xmp7 xmpb3 xmc5 xmc1 xmc2 xmcb3 xmn2 xmsc xmsb xms0 xms1 xms2 xms3 )
set core_pmos = ( xmp3 xmp3c xmp4 xmp4c xmp5 xmp5c xmpb2 xmc3 xmc3c xmc4 xmc4c xmc6 xmc6c xmcb2 xmn1 xmn1c )
set out_nmos = ( xmsink0 xmsink1 xmsink2 xmsink3 xmsinkcas0 xmsinkcas1 xmsinkcas2 xmsinkcas3 xmfeed xmfeedcas xmbias xmbiascas )
set out_pmos = ( xmpdiode xmpdiodecas xmsrc0 xmsrc1 xmsrccas0 xmsrccas1 xmbiasload )
echo saturation margin over the core replicas $core_nmos $core_pmos
echo saturation margin over the out_mirror replicas $out_nmos $out_pmos
let sat_margin_mv = 1e4
foreach dev $core_nmos
  let margin = 1e3 * (abs(@n.xreplica.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xreplica.{$dev}.nsg13_hv_nmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = xcore.$dev
  end
end
foreach dev $core_pmos
  let margin = 1e3 * (abs(@n.xreplica.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xreplica.{$dev}.nsg13_hv_pmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = xcore.$dev
  end
end
foreach dev $out_nmos
  let margin = 1e3 * (abs(@n.xout_replica.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xout_replica.{$dev}.nsg13_hv_nmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = xout.$dev
  end
end
foreach dev $out_pmos
  let margin = 1e3 * (abs(@n.xout_replica.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xout_replica.{$dev}.nsg13_hv_pmos[vdss]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst_device = xout.$dev
  end
end
echo worst saturation margin in $worst_device
print sat_margin_mv

* the sense units draw from the same supply
let idd_ua = -1e6 * (i(vsup) + i(vsense_p) + i(vsense_c))
print idd_ua
.endc
.end
