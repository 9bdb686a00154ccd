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
* 0.6 V up to 38 ns and of 2.2 V from 39 ns, each level held over a fall and a reset of the ramp.
Venv env vssa 1.4
Xfeedforward env env divided fd vdda vssa feedforward
.param control=0.3 ff_low=0.24 ff_high=0.88 ramp_peak={vdd/4.5}
Vvc vc vssa {control}
Vff ff vssa pwl(0 {ff_low} 38n {ff_low} 39n {ff_high})
* The ramp has the model's shape, with clock edges at 0, 20, 40 and 60 ns. It leaves its bottom 1.69 ns after each
* edge, reaches ramp_peak 0.25 ns before the next and keeps its slope until the reset pulls it down in 0.3 ns from
* 0.32 ns after that edge.
.param ramp_top={ramp_peak*18.63/18.06}
Vramp ramp vssa pwl(0 0 1.69n 0 20.32n {ramp_top} 20.62n 0 21.69n 0 40.32n {ramp_top} 40.62n 0 41.69n 0
+ 60.32n {ramp_top} 60.62n 0)
* the dead-time block's input and the wire to it
Cpwm pwm vssa 66f

XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

.tran 0.02n 62n 0 0.05n
.control
set num_threads=1
save v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
run
write model_comparator.raw v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
.endc
.end
