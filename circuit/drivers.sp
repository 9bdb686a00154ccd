.subckt drivers PON NON GP GN VDDP VSSP
* PMOS gate, three stages of taper 3.5
XP1P P1 PON VDDP VDDP sg13_hv_pmos w=25u l=0.4u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
XP1N P1 PON VSSP VSSP sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP2P P2 P1 VDDP VDDP sg13_hv_pmos w=88u l=0.4u ng=8 as=20.02p ad=16.72p ps=113.6u pd=91.04u
XP2N P2 P1 VSSP VSSP sg13_hv_nmos w=35u l=0.45u ng=4 as=9.275p ad=6.65p ps=54.62u pd=36.52u
* 2.4 pF switch gate, 0.25 ns edges at tt
XP3P GP P2 VDDP VDDP sg13_hv_pmos w=300u l=0.4u ng=30 as=60p ad=57p ps=332u pd=311.4u
XP3N GP P2 VSSP VSSP sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
* NMOS gate, two stages of taper 3.5
XN1P N1 NON VDDP VDDP sg13_hv_pmos w=50u l=0.4u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XN1N N1 NON VSSP VSSP sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 1.3 pF switch gate, 0.17 ns edges at tt
XN2P GN N1 VDDP VDDP sg13_hv_pmos w=175u l=0.4u ng=18 as=36.17p ad=33.25p ps=201.9u pd=181.8u
XN2N GN N1 VSSP VSSP sg13_hv_nmos w=70u l=0.45u ng=8 as=15.93p ad=13.3p ps=91.14u pd=73.04u
.ends drivers
