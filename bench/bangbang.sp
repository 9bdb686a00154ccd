* Bang-bang controller: 0.6 to 2.2 V envelope step into the output capacitor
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
Venv env_source 0 pwl(0 0.6 2n 0.6 22n 2.2)
Renv env_source env_pad 50
Xenv env env_pad package_pin

* output capacitor and PA driver
Xfb fb out package_pin
Xbb bb_pin out package_pin
Vsense bb bb_pin 0
Cout out esr 4.7n
Resr esr 0 20m
Rload out 0 50

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xbangbang env fb bb en bb_en ib_bb ib_ofs vdda vssa vddp vssp bangbang

* the rest of the chip: the other bias loads, decoupling and pad capacitance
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

* The output starts where the buck held it, and the envelope steps 2 ns later.
.ic v(out)=0.6

* An array at half its current brings the output to its trip point only after about 420 ns.
.tran 0.2n 600n
.control
run

* The currents are read after the array crosses 40 mA, and the window ends 150 ns later,
* or 5 ns before the array turns off when the output reaches the trip point sooner.
meas tran on_at when i(vsense)=40m rise=1 > /dev/null
meas tran off_at when i(vsense)=40m fall=1 > /dev/null
let at_5ns = on_at + 5n
let at_50ns = on_at + 50n
let window_end = on_at + 150n
if off_at - 5n < window_end
  let window_end = off_at - 5n
end
meas tran current_5 find i(vsense) at=at_5ns > /dev/null
meas tran current_50 find i(vsense) at=at_50ns > /dev/null
meas tran current_end find i(vsense) at=window_end > /dev/null
meas tran current_max max i(vsense) from=at_5ns to=window_end > /dev/null
meas tran current_min min i(vsense) from=at_5ns to=window_end > /dev/null

* output 10 to 90 %
meas tran rise_start when v(out)=0.76 rise=1 > /dev/null
meas tran rise_end when v(out)=2.04 rise=1 > /dev/null

let current_5ns = current_5 * 1000
let current_50ns = current_50 * 1000
let current_150ns = current_end * 1000
let high = current_max - current_end
let low = current_end - current_min
let droop = 100 * high / current_end
if low > high
  let droop = 100 * low / current_end
end
let rise = (rise_end - rise_start) * 1e9
echo "current_5ns_ma = $&current_5ns"
echo "current_50ns_ma = $&current_50ns"
echo "current_150ns_ma = $&current_150ns"
echo "droop_pct = $&droop"
echo "rise_ns = $&rise"
.endc
.end
