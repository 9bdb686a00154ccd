* Tuprise driver bench: dead time, drivers and switches at 50 MHz into the board
.include ../circuit/dead_time.sp
.include ../circuit/drivers.sp
.include ../circuit/power_switches.sp
.include board.sp

.csparam vdd_control={vdd}

vsupply supply 0 {vdd}
venable enable_source 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 1 2)
Xboard vdda vssa vddp vssp env clk iref en bb_en lx_pin fb bb
+ supply supply 0 0 enable_source 0 out board
* The bias block would sink IREF.
riref iref vssa 50k

* PWM from a stand-in for the comparator's Schmitt output stage
vpwm pwm_source 0 pulse({vdd} 0 1n 0.5n 0.5n 9.5n 20n)
rpwm pwm_source pwm_gate 50
XSP pwm pwm_gate vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN pwm pwm_gate vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* control blocks' own capacitance on VDDA
cvdda vdda vdda_esr 20p
rvdda vdda_esr vssa 1

* The driver supply is metered apart from the switches.
vdrive vddp vddp_drive 0
Xdead pwm en gp gn pon non vddp_drive vssp dead_time
Xdrivers pon non gp gn vddp_drive vssp drivers
Xswitches gp gn lx vddp vssp power_switches
vlx lx lx_pin 0

* the modulator's 880 pF of hv MOS decoupling beside the switches
XCP vssp vddp vssp vssp sg13_hv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1000

* Constant-current threshold replicas, 100 nA times W/L, for judging the gates
irepn vddp vtn 2.2u
XRN vtn vtn vssp vssp sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
irepp vtp vssp 2.5u
XRP vtp vtp vddp vddp sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The operating point holds both switches off (EN low) with the output at its
* settled value for duty 0.5, within 60 mV at every corner. LX is held where
* the inductor carries the current it has 2.3 ns before its valley, when LX
* first rises. EN rises at 0.2 ns.
.param v_start={0.5*vdd - 0.22}
.param i_start={v_start/50 - (vdd - v_start)*9.6n/470n/2 + v_start*2.3n/470n}
.ic v(out)={v_start} v(lx)={v_start + 0.6*i_start}
.tran 0.01n 140n 0 5p

.control
save pwm gp gn lx vddp vssp vddp_drive vtn vtp out vdrive#branch vlx#branch
run

let half = vdd_control/2
let vgs_n = v(gn) - v(vssp)
let vsg_p = v(vddp) - v(gp)
let vds_n = v(lx) - v(vssp)
let vds_p = v(vddp) - v(lx)
let p_drive = v(vddp_drive)*i(vdrive)
let vt_n_t = v(vtn) - v(vssp)
let vt_p_t = v(vddp) - v(vtp)
meas tran vt_n avg vt_n_t from=60n to=140n > /dev/null
meas tran vt_p avg vt_p_t from=60n to=140n > /dev/null

* Delays are taken in the last period, where LX rises near 122 ns and falls
* near 132 ns. Dead times are the least of the four measured periods.
meas tran d_rise trig v(pwm) val=$&half rise=1 td=120n targ v(lx) val=$&half rise=1 td=120n > /dev/null
meas tran d_fall trig v(pwm) val=$&half fall=1 td=130n targ v(lx) val=$&half fall=1 td=130n > /dev/null
let dead_rise_ns = 1e3
let dead_fall_ns = 1e3
foreach start 60n 80n 100n 120n
  meas tran g_rise trig vgs_n val=$&vt_n fall=1 td=$start targ vsg_p val=$&vt_p rise=1 td=$start > /dev/null
  meas tran g_fall trig vsg_p val=$&vt_p fall=1 td=$start targ vgs_n val=$&vt_n rise=1 td=$start > /dev/null
  let dead_rise_ns = min(dead_rise_ns, g_rise*1e9)
  let dead_fall_ns = min(dead_fall_ns, g_fall*1e9)
end

meas tran p_avg avg p_drive from=60n to=140n > /dev/null
meas tran vdsp_on find vds_p at=127n > /dev/null
meas tran il_on find i(vlx) at=127n > /dev/null
meas tran vdsn_on find vds_n at=137n > /dev/null
meas tran il_off find i(vlx) at=137n > /dev/null
meas tran vds_p_max max vds_p from=60n to=140n > /dev/null
meas tran vds_n_max max vds_n from=60n to=140n > /dev/null
meas tran vgs_p_max max vsg_p from=60n to=140n > /dev/null
meas tran vgs_n_max max vgs_n from=60n to=140n > /dev/null

let driver_power_mw = p_avg*1e3
let delay_rise_ns = d_rise*1e9
let delay_fall_ns = d_fall*1e9
let ron_p_ohm = vdsp_on/il_on
let ron_n_ohm = -vdsn_on/il_off
echo "driver_power_mw = $&driver_power_mw"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "peak_vds_p_v = $&vds_p_max"
echo "peak_vds_n_v = $&vds_n_max"
echo "peak_vgs_p_v = $&vgs_p_max"
echo "peak_vgs_n_v = $&vgs_n_max"
.endc
.end
