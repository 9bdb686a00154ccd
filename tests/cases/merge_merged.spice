* pair, extracted by Magic
.subckt pair IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u pre_layout=0
X1 mid IN VDD VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=7.6p ad=10.6p ps=40.76u pd=61.06u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=5700p ad=7.6p ps=48000u pd=40.76u pre_layout=0
X4 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u pre_layout=0
X7 OUT mid VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=1.9p ad=1.9p ps=10.38u pd=10.38u pre_layout=0
X8 IN OUT VSS rppd l=57.5u w=1u b=0
X9 mid OUT cap_cmim l=12.1u w=12.1u
Cw0 OUT VSS 1.7872e-13
Cw1 IN mid 2.0941e-15
Rfloat0 net_14_313_25 0 1e15
.ends pair
