* Tuprise model bench: PWM comparator's static trip points, VC swept slowly up and down against a held RAMP
.include board.sp

Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Xiref iref iref_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xcomparator vc ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
Venv env vssa 1.4
Xfeedforward env env divided fd vdda vssa feedforward

* VC moves at 0.1 mV/ns, so it travels about 0.3 mV within the comparator's delay, which the bench takes back.
* The trip points lie near 0.29 V at every corner.
.param ramp_level=0.3 sweep_start=20n sweep_turn=1020n sweep_stop=2020n
Vramp ramp vssa {ramp_level}
Vff ff vssa 0.56
Vvc vc vssa pwl(0 0.24 {sweep_start} 0.24 {sweep_turn} 0.34 {sweep_stop} 0.24)
Cpwm pwm vssa 66f

XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

.tran 0.1n 2020n 0 0.5n
.control
set num_threads=1
save v(pwm) v(vc) v(ff) v(fd) v(vdda)
run
write model_comparator_static.raw v(pwm) v(vc) v(ff) v(fd) v(vdda)
.endc
.end
