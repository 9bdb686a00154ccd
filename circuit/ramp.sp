* Ramp generator with amplitude loop

* static CMOS gates for the one-shot and clock phases
.subckt ramp_inverter IN OUT VDD VSS
XP OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ramp_inverter

.subckt ramp_delay IN OUT VDD VSS
XP OUT IN VDD VDD sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ramp_delay

.subckt ramp_nor A B OUT VDD VSS
XPA MID A VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPB OUT B MID VDD sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNA OUT A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNB OUT B VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends ramp_nor

.subckt ramp CLK RAMP VDDA VSSA

* clock phases, and a one-shot of about 1.2 ns on the rising edge
XI1 CLK CLOCK_BAR VDDA VSSA ramp_inverter
XI2 CLOCK_BAR CLOCK VDDA VSSA ramp_inverter
XD1 CLK D1 VDDA VSSA ramp_delay
XD2 D1 D2 VDDA VSSA ramp_delay
XD3 D2 D3 VDDA VSSA ramp_delay
XD4 D3 DELAYED VDDA VSSA ramp_inverter
XN CLOCK_BAR DELAYED RESET VDDA VSSA ramp_nor

* preset, about 10 uA from VDDA over rppd into an NMOS diode
XRREF VDDA PRESET VSSA rppd w=1u l=920u b=0
XMREF PRESET PRESET VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control current, 3.5 times the preset when CONTROL sits at PRESET, mirrored 1:2 into the ramp
XMCONTROL GATE CONTROL VSSA VSSA sg13_hv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMDIODE GATE GATE VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* main ramp, 0.72 V in 18.8 ns into 1 pF
XMMAIN RAMP GATE VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCRAMP RAMP VSSA cap_cmim w=25.7u l=25.7u
XMRESET RAMP RESET VSSA VSSA sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* replica at half the current into half the capacitance, which the hold may load
XMREPLICA REPLICA GATE VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCREPLICA REPLICA VSSA cap_cmim w=18.2u l=18.2u
XMRESET2 REPLICA RESET VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The hold tracks while the clock is low and keeps the peak while it is high.
XMHOLD REPLICA CLOCK_BAR PEAK VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCHOLD PEAK VSSA cap_cmim w=5.8u l=5.8u

* target peak, a fixed fraction of VDDA, so that the PWM gain holds at any supply
XRTOP VDDA TARGET VSSA rppd w=1u l=981u b=0
XRBOTTOM TARGET VSSA VSSA rppd w=1u l=288u b=0

* Degenerated error amplifier, on only while the peak is held. CONTROL falls when the peak is high.
XMBIASN BIAS PRESET VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBIAS BIAS BIAS VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAILP TAILP BIAS VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTAILM TAILM BIAS VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGATEP SOURCEP CLOCK_BAR TAILP VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGATEM SOURCEM CLOCK_BAR TAILM VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDEGENERATION SOURCEP SOURCEM VSSA rppd w=1u l=57u b=0
XMPLUS CONTROL PEAK SOURCEP VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMINUS MIRROR TARGET SOURCEM VDDA sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOAD1 MIRROR MIRROR VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLOAD2 CONTROL MIRROR VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* integrator
XCINT CONTROL VSSA cap_cmim w=48u l=48u

* A long always-on NMOS of a few Mohm ties CONTROL to the preset. It sets the operating point, where the clock
* stands still and the error amplifier is off, and costs the loop a few millivolts of peak.
XMPRESET CONTROL VDDA PRESET VSSA sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ramp
