.subckt power_switches GP GN LX VDDP VSSP
* 3.2 ohm at tt, least loss with 50 MHz gate charge
XP LX GP VDDP VDDP sg13_hv_pmos w=1500u l=0.4u ng=150 as=288p ad=285p ps=1578u pd=1557u
* 2.2 ohm at tt, least loss with 50 MHz gate charge
XN LX GN VSSP VSSP sg13_hv_nmos w=640u l=0.45u ng=64 as=124.6p ad=121.6p ps=684.9u pd=664.3u
* Schottky clamps across both switches. The kit's hv junction diodes drop 1.1 V at 50 mA, which puts VDDP plus
* that drop across the other switch during each dead time; these hold LX within about 0.45 V of the rails.
XD_LOW VSSP LX VSSP schottky_nbl1 l=1u w=0.3u Nx=50 Ny=40 $ 0.4 V at 60 mA
XD_HIGH LX VDDP VSSP schottky_nbl1 l=1u w=0.3u Nx=50 Ny=20 $ 0.45 V at 40 mA of reverse inductor current
* gate buses and switch node
XWGP GP VSSP cparasitic c=60f
XWGN GN VSSP cparasitic c=40f
XWLX LX VSSP cparasitic c=100f
.ends power_switches
