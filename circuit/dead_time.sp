.subckt dead_time PWM EN GP GN PON NON VDDP VSSP
* PWM sees about 20 fF with the NMOS request gate
XI1P PWMB PWM VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI1N PWMB PWM VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* EN is static
XI2P ENB EN VDDP VDDP sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N ENB EN VSSP VSSP sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS gate sense, trips near GP = 2.1 V
XS1P GPB GP VDDP VDDP sg13_hv_pmos w=15u l=0.4u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XS1N GPB GP VSSP VSSP sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS request, NOR of PWMB, ENB and GN
* We keep the series stack weak, because its rising edge sets most of the dead time. The slower switch gates
* shortened it, so the stack is 4 um and the sense points sit at 2.1 and 1.1 V, which keeps 0.38 ns at fast_cold.
XA1 A1 ENB VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2 A2 PWMB A1 VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA3 PREQ GN A2 VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* turn-off in 0.1 ns
XA4 PREQ ENB VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA5 PREQ PWMB VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* GN sense, trips near 1.1 V
XA6 PREQ GN VSSP VSSP sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* buffer, taper 2
XB1P PB PREQ VDDP VDDP sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XB1N PB PREQ VSSP VSSP sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 24 fF into the PMOS driver
XB2P PON PB VDDP VDDP sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XB2N PON PB VSSP VSSP sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS request, NOR of PWM, ENB and GPB
* stack as for the PMOS request
XC1 C1 ENB VDDP VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2 C2 PWM C1 VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC3 NREQ GPB C2 VDDP sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* turn-off in 0.1 ns
XC4 NREQ ENB VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC5 NREQ PWM VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC6 NREQ GPB VSSP VSSP sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* buffer, taper 3
XD1P NB NREQ VDDP VDDP sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XD1N NB NREQ VSSP VSSP sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 44 fF into the NMOS driver
XD2P NON NB VDDP VDDP sg13_hv_pmos w=18u l=0.4u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XD2N NON NB VSSP VSSP sg13_hv_nmos w=7u l=0.45u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
.ends dead_time
