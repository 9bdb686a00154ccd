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
output, which damps the LC resonance. After each turn-off the bang-bang comparator holds its trip point about 160 mV
higher for 300 ns, so that the buck takes the load over before the array may fire again. The ramp's amplitude is held to a fixed fraction of VDDA, so the PWM gain
stays near 4.6 at every corner. The plan, its review and the averaged model are in doc/design_review.rst and design/loop.py.

## Ports

| port | kind | description |
|---|---|---|
| VDDA, VSSA | supply | control blocks |
| VDDP, VSSP | supply | power stage and bang-bang array, four pads each, 880 pF of hv MOS decoupling between them |
| ENV | analog in | envelope, 0.6 to 2.2 V |
| CLK | digital in, VDDA levels | 50 MHz clock |
| IREF | current in | 20 uA reference, sunk by the bias block |
| EN, BB_EN | digital in, VDDA levels | enable, bang-bang enable |
| LX | out | switch node to the inductor |
| FB | analog in | output sense at the capacitor |
| BB | out | bang-bang current into the output capacitor |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5222d93, the last to change a circuit;
a later run of commit 64b89fc, which moved the ramp's settled start into an include that two decks share, gave the
same figures. The runs are `signoff run signoff/tuprise.toml` at the four locked corners (tt 3.3 V 27 C, slow_hot 3.0 V 85 C, slow_cold 3.0 V -20 C,
fast_cold 3.6 V -20 C), which ended SIGNOFF OPEN, and `signoff run signoff/bangbang.toml`, which ended SIGNOFF PASS.
Every whole-loop and trip figure simulates the bang-bang block's merged extraction with the schematics of the other
blocks (extracted, in the table); the driver, OTA, ramp and mismatch benches simulate schematics alone. Rows stated
at one corner are judged there only. Where a row has samples, the cell gives the range of all 30 samples, or of all
90 readings for the trip's three levels. The two range rows give the 0.6 V end and then the 2.2 V end. signoff/pending
lists what is open, with its reason.

| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist, status |
|---|---|---|---|---|---|---|
| regulation_typical | ≤ 25 mV, tt | 2.81 |  |  |  | extracted, met |
| regulation | ≤ 25 mV | 2.81 | 10.5 | 11.2 | 0.126 | extracted, met |
| efficiency | ≥ 65 % | 77.8 | 77.8 | 80.0 | 76.6 | extracted, met |
| ripple | ≤ 40 mV | 25.2 | 27.5 | 29.8 | 26.1 | extracted, met |
| rise | ≤ 150 ns | 34.0 | 36.6 | 37.1 | 31.2 | extracted, met |
| overshoot | ≤ 15 % | 2.16 | 1.91 | 2.09 | 9.05 | extracted, met |
| settling | ≤ 1000 ns | 673.0 | 785.0 | 765.5 | 149.7 | extracted, met |
| tracking | ≤ 100 mV | 71.0 | 85.8 | 79.8 | 62.6 | extracted, met (BB_EN high) |
| trip | 40 to 120 mV, 30 samples | 75.2 to 95.1 | 83.5 to 103.4 | 82.2 to 101.0 | 67.1 to 87.4 | extracted, met, 120 samples |
| quiescent | ≤ 1500 uA, tt | 1094 |  |  |  | extracted, met |
| startup | ≤ 2000 ns | 1171 | 1545 | 1515 | 850.7 | extracted, met |
| model_agreement | ≤ 15 % |  |  |  |  | not measured, open: no model yet |
| two_tone | ≤ 50 mV (stretch) |  |  |  |  | not measured: no model yet |
| efficiency_typical | ≥ 80 %, tt (stretch) | 77.8 |  |  |  | extracted, missed (stretch, gates nothing) |
| array_current | ≥ 80 mA | 95.9 | 89.3 | 90.0 | 100.1 | extracted, met |
| array_droop | ≤ 10 % | 1.81 | 6.43 | 3.63 | 1.03 | extracted, met |
| bang_bang_assist | ≥ 1.3 | 1.62 | 2.6 | 2.5 | 1.55 | extracted, met |
| hand_over | ≤ 1 | 0 | 2 | 0 | 0 | extracted, missed at slow_hot, open |
| regulation_range | ≤ 25 mV | 27.5, 55.5 | 33.3, 69.5 | 16.8, 43.5 | 20.6, 40.9 | extracted, missed, open |
| ripple_range | ≤ 40 mV | 269.3, 33.5 | 30.3, 29.8 | 22.2, 18.3 | 296.4, 37.7 | extracted, missed at tt and fast_cold, open |
| settling_fast | ≤ 600 ns | 673.0 | 785.0 | 765.5 | 149.7 | extracted, missed at three corners, open |
| ota_phase_margin | ≥ 60 degrees | 72.2 | 73.0 | 79.9 | 70.2 | schematic, met |
| dead_time_rising | 0.3 to 1.0 ns | 0.507 | 0.709 | 0.605 | 0.379 | schematic, met |
| dead_time_falling | 0.3 to 1.0 ns | 0.525 | 0.728 | 0.621 | 0.4 | schematic, met |
| switch_stress_pmos | ≤ 4.0 V, fast_cold |  |  |  | 4.17 | extracted, missed, open |
| switch_stress_nmos | ≤ 4.0 V, fast_cold |  |  |  | 4.2 | extracted, missed, open |
| regulation_mismatch | ≤ 15 mV, 30 samples | 0.0781 to 10.9 | 0.0303 to 11.2 | 0.0876 to 10.4 | 0.0591 to 10.7 | schematic, met, 120 samples |
| ramp_amplitude | 0.20 to 0.25, 30 samples | 0.2176 to 0.2287 | 0.2178 to 0.2299 | 0.2183 to 0.2304 | 0.2168 to 0.2284 | schematic, met, 120 samples |

The bang-bang block alone (signoff/bangbang.toml, same run) has no DRC error, matches in LVS (128 devices and 11
ports), carries 4911 fF of extracted wiring and gives an array current of 89.3 to 100.1 mA over the four corners,
against 80 mA. The planted faults are caught. With the OTA's Miller zero resistor shorted, ota_phase_margin reads
33.7 to 38.0 degrees. With a dead-time NOR input tied, dead_time_rising reads 0.012 to 0.055 ns. A broken
common-centroid connection fails LVS.

The sign-off runs of the same decks took 197.9, 180.1 and 142.5 CPU-minutes in three runs on the same 8-core machine
(commits 5222d93, 2983746 and 64b89fc, both configurations, children included, by GNU time), of which the
whole-loop decks took 152, 137 and 101. The plan asks for at most 180 (aim 150). Since the machine's speed moves the
total by a third, the budget stays open in signoff/pending as cpu_budget.

Open, and listed in signoff/pending with their best figures and attempts: regulation and ripple at the ends of the
range after large steps (the integrator's wind-up, and pulse skipping at 0.6 V after a fall at tt and fast_cold),
hand-over at slow_hot, settling_fast, the switch stress at fast_cold and the CPU budget. The real-number model, with
model_agreement, the two-tone stretch row and the fourth planted fault, is not built yet. Crossed corners, run once
outside CI, are in doc/design_notes.rst.

The 0.6 to 2.2 V step at tt, with the bang-bang source and then without it, and the 1 MHz sine at tt (extracted,
same run, drawn by `make figures`), and the bang-bang block's layout (drawn by `make picture`):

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
