.subckt drivers PON NON GP GN VDDP VSSP
* PMOS gate, three stages
XP1P P1 PON VDDP VDDP sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP1N P1 PON VSSP VSSP sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2P P2 P1 VDDP VDDP sg13_hv_pmos w=35u l=0.4u ng=4 as=9.275p ad=6.65p ps=54.62u pd=36.52u
XP2N P2 P1 VSSP VSSP sg13_hv_nmos w=14u l=0.45u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
* 2.4 pF switch gate, 0.45 ns edges at tt
* The last stage drives a gate nine times its own input width, not 3.5, because at 3.5 throughout the drivers' own
* charge and crossover current cost more than the faster edges saved in the switches.
XP3P GP P2 VDDP VDDP sg13_hv_pmos w=120u l=0.4u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XP3N GP P2 VSSP VSSP sg13_hv_nmos w=48u l=0.45u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
* NMOS gate, two stages
XN1P N1 NON VDDP VDDP sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XN1N N1 NON VSSP VSSP sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1.3 pF switch gate, 0.35 ns edges at tt, a taper of 6.5 as for the PMOS gate
XN2P GN N1 VDDP VDDP sg13_hv_pmos w=70u l=0.4u ng=8 as=15.92p ad=13.3p ps=91.14u pd=73.04u
XN2N GN N1 VSSP VSSP sg13_hv_nmos w=28u l=0.45u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
.ends drivers
