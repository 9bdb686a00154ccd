Design notes
============

Each entry is a design failure met while building Tuprise, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise. An entry that names no run quotes the runs of that block's deck made
while sizing it, outside CI; the figures of record are the README's, from the sign-off run.

Loop model
----------

**A ramp charged from VDDA over rppd could not meet the rows.** The first averaged model used a ramp whose current
came from VDDA over an rppd resistor, so the PWM gain and the feedforward fraction moved with the RC product, 0.81 to
1.21 of typical, and the network's own RC spread compounds it at crossover. The best network the model found left
more than 1 us of settling and 87 mV of sine error at a slow corner. We added an amplitude loop to the ramp, which
holds its peak to a fixed fraction of VDDA. The model then meets every row at all six corners.

**Loop delay budget.** The plan allowed 4.0 ns at tt and 5.0 ns slow. A refinement with 4.5 and 5.8 ns left the
stability step unsettled after 1 us. The transistor blocks give about 3.4 ns at tt and 4.6 ns at slow_hot, and the
model's figures are taken with those.

Ramp
----

**Ramp amplitude spread 2.2 to 1.** The first ramp mirrored (VDDA - Vsg)/R into 1 pF. Its peak was 0.49 V at
slow_hot and 1.07 V at fast_cold, because the PMOS diode's Vsg and the RC product both move. Fix: the amplitude loop.
A replica ramp is held at its peak while the clock is high, and a degenerated error amplifier, powered only during
that half period, moves the control current. The peak now sits within 2 % of 4.6 times below VDD at tt, slow_hot and
fast_cold.

**Amplitude loop could not reach the control voltage.** A PMOS-input amplifier driving the PMOS source gate directly
could not pull its output above its own input common mode plus Vsg, about 2 V, where the gate had to be. Fix: the
amplifier drives an NMOS control current into a PMOS diode, at about 1 V.

**The loop's state in the operating point.** With the clock standing still the error amplifier saw a full-rail
replica and drove the control node to a rail, so every transient began with no ramp. A back-to-back pseudo-resistor
to a preset was too weak against leakage and left the node floating. Fix: a 100 um long, always-on NMOS ties the
control node to the preset diode. The operating point then starts within about 25 % of the settled current and the
loop settles in about 150 ns.

**Held peak 8 % above its target.** Switching the error amplifier's tails injects charge into the control node
every period, so the loop settles with the held peak above its target. The PWM gain it leaves is 4.48 to 4.68 over
the three corners run, which the loop tolerates, so we kept it, and the model takes a gain of 4.6.

PWM comparator
--------------

**Delay 3 ns against 1.5 ns.** The first cut with a plain diode load and a small second stage took 2.4 ns from the
static trip point. A stronger cross-coupled load, smaller ramp-pair degeneration and a lighter Schmitt trigger brought
it to about 2.1 ns at tt. The loop model carries the measured delay. The comparator is still 0.6 ns over its budget,
which the faster power stage makes up.

Tracking
--------

**Sine error 102 and 107 mV at the slow corners.** A fit of the period-averaged error against the envelope and its
slope split it into a lag of about 17 ns at every corner and an amplitude 3.5 % low at tt and 8 % low at the slow
corners, where the switches' IR drop at the envelope's peaks is largest. Fix: the lead across the feedforward
divider from 51 to 75 ns, and the divider from 0.4 to 0.416. The sine deck then gave 76 mV at slow_hot and 61 mV at
fast_cold (schematic, signoff sim of bench sine at each corner, before the final run).

Power stage
-----------

**Dead time too short or dependent on matched delays.** Cross-coupled NORs fed back from PON and NON gave 0.29 and
0.09 ns at tt, because the two driver chains differ by 0.13 ns. Fix: each NOR senses the other switch's real gate.

**PMOS drain-source voltage 5.1 to 5.4 V.** During each dead time the inductor current flows in the NMOS's junction
diode, which the kit models with about 1.1 V at 50 mA, so the PMOS sees VDDP plus that drop. Neither overlapping the
edges nor 1 pF more on LX cured it. Fix: Schottky clamps (the kit's schottky_nbl1) across both switches. The driver
bench's peak fell to 3.71 V at tt and 4.01 V at fast_cold.

**Decoupling that shorted the supply.** The driver bench's decoupling MOS had its drain on VDDP, so it conducted.
Fix: drain and source on VSSP. The top level had it right.

**Decoupling useless at 1 GHz.** Fingers of 22.5 um gave 198 pF at 1 MHz and 10 pF at 1 GHz. Fix: 10 um fingers,
which keep about 220 pF at 1 GHz.

Bias and OTA
------------

**OTA phase margin 56 degrees.** A plain Miller OTA at 150 MHz lost 30 to 42 degrees in the network at its 30 to
40 MHz crossover. Fix: a 7.3 kohm rppd in series with the Miller capacitor, with the bandwidth raised to about
180 MHz, for 70 to 80 degrees at every corner (schematic, signoff run, bench ota).

**OTA offset 5.6 mV sigma.** The kit's 3 nm length spread is not scaled by area, so it dominates at 0.4 um. Fix:
0.6 um on the pair and 1.5 um on the load, for 2.0 mV.

**Pair out of saturation at 0.3 V common mode, slow_hot.** Fix: the pair's wells at VDDA.

**Upper clamp at 1.4 V.** Fix: a weak-inversion sense device with a 20 times mirror, clamping at 0.95 to 1.15 V.

**The reference node stalled ngspice.** The board's 20 uA source reached the bias block through a bond wire onto a
self-cascoded diode whose cascode gates sat on the input node. Whole-loop runs stopped with a time step too small at
that node, both in the operating point and at hard switch commutations. Fix: a plain two-unit diode behind an
rppd and cmim filter on chip, 5 pF of board trace at the pad, and the Schottky clamps above, which soften the
commutation that set it off. No output needs a cascode, because each feeds a PMOS diode near VDDA - 1 V.

Benches
-------

**Operating point against a held output.** An .ic of the output fought whichever switch the frozen comparator had
turned on, through about 3 ohm, so the operating point carried 0.5 A and the first nanoseconds were violent. Fix: the
benches also hold both switch requests low in the operating point, so the held switch node fights nothing.

**Every corner ran at 3.3 V.** Each whole-loop deck set its own vdd of 3.3 V after the corner's, and ngspice keeps
the last definition, so the slow and fast corners ran at the typical supply. Fix: the decks take vdd from the corner
alone. Figures from before this fix are not quoted anywhere.

**Operating point lost in NaN at three of four corners.** With BB_EN low, or at the cold corners, Newton's first
iterations left every node at NaN, and gmin stepping, source stepping and the transient operating point then failed
from there. It did not depend on the .ic values, the Schottky clamps or the bang-bang array, and removing any one of
six blocks let it converge, so no single node is to blame. Fix: 1 Tohm from every node to ground (ngspice's rshunt),
which changes no current by more than a few picoamperes. All five whole-loop decks then find their operating point
by dynamic gmin stepping at all four corners.

**Steps of 50 ps through the whole run.** ngspice caps the time step at the print step when no limit is given, so the
0.05 ns print step held every whole-loop run at 50 ps. A cap of 0.25 ns ran the steady deck at tt in 204 CPU seconds
for each simulated microsecond against 291, with efficiency 77.61 % against 77.65 % and ripple 21.2 mV against
23.4 mV (schematic, single ngspice runs of the steady deck outside CI). A cap of 1 ns stopped in the Schottky clamp
within 42 ns.

**Whole-loop runs stopped in the Schottky clamp at fast_cold.** With the 0.25 ns cap, the step, stability and sine
decks at fast_cold stopped with 'timestep too small' in a clamp diode as LX commutated. Fix: a cap of 0.15 ns, with
which all 20 whole-loop runs finish (schematic, signoff run), at 195 to 265 CPU seconds a simulated microsecond.

**Dummy units as one instance would not parse.** An m=20 on the unit's instance made ngspice stop with a parameter
mismatch, since the kit's devices inside are subcircuits themselves. Fix: the unit takes a units parameter that
sets m on its two devices.

Bang-bang controller
--------------------

**The bang-bang source shortened the tt step by only 1.26 times.** After the longer feedforward lead the buck alone
rose in 50.7 ns at tt, and the array's 90 mA brought that only to 40.1 ns. Units of 6.7 mA gave 1.52 at tt, but the
array's current then fell 10.7 % over its first 150 ns at slow_hot, because the sources' drains run out of headroom
as the output nears 2.1 V, and a wider source (560 um) at 6.7 mA fell 10.8 %. Fix: units of 6.2 mA, a replica of
1/62 of a unit, which fall 9.6 % at slow_hot (schematic, signoff sim of bench bangbang at each corner).

**Mismatch runs of the trip deck stopped with 'timestep too small'.** The stops come as the comparator's last stage
snaps, though ngspice names VDDA as the node in trouble. With the step at 5 ns, 4 to 17 of 30 samples stopped, whatever the tolerances, integration order, solver or shunt capacitance. Wire loads on the
comparator's last three nets and a 1 ns step cap bring it to 1 or 2 of 30, and a plain inverter in place of the
Schmitt trigger did no better. It is still open and listed.

**Limit cycle of the array and the buck at 2.2 V, open.** After the 0.6 to 2.2 V step the output falls 110 to
150 mV below the envelope each time the array turns off, because the buck's loop is slow to take up the array's
100 mA, and the array turns on again every 50 ns. The period-averaged output then sits at the envelope, so the
integrator sees little mean error and does not take the load over (schematic, signoff run, bench step at tt, 470 to
800 ns). Nothing is changed yet.

Switch stress
-------------

**4.35 and 4.30 V across the switches at fast_cold, open.** During the step with the buck alone the inductor carries
more than 200 mA through the dead time, so the low Schottky clamp drops 0.63 V and the rails bounce by 0.25 V, and the
PMOS sees 4.35 V. The falling step does the same to the NMOS through the high clamp. The steady deck reaches 4.01 V.
A first attempt with three times the clamp area and twice the decoupling (440 pF) gave 4.23 and 4.07 V (schematic,
one ngspice run of the step deck at fast_cold outside CI), still over 4.0 V, so we kept the smaller clamps and the
220 pF for now.
