* Tuprise tracking: 1 MHz sine envelope from 0.8 to 2.2 V
.include ../circuit/modulator.sp
.include board.sp

.param envelope_low=0.8 envelope_high=2.2 sine_at=0 measure_start=1.0u measure_stop=2.0u
.param start_envelope={envelope_low}
.include settled.sp

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 sin({(envelope_low+envelope_high)/2} {(envelope_high-envelope_low)/2} 1meg {sine_at} 0 -90)
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
* the product's normal mode, with the bang-bang source enabled
Vbb_en BB_EN_SOURCE 0 {vdd}

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn)
run
rusage time
write sine.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn)
.endc
.end
