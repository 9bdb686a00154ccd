* Tuprise model bench: dead time, drivers and switches at 50 MHz into the board
.include board.sp

vsupply supply 0 {vdd}
venable enable_source 0 pulse(0 {vdd} 0.2n 0.5n 0.5n 1 2)
Xboard vdda vssa vddp vssp env clk iref en bb_en lx_pin fb bb
+ supply supply 0 0 enable_source 0 out board
riref iref vssa 50k

* PWM from a stand-in for the comparator's output stage, rising at 1 ns and then every 20 ns
vpwm pwm_source 0 pulse({vdd} 0 1n 0.5n 0.5n 9.5n 20n)
rpwm pwm_source pwm_gate 50
XSP pwm pwm_gate vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN pwm pwm_gate vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvdda vdda vdda_esr 20p
rvdda vdda_esr vssa 1

Xdead pwm en gp gn pon non vddp vssp dead_time
Xdrivers pon non gp gn vddp vssp drivers
Xswitches gp gn lx vddp vssp power_switches
vlx lx lx_pin 0
XCP vssp vddp vssp vssp sg13_hv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u m=1000

* threshold replicas for judging the gates, as in the driver bench
irepn vddp vtn 2.2u
XRN vtn vtn vssp vssp sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
irepp vtp vssp 2.5u
XRP vtp vtp vddp vddp sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The start is the driver bench's, settled for duty 0.5 within 60 mV at every corner. The figures are read in the
* periods that begin at 40 and 60 ns, each with PWM rising 1 ns in and falling 11 ns in.
.param v_start={0.5*vdd - 0.22}
.param i_start={v_start/50 - (vdd - v_start)*9.6n/470n/2 + v_start*2.3n/470n}
.param first_period=40n periods=2
.ic v(out)={v_start} v(lx)={v_start + 0.6*i_start}
* Steps of at most 20 ps give the driver bench's delays and dead times within 10 ps at a fifth of its CPU time.
.tran 0.01n 80n 0 20p

.control
set num_threads=1
save pwm gp gn lx vddp vssp vtn vtp vlx#branch
run
write model_driver.raw v(pwm) v(gp) v(gn) v(lx) v(vddp) v(vssp) v(vtn) v(vtp) i(vlx)
.endc
.end
