Tuprise datasheet
=================

Tuprise is an envelope-tracking supply modulator for the power amplifier of a handset radio, on IHP SG13G2 with
sg13_hv devices and one supply of 3.0 to 3.6 V. It makes the PA driver's supply follow an envelope between 0.6 and
2.2 V. A 50 MHz voltage-mode PWM buck carries the load through an off-chip 470 nH and 4.7 nF, and a bang-bang
controlled PMOS current source adds about 90 mA into the output capacitor while the output lags a large rising
envelope step by more than about 80 mV. The source then stays off for 300 ns, so that the buck takes the load over.

.. code-block:: text

    ENV --+--> bangbang: ENV/2 against FB/2, 80 mV offset, 300 ns hold-off, NAND with EN and BB_EN, 16 x 6.2 mA --> BB
          |
          +--> compensation (ENV side) --+
          |                              v
          |                           +-----+ VC  +----------------+ PWM +-----------+   +---------+  +--------+
          |   +-> compensation ------>| OTA |---->| pwm_comparator |---->| dead_time |-->| drivers |->|switches|--> LX
          |   |   (FB side)           +-----+     |  ramp pair     |     +-----------+   +---------+  +--------+
          +---|--> feedforward: 0.40 ENV, lead -->|  feedforward   |        LX -> 470 nH -> OUT, 4.7 nF, 50 ohm
              |    FB high-pass --------------->  |  pair          |
              +-- FB                              +----------------+
                  CLK --> ramp (one-shot reset, amplitude loop) --^        IREF --> bias --> OTA, comparator, bangbang

A balanced type-III network around a two-stage Miller OTA integrates the envelope less the output into VC. The PWM
comparator has two input pairs. The first compares VC with the ramp, and the second adds 0.40 of the envelope (with
a 75 ns lead for the output filter's lag) and subtracts a high-pass copy of the output, which damps the LC. The duty
cycle therefore follows the envelope at once, and the integrator only trims what is left. The ramp's amplitude is
held at a fixed fraction of VDDA, so the PWM gain stays near 4.6 at every supply. A NOR dead-time generator and
tapered drivers run the sg13_hv switches, and Schottky clamps carry the inductor current in the dead time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - description
   * - VDDA, VSSA
     - supply
     - control blocks
   * - VDDP, VSSP
     - supply
     - power stage and bang-bang array, four pads each, 880 pF of hv MOS decoupling between them
   * - ENV
     - analog in
     - envelope, 0.6 to 2.2 V
   * - CLK
     - digital in, VDDA levels
     - 50 MHz clock
   * - IREF
     - current in
     - 20 uA reference, sunk by the bias block
   * - EN
     - digital in, VDDA levels
     - enable; hold low until VDDA and VDDP are within 3.0 to 3.6 V. Low holds both switches and the array off and
       presets the integrator near its settled state.
   * - BB_EN
     - digital in, VDDA levels
     - bang-bang enable; high in normal operation
   * - LX
     - out
     - switch node to the inductor
   * - FB
     - analog in
     - output sense at the capacitor
   * - BB
     - out
     - bang-bang current into the output capacitor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply, VDDA and VDDP together
     - 3.0 to 3.6 V
   * - junction temperature
     - -20 to 85 C
   * - envelope
     - 0.6 to 2.2 V, from a source of 50 ohm
   * - clock
     - 50 MHz, rail to rail, 0.5 ns edges
   * - reference current
     - 20 uA
   * - inductor
     - 470 nH, 0.5 ohm in series and 3 kohm across (Q of 20 at 50 MHz)
   * - output capacitor
     - 4.7 nF with 20 mohm ESR
   * - load
     - 50 ohm (PA driver)
   * - package
     - 1 nH and 0.1 ohm a bond, VDDP and VSSP on four bonds each

The four sign-off corners are tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -20 C) and
fast_cold (ff, 3.6 V, -20 C), with the wcs passive and HBT corners at slow and bcs at fast.

Changes from the 80 MHz, 2 V design
-----------------------------------

Tuprise carries the bang-bang assisted buck of An Efficient Supply Modulator for Linear Wideband RF Power Amplifiers
(R. Turkson, Texas A&M University, 2011) from a 0.18 um process at 2 V to sg13_hv devices at 3.3 V.

.. list-table::
   :header-rows: 1

   * - item
     - earlier design (section)
     - Tuprise
     - why
   * - switching frequency
     - 80 MHz (4.4)
     - 50 MHz
     - An sg13_hv switch has far more gate charge for its on-resistance than a 0.18 um core device. The drivers and the
       switch gates take about 3.1 mW at 50 MHz (driver bench, tt), which would scale to about 5 mW at 80 MHz, and
       the ripple still meets 40 mV.
   * - devices and supply
     - 0.18 um core devices, 2 V, envelope 0.35 to 1.6 V (4.3)
     - sg13_hv devices, 3.0 to 3.6 V, envelope 0.6 to 2.2 V
     - The handset battery rail needs no extra regulator, and the higher envelope serves a PA driver at 50 ohm.
   * - LC
     - 330 nH and 3.6 nF (4.2)
     - 470 nH and 4.7 nF
     - The lower switching frequency needs more LC for the same ripple. The LC's Q of 5 into 50 ohm is damped by the
       derivative path.
   * - loop
     - type-III (PID) network on the error alone (3.2.3)
     - balanced type-III network, envelope feedforward and an output derivative path in a second comparator pair
     - Feedback alone left about 200 mV of error on a 1 MHz sine. Feedforward makes the duty cycle follow the envelope
       at once, and the derivative path holds the 1.4 to 1.9 V step's overshoot at a few percent.
   * - ramp
     - ramp from a fixed current
     - ramp with an amplitude loop, a fixed fraction of VDDA
     - A ramp charged from IREF puts the highest PWM gain at the slow corners. The amplitude loop holds the PWM gain
       near 4.6 at every corner.
   * - bang-bang source
     - one PMOS in triode, switched at its gate, 361.8 mA (4.8)
     - 16 current-source units with PMOS drain switches in a 4 by 4 common centroid, 6.2 mA each, replica bias
     - Switching the gates of a large array pulls several pC through its bias and cuts the current for the whole step.
       Drain switches keep the gates on a held VBP, and the centroid keeps the units' gradient out of the current.
   * - bang-bang comparator
     - 100 mV offset below the envelope, rail-to-rail comparator (3.3, 4.8)
     - envelope and output halved by matched dividers, an 80 mV offset from a current in a resistor, hysteresis, and
       a 300 ns hold-off after each turn-off
     - The dividers halve both inputs, so the comparator's input pair sees 0.3 to 1.1 V over the whole envelope at
       3.0 V. Hysteresis gives one clean edge on a slow crossing, and the hold-off keeps the array from firing again
       while the buck takes the load over.
   * - dead time
     - NOR non-overlapping generator (4.6)
     - NOR generator with Schottky clamps on LX
     - The clamps carry the inductor current in the 0.4 to 0.7 ns dead time instead of the switches' body diodes.

Results
-------

Every figure below comes from one run of `.ci/run` on a clean clone of commit 89144f0: `signoff run
signoff/tuprise.toml` at the four corners, which ended SIGNOFF OPEN, and `signoff run signoff/bangbang.toml`, which
ended SIGNOFF PASS. The table was printed by `python3 -m tuprise.table signoff/tuprise.toml build/signoff/tuprise`
from that run's values and verdicts. Every whole-loop deck, the trip deck and the bangbang bench simulate the
bang-bang block's merged extraction with the schematics of the other blocks. The driver, OTA, ramp and mismatch
benches simulate schematics alone, and the model rows come from the switching model with its parameters taken from
block decks at the same corner. Rows stated at one corner are judged there only. Where a row has samples, the cell
gives the range of all its readings (the trip gives three a sample, one at each envelope level). The two range rows
give the 0.6 V end and then the 2.2 V end. The step and stability decks drive the envelope with 20 ns edges. A
sharper edge lengthens the stability step's settling, most at fast_cold, and the rise without the array. The startup
deck holds BB_EN high, as in normal operation, and the array fires once at each corner as the output starts.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - netlist, verdict
   * - regulation_typical
     - at most 25 mV, tt
     - 0.587
     -
     -
     -
     - schematic, bang-bang block extracted, met
   * - regulation
     - at most 25 mV
     - 0.587
     - 5.95
     - 7.09
     - 1.38
     - schematic, bang-bang block extracted, met
   * - efficiency
     - at least 65 %
     - 78.8
     - 78.2
     - 80.4
     - 78.1
     - schematic, bang-bang block extracted, met
   * - ripple
     - at most 40 mV
     - 22.8
     - 22.7
     - 25.5
     - 24.1
     - schematic, bang-bang block extracted, met
   * - rise
     - at most 150 ns
     - 33.4
     - 36.9
     - 37.2
     - 31.2
     - schematic, bang-bang block extracted, met
   * - overshoot
     - at most 15 %
     - 1.69
     - 1.61
     - 1.67
     - 8.07
     - schematic, bang-bang block extracted, met
   * - settling
     - at most 1000 ns
     - 645.4
     - 782.2
     - 705.2
     - 145.6
     - schematic, bang-bang block extracted, met
   * - tracking
     - at most 100 mV
     - 75.0
     - 90.0
     - 83.5
     - 67.4
     - schematic, bang-bang block extracted, met
   * - trip
     - 40 to 120 mV, 30 samples a corner
     - 75.0 to 95.1
     - 83.5 to 103.4
     - 82.1 to 100.9
     - 67.1 to 87.4
     - schematic, bang-bang block extracted, met
   * - quiescent
     - at most 1500 uA, tt
     - 1094
     -
     -
     -
     - schematic, bang-bang block extracted, met
   * - startup
     - at most 2000 ns
     - 943.0
     - 856.1
     - 885.1
     - 847.2
     - schematic, bang-bang block extracted, met
   * - model_agreement
     - at most 15 %
     - 0.198
     - 0.383
     - 0.127
     - 0.0991
     - model, and schematic with the bang-bang block extracted, met
   * - two_tone
     - at most 50 mV, stretch
     - 66.5
     - 63.3
     - 59.8
     - 58.6
     - model, and schematic with the bang-bang block extracted, stretch, missed
   * - efficiency_typical
     - at least 80 %, tt, stretch
     - 78.8
     -
     -
     -
     - schematic, bang-bang block extracted, stretch, missed
   * - array_current
     - at least 80 mA
     - 95.9
     - 89.3
     - 90.0
     - 100.1
     - schematic, bang-bang block extracted, met
   * - array_droop
     - at most 10 %
     - 1.81
     - 6.43
     - 3.63
     - 1.03
     - schematic, bang-bang block extracted, met
   * - bang_bang_assist
     - at least 1.3
     - 1.68
     - 2.66
     - 2.55
     - 1.59
     - schematic, bang-bang block extracted, met
   * - hand_over
     - at most 1
     - 0
     - 2
     - 0
     - 0
     - schematic, bang-bang block extracted, missed, open
   * - regulation_range
     - at most 25 mV
     - 37.8, 45.5
     - 29.7, 61.1
     - 14.7, 36.0
     - 21.4, 38.1
     - schematic, bang-bang block extracted, missed, open
   * - ripple_range
     - at most 40 mV
     - 256.1, 27.9
     - 29.5, 29.8
     - 22.5, 15.8
     - 87.3, 37.2
     - schematic, bang-bang block extracted, missed, open
   * - settling_fast
     - at most 600 ns
     - 645.4
     - 782.2
     - 705.2
     - 145.6
     - schematic, bang-bang block extracted, missed, open
   * - ota_phase_margin
     - at least 60 degrees
     - 72.2
     - 73.0
     - 79.9
     - 70.2
     - schematic, met
   * - dead_time_rising
     - 0.3 to 1.0 ns
     - 0.534
     - 0.769
     - 0.66
     - 0.386
     - schematic, met
   * - dead_time_falling
     - 0.3 to 1.0 ns
     - 0.513
     - 0.734
     - 0.634
     - 0.376
     - schematic, met
   * - switch_stress_pmos
     - at most 4.0 V, fast_cold
     -
     -
     -
     - 4.17
     - schematic, bang-bang block extracted, missed, open
   * - switch_stress_nmos
     - at most 4.0 V, fast_cold
     -
     -
     -
     - 4.21
     - schematic, bang-bang block extracted, missed, open
   * - regulation_mismatch
     - at most 15 mV, 30 samples a corner
     - 0.0781 to 10.9
     - 0.0303 to 11.2
     - 0.0876 to 10.4
     - 0.0591 to 10.7
     - schematic, met
   * - ramp_amplitude
     - 0.2 to 0.25, 30 samples a corner
     - 0.217 to 0.229
     - 0.218 to 0.23
     - 0.218 to 0.23
     - 0.216 to 0.229
     - schematic, met
   * - model_overshoot
     - at most 3 percentage points
     - 1.01
     - 1.05
     - 0.994
     - 3.41
     - model, and schematic with the bang-bang block extracted, missed, open
   * - model_plateau
     - at most 10 mV
     - 9.75
     - 46.5
     - 152.8
     - 20.7
     - model, and schematic with the bang-bang block extracted, missed, open
   * - trip_rearm
     - 40 to 120 mV
     - 196.9
     - 187.4
     - 179.9
     - 200.6
     - schematic, bang-bang block extracted, missed, open

The bang-bang block alone has no DRC error, matches in LVS with 128 devices and 11 ports, carries 4911 fF and 15
resistors of extracted wiring, covers 295.2 by 427.0 um (0.126 mm2) and gives 89.3 to 100.1 mA of array current over
the four corners. Each of the four planted faults is caught. With the OTA's Miller zero resistor shorted,
ota_phase_margin reads 33.7 to 38.0 degrees. With a dead-time NOR input tied, dead_time_rising reads -0.038 to 0.057
ns. A broken common-centroid connection fails LVS. The array unit's current source at half width fails
array_current, 47.8 to 51.7 mA. An earlier run of `make half-unit-model`, on the circuits of f4cada9 with the earlier
model, gave the step's rise at tt as 41.8 ns on transistors and 42.1 ns in the model under the fault, against 33.5
and 34.0 ns without it.

Open rows
---------

Every binding row of the specification is met at every corner. Nine of the project's own rows, which the design
review added, are missed and stay open in signoff/pending with their best figures. Six of them have three recorded
attempts each in the design notes. They are the settled error and ripple at the ends of the range after large steps
(the integrator's wind-up, and skipped pulses at 0.6 V after the fall at tt and fast_cold), a second and third
turn-on of the array after the step at slow_hot, settling of the stability step within 600 ns at tt and the slow
corners, and the switch stress at fast_cold (4.17 and 4.21 V against 4.0 V, set by the Schottky clamps' drop at
the step's inductor current and the rail bounce). The other three are the trip point's re-arm after a turn-off,
which the hold-off lifts to 180 to 201 mV, and the switching model's overshoot and plateau against the transistors.
The two stretch rows are missed too. Efficiency reaches 78.8 % at tt against 80 %, after the drivers went to 0.4
times their width. The two-tone envelope gives 58.6 to 66.5 mV RMS against 50 mV in the model, because the buck
alone pulls the output down on the envelope's falling slopes. The sign-off run of 89144f0 took 129.2 CPU-minutes,
both configurations, faults and the model bench included, against a budget of 180 (aim 150). Earlier runs of the
same decks, with a shorter startup deck, took 160.0 and 190.0 on slower days, so the budget stays open.

Curves
------

The step, the sine, the trip samples, the two-tone run and the loop gain come from the sign-off run of 89144f0
(`make figures`), the efficiency sweep from `make efficiency-sweep` at f4cada9, before the start-up preset, and the
layout from `make picture`. Each plot's title says whether it is the model, the schematic or the extraction.

The 0.6 to 2.2 V step at tt, first with the bang-bang source (rise 33.4 ns) and then, after the fall, without it
(rise 56.0 ns). The array fires once, carries the output past the envelope, and hands over to the buck within its
300 ns hold-off. The envelope steps with 20 ns edges, and a sharper edge lengthens the rise without the array.

.. image:: step_tt.png

The 1 MHz sine from 0.8 to 2.2 V at tt with BB_EN high, and its error (peak 75.0 mV after one settling period).

.. image:: sine_tt.png

Efficiency against the output voltage at tt and fast_cold, BB_EN low, steady deck.

.. image:: efficiency_sweep.png

The same runs give the ripple and the settled error at each output (steady deck, 0.5 us read after 0.4 us,
schematic with the bang-bang block extracted). At 0.6 V and tt the duty alternates from period to period (0.26 and
0.12, then 0.38 and 0), so the ripple reads 82.9 mV and the error 33.4 mV, over the 40 and 25 mV that the specification asks at 1.65 V. This is the same skipping that
keeps ripple_range open. At 2.2 V the error reads 11.9 and 11.3 mV.

.. list-table::
   :header-rows: 1

   * - output (V)
     - tt efficiency (%)
     - tt ripple (mV)
     - tt error (mV)
     - fast_cold efficiency (%)
     - fast_cold ripple (mV)
     - fast_cold error (mV)
   * - 0.6
     - 41.0
     - 82.9
     - 33.4
     - 37.6
     - 13.6
     - 1.98
   * - 1.0
     - 63.4
     - 30.2
     - 6.12
     - 60.8
     - 25.0
     - 2.12
   * - 1.4
     - 74.6
     - 28.2
     - 4.80
     - 73.4
     - 29.5
     - 1.73
   * - 1.8
     - 80.7
     - 19.8
     - 2.88
     - 80.3
     - 23.2
     - 4.23
   * - 2.2
     - 84.3
     - 21.2
     - 11.9
     - 84.5
     - 27.6
     - 11.3

The bang-bang trip over 30 mismatch samples at each corner, three levels a sample, 67.1 to 103.4 mV against the
40 to 120 mV window.

.. image:: trip_samples.png

The two-tone envelope in the model at tt, 54.5 mV RMS after the first microsecond.

.. image:: two_tone_tt.png

The loop gain of the model at 1.65 V and tt, injected between the output and FB. It crosses 0 dB near 8.5 MHz with
about 62 degrees of phase margin. Below 1 MHz it stays near 3 dB, because the feedforward pair carries the envelope
and the integrator only trims what is left.

.. image:: loop_gain_tt.png

The bang-bang block as drawn, 295.2 by 427.0 um. The 4 by 4 common-centroid array sits in its ring of dummies at
the bottom, with the BB tree's branches of equal length to every unit's drain, and the divider and offset
resistors, the comparator, the logic and the drivers are placed in rows above it.

.. image:: bangbang_layout.png
