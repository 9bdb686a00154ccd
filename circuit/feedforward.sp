* Envelope feedforward and output derivative networks

.subckt feedforward ENV FB FF FD VDDA VSSA

* envelope divider, 0.416 at low frequency
* 4 % above the fraction that cancels the PWM gain, for the switches' IR drop at the envelope's peaks
XRTOP ENV FF VSSA rppd w=1u l=224.3u b=0
XRBOTTOM FF VSSA VSSA rppd w=1u l=159.8u b=0
* lead of 75 ns across the upper resistor, against the output filter's lag
XCLEAD ENV FF cap_cmim w=29.2u l=29.2u

* output high-pass, 9.6 ns
* RD returns to VSSA and the comparator's 55 uA sets FD at 0.55 V. A divider reference here took the charge that a
* large output step pushes through XCD and gave it back over 100 ns, which the integrator then had to undo.
XCD FB FD cap_cmim w=25.3u l=25.3u
XRD FD VSSA VSSA rppd w=1u l=38.2u b=0
.ends feedforward
