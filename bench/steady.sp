* Tuprise steady state at a 1.65 V envelope
.include ../circuit/modulator.sp
.include board.sp

* The start is settled only as far as a table by supply allows, and slow_hot and slow_cold share 3.0 V, so the
* window begins 0.4 us in.
.param envelope=1.65 measure_start=0.4u measure_stop=0.9u
.param start_envelope={envelope}
.include settled.sp

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 {envelope}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
Vbb_en BB_EN_SOURCE 0 0

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(vcontrol) i(vpower)
run
rusage time
write steady.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(vcontrol) i(vpower)
.endc
.end
