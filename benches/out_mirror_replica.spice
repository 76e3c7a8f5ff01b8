* out_mirror_replica: out_mirror's biased devices on copies of its labelled nets, for saturation margins

* As for the core, each net is copied by a unity VCVS, so the replicas carry out_mirror's bias without
* loading it. The sizes must follow the out_mirror schematic.
emirror_vdd m_vdd 0 vdd 0 1
emirror_vss m_vss 0 vss 0 1
emirror_vgs m_vgs 0 xdut.vgs 0 1
emirror_vcn m_vcn 0 xdut.vcn 0 1
emirror_isnk0 m_isnk0 0 isnk0 0 1
emirror_isnk1 m_isnk1 0 isnk1 0 1
emirror_isnk2 m_isnk2 0 isnk2 0 1
emirror_isnk3 m_isnk3 0 isnk3 0 1
emirror_isrc0 m_isrc0 0 isrc0 0 1
emirror_isrc1 m_isrc1 0 isrc1 0 1
emirror_sink0_mid m_sink0_mid 0 xdut.xout.sink0_mid 0 1
emirror_sink1_mid m_sink1_mid 0 xdut.xout.sink1_mid 0 1
emirror_sink2_mid m_sink2_mid 0 xdut.xout.sink2_mid 0 1
emirror_sink3_mid m_sink3_mid 0 xdut.xout.sink3_mid 0 1
emirror_feed_mid m_feed_mid 0 xdut.xout.feed_mid 0 1
emirror_pgate m_pgate 0 xdut.xout.pgate 0 1
emirror_sgate m_sgate 0 xdut.xout.sgate 0 1
emirror_pdiode_mid m_pdiode_mid 0 xdut.xout.pdiode_mid 0 1
emirror_src0_mid m_src0_mid 0 xdut.xout.src0_mid 0 1
emirror_src1_mid m_src1_mid 0 xdut.xout.src1_mid 0 1
emirror_bias_mid m_bias_mid 0 xdut.xout.bias_mid 0 1
emirror_vcp m_vcp 0 xdut.xout.vcp 0 1
emirror_gc_isnk0 m_gc_isnk0 0 xdut.xout.gc_isnk0 0 1
emirror_gc_isnk1 m_gc_isnk1 0 xdut.xout.gc_isnk1 0 1
emirror_gc_isnk2 m_gc_isnk2 0 xdut.xout.gc_isnk2 0 1
emirror_gc_isnk3 m_gc_isnk3 0 xdut.xout.gc_isnk3 0 1
emirror_gc_isrc0 m_gc_isrc0 0 xdut.xout.gc_isrc0 0 1
emirror_gc_isrc1 m_gc_isrc1 0 xdut.xout.gc_isrc1 0 1

xout_replica m_vdd m_vss m_vgs m_vcn m_isnk0 m_isnk1 m_isnk2 m_isnk3 m_isrc0 m_isrc1
+ m_sink0_mid m_sink1_mid m_sink2_mid m_sink3_mid m_feed_mid m_pgate m_sgate m_pdiode_mid m_src0_mid m_src1_mid
+ m_bias_mid m_vcp m_gc_isnk0 m_gc_isnk1 m_gc_isnk2 m_gc_isnk3 m_gc_isrc0 m_gc_isrc1 out_mirror_replica

.subckt out_mirror_replica vdd vss vgs vcn isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
+ sink0_mid sink1_mid sink2_mid sink3_mid feed_mid pgate sgate pdiode_mid src0_mid src1_mid bias_mid vcp
+ gc_isnk0 gc_isnk1 gc_isnk2 gc_isnk3 gc_isrc0 gc_isrc1

* sinks and the feed branch
XMsink0 sink0_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
XMsink1 sink1_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
XMsink2 sink2_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
XMsink3 sink3_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
XMsinkcas0 isnk0 gc_isnk0 sink0_mid vss sg13_hv_nmos w=48u l=2u ng=8
XMsinkcas1 isnk1 gc_isnk1 sink1_mid vss sg13_hv_nmos w=48u l=2u ng=8
XMsinkcas2 isnk2 gc_isnk2 sink2_mid vss sg13_hv_nmos w=48u l=2u ng=8
XMsinkcas3 isnk3 gc_isnk3 sink3_mid vss sg13_hv_nmos w=48u l=2u ng=8
XMfeed feed_mid vgs vss vss sg13_hv_nmos w=40.2u l=4u ng=67
XMfeedcas pgate vcn feed_mid vss sg13_hv_nmos w=48u l=2u ng=8

* pMOS mirror
XMpdiode pdiode_mid pgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4
XMpdiodecas pgate vcp pdiode_mid vdd sg13_hv_pmos w=16u l=1u ng=4
XMsrc0 src0_mid sgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4
XMsrc1 src1_mid sgate vdd vdd sg13_hv_pmos w=28u l=5u ng=4
XMsrccas0 isrc0 gc_isrc0 src0_mid vdd sg13_hv_pmos w=16u l=1u ng=4
XMsrccas1 isrc1 gc_isrc1 src1_mid vdd sg13_hv_pmos w=16u l=1u ng=4

* pMOS cascode bias
XMbias bias_mid vgs vss vss sg13_hv_nmos w=4.2u l=4u ng=7
XMbiascas vcp vcn bias_mid vss sg13_hv_nmos w=4.8u l=2u ng=1
XMbiasload vcp vcp vdd vdd sg13_hv_pmos w=1u l=8u ng=1
.ends out_mirror_replica
