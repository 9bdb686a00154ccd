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
and the same table. Every figure below comes from one run of `.ci/run` on a clean clone of commit f4cada9. Later
commits change documents, the pending list, plots and the bangbang bench's length, and a run of 0fbd8e3 gave the same figures: `signoff run signoff/tuprise.toml` at the four locked corners (tt
3.3 V 27 C, slow_hot 3.0 V 85 C, slow_cold 3.0 V -20 C, fast_cold 3.6 V -20 C), which ended SIGNOFF OPEN, and
`signoff run signoff/bangbang.toml`, which ended SIGNOFF PASS. The table was printed by `python3 -m tuprise.table
signoff/tuprise.toml build/signoff/tuprise --markdown` from that run. Every whole-loop deck, the trip deck and the
bangbang bench simulate the bang-bang block's merged extraction with the schematics of the other blocks; the driver,
OTA, ramp and mismatch benches simulate schematics alone; model_agreement and two_tone come from the switching model,
whose parameters the model bench takes from block decks at the same corner. Rows stated at one corner are judged
there only. Where a row has samples, the cell gives the range of all its readings. The two range rows give the 0.6 V
end and then the 2.2 V end. The step and stability decks drive the envelope with 20 ns edges. A sharper edge lengthens the stability step's settling, most at fast_cold, and the rise without the array. signoff/pending lists what is open, with its reason.

| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist, verdict |
|---|---|---|---|---|---|---|
| regulation_typical | at most 25 mV, tt | 0.507 |  |  |  | schematic, bang-bang block extracted, met |
| regulation | at most 25 mV | 0.507 | 6.07 | 7.21 | 1.6 | schematic, bang-bang block extracted, met |
| efficiency | at least 65 % | 78.8 | 78.2 | 80.4 | 78.1 | schematic, bang-bang block extracted, met |
| ripple | at most 40 mV | 23.5 | 22.9 | 25.4 | 25.1 | schematic, bang-bang block extracted, met |
| rise | at most 150 ns | 33.5 | 36.9 | 37.2 | 31.2 | schematic, bang-bang block extracted, met |
| overshoot | at most 15 % | 1.93 | 1.6 | 1.78 | 7.27 | schematic, bang-bang block extracted, met |
| settling | at most 1000 ns | 673.0 | 767.8 | 847.9 | 142.4 | schematic, bang-bang block extracted, met |
| tracking | at most 100 mV | 74.6 | 90.2 | 82.7 | 66.6 | schematic, bang-bang block extracted, met |
| trip | 40 to 120 mV, 30 samples a corner | 75.0 to 95.1 | 83.5 to 103.4 | 82.1 to 100.9 | 67.1 to 87.4 | schematic, bang-bang block extracted, met |
| quiescent | at most 1500 uA, tt | 1094 |  |  |  | schematic, bang-bang block extracted, met |
| startup | at most 2000 ns | 1187 | 1566 | 1539 | 865.5 | schematic, bang-bang block extracted, met |
| model_agreement | at most 15 % | 1.63 | 1.37 | 1.96 | 2.63 | model, and schematic with the bang-bang block extracted, met |
| two_tone | at most 50 mV, stretch | 54.5 | 61.7 | 60.9 | 64.6 | model, and schematic with the bang-bang block extracted, stretch, missed |
| efficiency_typical | at least 80 %, tt, stretch | 78.8 |  |  |  | schematic, bang-bang block extracted, stretch, missed |
| array_current | at least 80 mA | 95.9 | 89.3 | 90.0 | 100.1 | schematic, bang-bang block extracted, met |
| array_droop | at most 10 % | 1.81 | 6.43 | 3.63 | 1.03 | schematic, bang-bang block extracted, met |
| bang_bang_assist | at least 1.3 | 1.66 | 2.66 | 2.55 | 1.59 | schematic, bang-bang block extracted, met |
| hand_over | at most 1 | 0 | 2 | 0 | 0 | schematic, bang-bang block extracted, missed, open |
| regulation_range | at most 25 mV | 49.9, 45.6 | 29.7, 60.9 | 14.5, 35.7 | 20.6, 38.4 | schematic, bang-bang block extracted, missed, open |
| ripple_range | at most 40 mV | 103.0, 27.1 | 29.5, 30.2 | 22.8, 15.3 | 88.2, 34.0 | schematic, bang-bang block extracted, missed, open |
| settling_fast | at most 600 ns | 673.0 | 767.8 | 847.9 | 142.4 | schematic, bang-bang block extracted, missed, open |
| ota_phase_margin | at least 60 degrees | 72.2 | 73.0 | 79.9 | 70.2 | schematic, met |
| dead_time_rising | 0.3 to 1.0 ns | 0.534 | 0.769 | 0.66 | 0.386 | schematic, met |
| dead_time_falling | 0.3 to 1.0 ns | 0.513 | 0.734 | 0.634 | 0.376 | schematic, met |
| switch_stress_pmos | at most 4.0 V, fast_cold |  |  |  | 4.17 | schematic, bang-bang block extracted, missed, open |
| switch_stress_nmos | at most 4.0 V, fast_cold |  |  |  | 4.21 | schematic, bang-bang block extracted, missed, open |
| regulation_mismatch | at most 15 mV, 30 samples a corner | 0.0781 to 10.9 | 0.0303 to 11.2 | 0.0876 to 10.4 | 0.0591 to 10.7 | schematic, met |
| ramp_amplitude | 0.2 to 0.25, 30 samples a corner | 0.217 to 0.229 | 0.218 to 0.23 | 0.218 to 0.23 | 0.216 to 0.229 | schematic, met |

The bang-bang block alone (signoff/bangbang.toml, same run) has no DRC error, matches in LVS (128 devices and 11
ports), carries 4911 fF of extracted wiring and gives an array current of 89.3 to 100.1 mA over the four corners,
against 80 mA. The four planted faults are caught. With the OTA's Miller zero resistor shorted, ota_phase_margin reads
33.7 to 38.0 degrees. With a dead-time NOR input tied, dead_time_rising reads -0.038 to 0.057 ns. A broken
common-centroid connection fails LVS. The array unit's current source at half width fails array_current; in the
run of f4cada9 the bangbang bench's 300 ns ended before the weak array reached its trip point, and with the bench at
600 ns the run of 0fbd8e3 reads 47.8 to 51.7 mA under the fault. `make half-unit-model` gives its step rise at tt as
41.8 ns on transistors and 42.1 ns in the model, against 33.5 and 34.0 ns without it (same circuits, after f4cada9).

The same `.ci/run` on a clean clone of 0fbd8e3, which adds documents, the pending list, plots and the bangbang
bench's longer run, gave every figure of the table unchanged. By GNU time (both configurations, children included,
faults and the model bench too) the run of f4cada9 took 160.0 CPU-minutes and that of 0fbd8e3 190.0, against the
plan's 180 (aim 150). Their whole-loop decks ran at 198 to 279 and 204 to 286 CPU seconds a simulated microsecond,
against 143 to 216 in the run of 64b89fc, which took 142.5 in all, so the machine's speed moves the total by a third
and the budget stays open as cpu_budget. The trip deck now steps at up to 2 ns (see the design notes).

Open, and listed in signoff/pending with their best figures and three recorded attempts each: regulation and ripple
at the ends of the range after large steps, hand-over at slow_hot, settling_fast, and the switch stress at fast_cold.
The two stretch rows are missed (efficiency 78.8 % at tt, two-tone 54.5 to 64.6 mV RMS in the model). Crossed
corners, run once outside CI, are in doc/design_notes.rst.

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
