* Envelope feedforward and output derivative networks

.subckt feedforward ENV FB FF FD VDDA VSSA

* envelope divider, 0.40 at low frequency
XRTOP ENV FF VSSA rppd w=1u l=224.3u b=0
XRBOTTOM FF VSSA VSSA rppd w=1u l=149.5u b=0
* lead of 75 ns across the upper resistor, against the output filter's lag
XCLEAD ENV FF cap_cmim w=29.2u l=29.2u

* output high-pass, 12.5 ns in RD and 17 ns with the reference below 5 MHz
* XCF keeps a third of the switching ripple off FD. At full strength that ripple made the loop skip pulses at
* 0.6 V once a large step had disturbed it.
XCD FB FD cap_cmim w=25.3u l=25.3u
XCF FD VSSA cap_cmim w=17.9u l=17.9u
XRD FD REFERENCE VSSA rppd w=1u l=49.7u b=0

* The comparator's 30 uA through RD and 5 kohm set FD at 0.55 V. The 6 pF lets the charge that a large output step
* pushes through XCD drain in 35 ns, where the earlier divider reference held it for 100 ns and the integrator had
* to undo it.
XRREF REFERENCE VSSA VSSA rppd w=1u l=19.2u b=0
XCREF REFERENCE VSSA cap_cmim w=63.2u l=63.2u
.ends feedforward
