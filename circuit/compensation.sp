* Balanced type-III networks around the error amplifier

.subckt compensation ENV FB INP INN VC EN VDDA VSSA

* output side, FB into INN with feedback to VC
XR1F FB INN VSSA rppd w=1u l=384.4u b=0
XR3F FB C3F VSSA rppd w=1u l=4.86u b=0
XC3F C3F INN cap_cmim w=24.3u l=24.3u
XRBF INN VSSA VSSA rppd w=1u l=384.4u b=0
XR2F INN C1F VSSA rppd w=1u l=81.6u b=0
XC1FA C1F VC cap_cmim w=50.7u l=50.7u
XC1FB C1F VC cap_cmim w=50.7u l=50.7u
XC2F INN VC cap_cmim w=7.23u l=7.23u

* envelope side, an exact copy with its feedback to ground
XR1E ENV INP VSSA rppd w=1u l=384.4u b=0
XR3E ENV C3E VSSA rppd w=1u l=4.86u b=0
XC3E C3E INP cap_cmim w=24.3u l=24.3u
XRBE INP VSSA VSSA rppd w=1u l=384.4u b=0
XR2E INP C1E VSSA rppd w=1u l=81.6u b=0
XC1EA C1E VSSA cap_cmim w=50.7u l=50.7u
XC1EB C1E VSSA cap_cmim w=50.7u l=50.7u
XC2E INP VSSA cap_cmim w=7.23u l=7.23u

* EN low presets the integrator. The envelope side keeps following ENV, so that the loop and
* the bang-bang comparator aim at one level from the first period. INN is shorted to VC, so the OTA follows INP, and
* C1F is held at 0.75 of the envelope. At a 1.65 V envelope VC then starts near 0.4 V, a little above its settled 0.2
* to 0.35 V, so that the buck does not sink the array's current.
XIP ENB EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN ENB EN VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1F C1F ENB PRESET VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2F INN ENB VC VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR_PRESET_TOP ENV PRESET VSSA rppd w=1u l=19.1u b=0 $ 5 k, well under R2F
XR_PRESET_BOTTOM PRESET PRESET_SWITCH VSSA rppd w=1u l=57.6u b=0 $ 15 k
XS_PRESET PRESET_SWITCH ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ draws only while EN is low
.ends compensation
