* Bang-bang controller: trip point and hysteresis at envelopes of 0.8, 1.5 and 2.1 V
.include ../circuit/bias.sp
.include ../circuit/bangbang.sp
.include board.sp

* supply, stiff at the board side of the pins
Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Xvddp1 vddp supply package_pin
Xvddp2 vddp supply package_pin
Xvssp1 vssp 0 package_pin
Xvssp2 vssp 0 package_pin

* reference current, enables and envelope through their pins
Iref supply iref_pad 20u
Rref supply iref_pad 10meg
Cref iref_pad 0 2p
Xiref iref iref_pad package_pin
Ven en_source 0 {vdd}
Ren en_source en_pad 50
Xen en en_pad package_pin
Vbb_en bb_en_source 0 {vdd}
Rbb_en bb_en_source bb_en_pad 50
Xbb_en bb_en bb_en_pad package_pin
* each level held while the output falls 35 to 125 mV below it at 50 mV/us, then rises at twice that
Venv env_source 0 pwl(0n 0.8 2800n 0.8 2900n 1.5 5700n 1.5 5800n 2.1 8620n 2.1)
Renv env_source env_pad 50
Xenv env env_pad package_pin

* The output capacitor is stiff over these ramps, so a source stands in for it.
Vout out 0 pwl(0n 0.765 100n 0.765 1900n 0.675 2800n 0.765 2900n 1.465 3000n 1.465
+ 4800n 1.375 5700n 1.465 5800n 2.065 5900n 2.065 7700n 1.975 8600n 2.065)
Xfb fb out package_pin
Xbb bb_pin out package_pin
Vsense bb bb_pin 0

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xbangbang env fb bb en bb_en ib_bb ib_ofs vdda vssa vddp vssp bangbang

* the rest of the chip: the other bias loads, the control blocks' decoupling, pad capacitance
Rota_bias ib_ota vdda 100k
Rcomparator_bias ib_cmp vdda 100k
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1
Cpad_iref iref vssa 1p
Cpad_env env vssa 1p
Cpad_fb fb vssa 1p
Cpad_en en vssa 1p
Cpad_bb_en bb_en vssa 1p

* Steps of at most 1 ns and 1 fF on every node help the Schmitt trigger's snap converge.
.option cshunt=1e-15
.tran 20n 8620n 0 1n
.control
run
let offset = (v(env) - v(fb)) * 1000
meas tran on_at1 when i(vsense)=40m rise=1 > /dev/null
meas tran off_at1 when i(vsense)=40m fall=1 > /dev/null
meas tran on1 find offset at=on_at1 > /dev/null
meas tran off1 find offset at=off_at1 > /dev/null
meas tran on_at2 when i(vsense)=40m rise=2 > /dev/null
meas tran off_at2 when i(vsense)=40m fall=2 > /dev/null
meas tran on2 find offset at=on_at2 > /dev/null
meas tran off2 find offset at=off_at2 > /dev/null
meas tran on_at3 when i(vsense)=40m rise=3 > /dev/null
meas tran off_at3 when i(vsense)=40m fall=3 > /dev/null
meas tran on3 find offset at=on_at3 > /dev/null
meas tran off3 find offset at=off_at3 > /dev/null
echo "offset_mv = $&on1"
echo "offset_mv = $&on2"
echo "offset_mv = $&on3"
let hysteresis1 = on1 - off1
echo "hysteresis_mv = $&hysteresis1"
let hysteresis2 = on2 - off2
echo "hysteresis_mv = $&hysteresis2"
let hysteresis3 = on3 - off3
echo "hysteresis_mv = $&hysteresis3"
.endc
.end
