* Tuprise step: 0.6 to 2.2 V envelope step with the bang-bang source, and again without it
.include ../circuit/modulator.sp
.include board.sp

* Each plateau lasts 0.6 us, so that its last 150 ns give the settled error and ripple at 0.6 and 2.2 V.
.param envelope_low=0.6 envelope_high=2.2 step_at=0.3u fall_at=0.9u second_step_at=1.5u measure_stop=1.75u
.param start_envelope={envelope_low}
.include settled.sp

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 pwl(0 {envelope_low} {step_at} {envelope_low} {step_at+20n} {envelope_high}
+ {fall_at} {envelope_high} {fall_at+20n} {envelope_low} {second_step_at} {envelope_low} {second_step_at+20n} {envelope_high})
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
* BB_EN falls just before the second step, so that it shows the buck alone.
Vbb_en BB_EN_SOURCE 0 pwl(0 {vdd} {second_step_at-5n} {vdd} {second_step_at-4n} 0)

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

* The buck-alone step at fast_cold stopped in the low Schottky clamp without a shunt capacitance. A femtofarad on every
* node lets it through at the shared truncation tolerance, which a tolerance of 7 did at 1.9 times the CPU time.
.option cshunt=1e-15
.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.xbb.lwire)
run
rusage time
write step.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.xbb.lwire)
.endc
.end
