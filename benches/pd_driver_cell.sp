* pd_driver_cell: buffered levels with every pin at 0.3 and at 0.7 of the supply, and with the tap bits open

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

* pins, each through its driver's 1 kOhm from a level that follows the supply
elow low_src 0 vdd_src 0 0.3
ehigh high_src 0 vdd_src 0 0.7
rpd_low low_src low_pd 1k
rtrim4_low low_src low_trim4 1k
rtrim3_low low_src low_trim3 1k
rtrim2_low low_src low_trim2 1k
rtrim1_low low_src low_trim1 1k
rtrim0_low low_src low_trim0 1k
rpd_high high_src high_pd 1k
rtrim4_high high_src high_trim4 1k
rtrim3_high high_src high_trim3 1k
rtrim2_high high_src high_trim2 1k
rtrim1_high high_src high_trim1 1k
rtrim0_high high_src high_trim0 1k
rtap_isnk0_low low_src low_tap_isnk0 1k
rtap_isnk1_low low_src low_tap_isnk1 1k
rtap_isnk2_low low_src low_tap_isnk2 1k
rtap_isnk3_low low_src low_tap_isnk3 1k
rtap_isrc0_low low_src low_tap_isrc0 1k
rtap_isrc1_low low_src low_tap_isrc1 1k
rtap_isnk0_high high_src high_tap_isnk0 1k
rtap_isnk1_high high_src high_tap_isnk1 1k
rtap_isnk2_high high_src high_tap_isnk2 1k
rtap_isnk3_high high_src high_tap_isnk3 1k
rtap_isrc0_high high_src high_tap_isrc0 1k
rtap_isrc1_high high_src high_tap_isrc1 1k

xlow vdd vss low_pd low_trim4 low_trim3 low_trim2 low_trim1 low_trim0
+ low_pdi low_pdb low_t4 low_t3 low_t2 low_t1 low_t0 low_t4b low_t3b low_t2b low_t1b low_t0b
+ low_tap_isnk0 low_tap_isnk1 low_tap_isnk2 low_tap_isnk3 low_tap_isrc0 low_tap_isrc1
+ low_tk_isnk0 low_tk_isnk1 low_tk_isnk2 low_tk_isnk3 low_tk_isrc0 low_tk_isrc1
+ low_tkb_isnk0 low_tkb_isnk1 low_tkb_isnk2 low_tkb_isnk3 low_tkb_isrc0 low_tkb_isrc1 pd_driver
xhigh vdd vss high_pd high_trim4 high_trim3 high_trim2 high_trim1 high_trim0
+ high_pdi high_pdb high_t4 high_t3 high_t2 high_t1 high_t0 high_t4b high_t3b high_t2b high_t1b high_t0b
+ high_tap_isnk0 high_tap_isnk1 high_tap_isnk2 high_tap_isnk3 high_tap_isrc0 high_tap_isrc1
+ high_tk_isnk0 high_tk_isnk1 high_tk_isnk2 high_tk_isnk3 high_tk_isrc0 high_tk_isrc1
+ high_tkb_isnk0 high_tkb_isnk1 high_tkb_isnk2 high_tkb_isnk3 high_tkb_isrc0 high_tkb_isrc1 pd_driver

* tap bits left open, as a chip may leave them, with pd and the trim bits at 0.3 of the supply
rpd_open low_src open_pd 1k
rtrim4_open low_src open_trim4 1k
rtrim3_open low_src open_trim3 1k
rtrim2_open low_src open_trim2 1k
rtrim1_open low_src open_trim1 1k
rtrim0_open low_src open_trim0 1k
xopen vdd vss open_pd open_trim4 open_trim3 open_trim2 open_trim1 open_trim0
+ open_pdi open_pdb open_t4 open_t3 open_t2 open_t1 open_t0 open_t4b open_t3b open_t2b open_t1b open_t0b
+ open_tap_isnk0 open_tap_isnk1 open_tap_isnk2 open_tap_isnk3 open_tap_isrc0 open_tap_isrc1
+ open_tk_isnk0 open_tk_isnk1 open_tk_isnk2 open_tk_isnk3 open_tk_isrc0 open_tk_isrc1
+ open_tkb_isnk0 open_tkb_isnk1 open_tkb_isnk2 open_tkb_isnk3 open_tkb_isrc0 open_tkb_isrc1 pd_driver

* gates that each line drives in dorbias, sources and drains on their own rail
.subckt pdi_gates line vdd vss
* XMPB1 and XMCB1 of the core
xm1 vdd line vdd vdd sg13_hv_pmos w=1u l=1u
xm2 vdd line vdd vdd sg13_hv_pmos w=1u l=1u
* XMPB4, XMCB4, XMDP2, XMDP3, XMDC2 and XMDS of the core, XMD1 of each start-up
xm3 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm4 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm5 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm6 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm7 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm8 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm9 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm10 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends

.subckt pdb_gates line vdd vss
* XMDP1 and XMDC1 of the core, XMpdswitch of out_mirror
xm1 vdd line vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm2 vdd line vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm3 vdd line vdd vdd sg13_hv_pmos w=1u l=0.5u
* XMJ2, XMJ4 and XMJ6 of each start-up
xm4 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm5 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm6 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm7 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm8 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm9 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends

* one segment gate switch of the core (XMGnN on t, XMGnP on tb)
.subckt trim_gate line vdd vss
xm1 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends

* tap switch gates of out_mirror: two nMOS on each sink line, two pMOS on each source line
.subckt sink_tap_gates line vdd vss
xm1 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
xm2 vss line vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends

.subckt source_tap_gates line vdd vss
xm1 vdd line vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm2 vdd line vdd vdd sg13_hv_pmos w=0.5u l=0.5u
.ends

xload_pdi_low low_pdi vdd vss pdi_gates
xload_pdb_low low_pdb vdd vss pdb_gates
xload_pdi_high high_pdi vdd vss pdi_gates
xload_pdb_high high_pdb vdd vss pdb_gates
xload_t4_low low_t4 vdd vss trim_gate
xload_t3_low low_t3 vdd vss trim_gate
xload_t2_low low_t2 vdd vss trim_gate
xload_t1_low low_t1 vdd vss trim_gate
xload_t0_low low_t0 vdd vss trim_gate
xload_t4b_low low_t4b vdd vss trim_gate
xload_t3b_low low_t3b vdd vss trim_gate
xload_t2b_low low_t2b vdd vss trim_gate
xload_t1b_low low_t1b vdd vss trim_gate
xload_t0b_low low_t0b vdd vss trim_gate
xload_t4_high high_t4 vdd vss trim_gate
xload_t3_high high_t3 vdd vss trim_gate
xload_t2_high high_t2 vdd vss trim_gate
xload_t1_high high_t1 vdd vss trim_gate
xload_t0_high high_t0 vdd vss trim_gate
xload_t4b_high high_t4b vdd vss trim_gate
xload_t3b_high high_t3b vdd vss trim_gate
xload_t2b_high high_t2b vdd vss trim_gate
xload_t1b_high high_t1b vdd vss trim_gate
xload_t0b_high high_t0b vdd vss trim_gate
xload_tk_isnk0_low low_tk_isnk0 vdd vss sink_tap_gates
xload_tkb_isnk0_low low_tkb_isnk0 vdd vss sink_tap_gates
xload_tk_isnk1_low low_tk_isnk1 vdd vss sink_tap_gates
xload_tkb_isnk1_low low_tkb_isnk1 vdd vss sink_tap_gates
xload_tk_isnk2_low low_tk_isnk2 vdd vss sink_tap_gates
xload_tkb_isnk2_low low_tkb_isnk2 vdd vss sink_tap_gates
xload_tk_isnk3_low low_tk_isnk3 vdd vss sink_tap_gates
xload_tkb_isnk3_low low_tkb_isnk3 vdd vss sink_tap_gates
xload_tk_isrc0_low low_tk_isrc0 vdd vss source_tap_gates
xload_tkb_isrc0_low low_tkb_isrc0 vdd vss source_tap_gates
xload_tk_isrc1_low low_tk_isrc1 vdd vss source_tap_gates
xload_tkb_isrc1_low low_tkb_isrc1 vdd vss source_tap_gates
xload_tk_isnk0_high high_tk_isnk0 vdd vss sink_tap_gates
xload_tkb_isnk0_high high_tkb_isnk0 vdd vss sink_tap_gates
xload_tk_isnk1_high high_tk_isnk1 vdd vss sink_tap_gates
xload_tkb_isnk1_high high_tkb_isnk1 vdd vss sink_tap_gates
xload_tk_isnk2_high high_tk_isnk2 vdd vss sink_tap_gates
xload_tkb_isnk2_high high_tkb_isnk2 vdd vss sink_tap_gates
xload_tk_isnk3_high high_tk_isnk3 vdd vss sink_tap_gates
xload_tkb_isnk3_high high_tkb_isnk3 vdd vss sink_tap_gates
xload_tk_isrc0_high high_tk_isrc0 vdd vss source_tap_gates
xload_tkb_isrc0_high high_tkb_isrc0 vdd vss source_tap_gates
xload_tk_isrc1_high high_tk_isrc1 vdd vss source_tap_gates
xload_tkb_isrc1_high high_tkb_isrc1 vdd vss source_tap_gates
xload_tk_isnk0_open open_tk_isnk0 vdd vss sink_tap_gates
xload_tkb_isnk0_open open_tkb_isnk0 vdd vss sink_tap_gates
xload_tk_isnk1_open open_tk_isnk1 vdd vss sink_tap_gates
xload_tkb_isnk1_open open_tkb_isnk1 vdd vss sink_tap_gates
xload_tk_isnk2_open open_tk_isnk2 vdd vss sink_tap_gates
xload_tkb_isnk2_open open_tkb_isnk2 vdd vss sink_tap_gates
xload_tk_isnk3_open open_tk_isnk3 vdd vss sink_tap_gates
xload_tkb_isnk3_open open_tkb_isnk3 vdd vss sink_tap_gates
xload_tk_isrc0_open open_tk_isrc0 vdd vss source_tap_gates
xload_tkb_isrc0_open open_tkb_isrc0 vdd vss source_tap_gates
xload_tk_isrc1_open open_tk_isrc1 vdd vss source_tap_gates
xload_tkb_isrc1_open open_tkb_isrc1 vdd vss source_tap_gates

.control
set num_threads=1
op

* the pins must sit where they were put
foreach pin pd trim4 trim3 trim2 trim1 trim0 tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
  if abs(v(low_$pin) / v(vdd) - 0.3) > 0.01
    echo pd_driver_cell: $pin is not at 0.3 of the supply
    quit 1
  end
  if abs(v(high_$pin) / v(vdd) - 0.7) > 0.01
    echo pd_driver_cell: $pin is not at 0.7 of the supply
    quit 1
  end
end

* distance of each line from its rail: the pin's own sense at the pin's side, the inverse at the other
foreach line pdi t4 t3 t2 t1 t0 tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1
  echo low_$line at vss
  let level_mv = 1000 * abs(v(low_$line) - v(vss))
  print level_mv
  echo high_$line at vdd
  let level_mv = 1000 * abs(v(vdd) - v(high_$line))
  print level_mv
end
foreach line pdb t4b t3b t2b t1b t0b tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
  echo low_$line at vdd
  let level_mv = 1000 * abs(v(vdd) - v(low_$line))
  print level_mv
  echo high_$line at vss
  let level_mv = 1000 * abs(v(high_$line) - v(vss))
  print level_mv
end

* open tap bits read 0: tk at vss, tkb at vdd
foreach out isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
  echo open_tk_$out at vss
  let open_level_mv = 1000 * abs(v(open_tk_$out) - v(vss))
  print open_level_mv
  echo open_tkb_$out at vdd
  let open_level_mv = 1000 * abs(v(vdd) - v(open_tkb_$out))
  print open_level_mv
end
.endc
.end
