* Tuprise supply modulator, top level

.include bias.sp
.include compensation.sp
.include ota.sp
.include feedforward.sp
.include ramp.sp
.include pwm_comparator.sp
.include dead_time.sp
.include drivers.sp
.include power_switches.sp
.include bangbang.sp

.subckt modulator VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB

* control
Xbias IREF IB_OTA IB_CMP IB_BB IB_OFS VDDA VSSA bias
Xcompensation ENV FB INP INN VC EN VDDA VSSA compensation
Xota INP INN VC IB_OTA VDDA VSSA ota
Xfeedforward ENV FB FF FD VDDA VSSA feedforward
Xramp CLK RAMP VDDA VSSA ramp
Xcomparator VC RAMP FF FD PWM IB_CMP VDDA VSSA pwm_comparator

* power stage
Xdead_time PWM EN GP GN PON NON VDDP VSSP dead_time
Xdrivers PON NON GP GN VDDP VSSP drivers
Xswitches GP GN LX VDDP VSSP power_switches

* bang-bang source
Xbangbang ENV FB BB EN BB_EN IB_BB IB_OFS VDDA VSSA VDDP VSSP bangbang

* 880 pF of hv MOS decoupling beside the switches. While a dead-time clamp carries the inductor current, the
* VDDP bond wires keep charging it, so its size sets how far the rail rises at the switches' peak stress.
* Fingers of 10 um keep it a capacitor up to 1 GHz.
XDECAP VSSP VDDP VSSP VSSP sg13_hv_nmos w=20u l=10u ng=2 m=1000 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wire loads, estimated from a floor plan with the control blocks 300 um from the power stage
XWENV ENV VSSA cparasitic c=60f
XWFB FB VSSA cparasitic c=60f
XWVC VC VSSA cparasitic c=15f
XWRAMP RAMP VSSA cparasitic c=15f
XWFF FF VSSA cparasitic c=10f
XWFD FD VSSA cparasitic c=10f
XWPWM PWM VSSA cparasitic c=40f
XWEN EN VSSA cparasitic c=60f
.ends modulator
