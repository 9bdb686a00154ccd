* Tuprise model bench: bang-bang array current and delay, 0.6 to 2.2 V envelope step into the output capacitor
.include board.sp

Vsupply supply 0 {vdd}
Xvdda vdda supply package_pin
Xvssa vssa 0 package_pin
Xvddp1 vddp supply package_pin
Xvddp2 vddp supply package_pin
Xvssp1 vssp 0 package_pin
Xvssp2 vssp 0 package_pin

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

Xfb fb out package_pin
Xbb bb_pin out package_pin
Vsense bb bb_pin 0
Cout out esr 4.7n
Resr esr 0 20m
Rload out 0 50

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xbangbang env fb bb en bb_en ib_bb ib_ofs vdda vssa vddp vssp bangbang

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

* The output starts where the buck held it, and the envelope steps 2 ns later, as in the bang-bang bench.
.ic v(out)=0.6
* An array at half its current needs about 430 ns to bring the output to its trip point.
.tran 0.2n 600n
.control
set num_threads=1
save v(env) v(fb) v(vdda) v(xbangbang.on) i(vsense)
run
write model_bangbang_current.raw v(env) v(fb) v(vdda) v(xbangbang.on) i(vsense)
.endc
.end
