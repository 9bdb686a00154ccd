* Bang-bang controller: trip point 150 ns after a turn-off, BB_EN high, at an envelope of 2.2 V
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
.param envelope=2.2
Venv env_source 0 {envelope}
Renv env_source env_pad 50
Xenv env env_pad package_pin

* A source stands in for the output capacitor, as in the trip deck. The output starts 150 mV below the envelope
* with the array on, rises through the release point at 5 mV/ns to 20 mV below it and waits there, and from fall_at
* falls at fall_rate. The array's current goes into the source.
.param start_below=0.15 release_at=40n release_rate=5e6 held_below=0.02
.param fall_delay=150n fall_rate=1e6 fall_span=0.33 fall_at=10u
Vout out 0 pwl(0 {envelope-start_below} {release_at} {envelope-start_below}
+ {release_at+(start_below-held_below)/release_rate} {envelope-held_below}
+ {fall_at} {envelope-held_below} {fall_at+fall_span/fall_rate} {envelope-held_below-fall_span})
Xfb fb out package_pin
Xbb bb_pin out package_pin
Vsense bb bb_pin 0

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xbangbang env fb bb en bb_en ib_bb ib_ofs vdda vssa vddp vssp bangbang

* the rest of the chip, as in the trip deck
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

* The fall must start a fixed time after the NAND's own turn-off edge, which moves with the corner and the circuit.
* A first pass finds that edge, and the second pass, with fall_at moved, reads the trip point. The second pass's edge
* is measured again, and the figure is printed only where the fall starts within 1 ns of its place, so a first pass
* that took another edge leaves the row without its figure.
* Steps of at most 1 ns, as in the model bench's trip deck. At tt, steps of at most 0.5 ns moved the reading by
* 0.7 mV.
.option cshunt=1e-15
.csparam fall_delay={fall_delay} fall_time={fall_span/fall_rate}
.control
set num_threads=1
save v(env) v(fb) v(vdda) v(vddp) v(xbangbang.on) v(xbangbang.nand) v(xbangbang.hold) v(xbangbang.env_input)
+ i(vsense)

* first pass, to the turn-off
tran 0.2n 250n 0 1n
let half_vddp = mean(v(vddp))/2
meas tran first_off when v(xbangbang.nand)=$&half_vddp rise=1 > /dev/null
let fall_start = first_off + fall_delay
let stop = fall_start + fall_time
set fall_start = "$&fall_start"
set stop = "$&stop"
alterparam fall_at = $fall_start
reset

* second pass, with the fall placed
tran 0.2n $stop 0 1n
write trip_rearm.raw v(env) v(fb) v(vdda) v(vddp) v(xbangbang.on) v(xbangbang.nand) v(xbangbang.hold)
+ v(xbangbang.env_input) i(vsense)
let fall_start = $fall_start
let offset = (v(env) - v(fb)) * 1000
let half_vdda = mean(v(vdda))/2
let half_vddp = mean(v(vddp))/2
meas tran turn_off when v(xbangbang.nand)=$&half_vddp rise=1 > /dev/null
meas tran rearm_at when v(xbangbang.on)=$&half_vdda rise=1 from=$&turn_off > /dev/null
meas tran rearm find offset at=rearm_at > /dev/null
let turn_off_ns = turn_off * 1e9
let fall_start_ns = fall_start * 1e9
let fall_after_ns = (fall_start - turn_off) * 1e9
echo "turn_off_ns = $&turn_off_ns"
echo "fall_start_ns = $&fall_start_ns"
echo "fall_after_turn_off_ns = $&fall_after_ns"
if abs(fall_start - turn_off - fall_delay) <= 1e-9
  echo "offset_mv = $&rearm"
else
  echo "trip_rearm: the fall starts $&fall_after_ns ns after the turn-off, not within 1 ns of fall_delay"
end
.endc
.end
