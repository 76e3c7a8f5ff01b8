* out_mirror: cascoded copies of the summed bias current

.subckt out_mirror vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1

* output sinks
XMsink0 sink0_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67 $ 67 units, as the summing diode at mid-code
XMsink1 sink1_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67 $ 67 units, as the summing diode at mid-code
XMsink2 sink2_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67 $ 67 units, as the summing diode at mid-code
XMsink3 sink3_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67 $ 67 units, as the summing diode at mid-code
XMsinkcas0 isnk0 gc_isnk0 sink0_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ wide, so the sink keeps 0.2 V over VDSsat at typical; long for Rout
XMsinkcas1 isnk1 gc_isnk1 sink1_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ wide, so the sink keeps 0.2 V over VDSsat at typical; long for Rout
XMsinkcas2 isnk2 gc_isnk2 sink2_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ wide, so the sink keeps 0.2 V over VDSsat at typical; long for Rout
XMsinkcas3 isnk3 gc_isnk3 sink3_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ wide, so the sink keeps 0.2 V over VDSsat at typical; long for Rout
XMsinktap0 tap gt_isnk0 sink0_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ same as the output cascode, so the tap reads what the pin gets
XMsinktap1 tap gt_isnk1 sink1_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ same as the output cascode, so the tap reads what the pin gets
XMsinktap2 tap gt_isnk2 sink2_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ same as the output cascode, so the tap reads what the pin gets
XMsinktap3 tap gt_isnk3 sink3_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ same as the output cascode, so the tap reads what the pin gets

* feed branch
XMfeed feed_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67 $ same as a sink, so the sources follow it 1:1
XMfeedcas pgate vcn feed_mid vss sg13_hv_nmos w=48u l=2u ng=8 $ same as a sink cascode

* pMOS mirror
XMpdiode pdiode_mid pgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4 $ same as a source, VGT 0.32 V at typical
XMpdiodecas pgate vcp pdiode_mid vdd sg13_hv_pmos w=16u l=1u ng=4 $ same as a source cascode
XMsrc0 src0_mid sgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4 $ 1:1 with the diode, 10 uA
XMsrc1 src1_mid sgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4 $ 1:1 with the diode, 10 uA
XMsrccas0 isrc0 gc_isrc0 src0_mid vdd sg13_hv_pmos w=16u l=1u ng=4 $ same as the diode cascode
XMsrccas1 isrc1 gc_isrc1 src1_mid vdd sg13_hv_pmos w=16u l=1u ng=4 $ same as the diode cascode
XMsrctap0 tap gt_isrc0 src0_mid vdd sg13_hv_pmos w=16u l=1u ng=4 $ same as the output cascode
XMsrctap1 tap gt_isrc1 src1_mid vdd sg13_hv_pmos w=16u l=1u ng=4 $ same as the output cascode

* source gate filter
* The feed cascode's drain and overlap put about 20 fF to ground on pgate, so pgate lags vdd and the
* sources copy that current error. The sources' gates take pgate through a low-pass held to vdd, so
* above about 0.6 MHz they follow vdd instead. No DC current flows in the resistor. Below the corner a
* capacitance from sgate to ground counts gm R (about 7) times as much as on pgate, so sgate is a short
* strap and R stays near 100 kOhm.
XRfilt1 pgate filt_mid vdd rhigh w=0.5u l=17u $ half of about 100 kOhm for gm R near 7, body in the nWell on vdd
XRfilt2 filt_mid sgate vdd rhigh w=0.5u l=17u $ other half, drawn beside the first
XCfilt sgate vdd cap_cmim w=54.2u l=29.5u $ 2.4 pF for a corner near 0.6 MHz, bottom plate on vdd to shield sgate from the substrate

* pMOS cascode bias
XMbias bias_mid vgs vss vss sg13_hv_nmos w=4.2u l=4u ng=7 $ 7 units, 1 uA
XMbiascas vcp vcn bias_mid vss sg13_hv_nmos w=4.8u l=2u ng=1 $ tenth of sink cascode
XMbiasload vcp vcp vdd vdd sg13_hv_pmos w=1u l=8u ng=1 $ long diode, VGT 0.73 V at 1 uA, leaves the pMOS mirror 0.15 V over VDSsat at typical
XCvcp vcp vdd cap_cmim w=15u l=15u $ 0.34 pF, holds vcp to vdd above the weak diode's pole

* tap steering
* Each output's two cascode gates: the selected one on the cascode bias, the other at its rail, so its
* V_GS is about -0.3 V. A sink's switches are nMOS from vcn and a source's pMOS from vcp, so that each
* bias line meets only devices of its own rail's side. tk is high while the bit is set, tkb low.
XMsinkon0 gc_isnk0 tkb_isnk0 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pass from vcn, 1.8 V of drive at the slow corner
XMsinkoff0 gc_isnk0 tk_isnk0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pull-down, near minimum
XMtapon0 gt_isnk0 tk_isnk0 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMtapoff0 gt_isnk0 tkb_isnk0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pull-down
XMsinkon1 gc_isnk1 tkb_isnk1 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pass from vcn, 1.8 V of drive at the slow corner
XMsinkoff1 gc_isnk1 tk_isnk1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pull-down, near minimum
XMtapon1 gt_isnk1 tk_isnk1 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMtapoff1 gt_isnk1 tkb_isnk1 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pull-down
XMsinkon2 gc_isnk2 tkb_isnk2 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pass from vcn, 1.8 V of drive at the slow corner
XMsinkoff2 gc_isnk2 tk_isnk2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pull-down, near minimum
XMtapon2 gt_isnk2 tk_isnk2 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMtapoff2 gt_isnk2 tkb_isnk2 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pull-down
XMsinkon3 gc_isnk3 tkb_isnk3 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pass from vcn, 1.8 V of drive at the slow corner
XMsinkoff3 gc_isnk3 tk_isnk3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ static pull-down, near minimum
XMtapon3 gt_isnk3 tk_isnk3 vcn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMtapoff3 gt_isnk3 tkb_isnk3 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ as the output's pull-down
XMsrcon0 gc_isrc0 tk_isrc0 vcp vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ static pass from vcp, about 4 kOhm at ss_cold against 46 fF of gate
XMsrcoff0 gc_isrc0 tkb_isrc0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ static pull-up, near minimum
XMsrctapon0 gt_isrc0 tkb_isrc0 vcp vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMsrctapoff0 gt_isrc0 tk_isrc0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ as the output's pull-up
XMsrcon1 gc_isrc1 tk_isrc1 vcp vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ static pass from vcp, about 4 kOhm at ss_cold against 46 fF of gate
XMsrcoff1 gc_isrc1 tkb_isrc1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ static pull-up, near minimum
XMsrctapon1 gt_isrc1 tkb_isrc1 vcp vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ as the output's pass device
XMsrctapoff1 gt_isrc1 tk_isrc1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 $ as the output's pull-up

* power-down
* The sinks and the bias branch have no switch of their own. They turn off because
* the core pulls vgs to vss at power-down.
XMpdswitch pgate pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ static switch, near minimum

.ends out_mirror
