.subckt bias IREF IB_OTA IB_CMP IB_BB IB_OFS VDDA VSSA

* IREF comes in through a bond wire. The rppd and cmim damp that resonance, which would otherwise ring at a few
* GHz, and keep the board's noise out of the mirrors.
XR_FILTER IREF gate VSSA rppd w=1u l=7.4u b=0 $ 2 kohm
XC_FILTER gate VSSA cap_cmim w=26u l=26u $ 1 pF, with the diode's 1/gm a 1 MHz corner

* reference diode, two units of the output device
XM_REFERENCE_A gate gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 1 uA a square, 0.6 % matching
XM_REFERENCE_B gate gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 1 uA a square, 0.6 % matching

* outputs, one unit each
* Every output feeds a PMOS diode near VDDA - 1 V, so the drains sit near the reference's gate voltage plus 1 V and no
* cascode is needed for the output resistance.
XM_OTA IB_OTA gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XM_CMP IB_CMP gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XM_BB IB_BB gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XM_OFS IB_OFS gate VSSA VSSA sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
.ends bias
