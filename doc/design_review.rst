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
     - Envelope feedforward into the PWM comparator. We set the fraction near 1.02 (it also covers the switches' IR
       drop) and add a 40 ns lead across the divider for the output filter's lag.
     - sine bench, every corner; model first.
     - RESULT_R1
   * - R2
     - Feedforward through the OTA makes the OTA work at a noise gain of 10 to 45 and loses the type-III lead.
     - high
     - Balanced type-III network, feedforward in a second comparator pair, OTA of about 180 MHz with a lead zero.
     - ota bench (OTA loop gain through the real networks), every corner.
     - OTA loop through the networks: 70 to 81 degrees, crossover 31.5 to 46.9 MHz, DC gain 69.9 to 73.3 dB
       (schematic, bench ota, all four corners).
   * - R3
     - With feedforward the step rings the LC, and no network held the 1.4 to 1.9 V step under 17 % overshoot.
     - high
     - Output derivative path, a cmim and rppd high-pass of 3.1 ns into the feedforward pair.
     - stability bench, every corner.
     - RESULT_R3
   * - R4
     - A 6 ns slow-corner loop delay with 45 degrees of margin overshoots 15 to 21 %.
     - high
     - Loop delay measured on the blocks and carried in the model: about 3.4 ns at tt, 4.6 ns at slow_hot.
       Phase margin 62 to 77 degrees in the model at the six corners it runs.
     - stability bench at the slow corners; model.
     - RESULT_R4
   * - R5
     - Switching the array's gates pulls 4 to 12 pC through VBP and cuts the current for the whole step.
     - medium
     - Gates held at VBP, a PMOS switch in each unit's drain, replica bias with a 25 pF cmim.
     - bangbang bench (current at 5, 50 and 150 ns, droop), every corner.
     - RESULT_R5
   * - R6
     - The rppd corner moves the designed offset by 10 %, which leaves no room in the 40 to 120 mV window.
     - medium
     - Offset of 40 mV at the comparator behind dividers of 0.5, mismatch budget of 8 mV three-sigma.
     - trip bench, 30 samples at every corner.
     - RESULT_R6
   * - R7
     - No loss budget; switches sized for least resistance cost 7.4 mW of gate power.
     - medium
     - Switches sized for least total loss, 3.2 and 2.2 ohm at tt. VDDA and VDDP power printed apart.
     - steady bench, every corner; driver bench.
     - RESULT_R7
   * - R8
     - The CPU budget contradicts a 30 minute CI.
     - low
     - CPU seconds for each simulated microsecond printed by every whole-loop run and logged by CI.
     - every whole-loop bench.
     - RESULT_R8
   * - R9
     - A ramp charged from IREF puts the highest PWM gain at the slow corners, hidden by the supply.
     - medium
     - The ramp's amplitude loop holds its peak to a fixed fraction of VDDA, so the PWM gain is 4.48 to 4.68 over
       tt, slow_hot and fast_cold (schematic, scratch ramp runs). The model carries the rppd and cmim spreads in
       the network and the high-pass.
     - model at every corner and at the crossed corners of R13; stability bench.
     - RESULT_R9
   * - R10
     - Without on-chip decoupling the switches see 4.8 to 5.7 V.
     - high
     - 220 pF of hv MOS decoupling with 10 um fingers, two bond wires on each power pin, Schottky clamps across both
       switches. Every whole-loop bench prints the peak drain-source and gate-source voltage of both switches.
     - every whole-loop bench, fast_cold.
     - RESULT_R10
   * - R11
     - Wind-up at EN and at the hand-over from the bang-bang source.
     - medium
     - VC clamped at about 1 V, integrators emptied while EN is low, comparator hysteresis of about 20 mV.
     - startup bench (peak inductor current and output), step bench (bang-bang turn-ons).
     - RESULT_R11
   * - R12
     - The rise row passes with the bang-bang source dead: feedforward alone moves the output 0.6 to 2.2 V in about
       90 ns.
     - high
     - The step bench repeats the step with BB_EN low and prints the ratio of the two rise times; a project row
       asks the bang-bang source to shorten the rise by 1.3 times at every corner. A second project row asks the
       array for at least 80 mA.
     - step bench, every corner; bangbang bench, every corner.
     - RESULT_R12
   * - R13
     - Locked corners pair 3.0 V with wcs and 3.6 V with bcs, which hides a PWM gain spread of 3.6 to 5.3.
     - medium
     - The amplitude loop removes the supply and capacitor dependence of the PWM gain. The model also runs 3.6 V
       with wcs and 3.0 V with bcs.
     - model, six corners.
     - RESULT_R13

Model against transistors
-------------------------

MODEL_TABLE
