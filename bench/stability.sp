* Tuprise stability: 1.4 to 1.9 V envelope step, bang-bang disabled
.include ../circuit/modulator.sp
.include board.sp

* The run keeps 1.4 us after the step, because the settled level comes from its end, and 0.6 us before it, so that
* what is left of the start has died away.
.param envelope_low=1.4 envelope_high=1.9 step_at=0.6u measure_stop=2.0u
.param start_envelope={envelope_low}
.include settled.sp

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 pwl(0 {envelope_low} {step_at} {envelope_low} {step_at+20n} {envelope_high})
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
Vbb_en BB_EN_SOURCE 0 0

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn)
run
rusage time
write stability.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn)
.endc
.end
