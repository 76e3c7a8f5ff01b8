* startup_cell: supply current of one start-up once its loop runs

* smallest final loop current of each corner over -40 to 125 C, from the startup bench of the whole
* circuit: 1.79 uA at tt, 2.22 uA at ss_cold, 1.43 uA at ff_hot (the CTAT loop at 125 C each time)
.param iloop = {vdd < 3.1 ? 2.22u : vdd > 3.5 ? 1.43u : 1.79u}

* supply, and the start-up on its own supply and ground sources
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 2
vgnd vss 0 0
vdd_su vdd vdd_su 0
vss_su vss_su vss 0
vcn_su vcn_su vcn 0

* pd released, through the pin buffer's output resistance
vpdi pdi_src 0 0
rpdi pdi_src pdi 1k
epdb pdb_src 0 vdd 0 1
rpdb pdb_src pdb 1k

* loop stand-in: the loop's pMOS gate line and cascode bias, one mirror unit under its cascode into a
* copy of the CTAT loop's stacked diode, the weakest sense of the two loops, and the output cascode
* bias made from two units
iref vgp 0 {iloop}
xmref vgp vgp vdd vdd sg13_hv_pmos w=10u l=8u ng=5
ibias vcp 0 0.5u
xmbias vcp vcp vdd vdd sg13_hv_pmos w=0.7u l=8u
xmout aout vgp vdd vdd sg13_hv_pmos w=10u l=8u ng=5
xmoutc vsn vcp aout vdd sg13_hv_pmos w=10u l=1u ng=2
xmdiode vsn vsn vss vss sg13_hv_nmos w=40u l=1u ng=4
xmvcn avcn vgp vdd vdd sg13_hv_pmos w=4u l=8u ng=2
xmvcnc vcn vcp avcn vdd sg13_hv_pmos w=4u l=1u
xmvcnd vcn vcn 0 0 sg13_hv_nmos w=0.6u l=8u

xdut vdd_su vss_su pdi pdb vgp vcp vcn_su vsn startup

.control
set num_threads=1
op
let loop_ua = 1e6 * (i(vgnd) - i(vss_su))
print loop_ua
if loop_ua < 1
  echo startup_cell: the loop stand-in carries no current
  quit 1
end
* what leaves the start-up at its ground and its vcn pin
let draw_ua = 1e6 * (i(vss_su) + i(vcn_su))
print draw_ua
.endc
.end
