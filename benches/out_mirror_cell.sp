* out_mirror_cell: each output of out_mirror over the current fed into a replica of the summing diode

.include benches/loads.spice

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0

* pd released, through the pin buffer's output resistance
epdb pdb_src 0 vdd 0 1
rpdb pdb_src pdb 1k

* the summing diode at mid-code (67 units) under its cascode, and the cascode bias diode of the core,
* each fed from a known current with a real source impedance and read by a 0 V source
iin vdd in_feed 10u
rin vdd in_feed 1g
vm_in in_feed vgs 0
xmrc vgs vcn ds vss sg13_hv_nmos w=48u l=2u ng=8
xmrd ds vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
icn vdd cn_feed 0.92u
rcn vdd cn_feed 1g
vm_cn cn_feed vcn 0
xmrn vcn vcn vss vss sg13_hv_nmos w=0.6u l=8u

* every tap bit clear, the lines driven as pd_driver drives them, the tap pin held by a tester
etkb tkb_src 0 vdd 0 1
rtk_isnk0 tk_isnk0 0 1k
rtk_isnk1 tk_isnk1 0 1k
rtk_isnk2 tk_isnk2 0 1k
rtk_isnk3 tk_isnk3 0 1k
rtk_isrc0 tk_isrc0 0 1k
rtk_isrc1 tk_isrc1 0 1k
rtkb_isnk0 tkb_src tkb_isnk0 1k
rtkb_isnk1 tkb_src tkb_isnk1 1k
rtkb_isnk2 tkb_src tkb_isnk2 1k
rtkb_isnk3 tkb_src tkb_isnk3 1k
rtkb_isrc0 tkb_src tkb_isrc0 1k
rtkb_isrc1 tkb_src tkb_isrc1 1k
vtap tap_force 0 {vdd/2}
rtap tap_force tap 1k

xdut vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ out_mirror

.control
set num_threads=1
op
let i_in = i(vm_in)
print i_in
if i_in < 9.9e-6
  echo out_mirror_cell: the replica does not take the 10 uA fed into it
  quit 1
end

* every output over the fed current, under one name
foreach out isnk0 isnk1 isnk2 isnk3
  let ratio = -i(vl_{$out}) / i_in
  print ratio
end
foreach out isrc0 isrc1
  let ratio = i(vl_{$out}) / i_in
  print ratio
end
.endc
.end
