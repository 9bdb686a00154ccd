# Tuprise

Tuprise is an envelope-tracking supply modulator for the power amplifier of a handset radio, on IHP SG13G2 with
sg13_hv devices and one supply of 3.0 to 3.6 V (-20 to 85 C). A 50 MHz voltage-mode PWM buck drives an off-chip
470 nH and 4.7 nF into a 50 ohm PA driver, and a bang-bang controlled PMOS current source pushes charge into the
output capacitor on large rising envelope steps. The technique is carried from an 80 MHz, 2 V design (An Efficient
Supply Modulator for Linear Wideband RF Power Amplifiers, R. Turkson, Texas A&M University, 2011, sections 3.3 and
4.8) to sg13_hv devices, a 3.3 V supply and 50 MHz switching, where hv gate charge makes faster switching costly.

```
 ENV --+-----------------> bangbang: ENV/2 against FB/2, 80 mV offset, 300 ns hold-off, NAND with EN and BB_EN, 16 x 6.2 mA --> BB
       |
       +--> compensation (ENV side) --+
       |                              v
       |                           +-----+ VC  +----------------+ PWM +-----------+   +----------+  +--------+
       |   +-> compensation ------>| OTA |---->| pwm_comparator |---->| dead_time |-->| drivers  |->|switches|--> LX
       |   |   (FB side)           +-----+     |  ramp pair     |     +-----------+   +----------+  +--------+
       +---|--> feedforward: 0.40 ENV, lead -->|  feedforward   |        LX -> 470 nH -> OUT, 4.7 nF, 50 ohm
           |    FB high-pass --------------->  |  pair          |
           +-- FB                              +----------------+
               CLK --> ramp (one-shot reset, amplitude loop) --^        IREF --> bias --> OTA, comparator, bangbang
```

The loop has three paths into the PWM comparator. A balanced type-III network around a two-stage OTA integrates ENV
less the output, a second input pair of the comparator adds 0.40 ENV (with a 75 ns lead for the output filter's
lag) so that the duty cycle follows the envelope at once, and the same pair subtracts a high-pass copy of the
output, which damps the LC resonance. After each turn-off the bang-bang comparator holds its trip point 180 to 206 mV
higher for 299 to 328 ns (model bench, four corners), so that the buck takes the load over before the array may fire again. The ramp's amplitude is held to a fixed fraction of VDDA, so the PWM gain
stays near 4.6 at every corner. The plan, its review and the averaged model are in doc/design_review.rst and design/loop.py.

## Ports

| port | kind | description |
|---|---|---|
| VDDA, VSSA | supply | control blocks |
| VDDP, VSSP | supply | power stage and bang-bang array, four pads each, 880 pF of hv MOS decoupling between them |
| ENV | analog in | envelope, 0.6 to 2.2 V |
| CLK | digital in, VDDA levels | 50 MHz clock |
| IREF | current in | 20 uA reference, sunk by the bias block |
| EN | digital in, VDDA levels | enable; hold low until VDDA and VDDP are within 3.0 to 3.6 V. Low holds both switches and the array off and presets the integrator near its settled state. |
| BB_EN | digital in, VDDA levels | bang-bang enable; high in normal operation |
| LX | out | switch node to the inductor |
| FB | analog in | output sense at the capacitor |
| BB | out | bang-bang current into the output capacitor |

## Results

The datasheet, doc/datasheet.rst, gives the operating conditions, the changes from the earlier design, the curves
and the same table. Every figure below comes from one run of `.ci/run` on a clean clone of commit 89144f0:
`signoff run signoff/tuprise.toml` at the four locked corners (tt 3.3 V 27 C, slow_hot 3.0 V 85 C, slow_cold 3.0 V
-20 C, fast_cold 3.6 V -20 C), which ended SIGNOFF OPEN, and `signoff run signoff/bangbang.toml`, which ended
SIGNOFF PASS. The table was printed by `python3 -m tuprise.table signoff/tuprise.toml build/signoff/tuprise
--markdown` from that run. Every whole-loop deck, the trip deck and the bangbang bench simulate the bang-bang block's
merged extraction with the schematics of the other blocks; the driver, OTA, ramp and mismatch benches simulate
schematics alone; model_agreement and two_tone come from the switching model, whose parameters the model bench takes
from block decks at the same corner. Rows stated at one corner are judged there only. Where a row has samples, the
cell gives the range of all its readings. The two range rows give the 0.6 V end and then the 2.2 V end. The step and
stability decks drive the envelope with 20 ns edges. A sharper edge lengthens the stability step's settling, most at
fast_cold, and the rise without the array. The startup deck holds BB_EN high, as in normal operation. signoff/pending
lists what is open, with its reason.

| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist, verdict |
|---|---|---|---|---|---|---|
| regulation_typical | at most 25 mV, tt | 0.587 |  |  |  | schematic, bang-bang block extracted, met |
| regulation | at most 25 mV | 0.587 | 5.95 | 7.09 | 1.38 | schematic, bang-bang block extracted, met |
| efficiency | at least 65 % | 78.8 | 78.2 | 80.4 | 78.1 | schematic, bang-bang block extracted, met |
| ripple | at most 40 mV | 22.8 | 22.7 | 25.5 | 24.1 | schematic, bang-bang block extracted, met |
| rise | at most 150 ns | 33.4 | 36.9 | 37.2 | 31.2 | schematic, bang-bang block extracted, met |
| overshoot | at most 15 % | 1.69 | 1.61 | 1.67 | 8.07 | schematic, bang-bang block extracted, met |
| settling | at most 1000 ns | 645.4 | 782.2 | 705.2 | 145.6 | schematic, bang-bang block extracted, met |
| tracking | at most 100 mV | 75.0 | 90.0 | 83.5 | 67.4 | schematic, bang-bang block extracted, met |
| trip | 40 to 120 mV, 30 samples a corner | 75.0 to 95.1 | 83.5 to 103.4 | 82.1 to 100.9 | 67.1 to 87.4 | schematic, bang-bang block extracted, met |
| quiescent | at most 1500 uA, tt | 1094 |  |  |  | schematic, bang-bang block extracted, met |
| startup | at most 2000 ns | 943.0 | 856.1 | 885.1 | 847.2 | schematic, bang-bang block extracted, met |
| model_agreement | at most 15 % | 0.198 | 0.383 | 0.127 | 0.0991 | model, and schematic with the bang-bang block extracted, met |
| two_tone | at most 50 mV, stretch | 66.5 | 63.3 | 59.8 | 58.6 | model, and schematic with the bang-bang block extracted, stretch, missed |
| efficiency_typical | at least 80 %, tt, stretch | 78.8 |  |  |  | schematic, bang-bang block extracted, stretch, missed |
| array_current | at least 80 mA | 95.9 | 89.3 | 90.0 | 100.1 | schematic, bang-bang block extracted, met |
| array_droop | at most 10 % | 1.81 | 6.43 | 3.63 | 1.03 | schematic, bang-bang block extracted, met |
| bang_bang_assist | at least 1.3 | 1.68 | 2.66 | 2.55 | 1.59 | schematic, bang-bang block extracted, met |
| hand_over | at most 1 | 0 | 2 | 0 | 0 | schematic, bang-bang block extracted, missed, open |
| regulation_range | at most 25 mV | 37.8, 45.5 | 29.7, 61.1 | 14.7, 36.0 | 21.4, 38.1 | schematic, bang-bang block extracted, missed, open |
| ripple_range | at most 40 mV | 256.1, 27.9 | 29.5, 29.8 | 22.5, 15.8 | 87.3, 37.2 | schematic, bang-bang block extracted, missed, open |
| settling_fast | at most 600 ns | 645.4 | 782.2 | 705.2 | 145.6 | schematic, bang-bang block extracted, missed, open |
| ota_phase_margin | at least 60 degrees | 72.2 | 73.0 | 79.9 | 70.2 | schematic, met |
| dead_time_rising | 0.3 to 1.0 ns | 0.534 | 0.769 | 0.66 | 0.386 | schematic, met |
| dead_time_falling | 0.3 to 1.0 ns | 0.513 | 0.734 | 0.634 | 0.376 | schematic, met |
| switch_stress_pmos | at most 4.0 V, fast_cold |  |  |  | 4.17 | schematic, bang-bang block extracted, missed, open |
| switch_stress_nmos | at most 4.0 V, fast_cold |  |  |  | 4.21 | schematic, bang-bang block extracted, missed, open |
| regulation_mismatch | at most 15 mV, 30 samples a corner | 0.0781 to 10.9 | 0.0303 to 11.2 | 0.0876 to 10.4 | 0.0591 to 10.7 | schematic, met |
| ramp_amplitude | 0.2 to 0.25, 30 samples a corner | 0.217 to 0.229 | 0.218 to 0.23 | 0.218 to 0.23 | 0.216 to 0.229 | schematic, met |
| model_overshoot | at most 3 percentage points | 1.01 | 1.05 | 0.994 | 3.41 | model, and schematic with the bang-bang block extracted, missed, open |
| model_plateau | at most 10 mV | 9.75 | 46.5 | 152.8 | 20.7 | model, and schematic with the bang-bang block extracted, missed, open |
| trip_rearm | 40 to 120 mV | 196.9 | 187.4 | 179.9 | 200.6 | schematic, bang-bang block extracted, missed, open |

The bang-bang block alone (signoff/bangbang.toml, same run) has no DRC error, matches in LVS (128 devices and 11
ports), carries 4911 fF of extracted wiring and gives an array current of 89.3 to 100.1 mA over the four corners,
against 80 mA. The four planted faults are caught. With the OTA's Miller zero resistor shorted, ota_phase_margin reads
33.7 to 38.0 degrees. With a dead-time NOR input tied, dead_time_rising reads -0.038 to 0.057 ns. A broken
common-centroid connection fails LVS. The array unit's current source at half width fails array_current, 47.8 to
51.7 mA. An earlier run of `make half-unit-model`, on the circuits of f4cada9 with the earlier model, gave its step
rise at tt as 41.8 ns on transistors and 42.1 ns in the model, against 33.5 and 34.0 ns without it.

By GNU time (both configurations, children included, faults and the model bench too) the run took 129.2
CPU-minutes, against the plan's 180 (aim 150). Its whole-loop decks ran at 119 to 152 CPU seconds a simulated
microsecond. Runs of f4cada9 and 0fbd8e3 on the same decks, with the startup deck at 1.8 us instead of 3.1 us, ran at
198 to 286 and took 160.0 and 190.0, so the machine's speed moves the total by a third and the budget stays open as
cpu_budget.

Open, and listed in signoff/pending with their best figures: regulation and ripple at the ends of the range after
large steps, hand-over at slow_hot, settling_fast, the switch stress at fast_cold, the trip point's re-arm after a
turn-off, and the model's overshoot and plateau against the transistors. The two stretch rows are missed (efficiency
78.8 % at tt, two-tone 58.6 to 66.5 mV RMS in the model). Crossed corners, run once outside CI, are in
doc/design_notes.rst.

The 0.6 to 2.2 V step at tt, with the bang-bang source and then without it, and the 1 MHz sine at tt (schematic with
the bang-bang block extracted, same run, drawn by `make figures`), and the bang-bang block's layout (drawn by `make
picture`):

![step](doc/step_tt.png)
![sine](doc/sine_tt.png)
![layout](doc/bangbang_layout.png)

## Using it

The project needs these tools on the machine: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the
kit's PCells, Verilator (5) with g++, GNU time, Python 3 with the packages in requirements.txt (numpy, scipy,
matplotlib and pytest, from PyPI), and `signoff`, the sign-off command, which judges every row of the specification
over the corners, and DRC, LVS and extraction of the drawn block. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the rows in signoff/pending are still open.

    make step              # the 0.6 to 2.2 V step at the typical corner, with its figures
    make model             # the switching model against the transistors at tt, parameters from block decks
    make model-binary      # build/model/modulator, the Verilator build of model/modulator.sv
    make layout            # build/layout/bangbang.gds from layout/bangbang.py
    make extraction        # the bang-bang block's extraction, with its parallel fingers merged
    make test              # the measurement library's tests, then signoff run on both configurations, the open
                           # items and the CPU log

Longer records are make targets outside CI. `make efficiency-sweep RUN=...` runs the steady deck at five outputs
from 0.6 to 2.2 V at tt and fast_cold and draws doc/efficiency_sweep.png, `make half-unit-model` runs the model bench
at tt on the project and on a copy with the planted half-width unit, `make figures RUN=...` draws the datasheet's
plots from the raw files and the model runs of the last `make test`, `make picture` draws doc/bangbang_layout.png
from the GDS, and `make averaged-model` prints the averaged model's predictions. CI runs `.ci/run`, which installs
GNU time, Verilator, g++ and the Python packages where they are missing, checks for the tools above and calls
`make test`.

## Layout of the project

| folder | holds |
|---|---|
| circuit/ | one SPICE subcircuit a block, and modulator.sp, which only connects them |
| bench/ | ngspice decks: the board model, one deck for each whole-loop figure, block benches, the model bench's decks |
| model/ | the real-number switching model in SystemVerilog, its C++ harness and its typical parameters |
| tuprise/ | the measurement library: raw file reader, waveform figures, the benches' post steps, the model bench, plots and the results table |
| design/ | loop.py, the averaged loop model |
| layout/ | the bang-bang block's layout script, its picture and the finger merge of its extraction |
| signoff/ | the two sign-off configurations (whole modulator, drawn bang-bang block), the locked limits, the open items |
| tests/ | pytest cases, their inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes and their plots |
