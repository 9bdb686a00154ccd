* Settled loop state for whole-loop decks that begin regulating start_envelope
* The integrators hold half the envelope on both sides, VC and the ramp's control voltage sit where the step deck
* settles at the corner's supply, and the ramp starts at its peak, so that the first clock edge begins a normal
* period. Both switch requests are held low in the operating point, so that no switch fights the held switch node.

* VC at 0.6 and 2.2 V for each supply, as read on the step deck's plateaus at the
* four corners and corrected by the error the decks' starts then showed (schematic); slow_hot and slow_cold share
* 3.0 V and take their mean.
.param settled_vc_low = {vdd < 3.15 ? 0.3075 : (vdd > 3.45 ? 0.225 : 0.272)}
.param settled_vc_high = {vdd < 3.15 ? 0.3525 : (vdd > 3.45 ? 0.210 : 0.270)}
.param settled_vc = {settled_vc_low + (settled_vc_high - settled_vc_low) * (start_envelope - 0.6) / 1.6}
.include settled_ramp.sp

.ic v(OUT)={start_envelope} v(Xboard.lx_pad)={1.01 * start_envelope} v(LX)={1.01 * start_envelope}
+ v(Xchip.pon)=0 v(Xchip.non)=0 v(Xchip.vc)={settled_vc}
+ v(Xchip.inn)={start_envelope / 2} v(Xchip.inp)={start_envelope / 2}
+ v(Xchip.Xcompensation.c1f)={start_envelope / 2} v(Xchip.Xcompensation.c1e)={start_envelope / 2}
+ v(Xchip.Xcompensation.c3f)={start_envelope} v(Xchip.Xcompensation.c3e)={start_envelope}
+ v(Xchip.ramp)={settled_ramp} v(Xchip.Xramp.replica)={settled_ramp} v(Xchip.Xramp.peak)={settled_ramp}
+ v(Xchip.Xramp.control)={settled_control}
