* startup: settling and peak after supply ramps and a pd release, start-up draw, power-down leakage and release margin

* The leaves are wired here rather than through dorbias, so that each start-up sits on its own supply and
* ground sources. Their currents give the start-up's draw and injector current without naming a device.

.param rf=1 pdhi=0 tramp=10u t0=1u

* At pd = 1 many nodes sit between off devices, and the operating point does not converge without a
* path to ground. 1 TOhm on every node adds a few pA to the leakage figures.
.options rshunt=1e12

* While the loops start at a low supply on the 1 ms ramp the node charges are tiny, and the default
* charge tolerance let the step control fail with 'timestep too small' at fs_hot, -40 C.
.options chgtol=1e-16

* supply ramp from rf*vdd through the supply's resistance and decoupling, and pd falling at t0 from pdhi*vdd
vsup vdd_src 0 pwl(0 {rf*vdd} {t0} {rf*vdd} {t0+tramp} {vdd})
rsup vdd_src vdd 2
cdec vdd 0 1n
vgnd vss 0 0
vpd pd_src 0 pwl(0 {pdhi*vdd} {t0} {pdhi*vdd} {t0+10n} 0)
rpd pd_src pd 1k
vcorner vcorner 0 {vdd}
rcorner vcorner 0 1meg

* mid-code, the set bit driven from the same supply
etrim4 trim4_src 0 vdd_src 0 1
rtrim4 trim4_src trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* every tap bit clear, the tap pin held at half the supply like the loads. A tap held at 1.65 V while the supply
* ramps from 0 V drives the sources' tap cascodes backwards into the source outputs.
rtap_isnk0 tap_isnk0 0 1k
rtap_isnk1 tap_isnk1 0 1k
rtap_isnk2 tap_isnk2 0 1k
rtap_isnk3 tap_isnk3 0 1k
rtap_isrc0 tap_isrc0 0 1k
rtap_isrc1 tap_isrc1 0 1k
etap tap_force 0 vdd_src 0 0.5
rtap tap_force tap 1k
ctap tap 0 5p

* loads at half the supply, which ramps with it
el_isnk0 lsnk0x 0 vdd_src 0 0.5
vl_isnk0 lsnk0 lsnk0x 0
rl_isnk0 isnk0 lsnk0 10k
cl_isnk0 isnk0 0 1p
el_isnk1 lsnk1x 0 vdd_src 0 0.5
vl_isnk1 lsnk1 lsnk1x 0
rl_isnk1 isnk1 lsnk1 10k
cl_isnk1 isnk1 0 1p
el_isnk2 lsnk2x 0 vdd_src 0 0.5
vl_isnk2 lsnk2 lsnk2x 0
rl_isnk2 isnk2 lsnk2 10k
cl_isnk2 isnk2 0 1p
el_isnk3 lsnk3x 0 vdd_src 0 0.5
vl_isnk3 lsnk3 lsnk3x 0
rl_isnk3 isnk3 lsnk3 10k
cl_isnk3 isnk3 0 1p
el_isrc0 lsrc0x 0 vdd_src 0 0.5
vl_isrc0 lsrc0 lsrc0x 0
rl_isrc0 isrc0 lsrc0 10k
cl_isrc0 isrc0 0 1p
el_isrc1 lsrc1x 0 vdd_src 0 0.5
vl_isrc1 lsrc1 lsrc1x 0
rl_isrc1 isrc1 lsrc1 10k
cl_isrc1 isrc1 0 1p

* the leaves of dorbias, as the top cell wires them
xdrv vdd vss pd trim4 trim3 trim2 trim1 trim0 pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ pd_driver
xcore vdd vss pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b vgs vcn vgp_p vcp_p vgn_p xp vgp_c vcp_c vgn_c xc
+ dorbias_core
xsup vdd_sup vss_sup pdi pdb vgp_p vcp_p vcn_sup xp startup
xsuc vdd_suc vss_suc pdi pdb vgp_c vcp_c vcn_suc xc startup
xout vdd vss pdb vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tap
+ tk_isnk0 tk_isnk1 tk_isnk2 tk_isnk3 tk_isrc0 tk_isrc1 tkb_isnk0 tkb_isnk1 tkb_isnk2 tkb_isnk3 tkb_isrc0 tkb_isrc1
+ out_mirror

* each start-up's own supply, ground and vcn pin
vdd_sup vdd vdd_sup 0
vss_sup vss_sup vss 0
vcn_sup vcn_sup vcn 0
vdd_suc vdd vdd_suc 0
vss_suc vss_suc vss 0
vcn_suc vcn_suc vcn 0

* loop sense: one 2u/8u mirror unit under its cascode carries a fifth of its loop current. The drains sit
* at ground, so they stay reverse-biased while the supply ramps from 0 V.
xmsense_p sense_p_mid vgp_p vdd vdd sg13_hv_pmos w=2u l=8u
xmsensecas_p sense_p vcp_p sense_p_mid vdd sg13_hv_pmos w=2u l=1u
vsense_p sense_p 0 0
xmsense_c sense_c_mid vgp_c vdd vdd sg13_hv_pmos w=2u l=8u
xmsensecas_c sense_c vcp_c sense_c_mid vdd sg13_hv_pmos w=2u l=1u
vsense_c sense_c 0 0

* release-margin probes on each start-up's sense node, open until altered
vfns_p fns_p 0 0
rfns_p xsup.ns fns_p 1e12
vfns_c fns_c 0 0
rfns_c xsuc.ns fns_c 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled DC point at pd = 0
op
let vnom = @vcorner[dc]
set vnom = "$&vnom"
let i_ptat = 5 * i(vsense_p)
let i_ctat = 5 * i(vsense_c)
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata startup_dc.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_ptat i_ctat

* start-up draw once settled: what leaves each start-up at its ground and its vcn pin. The injectors' share
* is what enters from the loop's lines, that less the start-up's supply current.
let idd_startup_ua = 1e6 * (i(vss_sup) + i(vcn_sup) + i(vss_suc) + i(vcn_suc))
let injector_na_ptat = 1e9 * (i(vss_sup) + i(vcn_sup) - i(vdd_sup))
let injector_na_ctat = 1e9 * (i(vss_suc) + i(vcn_suc) - i(vdd_suc))
print idd_startup_ua injector_na_ptat injector_na_ctat

* each start-up's supply current once settled is its threshold current, the injectors and the pull-up off
let threshold = i(vdd_sup)
set threshold_p = "$&threshold"
let threshold = i(vdd_suc)
set threshold_c = "$&threshold"

* release margin: what the sense node sinks over the threshold current, with the sense node held at
* 0.25 V, where the sense copy is saturated and the injector's diode is still off. Values are carried
* between the ops as variables.
alter vfns_p dc = 0.25
alter rfns_p = 1
op
let threshold = $threshold_p
let sense = threshold - i(vfns_p)
let release_margin = sense / threshold
echo release margin of the PTAT loop
print sense threshold release_margin
alter rfns_p = 1e12

alter vfns_c dc = 0.25
alter rfns_c = 1
op
let threshold = $threshold_c
let sense = threshold - i(vfns_c)
let release_margin = sense / threshold
echo release margin of the CTAT loop
print sense threshold release_margin
alter rfns_c = 1e12

* pd = 1: everything off, and the state the pd release starts from
alterparam pdhi = 1
reset
op
let i_ptat = 5 * i(vsense_p)
let i_ctat = 5 * i(vsense_c)
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
* the sense units draw from the same supply
let idd = -i(vsup) - i(vsense_p) - i(vsense_c)
wrdata startup_pd.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_ptat i_ctat idd
let vcp_p_pd = v(vcp_p)
let vcp_c_pd = v(vcp_c)
let vcn_pd = v(vcn)
let ns_p_pd = v(xsup.ns)
let ns_c_pd = v(xsuc.ns)
print vcp_p_pd vcp_c_pd vcn_pd ns_p_pd ns_c_pd

* each event followed for 100 us after its ramp or edge; the pd release starts from the pd = 1 point above

alterparam t0 = 5u
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1) i(vdd_sup) i(vss_sup) i(vcn_sup) i(vdd_suc) i(vss_suc) i(vcn_suc)
tran 20n 105u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
let i_inj_p = i(vss_sup) + i(vcn_sup) - i(vdd_sup)
let i_inj_c = i(vss_suc) + i(vcn_suc) - i(vdd_suc)
wrdata startup_pdrelease.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_inj_p i_inj_c
setplot new
let t_start = 5u
let t_ramp = 0
let vdd_final = $vnom
let t_late = 105u
wrdata startup_pdrelease_param.txt t_start t_ramp vdd_final t_late

alterparam rf = 0
alterparam pdhi = 0
alterparam t0 = 1u
alterparam tramp = 10u
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1) i(vdd_sup) i(vss_sup) i(vcn_sup) i(vdd_suc) i(vss_suc) i(vcn_suc)
tran 20n 111u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
let i_inj_p = i(vss_sup) + i(vcn_sup) - i(vdd_sup)
let i_inj_c = i(vss_suc) + i(vcn_suc) - i(vdd_suc)
wrdata startup_ramp10u.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_inj_p i_inj_c
setplot new
let t_start = 1u
let t_ramp = 10u
let vdd_final = $vnom
let t_late = 111u
wrdata startup_ramp10u_param.txt t_start t_ramp vdd_final t_late

alterparam tramp = 1m
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1) i(vdd_sup) i(vss_sup) i(vcn_sup) i(vdd_suc) i(vss_suc) i(vcn_suc)
tran 0.2u 1.101m
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
let i_inj_p = i(vss_sup) + i(vcn_sup) - i(vdd_sup)
let i_inj_c = i(vss_suc) + i(vcn_suc) - i(vdd_suc)
wrdata startup_ramp1m.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1 i_inj_p i_inj_c
setplot new
let t_start = 1u
let t_ramp = 1m
let vdd_final = $vnom
let t_late = 1.101m
wrdata startup_ramp1m_param.txt t_start t_ramp vdd_final t_late
.endc
.end
