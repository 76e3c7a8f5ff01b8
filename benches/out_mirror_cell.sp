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

xdut vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 out_mirror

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
