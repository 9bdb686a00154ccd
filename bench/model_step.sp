* Tuprise model bench: 0.6 to 2.2 V envelope step with the bang-bang source, on transistors
.include ../circuit/modulator.sp
.include board.sp

* The step deck's settled 0.6 V plateau and 0.6 us after the step.
.param envelope_low=0.6 envelope_high=2.2 step_at=0.3u measure_stop=0.9u
.param start_envelope={envelope_low}
.include settled.sp

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 pwl(0 {envelope_low} {step_at} {envelope_low} {step_at+20n} {envelope_high})
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
Vbb_en BB_EN_SOURCE 0 {vdd}

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

* the step deck's shunt and steps
.option cshunt=1e-15
.tran 0.05n {measure_stop} 0 0.15n
.control
set num_threads=1
save v(out) i(l.xboard.xbb.lwire)
run
rusage time
write model_step.raw v(out) i(l.xboard.xbb.lwire)
.endc
.end
