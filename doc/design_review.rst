Design review
=============

The plan of Tuprise was reviewed before any design work, by reading and arithmetic, for faults that a concrete case
shows. The table keeps each finding with the fix that went into the plan or the design, the test or run that covers
it, and what that run has shown so far. R1 to R11 are the review of the plan; R12 and R13 came from a second reading
of the plan and the specification. "Model" marks a figure of the averaged model (design/loop.py), "schematic" one of
an ngspice run of the transistor netlist, with the bench and corner that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 16 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result so far
   * - R1
     - Feedback alone leaves about 200 mV of error on the 1 MHz sine, since the LC has a Q of 5 into 50 ohm.
     - high
     - Envelope feedforward into the PWM comparator. The divider of 0.416 sets the fraction near 1.04 at tt (model), 4 %
       over the PWM gain for the switches' IR drop, and a 75 ns lead across it answers the output filter's lag.
     - sine bench, every corner; model first.
     - Sine error 63.8 mV at tt, 76.8 slow_hot, 70.3 slow_cold, 60.6 fast_cold (schematic, signoff run, bench sine);
       model 50.7, 53.2, 49.0, 52.9.
   * - R2
     - Feedforward through the OTA makes the OTA work at a noise gain of 10 to 45 and loses the type-III lead.
     - high
     - Balanced type-III network, feedforward in a second comparator pair, OTA of about 180 MHz with a lead zero.
     - ota bench (OTA loop gain through the real networks), every corner.
     - OTA loop through the networks: 69.9 to 79.9 degrees, crossover 30.6 to 45.8 MHz, DC gain 75.4 to 78.2 dB,
       slew 269 to 458 V/us (schematic, signoff run, bench ota, all four corners).
   * - R3
     - With feedforward the step rings the LC, and no network held the 1.4 to 1.9 V step under 17 % overshoot.
     - high
     - Output derivative path, a cmim and rppd high-pass of 3.1 ns into the feedforward pair.
     - stability bench, every corner.
     - Overshoot 2.6 % at tt, 1.4 slow_hot, 2.2 slow_cold, 9.5 fast_cold; settling 774, 764, 856 and 547 ns
       (schematic, signoff run, bench stability).
   * - R4
     - A 6 ns slow-corner loop delay with 45 degrees of margin overshoots 15 to 21 %.
     - high
     - Loop delay measured on the blocks and carried in the model: about 3.4 ns at tt, 4.6 ns at slow_hot
       (schematic, block decks while sizing, outside CI).
       The model's phase margin is in the result.
     - stability bench at the slow corners; model.
     - Model phase margin 60 degrees at tt, 48 at slow_hot, 51 at slow_cold, 64 at fast_cold, below the 60 degrees
       asked at the slow corners. The transistor step overshoots 1.4 to 2.2 % there (schematic, signoff run, bench
       stability), so the model's margin is pessimistic, which the model bench will have to explain.
   * - R5
     - Switching the array's gates pulls 4 to 12 pC through VBP and cuts the current for the whole step.
     - medium
     - Gates held at VBP, a PMOS switch in each unit's drain, replica bias with a 49 pF cmim and charge cancelling.
     - bangbang bench (current at 5, 50 and 150 ns, droop), every corner.
     - Array current 99.3, 92.4, 92.7 and 104.4 mA at 150 ns at tt, slow_hot, slow_cold and fast_cold, droop 6.8 to
       9.6 % (schematic, signoff run, bench bangbang).
   * - R6
     - The rppd corner moves the designed offset by 10 %, which leaves no room in the 40 to 120 mV window.
     - medium
     - Offset of 40 mV at the comparator behind dividers of 0.5, mismatch budget of 8 mV three-sigma.
     - trip bench, 30 samples at every corner.
     - Trip 72.6 to 89.1 mV in 28 of 30 samples at tt; two samples stop in ngspice and are open (schematic, signoff
       run, bench trip). The corners are not run with samples, and no run without mismatch stands at each corner yet.
   * - R7
     - No loss budget; switches sized for least resistance cost 7.4 mW of gate power.
     - medium
     - Switches sized for least total loss, 3.2 and 2.2 ohm at tt. VDDA and VDDP power printed apart.
     - steady bench, every corner; driver bench.
     - Efficiency 77.8 % at tt, 76.4 at fast_cold, with VDDA 3.69 and 4.16 mW and VDDP 66.8 and 67.4 mW (schematic,
       signoff run, bench steady). Driver power 4.1 mW at tt, 5.3 at fast_cold, switches 3.25 and 2.15 ohm at tt
       (bench driver).
   * - R8
     - The CPU budget contradicts a 30 minute CI.
     - low
     - CPU seconds for each simulated microsecond printed by every whole-loop run and logged by CI.
     - every whole-loop bench.
     - 195 to 265 CPU seconds a simulated microsecond over all whole-loop runs; the sign-off run's spec checks took
       1350 s on 8 cores (schematic, signoff run, CPU log).
   * - R9
     - A ramp charged from IREF puts the highest PWM gain at the slow corners, hidden by the supply.
     - medium
     - The ramp's amplitude loop holds its peak to a fixed fraction of VDDA, so the PWM gain no longer follows the
       ramp capacitor or the supply. The model carries the rppd and cmim spreads in the network, the lead and the
       high-pass.
     - model at every corner and at the crossed corners of R13; stability bench.
     - Model at all six corners (table below); transistor stability and sine at all four locked corners, met.
   * - R10
     - Without on-chip decoupling the switches see 4.8 to 5.7 V.
     - high
     - 220 pF of hv MOS decoupling with 10 um fingers, two bond wires on each power pin, Schottky clamps across both
       switches. Every whole-loop bench prints the peak drain-source and gate-source voltage of both switches.
     - every whole-loop bench, fast_cold.
     - Peak PMOS source-drain voltage 4.35 V and NMOS drain-source 4.30 V at fast_cold in the step deck, over the 4.0
       V asked, and 4.15 and 4.03 V at tt (schematic, signoff run, bench step). The Schottky clamps carry the step's
       200 mA and more. Open.
   * - R11
     - Wind-up at EN and at the hand-over from the bang-bang source.
     - medium
     - VC clamped at about 1 V, integrators emptied while EN is low, comparator hysteresis of about 20 mV.
     - startup bench (peak inductor current and output), step bench (bang-bang turn-ons).
     - Start-up peak inductor current 94 to 98 mA and peak output 1.652 to 1.656 V (schematic, signoff run, bench
       startup). The step deck counts 4 to 8 turn-ons of the array: after the first step the array and the buck fall
       into a limit cycle at 2.2 V, open.
   * - R12
     - The rise row passes with the bang-bang source dead: feedforward alone moves the output 0.6 to 2.2 V in about
       90 ns.
     - high
     - The step bench repeats the step with BB_EN low and prints the ratio of the two rise times; a project row
       asks the bang-bang source to shorten the rise by 1.3 times at every corner. A second project row asks the
       array for at least 80 mA.
     - step bench, every corner; bangbang bench, every corner.
     - Rise 33.9 ns at tt with the source and 50.6 ns without, a ratio of 1.49; 3.16, 2.98 and 1.53 at slow_hot,
       slow_cold and fast_cold. Array current 92.4 mA or more (schematic, signoff run, benches step and bangbang).
   * - R13
     - Locked corners pair 3.0 V with wcs and 3.6 V with bcs, which hides a PWM gain spread of 3.6 to 5.3.
     - medium
     - The amplitude loop removes the supply and capacitor dependence of the PWM gain. The model also runs 3.6 V
       with wcs and 3.0 V with bcs.
     - model, six corners.
     - Model at 3.6 V with wcs and 3.0 V with bcs: overshoot 1.0 and 4.3 %, settling 153 and 336 ns, sine 50.4 and
       62.1 mV. Transistors at slow_hot with 3.6 V: overshoot 0.77 %, settling 221 ns, sine 68.6 mV; at fast_cold with
       3.0 V: 11.8 %, 706 ns, 59.1 mV (schematic, signoff sim of benches stability and sine with --at vdd, before the
       array units went from 5.6 to 6.2 mA, which are off in both decks).

Model against transistors
-------------------------

The averaged model (design/loop.py, `make model`) against the schematic (signoff run of this commit). The model
has no switching ripple and no dead-time distortion beyond a fixed term, so it reads low on the sine, and it counts
one turn-on of the bang-bang source where the schematic's limit cycle counts several.

.. list-table::
   :header-rows: 1

   * - figure
     - tt model
     - tt schematic
     - slow_hot model
     - slow_hot schematic
     - slow_cold model
     - slow_cold schematic
     - fast_cold model
     - fast_cold schematic
   * - stability overshoot (%)
     - 2.6
     - 2.6
     - -0.2
     - 1.4
     - -0.1
     - 2.2
     - 13.9
     - 9.5
   * - settling (ns)
     - 217
     - 774
     - 263
     - 764
     - 180
     - 856
     - 199
     - 547
   * - rise with the source (ns)
     - 35.9
     - 33.9
     - 39.2
     - 37.1
     - 38.5
     - 37.6
     - 33.8
     - 32.3
   * - rise without it (ns)
     - 60.6
     - 50.6
     - 87.7
     - 116.9
     - 80.9
     - 112.1
     - 49.3
     - 49.5
   * - turn-ons of the source
     - 1
     - 7
     - 20
     - 7
     - 21
     - 8
     - 1
     - 4
   * - sine error (mV)
     - 50.7
     - 63.8
     - 53.2
     - 76.8
     - 49.0
     - 70.3
     - 52.9
     - 60.6
   * - start-up (ns)
     - 1259
     - 1121
     - 1571
     - 1419
     - 1558
     - 1405
     - 996
     - 893

The schematic settles three to four times slower than the model on the stability step. Its averaged output creeps
over the last 10 to 20 mV with a time constant near 400 ns, which the model does not show.
