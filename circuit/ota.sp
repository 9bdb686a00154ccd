.subckt ota INP INN VC IBIAS VDDA VSSA

* bias
XM_BIAS IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u $ 10 uA in, 2 uA a square
XM_TAIL tail IBIAS VDDA VDDA sg13_hv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 100 uA, slew 230 V/us on the Miller capacitor

* input pair
* The pair's wells sit at VDDA. The body effect lifts the tail, so the pair stays saturated down to 0.3 V at the inputs.
* We keep the pair at 0.6 um and the load at 1.5 um because the kit's length spread alone puts 5 mV of offset on a 0.4 um pair.
XM_INN diode INN tail VDDA sg13_hv_pmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ gm 0.54 mS at 50 uA
XM_INP first INP tail VDDA sg13_hv_pmos w=80u l=0.6u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ gm 0.54 mS at 50 uA
XM_LOAD_DIODE diode diode VSSA VSSA sg13_hv_nmos w=22.5u l=1.5u ng=3 as=5.4p ad=5.4p ps=31.4u pd=31.4u $ 3.3 uA a square, the output device's gate voltage
XM_LOAD first diode VSSA VSSA sg13_hv_nmos w=22.5u l=1.5u ng=3 as=5.4p ad=5.4p ps=31.4u pd=31.4u $ 3.3 uA a square, the output device's gate voltage

* output stage
XM_OUT VC first VSSA VSSA sg13_hv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u $ 200 uA at the load's density, 0.2 V saturation
XM_PULL_UP VC IBIAS VDDA VDDA sg13_hv_pmos w=100u l=1u ng=20 as=20.5p ad=19p ps=118u pd=108u $ 200 uA

* Miller compensation
* The resistor puts the zero near 55 MHz, below the unity-gain frequency. Its phase lead offsets the lag of the type-III network around the 35 MHz crossover.
XR_ZERO first zero VSSA rppd w=1u l=28u b=0 $ 7.3 kohm
XC_MILLER zero VC cap_cmim w=17u l=17u $ 0.43 pF, 180 MHz with the input pair

* upper clamp of VC
XM_CLAMP_FEED clamp_source IBIAS VDDA VDDA sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ 5 uA
XM_CLAMP_REPLICA clamp_gate clamp_gate clamp_source clamp_source sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ 0.1 uA a square, weak inversion
XR_CLAMP clamp_gate VSSA VSSA rppd w=1u l=269u b=0 $ 70 kohm, 0.35 V under the replica
XM_CLAMP_SENSE clamp_sink clamp_gate VC VC sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 10 uA at the replica's density when VC reaches 1 V
XM_CLAMP_DIODE clamp_sink clamp_sink VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM_CLAMP VC clamp_sink VSSA VSSA sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ 20 times the sense current, takes the whole pull-up current
.ends ota
