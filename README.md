# Tuprise

Tuprise is an envelope-tracking supply modulator for the power amplifier of a handset radio, on IHP SG13G2 with
sg13_hv devices and one supply of 3.0 to 3.6 V (-20 to 85 C). A 50 MHz voltage-mode PWM buck drives an off-chip
470 nH and 4.7 nF into a 50 ohm PA driver, and a bang-bang controlled PMOS current source pushes charge into the
output capacitor on large rising envelope steps. The technique is carried from an 80 MHz, 2 V design (An Efficient
Supply Modulator for Linear Wideband RF Power Amplifiers, R. Turkson, Texas A&M University, 2011, sections 3.3 and
4.8) to sg13_hv devices, a 3.3 V supply and 50 MHz switching, where hv gate charge makes faster switching costly.

```
 ENV --+-----------------> bangbang: ENV/2 against FB/2, 80 mV offset, NAND with EN and BB_EN, 16 x 6.2 mA -----> BB
       |
       +--> compensation (ENV side) --+
       |                              v
       |                           +-----+ VC  +----------------+ PWM +-----------+   +----------+  +--------+
       |   +-> compensation ------>| OTA |---->| pwm_comparator |---->| dead_time |-->| drivers  |->|switches|--> LX
       |   |   (FB side)           +-----+     |  ramp pair     |     +-----------+   +----------+  +--------+
       +---|--> feedforward: 0.416 ENV, lead ->|  feedforward   |        LX -> 470 nH -> OUT, 4.7 nF, 50 ohm
           |    FB high-pass --------------->  |  pair          |
           +-- FB                              +----------------+
               CLK --> ramp (one-shot reset, amplitude loop) --^        IREF --> bias --> OTA, comparator, bangbang
```

The loop has three paths into the PWM comparator. A balanced type-III network around a two-stage OTA integrates ENV
less the output, a second input pair of the comparator adds 0.416 ENV (with a 75 ns lead for the output filter's
lag) so that the duty cycle follows the envelope at once, and the same pair subtracts a high-pass copy of the
output, which damps the LC resonance. The ramp's amplitude is held to a fixed fraction of VDDA, so the PWM gain
stays near 4.6 at every corner. The plan, its review and the averaged model are in doc/design_review.rst and design/loop.py.

## Ports

| port | kind | description |
|---|---|---|
| VDDA, VSSA | supply | control blocks |
| VDDP, VSSP | supply | power stage and bang-bang array, 220 pF of hv MOS decoupling between them |
| ENV | analog in | envelope, 0.6 to 2.2 V |
| CLK | digital in, VDDA levels | 50 MHz clock |
| IREF | current in | 20 uA reference, sunk by the bias block |
| EN, BB_EN | digital in, VDDA levels | enable, bang-bang enable |
| LX | out | switch node to the inductor |
| FB | analog in | output sense at the capacitor |
| BB | out | bang-bang current into the output capacitor |

## Results

Every figure below is from the schematic: `signoff run signoff/tuprise.toml` (the `make test` of CI) on this
commit, at the four locked corners (tt 3.3 V 27 C, slow_hot 3.0 V 85 C, slow_cold 3.0 V -20 C, fast_cold 3.6 V
-20 C). The project's own rows follow the specification's. Rows stated at one corner are judged there only, and the
other corners are printed for reference. signoff/pending lists what is open.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| regulation | ≤ 25 mV | 5.942 | 1.196 | 18.57 | 3.425 | met |
| efficiency | ≥ 65 % | 77.79 | 77.46 | 79.96 | 76.44 | met |
| ripple | ≤ 40 mV | 30.56 | 21.17 | 36.92 | 32.54 | met |
| quiescent | ≤ 1500 uA, tt | 1118 | 1093 | 1080 | 1156 | met (tt row) |
| rise | ≤ 150 ns | 33.88 | 37.06 | 37.62 | 32.28 | met |
| overshoot | ≤ 15 % | 2.624 | 1.409 | 2.244 | 9.509 | met |
| settling | ≤ 1000 ns | 774.4 | 764 | 856.4 | 546.7 | met |
| tracking | ≤ 100 mV | 63.83 | 76.82 | 70.3 | 60.56 | met |
| startup | ≤ 2000 ns | 1121 | 1419 | 1405 | 893.1 | met |
| array_current | ≥ 80 mA | 99.27 | 92.43 | 92.7 | 104.4 | met |
| array_droop | ≤ 10 % | 6.781 | 9.573 | 7.605 | 7.538 | met |
| bang_bang_assist | ≥ 1.3 | 1.495 | 3.156 | 2.98 | 1.532 | met |
| ota_phase_margin | ≥ 60 degrees | 72.41 | 72.97 | 79.88 | 69.9 | met |
| dead_time_rising | 0.3 to 1.0 ns | 0.5077 | 0.7072 | 0.6037 | 0.3821 | met |
| dead_time_falling | 0.3 to 1.0 ns | 0.5244 | 0.7255 | 0.6196 | 0.4007 | met |
| switch_stress_pmos | ≤ 4.0 V, fast_cold | 4.146 | 3.752 | 3.799 | 4.349 | missed, pending |
| switch_stress_nmos | ≤ 4.0 V, fast_cold | 4.031 | 3.796 | 3.806 | 4.295 | missed, pending |
| efficiency_typical (stretch) | ≥ 80 %, tt | 77.79 | 77.46 | 79.96 | 76.44 | missed (stretch, gates nothing) |
| trip | 40 to 120 mV, 30 samples at tt | 72.6 to 89.1 in 28 samples | | | | open: 2 samples stop in ngspice |
| model_agreement | ≤ 15 % | | | | | open: no model yet |
| two_tone (stretch) | ≤ 50 mV | | | | | not measured: no model yet |

The 0.6 to 2.2 V step at tt, with the bang-bang source and then without it, and the 1 MHz sine at tt (schematic,
same run, drawn by `make figures`):

![step](doc/step_tt.png)
![sine](doc/sine_tt.png)

After the first step the bang-bang source and the buck fall into a limit cycle at 2.2 V, from about 470 ns until the
envelope falls at 800 ns: the array turns on every 50 ns and carries part of the load. No row measures it, and it is
open in signoff/pending.

## Using it

The project needs these tools on the machine: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the
packages in requirements.txt (numpy, scipy, matplotlib and pytest, from PyPI), and `signoff`, the sign-off command,
which judges every row of the specification over the corners. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the rows in signoff/pending are still open.

    make step      # the 0.6 to 2.2 V step at the typical corner, with its figures
    make test      # the measurement library's tests, then signoff run, the open items and the CPU log

`make model` prints the averaged model's predictions at every corner, and `make figures` draws the step and sine
plots below from the raw files of the last `make test`. CI runs `.ci/run`, which installs the Python
packages and calls `make test`.

## Layout of the project

| folder | holds |
|---|---|
| circuit/ | one SPICE subcircuit a block, and modulator.sp, which only connects them |
| bench/ | ngspice decks: the board model, one deck for each whole-loop figure, block benches |
| tuprise/ | the measurement library: raw file reader, waveform figures, the benches' post steps |
| design/ | loop.py, the averaged loop model |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest cases of the measurement library, with their synthetic waveforms in tests/cases/ |
| doc/ | design review, design notes and the model's plots |
