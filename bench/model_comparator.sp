* Tuprise model bench: PWM comparator's pair ratio, preamp and delays on the model's ramp, and FD's level
.include board.sp

Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Xiref iref iref_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xcomparator vc ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
* FD comes from its own network at a steady envelope and output.
Venv env vssa 1.4
Xfeedforward env env divided fd vdda vssa feedforward

* Each period from 20 ns holds VC and FF at one pair of levels, set 1.5 ns before its clock edge, after the last
* PWM edge and while the ramp lies above every threshold. Periods 1 to 5 step FF with VC near where the loop holds
* it, which gives the pair ratio and the delays at the thresholds that the envelope sets. Periods 6 and 7 step VC.
* The thresholds lie from about 0.14 to 0.47 V at every corner, so that the narrowest pulse passes and the widest
* ends before the next change.
.param periods=7 ratio_periods=5
Vvc vc vssa pwl(0 0.30 118.5n 0.30 118.7n 0.17 138.5n 0.17 138.7n 0.44)
Vff ff vssa pwl(0 0.58 18.5n 0.58 18.7n 0.30 38.5n 0.30 38.7n 0.44 58.5n 0.44 58.7n 0.58 78.5n 0.58 78.7n 0.72
+ 98.5n 0.72 98.7n 0.86 118.5n 0.86 118.7n 0.56)

* The ramp has the typical shape, with clock edges every 20 ns from 0. It leaves its bottom 1.69 ns after each
* edge, reaches ramp_peak 0.25 ns before the next and keeps its slope until the reset pulls it down in 0.3 ns from
* 0.32 ns after that edge.
.param ramp_peak={vdd/4.5}
.param ramp_top={ramp_peak*18.63/18.06}
Vramp ramp vssa pwl(0 0 1.69n 0 20.32n {ramp_top} 20.62n 0 21.69n 0 40.32n {ramp_top} 40.62n 0 41.69n 0
+ 60.32n {ramp_top} 60.62n 0 61.69n 0 80.32n {ramp_top} 80.62n 0 81.69n 0 100.32n {ramp_top} 100.62n 0 101.69n 0
+ 120.32n {ramp_top} 120.62n 0 121.69n 0 140.32n {ramp_top} 140.62n 0 141.69n 0 160n {ramp_top*18.31/18.63})
* the dead-time block's input and the wire to it
Cpwm pwm vssa 66f

XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

.tran 0.02n 160n 0 0.05n
.control
set num_threads=1
save v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
run
write model_comparator.raw v(ramp) v(pwm) v(vc) v(ff) v(fd) v(vdda)
.endc
.end
