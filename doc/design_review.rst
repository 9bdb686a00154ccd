Design review
=============

The plan of Tuprise was reviewed before any design work, by reading and arithmetic, for faults that a concrete case
shows. The table keeps each finding with the fix that went into the plan or the design, the test or run that covers
it, and what that run has shown so far. R1 to R11 are the review of the plan; R12 and R13 came from a second reading
of the plan and the specification; R14 to R26 follow in their own table. "Model" marks a figure of the averaged model
(design/loop.py, `make averaged-model`), "schematic" one of an ngspice run of the transistor netlist, and
"extracted" one of a run that simulates the bang-bang block's merged extraction with the other blocks' schematics,
each with the bench and corner that made it. The sign-off run named here is the one in the README.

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
     - Sine error 75.0 mV at tt, 90.0 slow_hot, 83.5 slow_cold, 67.4 fast_cold with BB_EN high (extracted, sign-off
       run of 89144f0, bench sine); averaged model 48.7, 59.9, 49.1, 49.2.
   * - R2
     - Feedforward through the OTA makes the OTA work at a noise gain of 10 to 45 and loses the type-III lead.
     - high
     - Balanced type-III network, feedforward in a second comparator pair, OTA of about 180 MHz with a lead zero.
     - ota bench (OTA loop gain through the real networks), every corner.
     - OTA loop through the networks: 70.2 to 79.9 degrees, crossover 30.6 to 45.8 MHz, DC gain 75.4 to 80.2 dB,
       slew 268 to 441 V/us (schematic, sign-off run of f4cada9, bench ota, all four corners).
   * - R3
     - With feedforward the step rings the LC, and no network held the 1.4 to 1.9 V step under 17 % overshoot.
     - high
     - Output derivative path, a cmim and rppd high-pass of 3.1 ns into the feedforward pair.
     - stability bench, every corner.
     - Overshoot 1.7 % at tt, 1.6 slow_hot, 1.7 slow_cold, 8.1 fast_cold; settling 645, 782, 705 and 146 ns
       (extracted, sign-off run of 89144f0, bench stability).
   * - R4
     - A 6 ns slow-corner loop delay with 45 degrees of margin overshoots 15 to 21 %.
     - high
     - Loop delay measured on the blocks and carried in the model: about 3.4 ns at tt, 4.6 ns at slow_hot
       (schematic, block decks while sizing, outside CI).
       The model's phase margin is in the result.
     - stability bench at the slow corners; model.
     - Averaged model phase margin 56.9 degrees at tt, 46.7 at slow_hot, 49.5 at slow_cold, 61.0 at fast_cold. The
       switching model, with each corner's delays from the block decks, gives 62.3, 59.3, 61.9 and 61.0 degrees at
       8.6, 9.6, 9.3 and 7.5 MHz (`--loop` runs with the parameters of the sign-off run of f4cada9), and the
       transistor step overshoots 1.6 to 1.9 % at tt and the slow corners and 7.3 % at fast_cold (extracted, same
       run, bench stability). The averaged model's margin reads low at the slow corners, and we have not traced why.
   * - R5
     - Switching the array's gates pulls 4 to 12 pC through VBP and cuts the current for the whole step.
     - medium
     - Gates held at VBP, a PMOS switch in each unit's drain, replica bias with a 49 pF cmim and charge cancelling.
     - bangbang bench (current at 5, 50 and 150 ns, droop), every corner.
     - Array current 95.9, 89.3, 90.0 and 100.1 mA at 150 ns at tt, slow_hot, slow_cold and fast_cold, droop 1.0 to
       6.4 % (extracted, sign-off run of f4cada9, bench bangbang).
   * - R6
     - The rppd corner moves the designed offset by 10 %, which leaves no room in the 40 to 120 mV window.
     - medium
     - Offset of 40 mV at the comparator behind dividers of 0.5, mismatch budget of 8 mV three-sigma.
     - trip bench, 30 samples at every corner.
     - Trip 67.1 to 103.4 mV over the 360 readings of 30 samples at each corner and three levels, none stopped
       (extracted, sign-off run of f4cada9, bench trip). Without mismatch at four crossed corners 71.6 to 105.2 mV
       (design notes, Crossed corners).
   * - R7
     - No loss budget; switches sized for least resistance cost 7.4 mW of gate power.
     - medium
     - Switches sized for least total loss, 3.2 and 2.2 ohm at tt. VDDA and VDDP power printed apart.
     - steady bench, every corner; driver bench.
     - Efficiency 78.8 % at tt, 78.1 at fast_cold, with VDDA 3.61 and 4.03 mW and VDDP 65.5 and 65.5 mW (extracted,
       sign-off run of f4cada9, bench steady), after the drivers went to 0.4 times their width (design notes,
       Efficiency). Driver power 3.1 mW at tt, 3.9 at fast_cold, switches 3.22 and 2.14 ohm at tt (schematic, same
       run, bench driver).
   * - R8
     - The CPU budget contradicts a 30 minute CI.
     - low
     - CPU seconds for each simulated microsecond printed by every whole-loop run and logged by CI.
     - every whole-loop bench.
     - 198 to 279 CPU seconds a simulated microsecond over the whole-loop runs, 160.0 CPU-minutes for the whole
       (sign-off run of f4cada9, CPU log; R20, R22).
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
     - Peak PMOS source-drain voltage 4.17 V and NMOS drain-source 4.21 V at fast_cold in the step deck, over the 4.0
       V asked (extracted, sign-off run of f4cada9, bench step). Open after three attempts (R21, R26).
   * - R11
     - Wind-up at EN and at the hand-over from the bang-bang source.
     - medium
     - VC clamped at about 1 V, the integrator preset near its settled state while EN is low, comparator hysteresis
       of about 20 mV.
     - startup bench (peak inductor current and output), step bench (bang-bang turn-ons).
     - Start-up with BB_EN high in 847 to 943 ns with one turn-on of the array, peak inductor current 74.1 to 116.9 mA
       and peak output 1.734 to 1.905 V (extracted, sign-off run of 89144f0, bench startup). Turn-ons after the
       assisting one 0 at tt, slow_cold and fast_cold and 2 at slow_hot (R15).
   * - R12
     - The rise row passes with the bang-bang source dead: feedforward alone moves the output 0.6 to 2.2 V in about
       90 ns.
     - high
     - The step bench repeats the step with BB_EN low and prints the ratio of the two rise times; a project row
       asks the bang-bang source to shorten the rise by 1.3 times at every corner. A second project row asks the
       array for at least 80 mA.
     - step bench, every corner; bangbang bench, every corner.
     - Rise 33.4 ns at tt with the source and 56.0 ns without, a ratio of 1.68; 2.66, 2.55 and 1.59 at slow_hot,
       slow_cold and fast_cold. Array current 89.3 mA or more (extracted, sign-off run of 89144f0, benches step and
       bangbang).
   * - R13
     - Locked corners pair 3.0 V with wcs and 3.6 V with bcs, which hides a PWM gain spread of 3.6 to 5.3.
     - medium
     - The amplitude loop removes the supply and capacitor dependence of the PWM gain. The model also runs 3.6 V
       with wcs and 3.0 V with bcs.
     - model, six corners.
     - Model at 3.6 V with wcs and 3.0 V with bcs: overshoot 1.0 and 4.3 %, settling 153 and 336 ns, sine 50.4 and
       62.1 mV. Transistors at slow_hot with 3.6 V: overshoot 0.77 %, settling 221 ns, sine 68.6 mV; at fast_cold with
       3.0 V: 11.8 %, 706 ns, 59.1 mV (schematic, signoff sim of benches stability and sine with --at vdd, on the
       first landed loop, before its repair). Each block's shortest bench at four crossings is in the design notes,
       Crossed corners.

Review of the first landing and of the plan for corners, layout and model
-------------------------------------------------------------------------

R14 to R21 came from a reading of the first whole loop's netlists and waveforms, R22 to R26 from a reading of the
plan for the corners, the layout and the model. Figures named "extracted" come from runs that simulate the drawn
bang-bang block's merged extraction with every other block's schematic. Unless a row says otherwise, the figures come from the sign-off run of f4cada9.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 26 16 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result so far
   * - R14
     - At 0.6 V the duty alternated from period to period (0 and 0.37 at a 0.6 V DC envelope at tt, 233 mV of
       ripple), and no row looked at 0.6 V.
     - high
     - A 0.48 pF capacitor from FD to VSSA keeps a third of the switching ripple off the derivative path. Three and
       six times C2 and a low-pass on VC stopped the skipping but overshot the stability step 26 to 37 % at
       fast_cold, so they were not kept (design notes, Loop over its range).
     - step deck's plateaus, every corner: rows regulation_range and ripple_range.
     - Ripple at the 0.6 V end 103 mV at tt and 88 mV at fast_cold after the fall, where the loop still skips
       pulses (alternation 0.30 and 0.09); 30 and 23 mV at slow_hot and slow_cold, and 15 to 34 mV at the 2.2 V end
       at every corner (extracted, bench step). Averaged error 14.5 to 60.9 mV at the ends. Both rows open. The
       smaller drivers took the 0.6 V end's ripple from 269 and 296 mV (sign-off run of 5222d93) to these.
   * - R15
     - After the 0.6 to 2.2 V step the array turned on six more times at tt and carried 30 of the 44 mA load.
     - high
     - A hold-off in the bang-bang comparator: each turn-off charges a 0.22 pF timer that runs down over about
       300 ns, and until then 4 uA more in the offset resistors lift the trip point by about 160 mV (180 to 206 mV with the comparator's lag,
       model bench).
     - step deck, every corner: row hand_over.
     - Turn-ons after the assisting one 0 at tt, slow_cold and fast_cold, 2 at slow_hot (extracted, bench step).
       Open at slow_hot. Gating the timer from the NAND (R17) also stopped a half-made decision from charging it.
   * - R16
     - A slow mode near 400 ns left the averaged output 20 to 60 mV off for hundreds of nanoseconds after a start or
       a large step, and the steady deck's error read where that tail stood in its window.
     - medium
     - The derivative path's reference, which the output step kicked by 150 mV, became 5 kohm and 6 pF below a
       13 kohm high-pass resistor. Whole-loop decks start from the integrators' settled charge (bench/settled.sp).
     - stability deck, every corner: row settling_fast; steady deck.
     - Settling 673, 768, 848 and 142 ns at tt, slow_hot, slow_cold and fast_cold against 600 ns (extracted, bench
       stability); open. Steady error 0.51, 6.07, 7.21 and 1.60 mV (bench steady).
   * - R17
     - The trip row ran at tt alone, and two of its 30 samples stopped in ngspice.
     - medium
     - The lock runs 30 samples at each corner. A plain inverter replaces the Schmitt trigger after the comparator's
       third stage, the hold-off timer takes its gates from the NAND, and the deck caps its steps at 2 ns and holds the
       array off while it reads the trip.
     - trip deck, 120 runs.
     - All 120 samples give three readings, 67.1 to 103.4 mV; the sink's drain stays at 0.20 V or more at the 0.6 V
       trip (extracted, bench trip). The readings at 1 ns and 0.7 ns steps agree within 0.1 mV, and at 2 ns and 1 ns
       within 0.19 mV (signoff sim outside CI).
   * - R18
     - The sine deck ran with BB_EN low, which is not the product's normal mode.
     - medium
     - The sine deck runs with BB_EN high.
     - sine deck, every corner.
     - Sine error 74.6, 90.2, 82.7 and 66.6 mV at tt, slow_hot, slow_cold and fast_cold with BB_EN high
       (extracted, bench sine).
   * - R19
     - Regulation used 18.6 of 25 mV at slow_cold before mismatch, and the OTA's offset appears doubled at the
       output.
     - medium
     - A DC mismatch bench of the OTA with both networks at 0.6, 1.4 and 2.2 V, and the row regulation_mismatch (at
       most 15 mV, which with the loop's own 10 mV keeps 25 mV).
     - ota_offset bench, 30 samples at every corner.
     - Output error 0.03 to 11.2 mV over the 120 samples, against 15 mV (schematic, bench ota_offset). Added to the
       steady deck's error at the same corner, the worst is 17.6 mV at slow_cold, inside 25 mV.
   * - R20
     - The sign-off run took about 160 CPU-minutes before the trip samples, the model bench and the faults.
     - medium
     - Settled starts, shorter windows, and the step deck at the shared truncation tolerance; CI prints the total.
     - CI's CPU log.
     - 160.0 CPU-minutes (156.1 for the modulator with the model bench, 4.0 for the bang-bang block), within 180
       but over the aim of 150, and 190.0 for the same decks in the run of 0fbd8e3 (185.1 and 4.8). The older decks took 197.9, 180.1 and 142.5 in three runs on the same machine
       (5222d93, 2983746 and 64b89fc), so the machine moves the total by about a third. Open as cpu_budget.
   * - R21
     - The switches saw 4.35 and 4.30 V at fast_cold during the large steps.
     - medium
     - Attempt two kept: four bond pads on VDDP and on VSSP and 880 pF of decoupling. Attempts one and three, with
       three times the clamps, are in the design notes, Switch stress.
     - step deck, fast_cold.
     - 4.17 and 4.21 V at fast_cold (extracted, bench step), best of three attempts 4.09 and 4.05 V with three
       times the clamps, not kept for 3.7 points of efficiency. Open.
   * - R22
     - The decks' floors and 120 trip samples cannot fit 150 CPU-minutes.
     - high
     - Budget of 180 CPU-minutes, aim 150. The trip deck takes one falling ramp at each level, the range ends are
       read on the step deck's plateaus, and the OTA's mismatch bench is an operating point.
     - CI's CPU log.
     - Whole-loop decks of 0.9, 2.0, 1.75, 2.0 and 3.1 us (steady, stability, step, sine, startup), 9.75 us a
       corner, took 90.7 of the 129.2 CPU-minutes of the sign-off run of 89144f0, at 119 to 152 CPU seconds a
       simulated microsecond. With the startup deck at 1.8 us the runs of f4cada9 and 0fbd8e3 took 160.0 and 190.0 at
       198 to 286. The 120 trip samples took about 24 at 1 ns steps and take about 14 at 2 ns (single samples timed
       outside CI). Open as cpu_budget.
   * - R23
     - The CPU log read only the whole-loop runs.
     - medium
     - CI times each signoff run with its children by GNU time and prints the total CPU-minutes, which gates
       nothing.
     - CI's log.
     - CI prints the CPU-minutes of both sign-off runs and the CPU seconds for each simulated microsecond of every
       whole-loop run (README).
   * - R24
     - The stability figure took its final value from the run's last 200 ns, so a 20 mV, 500 ns tail that settles
       in 721 ns read 479 ns.
     - high
     - The level comes from the last 300 ns, the last two 100 ns must agree within a quarter of the band, what is
       left of an exponential tail is added, and the deck keeps 1.4 us after the step.
     - known-answer tests in tests/test_post.py and tests/test_measure.py; stability deck.
     - The known-answer tail of 500 ns reads 703 ns, which fails settling_fast as it should; the stability deck
       keeps 1.4 us after its step.
   * - R25
     - A half-width unit patched only in the subcircuit leaves the extracted GDS unchanged or breaks LVS.
     - medium
     - The layout script reads the unit from the subcircuit, so one patch changes both, and the fault's build
       remakes the GDS and the merged extraction (make extraction). The script widens the array's pitch for a
       narrower unit, so that the hold capacitors clear the VBP spine.
     - the fault's entry in signoff/bangbang.toml, bench bangbang; make half-unit-model.
     - LVS matches the patched copy, and array_current reads 47.8 to 51.7 mA against 80 mA with the bench at 600 ns
       (sign-off run of 0fbd8e3; in the run of f4cada9 the 300 ns bench gave no value).
       The step's rise at tt grows from 33.5 to 41.8 ns on transistors and from 34.0 to 42.1 ns in the model
       (make half-unit-model).
   * - R26
     - A peak current limit cannot bring the switches under 4.0 V, since normal current already reads 4.01 V at
       fast_cold.
     - medium
     - Attempts two and three aimed at the clamp drop and the rail bounce (R21).
     - step deck, fast_cold.
     - Attempt two kept at 4.17 and 4.21 V; analysis puts 4.0 V at 45 to 50 mA of inductor current with these
       clamps (design notes, Switch stress). Open.

Faults found between reviews
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - id
     - fault
     - fix
   * - F1
     - No document said when EN may rise, and EN tied to a rising supply took the output to 2.79 V at tt. Step
       figures hold for 20 ns envelope edges only.
     - EN row and a sentence beside the results.
   * - F2
     - With BB_EN high the start read 2.5 to 3.0 us at slow_hot. The emptied envelope-side integrator aimed
       the loop near 0 V, the array at the envelope.
     - EN low leaves the envelope side following ENV and presets C1F.

Model against transistors
-------------------------

The averaged model (design/loop.py, `make averaged-model`) against the transistors (extracted, sign-off run of
f4cada9). The model has no switching ripple and no dead-time distortion beyond a fixed term, so it reads low on the
sine, and it counts the array's turn-ons without the hold-off, which it leaves out. The start-up row's transistors
come from the sign-off run of 89144f0, whose startup deck holds BB_EN high, and the model starts without the array.

.. list-table::
   :header-rows: 1

   * - figure
     - tt model
     - tt extracted
     - slow_hot model
     - slow_hot extracted
     - slow_cold model
     - slow_cold extracted
     - fast_cold model
     - fast_cold extracted
   * - stability overshoot (%)
     - -0.1
     - 1.9
     - -0.2
     - 1.6
     - -0.1
     - 1.8
     - 9.3
     - 7.3
   * - settling (ns)
     - 161
     - 673
     - 436
     - 768
     - 318
     - 848
     - 170
     - 142
   * - rise with the source (ns)
     - 36.0
     - 33.5
     - 39.3
     - 36.9
     - 38.6
     - 37.2
     - 34.0
     - 31.2
   * - rise without it (ns)
     - 65.3
     - 55.6
     - 100.3
     - 98.1
     - 93.4
     - 94.7
     - 50.9
     - 49.7
   * - turn-ons of the source
     - 6
     - 1
     - 21
     - 3
     - 22
     - 1
     - 1
     - 1
   * - sine error (mV)
     - 48.7
     - 74.6
     - 59.9
     - 90.2
     - 49.1
     - 82.7
     - 49.2
     - 66.6
   * - start-up (ns)
     - 677
     - 943
     - 695
     - 856
     - 739
     - 885
     - 592
     - 847

The transistors settle two to four times slower than the model on the stability step at tt and the slow corners.
Their averaged output creeps over the last millivolts with the slow pole near 300 ns that the model does not show
(settling_fast, open).

The switching model (model/modulator.sv, the model bench) against the transistors, from the sign-off run of f4cada9.
Its parameters come from block decks at the same corner, and the transistor step beside it is the model bench's own
0.6 us run of the assisted step (schematic with the bang-bang block extracted). The rise without the source is
compared with the step deck's second step, which starts from the plateau after the fall rather than from a settled
0.6 V, so it reads a little short at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt model
     - tt extracted
     - slow_hot model
     - slow_hot extracted
     - slow_cold model
     - slow_cold extracted
     - fast_cold model
     - fast_cold extracted
   * - rise with the source (ns)
     - 34.0
     - 33.5
     - 37.4
     - 36.9
     - 37.9
     - 37.2
     - 32.0
     - 31.2
   * - rise error, model_agreement (%)
     - 1.63
     -
     - 1.37
     -
     - 1.96
     -
     - 2.63
     -
   * - rise without the source (ns)
     - 63.6
     - 55.6
     - 99.2
     - 98.1
     - 94.4
     - 94.7
     - 49.9
     - 49.7
   * - two-tone RMS error (mV)
     - 54.5
     -
     - 61.7
     -
     - 60.9
     -
     - 64.6
     -

At tt the model's loop gain at 1.65 V crosses 0 dB near 8.5 MHz with about 62 degrees of phase margin (`--loop`
runs of the harness with the run's tt parameters), close to the averaged model's 9.35 MHz and 57 degrees. The
switching model settles the 1.4 to 1.9 V step in 333 ns at tt where the transistors take 673 ns, so the tail behind
settling_fast is something neither model holds (design notes, Loop over its range).
