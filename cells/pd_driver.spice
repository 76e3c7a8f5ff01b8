* pd_driver: buffers for the power-down and trim pins

.subckt pd_driver vdd vss pd trim4 trim3 trim2 trim1 trim0 pdi pdb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b

* power-down
XMnpdb pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMppdb pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnpdi pdi pdb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMppdi pdi pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point

* trim bits
XMnt4b t4b trim4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMpt4b t4b trim4 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt4 t4 t4b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMpt4 t4 t4b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt3b t3b trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMpt3b t3b trim3 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt3 t3 t3b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMpt3 t3 t3b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt2b t2b trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMpt2b t2b trim2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt2 t2 t2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMpt2 t2 t2b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt1b t1b trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMpt1b t1b trim1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt1 t1 t1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMpt1 t1 t1b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt0b t0b trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ static, near minimum
XMpt0b t0b trim0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point
XMnt0 t0 t0b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ near minimum, gate load only
XMpt0 t0 t0b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ 2x nMOS width for a mid-rail trip point

* wire load estimate
Cpdi pdi vss 2f
Cpdb pdb vss 2f
Ct4 t4 vss 2f
Ct3 t3 vss 2f
Ct2 t2 vss 2f
Ct1 t1 vss 2f
Ct0 t0 vss 2f
Ct4b t4b vss 2f
Ct3b t3b vss 2f
Ct2b t2b vss 2f
Ct1b t1b vss 2f
Ct0b t0b vss 2f

.ends pd_driver
