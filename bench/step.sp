* Tuprise step: 0.6 to 2.2 V envelope step with the bang-bang source, and again without it
.include ../circuit/modulator.sp
.include board.sp

.param envelope_low=0.6 envelope_high=2.2 step_at=0.4u fall_at=0.8u second_step_at=1.2u measure_stop=1.6u

Vsupply SUPPLY 0 {vdd}
Vcontrol SUPPLY SUPPLY_CONTROL 0
Vpower SUPPLY SUPPLY_POWER 0
Venv ENV_SOURCE 0 pwl(0 {envelope_low} {step_at} {envelope_low} {step_at+20n} {envelope_high}
+ {fall_at} {envelope_high} {fall_at+20n} {envelope_low} {second_step_at} {envelope_low} {second_step_at+20n} {envelope_high})
Vclk CLK_SOURCE 0 pulse(0 {vdd} 2n 0.5n 0.5n 9.5n 20n)
Ven EN_SOURCE 0 {vdd}
* BB_EN falls while the output sits low, so the second step shows the buck alone.
Vbb_en BB_EN_SOURCE 0 pwl(0 {vdd} {fall_at+0.2u} {vdd} {fall_at+0.2u+1n} 0)

Xchip VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB modulator
Xboard VDDA VSSA VDDP VSSP ENV CLK IREF EN BB_EN LX FB BB
+ SUPPLY_CONTROL SUPPLY_POWER ENV_SOURCE CLK_SOURCE EN_SOURCE BB_EN_SOURCE OUT board

* Settled output, and the inductor current from the voltage across its series resistance.
* Both switch requests are held low in the operating point, so that no switch fights the held switch node.
.ic v(OUT)=0.6 v(Xboard.lx_pad)=0.606 v(LX)=0.606 v(Xchip.pon)=0 v(Xchip.non)=0 v(Xchip.vc)=0.25

.tran 0.05n {measure_stop} 0 0.15n
.control
save v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.xbb.lwire)
run
rusage time
write step.raw v(out) v(env) v(lx) v(vddp) v(vssp) v(xchip.gp) v(xchip.gn) i(l.xboard.xbb.lwire)
.endc
.end
