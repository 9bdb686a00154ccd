* Tuprise model bench: ramp bottom and peak, settled, into the PWM comparator
.include board.sp

Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Xiref iref iref_pad package_pin
Vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Rclk clk_source clk_pad 50
Xclk clk clk_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xramp clk ramp vdda vssa ramp

* the comparator at a 1.65 V envelope, and the dead-time block's input on PWM, as in the ramp amplitude bench
Xcomparator vc ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
Vvc vc vssa 0.4
Vff ff vssa 0.686
Vfd fd vssa {vdd/6}
Cpwm pwm vssa 26f

XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

* The amplitude loop starts settled and is read over four periods from its eighth, as in the ramp amplitude bench.
* The reset's timing is read against CLK's crossing of VDDA/2 at the pin, with steps of at most 50 ps.
.param first_edge=142n periods=4
.include settled_ramp.sp
.ic v(ramp)={settled_ramp} v(xramp.replica)={settled_ramp} v(xramp.peak)={settled_ramp} v(xramp.control)={settled_control}

.option cshunt=1e-15 method=trap
.tran 0.02n 225n 0 0.05n
.control
set num_threads=1
save v(ramp) v(clk) v(vdda)
run
write model_ramp.raw v(ramp) v(clk) v(vdda)
.endc
.end
