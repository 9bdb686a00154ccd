* Tuprise model bench: PWM comparator threshold against the feedforward pair, delay, and FD's level
.include board.sp

Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Xiref iref iref_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xcomparator vc ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
* FD comes from its own network at a steady envelope and output. FF comes from a source, at 0.4 times an envelope of
* 0.6 V in the second period and of 2.2 V in the third, changed while the ramp resets.
Venv env vssa 1.4
Xfeedforward env env divided fd vdda vssa feedforward
.param control=0.35 ff_low=0.24 ff_high=0.88 ramp_peak={vdd/4.5}
Vvc vc vssa {control}
Vff ff vssa pwl(0 {ff_low} 38.6n {ff_low} 39.4n {ff_high})
Vramp ramp vssa pwl(0 0 18.5n {ramp_peak} 20n 0 38.5n {ramp_peak} 40n 0 58.5n {ramp_peak} 60n 0)
* the dead-time block's input and the wire to it
Cpwm pwm vssa 66f

XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

.tran 0.02n 60n 0 0.05n
.control
set num_threads=1
save v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
run
write model_comparator.raw v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
.endc
.end
