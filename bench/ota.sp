* Tuprise OTA loop gain in the type-III networks, and slew
.include ../circuit/bias.sp
.include ../circuit/ota.sp
.include ../circuit/compensation.sp
.include ../circuit/feedforward.sp
.include ../circuit/pwm_comparator.sp
.include board.sp

* One copy of the controller on its own board. VC is the OTA output and VC_LOAD
* the networks and the comparator, so that the loop can be opened between them.
.subckt ota_fixture SUPPLY ENV_SOURCE VC VC_LOAD
* supply and package
rsupply SUPPLY rail 10m
cbulk rail bulk 1u
rbulk bulk 0 10m
Xpin_vdda vdda rail package_pin
Xpin_vssa vssa 0 package_pin

* reference current, 20 uA with 10 Mohm across
iref rail iref_pad 20u
rref rail iref_pad 10meg
Xpin_iref iref iref_pad package_pin

* envelope and enable through 50 ohm
renv ENV_SOURCE env_pad 50
Xpin_env env env_pad package_pin
ven en_source 0 {vdd}
ren en_source en_pad 50
Xpin_en en en_pad package_pin

Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xota inp inn VC ib_ota vdda vssa ota
Xcompensation env fb inp inn VC_LOAD en vdda vssa compensation
Xfeedforward env fb ff fd vdda vssa feedforward
Xcomparator VC_LOAD ramp ff fd pwm ib_cmp vdda vssa pwm_comparator
* ramp held at mid range
vramp ramp vssa 0.4

* bang-bang bias inputs
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* The switch node stands for the buck's average, 4.4 V a volt of VC through a
* filter of 1e6 s. It closes the loop at DC only, so VC sits near 0.4 V and the
* output pin is an AC ground behind the output capacitor, as in the regulating loop.
elx lx 0 vol='env_dc + 4.4*(v(vc_filtered) - 0.4)'
rfilter VC_LOAD vc_filtered 1meg
cfilter vc_filtered 0 1

* output filter, load and sense pin
lbuck lx inductor 470n
rseries inductor out 0.5
racross lx out 3k
cout out esr 4.7n
resr esr 0 20m
rload out 0 50
Xpin_fb fb out package_pin
.ends ota_fixture

.param env_dc=1.3
vsupply supply 0 {vdd}

* The envelope falls by 0.6 V and then rises by 1 V, each in 1 ns, faster
* than the envelope's own edges so that VC slews across the ramp range.
venv env_source 0 pwl(0 {env_dc} 10n {env_dc} 11n {env_dc - 0.6} 60n {env_dc - 0.6} 61n {env_dc + 0.4})

* One AC analysis gives one injection, so two identical copies take Middlebrook's
* voltage and current injections at VC and the control block combines them.
Xvoltage supply env_source vc_voltage vc_voltage_load ota_fixture
vinject vc_voltage vc_voltage_load dc 0 ac 1
Xcurrent supply env_source vc_current vc_current_load ota_fixture
vsense vc_current vc_current_load dc 0
iinject 0 vc_current_load dc 0 ac 1

.control
save vc_voltage vc_voltage_load xvoltage.inp xvoltage.inn vsense#branch
ac dec 20 1 10g
let voltage_ratio = -v(vc_voltage)/v(vc_voltage_load)
let current_ratio = -i(vsense)/(1 + i(vsense))
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let open_loop_db = db(v(vc_voltage)/(v(xvoltage.inp) - v(xvoltage.inn)))
meas ac dc_gain find open_loop_db at=1 > /dev/null
meas ac crossover when loop_db=0 fall=last > /dev/null
meas ac phase find loop_phase at=crossover > /dev/null
let dc_gain_db = dc_gain
let unity_mhz = crossover/1e6
let phase_margin_deg = 180 + phase
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

tran 0.05n 120n
meas tran fall_start when v(vc_voltage)=0.35 fall=1 > /dev/null
meas tran fall_end when v(vc_voltage)=0.1 fall=1 > /dev/null
meas tran rise_start when v(vc_voltage)=0.45 rise=1 td=60n > /dev/null
meas tran rise_end when v(vc_voltage)=0.85 rise=1 td=60n > /dev/null
let slew_fall = 0.25/(fall_end - fall_start)
let slew_rise = 0.4/(rise_end - rise_start)
let slew_v_per_us = min(slew_fall, slew_rise)/1e6

echo "slew_v_per_us = $&slew_v_per_us"
.endc
.end
