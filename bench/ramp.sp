* Tuprise ramp amplitude, settled, into the PWM comparator
.include ../circuit/bias.sp
.include ../circuit/ramp.sp
.include ../circuit/pwm_comparator.sp
.include board.sp

* supply, reference current and clock through their pins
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

* The comparator loads the ramp. VC sits mid-range, so it switches every period, and the
* feedforward pair sees the levels of a 1.65 V envelope.
Xcomparator vc ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
Vvc vc vssa 0.4
Vff ff vssa 0.686
Vfd fd vssa {vdd/6}
* the dead-time block's input and PWM's wire
Cpwm pwm vssa 60f

* the other bias outputs, each into its PMOS diode
XM_OTA ib_ota ib_ota vdda vdda sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1

* The amplitude loop starts where it settles at the supply, as in the whole-loop decks, and is read from
* its eighth period on.
.include settled_ramp.sp
.ic v(ramp)={settled_ramp} v(xramp.replica)={settled_ramp} v(xramp.peak)={settled_ramp} v(xramp.control)={settled_control}

* With PWM unloaded, the comparator's snap stopped mismatch samples under gear and trapezoidal integration
* alike. With the load, trapezoidal integration takes all 120.
.option cshunt=1e-15 method=trap
.tran 0.1n 223n 0 0.25n
* The ramp's top is read just before each clock edge, whose feedthrough kicks it, and its
* bottom during each reset, over four periods.
.control
save v(ramp) v(vdda)
run
let swing = 0
foreach edge 142n 162n 182n 202n
  let top_at = $edge + 20n
  let reset_end = $edge + 4n
  meas tran top find v(ramp) at=top_at > /dev/null
  meas tran bottom min v(ramp) from=$edge to=reset_end > /dev/null
  let swing = swing + (top - bottom)/4
end
meas tran supply avg v(vdda) from=142n to=222n > /dev/null
let ramp_pp_v = swing
let ramp_ratio = swing/supply
echo "ramp_pp_v = $&ramp_pp_v"
echo "ramp_ratio = $&ramp_ratio"
.endc
.end
