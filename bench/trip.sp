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
* BB_EN is held low, so the array never switches and the trip is read where the comparator's
* output rises. Up to that moment the block is in the same state as with BB_EN high, where the
* array reaches 40 mA about 1 ns later (0.1 mV). The array's edges were where most mismatch runs
* stopped with 'timestep too small'.
Vbb_en bb_en_source 0 0
Rbb_en bb_en_source bb_en_pad 50
Xbb_en bb_en bb_en_pad package_pin
Venv env_source 0 pwl(0n 0.6 1060n 0.6 1185n 1.4 2225n 1.4 2350n 2.2 3390n 2.2)
Renv env_source env_pad 50
Xenv env env_pad package_pin

* The output capacitor is stiff over these ramps, so a source stands in for it. At each level the
* output falls from 25 to 125 mV below the envelope at 100 mV/us. It then climbs to the next level
* while the envelope steps, so the offset closes at 1 mV/ns and the comparator releases gently.
Vout out 0 pwl(0n 0.6 40n 0.6 60n 0.575 1060n 0.475 1185n 1.4 1205n 1.4 1225n 1.375 2225n 1.275
+ 2350n 2.2 2370n 2.2 2390n 2.175 3390n 2.075)
Xfb fb out package_pin
Xbb bb_pin out package_pin
Vsense bb bb_pin 0

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xbangbang env fb bb en bb_en ib_bb ib_ofs vdda vssa vddp vssp bangbang

* the rest of the chip: the other bias loads, both supplies' decoupling, pad capacitance
Rota_bias ib_ota vdda 100k
Rcomparator_bias ib_cmp vdda 100k
Ccontrol vdda control_esr 100p
Rcontrol control_esr vssa 1
Cpower vddp power_esr 220p
Rpower power_esr vssp 0.5
Cpad_iref iref vssa 1p
Cpad_env env vssa 1p
Cpad_fb fb vssa 1p
Cpad_en en vssa 1p
Cpad_bb_en bb_en vssa 1p

* A Newton iteration that crosses a whole decision of the comparator in one long step can run to
* NaN, and ngspice then retries the kit's devices from that NaN until the step is too small.
* Steps of at most 2 ns keep each decision in several pieces. The 360 readings of the 120 samples
* agree with those at 1 ns within 0.19 mV, and at 1 ns with those at 0.7 ns within 0.1 mV.
.option cshunt=1e-15
.tran 20n 3390n 0 2n
.control
save v(env) v(fb) v(vdda) v(xbangbang.on) v(xbangbang.env_input)
run
let offset = (v(env) - v(fb)) * 1000
let half = mean(v(vdda))/2
meas tran on_at1 when v(xbangbang.on)=$&half rise=1 from=40n to=1060n > /dev/null
meas tran on_at2 when v(xbangbang.on)=$&half rise=1 from=1205n to=2225n > /dev/null
meas tran on_at3 when v(xbangbang.on)=$&half rise=1 from=2370n to=3390n > /dev/null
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
