* pair, extracted by Magic
.subckt pair IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 mid IN VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.4u pre_layout=0
X2 VSS IN OUT VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 VDD VDD VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=0 ps=0 w=20u l=0.4u pre_layout=0
X4 OUT IN VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 VDD IN mid VDD sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.4u pre_layout=0
X6 VDD VDD VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=5.7n ps=0.048 w=20u l=0.4u pre_layout=0
X7 OUT mid VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u
+ as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X8 IN OUT VSS rppd l=57.5u w=1u b=0
X9 mid OUT cap_cmim l=12.1u w=12.1u
Cw0 OUT VSS 1.7872e-13
Cw1 IN mid 2.0941e-15
Rfloat0 net_14_313_25 0 1e15
.ends pair
