* PWM comparator

* CMOS Schmitt trigger, inverting
.subckt pwm_schmitt IN OUT VDD VSS
XP1 PS IN VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 OUT IN PS VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP3 PS OUT VSS VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 NS IN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2 OUT IN NS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3 NS OUT VDD VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pwm_schmitt

.subckt pwm_comparator VC RAMP FF FD PWM IBIAS VDDA VSSA

* bias, 10 uA in and 60 uA to each input device
XMB IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT1A S1A IBIAS VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XT1B S1B IBIAS VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XT2A S2A IBIAS VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XT2B S2B IBIAS VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* 30 uA into the high-pass resistors sets FD's level
XTFD FD IBIAS VDDA VDDA sg13_hv_pmos w=12.2u l=1u ng=2 as=4.15p ad=2.32p ps=26.08u pd=13.12u

* ramp pair, VC against RAMP
XP1A X VC S1A VDDA sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XP1B Y RAMP S1B VDDA sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* linear over 0.25 V between its inputs
XR1 S1A S1B VSSA rppd w=1u l=20u b=0

* feedforward pair, envelope against the derivative path
XP2A X FF S2A VDDA sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XP2B Y FD S2B VDDA sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* sets the feedforward gain against the ramp pair
XR2 S2A S2B VSSA rppd w=1u l=49.8u b=0

* load, diodes with weaker cross-coupled pair for gain
XDX X X VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDY Y Y VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCX X Y VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCY Y X VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, low when the ramp side carries less
XNY M Y VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNX O X VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPM M M VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPO O M VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Schmitt trigger and output buffer
XS O S VDDA VSSA pwm_schmitt
XBP PWM S VDDA VDDA sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN PWM S VSSA VSSA sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pwm_comparator
