# Tuprise

Tuprise is an envelope-tracking supply modulator for the power amplifier of a handset radio, on IHP SG13G2 with
sg13_hv devices and one supply of 3.0 to 3.6 V (-20 to 85 C). A 50 MHz voltage-mode PWM buck drives an off-chip
470 nH and 4.7 nF into a 50 ohm PA driver, and a bang-bang controlled PMOS current source pushes charge into the
output capacitor on large rising envelope steps. The technique is carried from an 80 MHz, 2 V design (An Efficient
Supply Modulator for Linear Wideband RF Power Amplifiers, R. Turkson, Texas A&M University, 2011, sections 3.3 and
4.8) to sg13_hv devices, a 3.3 V supply and 50 MHz switching, where hv gate charge makes faster switching costly.

```
 ENV --+-----------------> bangbang: ENV/2 against FB/2, 80 mV offset, NAND with EN and BB_EN, 16 x 5 mA -------> BB
       |
       +--> compensation (ENV side) --+
       |                              v
       |                           +-----+ VC  +----------------+ PWM +-----------+   +----------+  +--------+
       |   +-> compensation ------>| OTA |---->| pwm_comparator |---->| dead_time |-->| drivers  |->|switches|--> LX
       |   |   (FB side)           +-----+     |  ramp pair     |     +-----------+   +----------+  +--------+
       +---|--> feedforward: 0.4 ENV, lead --->|  feedforward   |        LX -> 470 nH -> OUT, 4.7 nF, 50 ohm
           |    FB high-pass --------------->  |  pair          |
           +-- FB                              +----------------+
               CLK --> ramp (one-shot reset, amplitude loop) --^        IREF --> bias --> OTA, comparator, bangbang
```

The loop has three paths into the PWM comparator. A balanced type-III network around a two-stage OTA integrates ENV
less the output, a second input pair of the comparator adds 0.4 ENV (with a lead for the output filter's lag) so
that the duty cycle follows the envelope at once, and the same pair subtracts a high-pass copy of the output, which
damps the LC resonance. The ramp's amplitude is held to a fixed fraction of VDDA, so the PWM gain stays near 4.6 at
every corner. The plan, its review and the averaged model are in doc/design_review.rst and design/loop.py.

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

RESULTS_TABLE

## Using it

The project needs these tools on the machine: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the
packages in requirements.txt (numpy, scipy, matplotlib and pytest, from PyPI), and `signoff`, the sign-off command,
which judges every row of the specification over the corners. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that the rows in signoff/pending are still open.

    make step      # the 0.6 to 2.2 V step at the typical corner, with its figures
    make test      # the measurement library's tests, then signoff run, the open items and the CPU log

`make model` prints the averaged model's predictions at every corner. CI runs `.ci/run`, which installs the Python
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
