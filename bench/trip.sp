* Bang-bang controller: trip point at envelopes of 0.6, 1.4 and 2.2 V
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
Venv env_source 0 pwl(0n 0.6 1080n 0.6 1100n 1.4 2180n 1.4 2200n 2.2 3300n 2.2)
Renv env_source env_pad 50
Xenv env env_pad package_pin

* The output capacitor is stiff over these ramps, so a source stands in for it. At each level the
* output sits at the envelope, which turns the array off, then falls from 25 to 125 mV below it
* at 100 mV/us.
Vout out 0 pwl(0n 0.6 40n 0.6 60n 0.575 1060n 0.475 1080n 0.6 1100n 1.4 1140n 1.4
+ 1160n 1.375 2160n 1.275 2180n 1.4 2200n 2.2 2240n 2.2 2260n 2.175 3260n 2.075 3300n 2.075)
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

* A Newton iteration that crosses a whole decision of the comparator in one 1 ns step can run
* to NaN, and ngspice retries the kit's devices from that NaN at every smaller step until the step
* is too small. A truncation-error tolerance of 3, not the project's 20, makes the step follow
* each decision in pieces of 0.3 V or less.
.option cshunt=1e-15 trtol=3
.tran 20n 3300n 0 1n
.control
save v(env) v(fb) i(vsense) v(xbangbang.env_input)
run
let offset = (v(env) - v(fb)) * 1000
meas tran on_at1 when i(vsense)=40m rise=1 from=40n to=1080n > /dev/null
meas tran on_at2 when i(vsense)=40m rise=1 from=1140n to=2180n > /dev/null
meas tran on_at3 when i(vsense)=40m rise=1 from=2240n to=3300n > /dev/null
meas tran on1 find offset at=on_at1 > /dev/null
meas tran on2 find offset at=on_at2 > /dev/null
meas tran on3 find offset at=on_at3 > /dev/null
meas tran sink_drain find v(xbangbang.env_input) at=on_at1 > /dev/null
echo "offset_mv = $&on1"
echo "offset_mv = $&on2"
echo "offset_mv = $&on3"
echo "sink_drain_v = $&sink_drain"
.endc
.end
