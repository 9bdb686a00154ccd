* Tuprise model bench: bang-bang trip point, hysteresis and hold-off, BB_EN high, at an envelope of 1.4 V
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
.param level=1.4 hold_test=0.16 hold_test_at=1240n
Venv env_source 0 {level}
Renv env_source env_pad 50
Xenv env env_pad package_pin

* A source stands in for the output capacitor, and its distance below the envelope is swept. The distance rises at
* 0.25 mV/ns from 20 to 540 ns for the trip point, then falls fast to 20 mV, a turn-off that starts a hold-off. It
* rises at 1 mV/ns from 580 to 820 ns, within that hold-off, for the lifted trip point, and falls at 0.25 mV/ns from
* 830 to 1230 ns for the turn-off point. From 1240 ns it rests at hold_test, above the trip point and below the
* lifted one, until the hold-off ends and the block turns on. Each point carries the comparator's lag at its rate,
* so the trip point reads a few millivolts above the trip deck's, which sweeps at 0.1 mV/ns.
Vout out 0 pwl(0 {level-0.02} 20n {level-0.02} 540n {level-0.15} 550n {level-0.02} 570n {level-0.02}
+ 580n {level-0.12} 820n {level-0.36} 830n {level-0.12} 1230n {level-0.02} {hold_test_at} {level-hold_test}
+ 1550n {level-hold_test})
Xfb fb out package_pin
* BB returns to the supply, so the array carries no current while the comparator, NAND and hold-off work as with it
* driven. The array's edges into the source stopped this run at fast_cold.
Xbb bb supply package_pin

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

* steps of at most 1 ns, as in the trip deck
.option cshunt=1e-15
.tran 20n 1550n 0 1n
.control
set num_threads=1
save v(env) v(fb) v(vdda) v(xbangbang.on)
run
write model_bangbang_trip.raw v(env) v(fb) v(vdda) v(xbangbang.on)
.endc
.end
