* Tuprise model bench: rppd and cmim at the corner, and the dead-time clamp

* R1 of the type-III network, and one of the two halves of C1
Vresistor resistor_top 0 1
XR_R1 resistor_top 0 0 rppd w=1u l=384.4u b=0
Vcapacitor capacitor_top 0 dc 0 ac 1
XC_C1 capacitor_top 0 cap_cmim w=50.7u l=50.7u

* Both switches are held off while the load current at 1.65 V, 33 mA, flows out of LX, so the low clamp and the
* NMOS body diode carry it as they do in each dead time.
Vvddp vddp 0 {vdd}
Vgate_p gate_p 0 {vdd}
Vgate_n gate_n 0 0
Iload lx 0 33m
Xswitches gate_p gate_n lx vddp 0 power_switches

.control
set num_threads=1
op
write model_devices_op.raw v(lx) v(resistor_top) i(vresistor)
ac lin 1 1meg 1meg
write model_devices_ac.raw v(capacitor_top) i(vcapacitor)
.endc
.end
