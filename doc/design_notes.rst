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

**The step deck's truncation tolerance cost most of the CPU budget.** The buck-alone step at fast_cold stopped in the
low Schottky clamp at the shared truncation tolerance of 20, and a tolerance of 7 let it through, but the step deck
then took 433 to 531 CPU seconds a simulated microsecond against 250 to 290 for the other whole-loop decks in the
same sign-off run, 62 of its 212 CPU-minutes. Fix: a shunt capacitance of 1 fF on every node and the shared
tolerance. The fast_cold step then finishes with the same rise (30.95 ns), assist ratio (1.59) and switch stress
(4.167 and 4.204 V) as with the tolerance of 7, in 297 CPU seconds against 560 (single runs of 1.9 us outside CI,
bang-bang block extracted).

**Ramp mismatch samples stopped at the comparator's snap.** One to two of the ramp deck's 120 samples stopped with
'timestep too small' as the PWM comparator's Schmitt trigger switched, at 4 to 297 ns, under gear and trapezoidal
integration and with a 1 fF shunt on every node. A step cap of 0.1 ns, a truncation tolerance of 7 or a reltol of
1e-4 let the stopped samples through at 1.5 to 3.7 times the CPU time, and a 10 fF shunt moved the ramp's amplitude
by 3 %. The deck had left PWM unloaded. Fix: PWM carries the dead-time block's 26 fF, as in the product, and with
trapezoidal integration all 120 samples finish (signoff sim of bench ramp, schematic, 0.2168 to 0.2304). Once the
smaller drivers brought the dead-time block's input to about 20 fF, the deck took the product's whole load on PWM,
that input and PWM's 40 fF wire, 60 fF in all, and all 120 samples finish with 0.2163 to 0.2305.

**The sign-off run over its CPU budget, open.** The first run of this loop with the drawn block took 211.9
CPU-minutes on an 8-core machine, 62 of them in the step deck at a truncation tolerance of 7. With the step deck at the
shared tolerance and 1.75 us and the start-up deck at 1.8 us, the next took 187.9.
With the trip deck at 1 ns steps, the ramp deck at 223 ns and the sine deck at 2.0 us, the last took 197.9, because
the same decks ran a fifth slower per simulated microsecond on that day (steady 313 against 188 CPU seconds a
microsecond). Runs of the same decks later that day took 180.1 and 142.5. The whole-loop decks, 8.45 us a corner, take about three quarters. Shorter plateaus or a shorter
stability deck would move the open range and settling rows, so we left them. The trip deck took 24 of the 142.5
CPU-minutes at steps of up to 1 ns, where 3565 of its 3652 time points sat at the cap. At 2 ns it takes 58 % of the
time, and its 360 readings agree with the 1 ns run's within 0.19 mV. A stability step at 0.3 us in place of 0.6 us
moved the settling at slow_hot from 785 to 885 ns, so the deck keeps its start. With the model bench's 2.6
CPU-minutes a corner added, the sign-off run of f4cada9 took 160.0, with its whole-loop decks at 198 to 279 CPU seconds
a simulated microsecond against 143 to 216 in the run of 142.5, and the run of 0fbd8e3 took 190.0 at 204 to 286.
The steady deck at tt spends its time at edges, not at the step cap. A cap of 0.25 ns with a 1 fF shunt took 193
CPU seconds against 189, trapezoidal integration 217, and a reltol of 2e-3 took 139 with 78.67 % efficiency, 24.6 mV of
ripple and 0.78 mV of error against 78.80 %, 23.5 and 0.51 (single runs outside CI). The looser tolerance is the next
candidate, but it moves every figure and needs a whole run at every corner. It also moves the open rows far more than
the binding ones. The step deck at fast_cold took 173 against 277 CPU seconds a simulated microsecond, with the same
rise (31.3 against 31.2 ns) and stress (4.17 and 4.22 V), but its 0.6 V plateau read 4.9 mV of error and 57 mV of
ripple against 20.6 and 88, and the stability deck at slow_cold settled in 701 against 848 ns (single runs of the
sign-off decks of 0fbd8e3 with one more .option line, outside CI). The skipped pulses at 0.6 V and the slow tail
after the step therefore depend on the solver's tolerance as well as on the circuit, so their figures carry an
uncertainty of that size, and a tolerance chosen for CPU must not be credited with closing them. The startup deck
now runs 3.1 us with BB_EN high, so that it can read a start of up to 3 us, and the sign-off run of 89144f0 took
129.2 CPU-minutes with its whole-loop decks at 119 to 152 CPU seconds a simulated microsecond, 90.7 of them in those
decks. At the rates of the run of 0fbd8e3 the same decks would take about 200. Open as cpu_budget.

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

**Mismatch runs of the trip deck stopped with 'timestep too small'.** The stops came as the comparator's last stage
snapped, though ngspice named VDDA as the node in trouble. With the step at 5 ns, 4 to 17 of 30 samples stopped,
whatever the tolerances, integration order, solver or shunt capacitance, and wire loads with a 1 ns step cap left 1 or
2 of 30. Two things stopped it. The Schmitt trigger after the third stage snapped in about 0.1 ns, and a Newton
iteration that crossed that whole decision in one long step ran to NaN. A plain inverter follows the third stage now,
since the hysteresis switch already turns a slow crossing into one clean edge, and the deck caps its steps at 0.7 ns
(1 ns once the hold-off race below was mended).
The array's 100 mA edges were the other place where samples stopped, so the deck holds BB_EN low and reads the trip
where the comparator's output rises, about 1 ns before the array would reach 40 mA. All 120 samples then give a
value (signoff run, bench trip, in the README).

**Offset sink out of saturation at 0.6 V.** At a 0.6 V envelope the divided envelope puts the offset sink's drain at
0.25 to 0.27 V, and the first sink, 6 by 20 um, stayed saturated only down to 0.35 V, so the offset fell at the low
end. Fix: sink and reference of 40 by 10 um, saturated down to 0.2 V. The trip deck prints the drain voltage at the
0.6 V trip, 0.20 to 0.27 V over the corners and samples.

**A trip point that moved with the time step.** In one fast_cold mismatch sample the trip at 2.2 V read 54.7, 67.7
and 84.4 mV with step caps of 0.7, 0.35 and 1 ns, and at 1.4 V 56.4 and 71.4 mV; 57 of the 360 readings of the 120 samples moved
by more than 2 mV between 0.7 and 1 ns (trip deck, extracted, outside CI). The hold-off timer took its gates from the
inverter after the third stage. On a slow crossing that inverter sat half way for tens of nanoseconds, the timer
charged, its 4 uA sink pulled env_input down by up to 150 mV, and the comparator gave up and tried again some 300 ns
later. Fix: the timer's gates come from the NAND, which moves only once the decision is complete and only while EN
and BB_EN are high. A fast_cold sample on the schematic then reads within 0.1 mV at all three caps.

**Limit cycle of the array and the buck at 2.2 V.** After the 0.6 to 2.2 V step the output fell 110 to 150 mV below
the envelope each time the array turned off, and the array turned on again every 50 ns. The hold-off and the
hand-over entries under Loop over its range take it up.

Bang-bang layout
----------------

**Extraction of every finger was slow.** The extracted netlist gives each finger its own transistor, 1518 in all.
The bangbang bench at tt took 145 CPU seconds with it against 5.6 with the fingers merged, and both gave 95.9 mA
(single runs outside CI, extracted). Fix: layout/merge.py merges fingers that share all four nets into one device
with the summed width and junctions, 76 transistors, and keeps the wiring's resistors and capacitors as extracted.
Both configurations simulate the merged netlist, which make extraction writes before the sign-off runs.

**A narrow unit shorted VBP to VDDP.** With the planted half-width unit the script drew an array 150 um wide under
a field of hold capacitors 184 um wide, so a plate's VDDP bottom plate covered the Metal5 landing of the VBP spine
2 um outside the array, and LVS found VBP's sixteen gates on VDDP. Fix: the script widens the column pitch until the
field clears the spine and the BB tree's trunks clear the tap columns, and refuses a drawing where a plate still
reaches the spine. The drawn unit's pitch is unchanged (same extraction), and the planted fault's copy now passes LVS.

**The half-width unit voided the bangbang bench instead of failing its row.** The bench ran 300 ns, and an array of
about 50 mA into the 4.7 nF and 50 ohm brings the output to its trip point only after about 420 ns, so the measure of
the array's turn-off found nothing and the sign-off run of f4cada9 caught the fault only by the void runs. Fix: the
bench runs 600 ns. The fault then reads 47.8 to 51.7 mA of array current at the four corners, and the drawn block
89.3 to 100.1 mA as before (signoff run of signoff/bangbang.toml).

**Tap contacts too near the Activ edge.** DRC found the taps' last contacts enclosed by less Activ than the kit's
Cnt.c rule asks, 0.07 um. Fix: contacts start 0.2 um in and the last one stays 0.07 um inside.

Loop over its range
-------------------

Figures in this section are from the schematic, in single ngspice runs of the named deck outside CI at the named
corner, with the circuit of the entry unless it says otherwise.

**Pulses skipped at 0.6 V.** At a 0.6 V envelope the duty alternated 0 and 0.38 at tt (alternation, the mean change
of duty from one period to the next, 0.37, and 68 mV of ripple). The required on-time is about 3.6 ns, close to the
shortest pulse that the comparator and drivers pass, and the switching ripple reached the comparator's threshold
twice over: through the type-III network, whose poles sat at 95 and 136 MHz, and through the derivative path, which
passes the output's ripple whole above 17 MHz. A skipped pulse then made the next one long. Three times C2 (poles
at 32 MHz) or a 32 MHz low-pass in front of the comparator stopped it from a settled start (alternation 0.0025),
but after a 2.2 to 0.6 V fall the loop fell back into skipping at slow_hot, and three times C2 cost the fast_cold
stability step 26 % of overshoot, against 15 % allowed. Six times C2 stopped the skipping after the fall but
overshot 37 % at fast_cold, and 2.5 times R3 changed nothing. Fix kept: C2 as it was, and a 0.48 pF capacitor from FD
to VSSA that keeps a third of the ripple off the derivative path. It overshoots 9.2 % at fast_cold and stops
skipping after the fall at slow_hot, but at tt the loop still skips for 500 ns after the fall (fall deck, 2.2 to 0.6
V at 0.1 us). In the sign-off run of 5222d93 the step deck reads 269 and 296 mV of ripple at the end of the 0.6 V
plateau at tt and fast_cold, and 18 to 38 mV at the other six ends (extracted). Open, in signoff/pending under
ripple_range.

**A slow mode of 400 ns from the derivative path's reference.** The high-pass returned to a divider reference of
8.3 kohm and 10 pF. A 1.6 V output step pushed 1.5 pC through the high-pass capacitor into it, lifting it by 150 mV,
and it gave the charge back over 100 ns while the integrator wound up against it. The output then crept over its
last 10 to 20 mV for about 1 us (settling 779 ns at tt). Returning the high-pass to VSSA with its level set by a
current gave 231 ns at tt but 22 to 26 % overshoot at fast_cold, since the reference's impedance had added
derivative gain near the filter's 3.4 MHz resonance. Fix kept: a reference of 5 kohm and 6 pF (35 ns) below a 13
kohm high-pass resistor, with 30 uA setting FD at 0.55 V.

**Integrator wind-up after large steps, open.** After the 0.6 to 2.2 V step the averaged output stays 36 to 50 mV
high at the end of a 0.6 us plateau at every corner, and after the fall back it stays 60 to 80 mV low at tt
(step and fall decks, schematic). In the sign-off run of 5222d93 the plateaus' ends read 40.9 to 69.5 mV at 2.2 V
and 16.8 to 33.3 mV at 0.6 V (extracted). The integrator takes in the error of the step's rise, where the output cannot follow the
envelope's 20 ns edge, and gives it back through the loop's slow pole near 300 ns. The averaged model shows the
same, +53 and -65 mV, 0.23 to 0.38 us after the steps at tt. In the model a wider VC range made it worse, narrower
clamps helped the rise but overshot the stability step by 24 %, a faster integrator (zero at 3 MHz) cost 13 degrees
of phase margin for a third less error, and a lag on the envelope side of the network doubled the sine error. It
stays open under regulation_range.

**The array fired at 0.6 V after each fall.** With BB_EN high, the undershoot after a 2.2 to 0.6 V fall turned the
array on, and the array and the buck then chased each other with 250 to 330 mV of ripple at every corner. Fix: a
hold-off in the bang-bang comparator. Each turn-off charges a 0.22 pF capacitor that runs down over about 300 ns, and
until it has, 4 uA more flow in the offset resistors while the comparator is off, which lifts the trip point about
160 mV. The fall deck at tt then gave 37 mV of ripple.

**Hand-over.** After the assisted step the array turned on six more times at tt in the landed design. A current
sunk from the derivative node while the array is on, so that the buck's duty would rise with the array, gave three
turn-ons; the loop repairs above gave two; the hold-off brought it to none at tt and slow_hot with three times C2.
With the loop kept, the step deck still counted four at slow_hot, where the buck needs more than the hold-off's
300 ns to take the load. Once the timer took its gates from the NAND (Bang-bang controller above), the sign-off run
of 5222d93 counts none at tt, slow_cold and fast_cold and two at slow_hot (extracted). Open under hand_over.

**Decks that started far from their settled state.** The decks started with VC at 0.25 V and the integrators and
the ramp's amplitude loop wherever the operating point left them, so the first 300 ns carried 20 to 60 mV of error
that decayed with the slow pole. Fix: bench/settled.sp starts the integrators at half the envelope, the ramp at its
peak and VC and the ramp's control voltage from a table by supply. slow_hot and slow_cold share 3.0 V but not VC, so
the steady deck still starts up to 50 mV off at slow_cold and measures from 0.4 us.

**Start-up against the array with BB_EN high.** The startup deck held BB_EN low. With BB_EN high, as in normal
operation, a 3.3 us run at slow_hot read no start at all, the averaged output still 1.690 V at 3.22 us. EN low
emptied both integrators, so INP began at 0 V and rose toward half the envelope over about 1.5 us, and the loop aimed
far below the envelope that the bang-bang comparator aims at. The array lifted the output above the loop's rising
target, VC sat at 0.03 to 0.4 V, the buck sank 50 to 95 mA of the array's 100 mA for 1.2 us, and the two then fell
into a relaxation of about 80 ns that left the output 140 mV high. Leaving the envelope side to follow ENV while EN is
low took the start to 1676 ns with one turn-on, but VC then began at half the envelope and the output peaked at 2.14
V. Fix: EN low also holds C1F at 0.75 of the envelope with INN shorted to VC, which starts VC near 0.4 V at 1.65 V. A
hold at ENV itself started VC near 0 V and read 2763 ns with 15 turn-ons, and a hold at 0.82 read 388 to 645 ns at
three corners but 1238 to 1667 ns at slow_hot with 5 to 8 turn-ons, because a VC just under its settled value lets the
output's slope under the array cut the duty to zero (startup deck, schematic with the bang-bang block extracted,
scratch runs outside CI). At 0.75 the sign-off run of 89144f0 reads 943, 856, 885 and 847 ns at tt, slow_hot,
slow_cold and fast_cold with one turn-on each and the output peaking at 1.73 to 1.91 V, and scratch runs read 945 to
999 ns at slow_hot with EN at 20, 57 and 63 ns. The averaged model, which starts without the array, gives 592 to 793
ns. A start at a 0.6 V envelope still takes 2245 ns at slow_hot, where the loop skips pulses as it does after a fall
(Pulses skipped at 0.6 V above), against 2920 ns before. With EN high the preset changes only a few fF at INP, C1E
and C1F, yet it took the step deck's 0.6 V ripple at tt from 103.0 to 256.1 mV and its error from 49.9 to 37.8 mV
(sign-off run of 89144f0 against a signoff sim of the step deck at the commit before), so the skipping after the
fall is chaotic and its open figures move with any change of the netlist.

**Settling over 600 ns at three corners, open.** In the sign-off run of 5222d93 the stability step's averaged output
reaches the 1.9 V band within about 300 ns and then rises through it to 7.9 mV over at tt, 8.3 mV at slow_hot and 7.5 mV at
slow_cold, 0.3 to 0.5 us after the step, and creeps back over the next 0.5 us (673, 785 and 766 ns against 600).
fast_cold, where the switches are strongest, stays 3 to 5 mV under and settles in 150 ns (extracted). The 0.5 V step
adds 10 mA of load, so the switches' drop grows by 30 to 50 mV, which the feedforward does not carry and the
integrator supplies through the loop's slow pole, overshooting as it does. A feedforward fraction raised for the drop
would add to the 2.2 V plateau's error (regulation_range), which already sits high, and a faster integrator cost 13
degrees of phase margin in the model. With the reference without memory and the 35 ns reference above, these are the
attempts recorded for settling_fast.
The deck's start is not the cause. Its output still falls by about 4 mV each 100 ns when the step comes at 0.6 us
(7.7 mV over 1.4 V at tt, 13.8 mV at slow_hot), but with the step at 1.2 us the settling reads 621 ns at tt and
596 ns at slow_hot, with the smaller drivers (stability deck, schematic with the bang-bang block extracted, outside
CI). The switching model, which starts settled and holds the switches' resistance, settles the same step in 333 ns
at tt with 0.84 % of overshoot, so the transistors' tail comes from something the model leaves out.

**A settling figure that read its own tail as settled (R24).** The stability figure took its final level from the
last 200 ns, so a 20 mV, 500 ns tail that truly enters the band near 690 ns read 479 ns. Fix: the level comes from
the last 300 ns, the last two 100 ns must agree within a quarter of the band, what is left of an exponential tail
is added, and the deck keeps 1.4 us after the step. The known-answer test with that tail reads 703 ns.

Mismatch
--------

Three blocks' matching reaches a row, and each has a bench with 30 samples at every corner in the sign-off run: the
bang-bang comparator with its dividers and offset resistors (trip), the OTA with its two type-III networks
(regulation_mismatch, a DC operating point at 0.6, 1.4 and 2.2 V) and the ramp's replica against the main ramp
(ramp_amplitude, which holds the PWM gain within the plan's 4 to 5). The dead-time chain sets two rows with 77 ps of
margin at fast_cold, so we ran the driver bench with 30 samples at fast_cold and slow_hot outside CI (signoff sim
of a scratch configuration, schematic): the dead times moved by 1.6 to 4.5 ps sigma, 0.377 to 0.382 ns rising and
0.395 to 0.406 ns falling at fast_cold, and stay inside 0.3 to 1.0 ns. We did not run the others. The PWM comparator's
and the feedforward pair's offsets sit behind the integrator, which removes them at DC, and the array's current sums
16 units, so a unit's mismatch moves it by a quarter of its own.

Crossed corners
---------------

We ran each block's shortest bench once at four crossings of the specification's ranges, outside CI: slow devices
at 3.6 V and -20 C (slow_cold_high), fast devices at 3.0 V and 85 C (fast_hot_low), fast devices with wcs passives
at 3.6 V and -20 C (fast_wcs), and slow devices with bcs passives at 3.0 V and 85 C (slow_bcs). The blocks are the
schematic's and the bang-bang block the merged extraction from before its hold-off timer moved to the NAND, in single
ngspice runs without mismatch. The steady deck
ran 2.1 us and was read over its last 0.5 us.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - dead time rising, falling (ns)
     - 0.3 to 1.0
     - 0.517, 0.527
     - 0.534, 0.559
     - 0.380, 0.400
     - 0.708, 0.727
   * - peak PMOS, NMOS switch voltage, driver bench (V)
     - 4.0 at fast_cold
     - 4.026, 3.531
     - 3.312, 2.944
     - 3.996, 3.553
     - 3.348, 2.934
   * - OTA phase margin (degrees)
     - 60
     - 80.2
     - 64.0
     - 81.5
     - 63.3
   * - ramp peak-to-peak over VDDA
     - 0.20 to 0.25
     - 0.2229
     - 0.2202
     - 0.2240
     - 0.2195
   * - OTA and network error without mismatch, largest of three levels (mV)
     - 15
     - 0.35
     - 0.12
     - 0.44
     - 0.92
   * - array current at 150 ns (mA), droop (%)
     - 80, 10
     - 96.4, 2.5
     - 93.3, 7.1
     - 98.5, 1.8
     - 90.0, 7.7
   * - trip at 0.6, 1.4, 2.2 V (mV)
     - 40 to 120
     - 94.3, 85.3, 84.0
     - 94.6, 71.9, 72.7
     - 105.2, 104.7, 95.8
     - 78.9, 71.6, 72.3
   * - steady efficiency (%), ripple (mV), error (mV)
     - 65, 40, 25
     - 75.2, 24.0, 7.3
     - 78.1, 18.4, 2.2
     - 76.0, 23.6, 6.1
     - 76.8, 17.3, 1.8

No block stopped working at a crossing. Two things missed. The PMOS switch sees 4.03 V in the driver bench with slow
devices at 3.6 V and -20 C, 0.03 V over the stress limit that the specification states at fast_cold and that stays
open there (Switch stress below). The 0.9 us steady deck of CI read 60 mV of error and 78 mV of ripple at
slow_cold_high and 51 and 103 mV at fast_hot_low, because its settled start is tabled by supply for the locked
corners and began 100 to 170 mV off, which the loop's slow pole near 300 ns removes only by about 1.2 us. That is a
limit of the deck's start, not of the circuit, and the 2.1 us runs above meet every steady row; a product start-up
from EN is the startup deck's case.

Switch stress
-------------

**4.35 and 4.30 V across the switches at fast_cold, open.** During the step with the buck alone the inductor carries
more than 200 mA through the dead time, so the low Schottky clamp drops 0.63 V and the rails bounce by 0.25 V, and the
PMOS sees 4.35 V. The falling step does the same to the NMOS through the high clamp. Three attempts, each judged on
the step deck at fast_cold:

1. Three times the clamp area and 440 pF of decoupling: 4.23 and 4.07 V. Not kept.
2. Four bond pads on VDDP and on VSSP and 880 pF: 4.17 and 4.20 V, with efficiency unchanged at tt (77.8 %). Kept.
   While a clamp carries the inductor current, the VDDP bond wires keep charging the decoupling, so its size sets how
   far the rail rises at the moment of peak stress. Four pads alone made it worse (driver bench 4.03 to 4.06 V),
   because the faster ring peaks nearer the clamp's moment.
3. The second attempt with three times both clamps: 4.09 and 4.05 V, but 74.1 % efficiency at tt and 36.4 mV of
   ripple, from the clamps' reverse leakage and their 3 pF on LX. Not kept.

The clamp alone drops 0.64 V at 190 mA and -20 C with today's 1000 cells, 0.40 V with 6000 and 0.35 V with 20000;
with the second attempt's rails the peak reaches 4.0 V at 45 to 50 mA of inductor current, which the steady deck at
1.65 V already carries (3.985 V). Ten times the clamp gave 4.04 V at 196 mA on a driver bench loaded to draw the
step's current. The 4.0 V limit is out of reach at 3.6 V with these devices (driver bench and DC runs of the kit's
Schottky model, schematic, outside CI).

Efficiency
----------
The stretch row asks for 80 % at 1.65 V into 50 ohm at tt, 68.1 mW of input for 54.5 mW out. The sign-off run gives
77.8 %. We metered each block's supply, each switch's drain and each clamp in a copy of the steady deck at tt, read
over the deck's window from 0.4 to 0.9 us (schematic with the bang-bang block's extraction, single ngspice run outside
CI). Out of 70.19 mW in, 54.64 mW reached the load.

.. list-table::
   :header-rows: 1

   * - loss at tt
     - mW
   * - PWM comparator, OTA, ramp, bang-bang comparator on VDDA
     - 1.47, 1.10, 0.52, 0.45
   * - 20 uA reference from the control supply
     - 0.07
   * - drivers, dead-time logic on VDDP
     - 3.85, 0.36
   * - PMOS switch while on, while LX rises
     - 2.15, 1.79
   * - NMOS switch while on
     - 1.05
   * - low clamp, reverse leakage while LX is high (0.32 mA), conduction in the dead times
     - 0.55, 0.37
   * - high clamp, reverse leakage while LX is low (0.17 mA)
     - 0.27
   * - bang-bang array bias on VDDP
     - 0.36
   * - inductor's series and parallel resistance
     - 0.60, 0.88

The switch lines carry their drains' capacitive current as well, so the lines add to 0.36 mW more than the 15.55 mW
lost. The clamps cost more than the budget's dead-time line. Their reverse leakage is 0.82 mW, and at 1.65 V they put
4.4 pF on the switch node against 0.67 pF for both switches' drains (an AC run of the devices alone at tt), which the
PMOS charges hard at every rising edge. To compare sizes at one current we replaced the inductor of the driver bench
by a fixed triangle of 15.5 to 50.5 mA locked to the PWM, and read the power stage's loss (drivers, dead-time logic,
switches and clamps) over its last four periods. It gave 10.24 mW at tt. Switch widths 10 to 15 % either side of
today's moved it by less than 0.1 mW, so the switches sit at their least loss, but the drivers were oversized. The
driver chains at half their width gave 9.58 mW and at 0.4 times 9.52 mW (scratch copies of the driver bench,
schematic, outside CI).

**Drivers at 0.4 times their width, kept.** The drivers took 3.85 mW against 2.0 mW for the switch gates' own 3.7 pF
at 3.3 V and 50 MHz, because a taper of 3.5 ends in last stages of 420 and 245 um whose own charge and crossover
current cost more than their faster edges save in the switches. Every driver stage is now 0.4 times as wide, so the
last stages drive gates nine and 6.5 times their own input width, the dead-time buffers are 0.6 times as wide, and the
switch gates' edges at tt grow from 0.22 to 0.45 ns (GP) and from 0.17 to 0.35 ns (GN). The slower gates shortened the
dead times to 0.31 ns at fast_cold in the scratch bench, so the request stacks went from 8 to 4 um and the GP sense
PMOS from 6 to 15 um, which moves the sense points from 1.3 to 1.1 V on GN and from 1.9 to 2.1 V on GP. The steady
deck at tt reads 78.80 %, with 1.05 mW less on VDDP and the control current unchanged at 1093.8 uA. The metered copy
then gives 2.90 mW in the drivers and 0.22 mW in the dead-time logic, while the PMOS's turn-on grows from 1.79 to 2.02
mW and the low clamp's dead-time conduction from 0.37 to 0.46 mW. The table gives every row we ran (signoff sim of the
named bench and corner, schematic with the bang-bang block's extraction), against the README's sign-off figures, or
for the step deck at fast_cold against the circuit before in the same deck. The NMOS switch's stress, an open row,
moves 8 mV further out and the sine deck's tracking at slow_hot loses 4.4 mV of its margin. The other rows hold or
improve. We did not run the step deck at tt, the stability deck at tt and slow_cold, the sine deck at tt, slow_cold
and fast_cold, the start-up deck at tt, slow_cold and fast_cold or the steady deck at slow_cold. The driver bench at
the crossed corner fast_wcs (outside CI) gives 0.386 and 0.376 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - drivers at 0.4
   * - steady efficiency (%), ripple (mV), error (mV)
     - tt
     - 77.8, 25.2, 2.81
     - 78.80, 23.5, 0.51
   * -
     - fast_cold
     - 76.6, 26.1, 0.126
     - 78.1, 25.1, 1.60
   * -
     - slow_hot
     - 77.8, 27.5, 10.5
     - 78.2, 22.9, 6.07
   * - dead time rising, falling (ns)
     - tt
     - 0.507, 0.525
     - 0.534, 0.513
   * -
     - slow_hot
     - 0.709, 0.728
     - 0.769, 0.734
   * -
     - slow_cold
     - 0.605, 0.621
     - 0.660, 0.634
   * -
     - fast_cold
     - 0.379, 0.400
     - 0.386, 0.376
   * - step rise (ns), assist ratio, extra turn-ons
     - slow_hot
     - 36.6, 2.6, 2
     - 36.9, 2.66, 2
   * -
     - slow_cold
     - 37.1, 2.5, 0
     - 37.2, 2.55, 0
   * -
     - fast_cold
     - 31.2, 1.55, 0
     - 31.2, 1.59, 0
   * - PMOS, NMOS switch stress (V)
     - fast_cold
     - 4.168, 4.204
     - 4.170, 4.212
   * - plateau error at 0.6 and 2.2 V (mV)
     - slow_hot
     - 33.3, 69.5
     - 29.7, 60.9
   * -
     - slow_cold
     - 16.8, 43.5
     - 14.5, 35.7
   * -
     - fast_cold
     - 20.6, 40.9
     - 20.6, 38.4
   * - plateau ripple at 0.6 and 2.2 V (mV)
     - slow_hot
     - 30.3, 29.8
     - 29.5, 30.2
   * -
     - slow_cold
     - 22.2, 18.3
     - 22.8, 15.3
   * -
     - fast_cold
     - 296.4, 37.7
     - 88.2, 34.0
   * - overshoot (%), settling (ns)
     - slow_hot
     - 1.91, 785.0
     - 1.60, 767.8
   * -
     - fast_cold
     - 9.05, 149.7
     - 7.27, 142.4
   * - tracking (mV)
     - slow_hot
     - 85.8
     - 90.2
   * - start-up (ns)
     - slow_hot
     - 1545
     - 1566
   * - driver power, driver bench (mW)
     - tt
     - 4.14
     - 3.09

**Less control current, not kept.** The PWM comparator and the OTA take 2.6 mW on VDDA. On top of the drivers above,
the OTA's output stage went from 200 to 150 uA (pull-up 75 um, output device 22.5 um, at the load's density), the
comparator's four tails from 60 to 45 uA with both degeneration resistors 4/3 as long, so that the linear range and
the feedforward fraction hold, and its second stage to half width. The control current fell from 1093.8 to 917.5 uA.
The OTA bench kept 70.9, 68.8, 71.4 and 78.5 degrees of phase margin (tt, fast_cold, slow_hot, slow_cold) and a
crossover of 30.3 to 45.4 MHz, but its slew fell from 268 to 441 V/us to 186 to 253 V/us. The comparator alone, with a
0.72 V ramp in 18.8 ns past a fixed VC, took 0.59 ns longer at tt and 0.73 ns at slow_hot (scratch deck, schematic,
outside CI). The steady deck at tt reads 79.55 %, 29.8 mV of ripple and 4.6 mV of error. The settled start is tabled
for the old comparator, so the output began 21 mV high and was still 9.5 mV high and falling at 0.4 us, and that tail
is most of the extra ripple. At slow_cold it reads 81.1 %, 30.3 and 11.1 mV. The step deck at fast_cold gives 4.176
and 4.209 V of switch stress, and 25.1 and 50.6 mV of error and 270 and 42.5 mV of ripple at the plateaus' ends,
against 20.6, 38.4, 88 and 34 mV with the drivers alone. Two open rows move the wrong way and the 2.2 V end's ripple
passes 40 mV, so we reverted it.

**High clamp at half its cells, not kept.** In steady regulation the inductor current stays between about 15 and 50
mA, so the high clamp only leaks and adds capacitance to LX. It carries the reverse current of the falling step. On
top of the drivers above it went from 1000 to 500 cells. The fixed-current driver bench, with the old drivers, gave
0.27 mW less. The steady deck at tt reads 79.06 %, 22.1 mV of ripple and 0.34 mV of error, and the step deck at
fast_cold puts 4.372 V on the NMOS switch against 4.212 V, 0.16 V further over its open row, and 4.171 V on the PMOS
switch. Not kept.

**80 % not reached.** The best kept figure is 78.80 % at tt (steady deck, schematic with the bang-bang block's
extraction), 14.7 mW of loss against the 13.6 mW that 80 % allows. The three changes' savings together would give
about 79.7 %. What is left is set by other rows. The comparator's delay and the OTA's slew, which the second attempt
showed the range rows to need, hold the control blocks near 3.6 mW. The clamps' 1.2 mW, and their share of the PMOS's
1.8 mW turn-on loss, hold the stress rows where they are. The drawn bang-bang block takes 0.8 mW idle, the inductor
1.5 mW, and the switches sit at their least loss.

Switching model
---------------

Figures in this section are from the model bench (`signoff sim signoff/tuprise.toml model`) and the model's own
block decks, schematic with the bang-bang block's merged extraction, outside CI unless a sign-off run is named.

**The model passed pulses that the transistors drop.** With an ideal comparator after the two pairs the model
regulated 0.6 V with clean pulses of about 3.6 ns, where the step deck skips pulses. The PWM comparator stops passing
pulses below about 1.7 ns, because its preamp has a lag of about 1.6 ns and limits its input. Fix: the model's
comparator is a preamp of one pole with an input limit, an offset of -18.5 mV and 16.4 mV of hysteresis, fitted at tt
to a deck that lets VC fall across the narrowest pulses. The model then alternates duties of 0.38 and 0 at 0.6 V.
These four values are tt constants, since no corner name carries them yet.

**Two readings of the comparator's delay.** The model's own comparator deck timed the comparator from the ramp's crossing of
its static trip (2.67 ns at tt), and the model bench from the ramp's crossing of the pairs' balance (3.09 ns), which
includes the offset's 0.25 ns at the ramp's slope. The model takes the bench's value and adds its own offset, so it
counts that quarter of a nanosecond twice. The step's rise moved by less than 0.1 ns between the two readings, so we
left it.

**The OTA's unity-gain frequency is not a crossing.** The Miller zero flattens the OTA's gain, so its gain reaches
one near 430 MHz, and a one-pole model with that frequency had twice the gain at the loop's crossover. The model
bench reads ota_unity as the gain-bandwidth product between 1 and 10 MHz with the networks on VC (188 MHz at tt).

**The bang-bang comparator lags 16 to 19 ns.** The averaged model took 5 ns. On the extraction the divider and
offset network take about 4.5 ns, the three stages about 10 ns, most of it the third stage's 20 uA pull-up charging
the inverter, and the array about 1 ns more to half its current. The model bench takes each trip reading back by its
sweep rate times this lag, so that the model, which adds one delay to every crossing, switches where the
transistors do (85.4 mV at tt against the trip deck's 85.8 mV). The hold-off then reads 299 to 328 ns and the lift
180 to 206 mV, where the design aimed at 300 ns and 160 mV.

**A weak array never reached its trip point in the bench's deck.** Under the planted half-width unit the array's
49.8 mA brings the output of the current deck to its trip point only after about 430 ns, and the 300 ns deck ended
first, so the bench stopped. Fix: the deck runs 600 ns. `make half-unit-model` then gives a rise of 41.8 ns on
transistors and 42.1 ns in the model, against 33.5 and 34.0 ns without the fault, at tt (with the smaller drivers).
