* Tuprise model bench: OTA gain and unity-gain frequency into the type-III networks, slew and output limits
.include board.sp

* The controller on its own board, as in the OTA loop-gain bench, with VC_LOAD the networks and the comparator
.subckt ota_fixture SUPPLY ENV_SOURCE VC VC_LOAD
rsupply SUPPLY rail 10m
cbulk rail bulk 1u
rbulk bulk 0 10m
Xpin_vdda vdda rail package_pin
Xpin_vssa vssa 0 package_pin
iref rail iref_pad 20u
rref rail iref_pad 10meg
Xpin_iref iref iref_pad package_pin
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
vramp ramp vssa 0.4

* bang-bang bias inputs
XM_BB ib_bb ib_bb vdda vdda sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM_OFS ib_ofs ib_ofs vdda vdda sg13_hv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* The switch node stands for the buck's average and closes the loop at DC only, as in the OTA loop-gain bench.
elx lx 0 vol='env_dc + 4.4*(v(vc_filtered) - 0.4)'
rfilter VC_LOAD vc_filtered 1meg
cfilter vc_filtered 0 1

lbuck lx inductor 470n
rseries inductor out 0.5
racross lx out 3k
cout out esr 4.7n
resr esr 0 20m
rload out 0 50
Xpin_fb fb out package_pin
.ends ota_fixture

* The OTA alone with its inputs forced apart gives its output limits and how long it takes to leave them. VC
* carries the output-side network with INN held, as while the loop holds it.
.subckt ota_alone SUPPLY INP INN VC
Xpin_vdda vdda SUPPLY package_pin
Xpin_vssa vssa 0 package_pin
iref SUPPLY iref_pad 20u
rref SUPPLY iref_pad 10meg
Xpin_iref iref iref_pad package_pin
Xbias iref ib_ota ib_cmp ib_bb ib_ofs vdda vssa bias
Xota INP INN VC ib_ota vdda vssa ota
rcomparator_bias ib_cmp vdda 100k
rbb_bias ib_bb vdda 100k
rofs_bias ib_ofs vdda 100k
venv_load env_load 0 1.3
Xload env_load env_load inp_load INN VC vdda vdda vssa compensation
.ends ota_alone

* The envelope falls by 0.6 V and rises by 1 V 60 ns later, each in 1 ns, so that VC slews across its range. By
* the rise, the proportional path has brought VC back from its low limit, as in the regulating loop.
.param env_dc=1.3 rise_at=70n
vsupply supply 0 {vdd}
venv env_source 0 pwl(0 {env_dc} 10n {env_dc} 11n {env_dc - 0.6} {rise_at} {env_dc - 0.6} {rise_at + 1n} {env_dc + 0.4})
Xfixture supply env_source vc vc_load ota_fixture
vinject vc vc_load dc 0 ac 1

* INP less INN holds VC at a limit for 100 ns, then reverses to a small error until VC has left it, low and then
* high, at an error of error_small and then of error_large. The bench times each departure.
.param error_small=10m error_large=20m
.param low_small=100n high_small=450n low_large=800n high_large=1150n recovery_stop=1400n
vcommon common 0 0.65
vdifference plus common dc 0 pwl(0 -0.1 {low_small} -0.1 {low_small+1n} {error_small}
+ {high_small-101n} {error_small} {high_small-100n} 0.1 {high_small} 0.1 {high_small+1n} {-error_small}
+ {low_large-101n} {-error_small} {low_large-100n} -0.1 {low_large} -0.1 {low_large+1n} {error_large}
+ {high_large-101n} {error_large} {high_large-100n} 0.1 {high_large} 0.1 {high_large+1n} {-error_large})
Xlimits supply plus common vc_alone ota_alone

.control
set num_threads=1
save vc vc_alone xfixture.inp xfixture.inn
dc vdifference -0.2 0.2 0.4
write model_ota_dc.raw v(vc_alone)
ac dec 10 1 1g
write model_ota_ac.raw v(vc) v(xfixture.inp) v(xfixture.inn)
tran 0.05n 90n
write model_ota_tran.raw v(vc)
tran 0.2n 1400n 0 0.5n
write model_ota_recovery.raw v(vc_alone)
.endc
.end
