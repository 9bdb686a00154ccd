* Tuprise start-up: enable with a 1.65 V envelope and an empty output capacitor
.include ../circuit/modulator.sp
.include board.sp

* BB_EN is high, as in normal operation, so the array and the loop start together. The run reads a start of up to
* 3 us from EN, well past the 2 us row.
.param envelope=1.65 enable_at=50n measure_stop=3.1u

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 {envelope}
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 pwl(0 0 {enable_at} 0 {enable_at+0.5n} {vdd})
Vbb_en BB_EN_SOURCE 0 {vdd}

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

* the output capacitor starts empty
.ic v(OUT)=0

.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.lbuck) i(l.xboard.xbb.lwire)
run
rusage time
write startup.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.lbuck) i(l.xboard.xbb.lwire)
.endc
.end
