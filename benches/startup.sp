* startup: settling after supply ramps and a pd release, power-down leakage and release margin

.include cells/dorbias.spice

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

.include benches/sense.spice

xdut vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 dorbias

* release-margin probes on each start-up's sense node, open until altered
vfns_p fns_p 0 0
rfns_p xdut.xsup.ns fns_p 1e12
vfns_c fns_c 0 0
rfns_c xdut.xsuc.ns fns_c 1e12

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

* start-up draw once settled: the threshold source and the injector of each start-up
let threshold = abs(@n.xdut.xsup.xml1.nsg13_hv_pmos[ids])
set threshold_p = "$&threshold"
let injector_na_ptat = 1e9 * (abs(@n.xdut.xsup.xmj1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xsup.xmj3.nsg13_hv_nmos[ids]))
let idd_startup_ua = 1e6 * threshold + 1e-3 * injector_na_ptat
let threshold = abs(@n.xdut.xsuc.xml1.nsg13_hv_pmos[ids])
set threshold_c = "$&threshold"
let injector_na_ctat = 1e9 * (abs(@n.xdut.xsuc.xmj1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xsuc.xmj3.nsg13_hv_nmos[ids]))
let idd_startup_ua = idd_startup_ua + 1e6 * threshold + 1e-3 * injector_na_ctat
print idd_startup_ua injector_na_ptat injector_na_ctat

* release margin: sense capability over the threshold source, with the sense node held at 0.4 V
* where the injector is still off. Values are carried between the ops as variables.
alter vfns_p dc = 0.4
alter rfns_p = 1
op
let threshold = $threshold_p
let sense = threshold - i(vfns_p)
let release_margin = sense / threshold
echo release margin of the PTAT loop
print sense threshold release_margin
alter rfns_p = 1e12

alter vfns_c dc = 0.4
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
let vcp_p_pd = v(xdut.vcp_p)
let vcp_c_pd = v(xdut.vcp_c)
let vcn_pd = v(xdut.vcn)
print vcp_p_pd vcp_c_pd vcn_pd

* each event followed for 100 us after its ramp or edge; the pd release starts from the pd = 1 point above

alterparam t0 = 5u
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 20n 105u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata startup_pdrelease.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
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
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 20n 111u
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata startup_ramp10u.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
setplot new
let t_start = 1u
let t_ramp = 10u
let vdd_final = $vnom
let t_late = 111u
wrdata startup_ramp10u_param.txt t_start t_ramp vdd_final t_late

alterparam tramp = 1m
reset
save i(vl_isnk0) i(vl_isnk1) i(vl_isnk2) i(vl_isnk3) i(vl_isrc0) i(vl_isrc1)
tran 0.2u 1.101m
let i_isnk0 = -i(vl_isnk0)
let i_isnk1 = -i(vl_isnk1)
let i_isnk2 = -i(vl_isnk2)
let i_isnk3 = -i(vl_isnk3)
let i_isrc0 = i(vl_isrc0)
let i_isrc1 = i(vl_isrc1)
wrdata startup_ramp1m.txt i_isnk0 i_isnk1 i_isnk2 i_isnk3 i_isrc0 i_isrc1
setplot new
let t_start = 1u
let t_ramp = 1m
let vdd_final = $vnom
let t_late = 1.101m
wrdata startup_ramp1m_param.txt t_start t_ramp vdd_final t_late
.endc
.end
