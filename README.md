# bpsdm

bpsdm is a fourth-order bandpass switched-current sigma-delta modulator for the IF of a radio
receiver, built at transistor level from the sg13_lv devices of IHP SG13G2 at 1.2 V. It samples at
fs = 40 MHz and digitises a 200 kHz channel at fs/4 = 10 MHz with a one-bit output. At start-up
it trims its comparator's offset, rings resonator 2 alone to set a 5-bit trim shared by both
resonators' feedback copies, and rings resonator 1 through resonator 2 to set a 4-bit balance
trim on resonator 1 alone, so that both notches of the noise transfer function sit on fs/4.

```
iinp/n --Rs--> [input, common gate, muted by steering] --> [resonator 1] --> [delay] --> [resonator 2] --> [half delay] --> [comparator] --> vout
                         dac 1 (2/3 step, kick) --^  trim, half, balance ^       dac 2 (1/4 step, kick) --^  trim, half ^         offset ^    |
iref --> [bias, dump node] --> every block      clk --> [clkgen] --> phases, gap phase    [notch_cal] <-- vout, warm, stored codes --> trim, balance, offset, kick, clear1, clear2, mute, dac_en
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, one block a file, with the
reason for each size beside the device. Each resonator's feedback copy, with its trim and balance
legs, is the block `fbcopy`, and the dump node is held at V_in by the block `dump`. The calibration logic is
synthesisable SystemVerilog in `rtl/`, co-simulated in ngspice through XSPICE bridges and the
kit's buffer cells, and checked on its own by a cocotb bench (`make logic`).

## Calibration

| Step | Resonators | Decisions | Cycles |
|---|---|---|---|
| comparator offset | both cleared | 4 on offset[3:0], three reads each | 16 |
| shared trim | resonator 1 cleared, resonator 2 kicked (about 10 uA) | 5 on trim[4:0], half-step leg on | 140 |
| balance | resonator 1 kicked (about 20 uA), read through resonator 2 | 4 on balance[3:0], its half-step leg on | 96 |
| final clear | both cleared | | 2 |

A decision clears, kicks, waits and reads the comparator on five samples at which an exact fs/4
ringing is zero, demodulates the signs by (-1)^k and keeps the bit when the sum says the notch is
low. The cold start ends 254 cycles after reset release. A warm start loads stored codes and
ends on the third edge.

The logic bench (`make logic`, and the sign-off bench `logic`) runs notch_cal in Icarus under
cocotb around the calibration model in `bpsdm/calibration.py`. It sweeps the untrimmed notches over
every code and tie in both directions, with comparator offsets of 1 uA in both signs and 0.5 uA of
release offset in each resonator, and counts as failures the cases that miss outside the listed
misses of `tests/cases/logic_misses.txt`. The 13 listed misses of 241 cases are every case with
release offset: resonator 1's release offset biases the balance decision by 0.11 % of notch,
which no kick within resonator 2's range cures, and the release offsets add to the comparator's
trimmed offset. The same bench runs the reset test, which asserts and releases reset in every
state, on the warm-start path and from 32 draws of random register contents, and counts every
unknown output bit.

## Results

Figures come from the schematic netlists with the kit's device models (no layout is drawn yet),
from the sign-off run of `.ci/run` on a fresh clone of commit 6b387a7 with an empty HOME, which
ended SIGNOFF OPEN in 67.5 minutes on 8 cores (spec stage 24 of 33 items, 3998 s; faults passed).
In that circuit each memory capacitor gives up the gate capacitance of the copies that hang on
its node (see "Memory cell").

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| settling | at most 0.3 % | 0.071, 0.123, 0.110 and 0.071 % (tt, ss cold, ss hot, ff), the worst first sample read over the 0.3 ns before the loading cell's memory switch opens, for steps from 0 to +-FS, across the range and from +-FS to 0 of each integrator's cell with the copies on its gate pins: resonator 1's (k = 4, +-60 uA a side) and resonator 2's (k = 1, +-18 uA a side), each in a slice with its own bias block and dump | settling | schematic |
| settling_held (own) | at most 0.3 % | 0.043, 0.259, 0.156 and 0.058 %, the same samples read from the cell's own memory pair late in hold; the worst is resonator 2's first integrator at ss_1p08V_m20C | settling | schematic |
| settling_step (own) | at most 0.05 % | every settling reading within 0.019 % of the same run at half the maximum time step | settling | schematic |
| hold_capacitance (own) | at most 2 % at tt_1p20V_27C | 0.157 %: every integrator's cell with its copies within that of a bare cell's 880 fF (k = 4) and 230 fF (k = 1) on each memory-capacitor node; -9.5 to +12.7 % at the other corners, where the kit's capacitor moves (by hand) | holdcap | schematic |
| static_error (own) | at most 0.3 % | 1.364, 1.094, 2.123 and 1.020 % (tt, ss cold, ss hot, ff), resonator 1's second integrator at the end of its -FS to +FS step, so the row fails | settling | schematic |
| trim_span, trim_span_resonator1, balance_span (own) | at least 6 %, 6 %, 3 % | resonator 2 6.56, 6.61, 6.37 and 6.46 %, resonator 1 6.84, 6.86, 6.82 and 6.87 %, balance 3.31, 3.32, 3.30 and 3.32 % (tt, ss cold, ss hot, ff) | trim1, trim2 | schematic |
| trim_centre, balance_centre (own) | at most 0.3 % at tt_1p20V_27C | resonator 2 at -0.047 % and resonator 1 at -0.012 % of fs/4 at the mid codes | trim1, trim2 | schematic |
| notch | at most 0.3 % | after calibration on transistors, the worse resonator at 0.0103 % (tt, trim 16, balance 8), 0.0733 % (ss hot, trim 11, balance 15) and 0.111 % (ff, trim 15, balance 9); no figure at ss cold, where the run stopped on 'timestep too small' at 5.81 us, so the row fails there | ringing | schematic |
| notch_mismatch | at most 0.3 % | 1.105, 1.334, 2.055, 1.613 and 0.112 % on samples 1 to 5 at tt_1p20V_27C (trim codes 9, 7, 8, 18 and 13, against 16 without mismatch), so the row fails | ringing | schematic |
| pole_radius (own) | at least 0.99 | 0.961, 0.935 and 0.976 (tt, ss hot, ff), the smaller of the two resonators' radii at the calibrated codes, so the row fails; no figure at ss cold | ringing | schematic |
| regulation_stability | at least 60 deg | 62.25, 61.27, 64.61 and 64.27 deg (tt, ss cold, ss hot, ff), the grounded-gate loop with the bus as loaded, in and out of phase, on cells that carry no copies | loops | schematic |
| cmfb_stability | at least 60 deg | 94.25, 93.97, 96.07 and 91.16 deg | loops | schematic |
| input_startup (own) | 0.95 to 1.05 | 1.0000, 0.99999, 1.00001 and 0.99999 | startup | schematic |
| function_typical, function | at most 0.5 dB | 1.757, 0.594, 1.968 and 2.075 dB (tt, ss cold, ss hot, ff), warm-started at the mid codes, so both rows fail | modulator | schematic |
| power | at most 7 mW | 6.468 mW at tt_1p20V_27C | modulator | schematic |
| simulation_cost (own) | at most 400000 | 852618 device evaluations a period (560.6 Newton iterations, 1521 devices) with gear integration, so the row fails | modulator | schematic |
| model_agreement | at most 0.1 % | 0.212, 0.087, 0.407 and 0.260 % (tt, ss cold, ss hot, ff), so the row fails | model | model and schematic |
| calibration_cycles | at most 400 | 254 at every corner | model | model with the logic |
| calibration_code | at most 1 LSB | 0, 0, 1 and 1 | model | model with the logic |
| snr | at least 60 dB | 48.86, 48.99, 48.07 and 47.91 dB, peak at -1 dBFS, so the row fails | model | model |
| im3 | at most -55 dBc | -59.64, -57.02, -60.23 and -58.73 dBc | model | model |
| logic_bench, logic_reset | 0 | 0 failures outside the 13 listed misses; 0 unknown outputs | logic | RTL |
| flow_drc, flow_antenna | 0 | 0 and 0 | flow | routed notch_cal |
| setup_slow, hold_slow | at least 0 ns | 17.01 ns and 0.341 ns | flow | routed notch_cal, slow Liberty, 5 % derate |
| setup_fast, hold_fast | at least 0 ns | 18.64 ns and 0.111 ns | flow | routed notch_cal, fast Liberty, 5 % derate |

Every row that fails is listed in `signoff/pending` with its attempts and best figure, as is
every open part. The input stage delivers 0.66634, 0.66597, 0.66514 and 0.66670 of the source
current to bus 1 (tt, ss cold, ss hot, ff; input bench, sign-off run of f5d6d86). In the sign-off
run of 1379554 the gain error of 1.88 dB at tt_1p20V_27C split into 0.01 dB from the input share,
under 0.01 dB from the DAC step, about 1.3 dB from resonator radii near 0.96 in an ideal loop, and
a rest that is not found; about 0.2 dB of it follows the integration method.

## Sign-off

The project is judged by `signoff`, a required tool installed on the build machine. Only a last
line of `SIGNOFF PASS` is signed off. `signoff run signoff/bpsdm.toml` runs every bench at the
corners and mismatch samples of the locked limits and holds each figure to the specification and
to the project's own rows (static error, pole radius, simulation cost). Rows not met yet, and parts
not built yet, stand in `signoff/pending` with their attempts and best figures.

## Use

Run the modulator at the typical corner (warm start at the mid code, 32 settling and 128 kept
samples, about 4.4 us of the whole circuit):

    make modulator

The same bench runs notch_cal's own calibration first (254 clock cycles, about 10.8 us of the
whole circuit) with `warm=0`:

    signoff sim signoff/bpsdm.toml modulator --corner ss_1p08V_m20C --at warm=0

Build the behavioural model from its block benches at the typical corner and print its figures
(about 20 minutes):

    make model

Run the logic bench and reset test, or the OpenROAD flow on notch_cal (about 6 minutes):

    make logic
    make flow

Ring resonator 1 at several trim codes and draw the datasheet's plots into `doc/plots`:

    make plots

Run the tests (build, measurement tests, the whole sign-off run, the pending list):

    make test

The project needs `signoff`, ngspice, Icarus Verilog, Yosys, OpenROAD with its flow in
`$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, and Python with numpy, scipy, pytest and cocotb
(matplotlib for the plots). `.ci/run` installs the Python packages and make.

## Simulation cost

The cost is counted as Newton iterations a clock period times PSP devices, from ngspice's rusage.

| Circuit | Devices | Newton iterations a period | Evaluations a period | Run |
|---|---|---|---|---|
| first circuit | 1271 | 1615 | 2.05 million | modulator deck by hand at tt_1p20V_27C, 8 periods after start-up |
| circuit with the common-mode latch | 1184 | 513 | 0.61 million | modulator bench at tt_1p20V_27C, whole run of 178 periods |
| circuit with the common-mode limit cycle | 1204 | 514 | 0.62 million | modulator bench at tt_1p20V_27C in the sign-off run, whole run of 178 periods |
| telescopic cell, converting | 1387 | 656 | 0.91 million | modulator bench at tt_1p20V_27C in the sign-off run of 81f4d62, whole run |
| regulated input node, forced decision points, gear | 1521 | 870 | 1.32 million | modulator bench at tt_1p20V_27C in the sign-off run of 4887f3f, whole run |
| no forced decision points, 1e-13 C charge floor | 1521 | 560 | 0.85 million | modulator bench at tt_1p20V_27C, signoff sim by hand on 7cf48bb, whole run |
| memory capacitors giving up the copies' gates | 1521 | 561 | 0.85 million (852618) | modulator bench at tt_1p20V_27C in the sign-off run of 6b387a7, whole run |

Most of the gain came from one cause. ngspice cuts trtol to 1 for the whole circuit as soon as an
XSPICE device is present, so the co-simulated logic's bridges made every whole-circuit deck three
times as expensive as its own trtol of 20 allowed. The sign-off options now set xtrtol to the same
20. A 1 ns maximum step, a clock generator of 122 devices instead of 202 and unbuffered logic
outputs that reach no pin did the rest. The ringing bench (7 us) now finishes within its
30-minute limit at some corners with thirteen whole-circuit runs sharing 8 cores, and two
mismatch samples reach the limit. A whole `.ci/run` on a fresh clone of that circuit took 44 minutes on 8 cores.

The circuit before the present benches cost more for four reasons: the comparator's decision window now carries
time points (25 % more Newton iterations in a hand run), the feedback copies' legs and regulation
and the comparator's trim add 183 devices, the loop now converts, so every state moves, and the
modulator bench integrates with gear (1.32 million device evaluations a period against 1.00
million with trapezoidal integration), because trapezoidal runs stopped on 'timestep too small'
at the slow corners. The ringing bench (8.4 us, a cold start of 254 cycles and two rings of 24
samples, about 336 million device evaluations) has a 90-minute time-out.

The sign-off run of 4887f3f did not end within CI's two hours. The whole-circuit benches' clock
no longer carries forced points through the comparator's decision window: each was a breakpoint,
after which the simulator cuts the step to a tenth of the gap, and together they took about 90 of
the 141 time points of a period. The runs take a 0.5 ns maximum step instead, which still carries
the decisions (at 1 ns they go wrong), and a charge floor (chgtol) of 1e-13 C, so that femtofarad
nodes no longer hold the step between edges. Over the first 1.5 us of the ringing deck at
tt_1p20V_27C this takes 25 % fewer Newton iterations, with the same decisions as a run at a
0.1 ns maximum step and a resonator state closer to that run's than before (Design failures,
"Sign-off run past CI's two hours").

The settling bench reads four cells under test with their copies, each in a slice with its own
bias block and dump and one clock generator for all, in two transients at reltol 1e-4 and
trtol 1. It took 30 to 32 minutes a corner in the sign-off run of 6b387a7, so it has a 60-minute
time-out. In that run the ringing runs ended in about 25 minutes each, against 43 to 47 in the run
of 7cf48bb, and the whole `.ci/run` in 67.5 minutes. Its maximum
step does not set its cost: over its first 500 ns at tt_1p20V_27C, maximum steps of 0.2, 0.4 and
0.8 ns took 54019, 52085 and 51334 Newton iterations. The memory-capacitor fault is caught by
the hold_capacitance row, an ac run of seconds, where the trim_centre row took a ten-minute run
after the whole sign-off run.

The model bench adds about 20 minutes a corner on one core, run at the four corners. Its two
memory-cell transfer decks take 13 of those minutes, about 30 million device evaluations each
(94000 Newton iterations over 316 devices), the comparator deck 13 million, and the transistor
ringing of resonator 1 about 5 minutes. Its circuit fault (`make model-fault`) is run by hand. In
the sign-off run of a03ca04 signoff refused it as a fault entry, because calibration_code also
fails without it (no figure at the slow corners), and its fault stage ran the model bench two
corners at a time for 49 minutes, which brought the whole run to 126 minutes.

## Memory cell

The memory cell holds its input node, the memory transistor's drain, at a fixed V_in with a
grounded-gate amplifier: an NMOS common-gate device with its source on the input node and its
gate on vba drives the memory gate through the memory switch. The PMOS bias source (0.75 J) and
the amplifier's load (0.25 J) feed the input node, so the memory transistor carries J at zero
signal. In hold the load's steering switch shorts the amplifier device's drain to its source, so
a holding cell does not load the bus, and the amplifier's output is parked at vcm. Every bus,
the dump node and every node that a steered current leaves for sit at V_in, so the copies need
no cascode and the input stage's shares no longer follow a bus voltage.

The specification names a regulated folded-cascode cell, and the first cells were a telescopic
regulated cascode. Both put the input node at the memory gate in sampling, which left the bias
source and its cascode without headroom at 1.08 V. The figures at both slow corners, from the
settling bench:

| Cell | Static error at ss_1p08V_m20C | Static error at ss_1p08V_85C | Settling error, worst corner | Run |
|---|---|---|---|---|
| telescopic regulated cascode | 9.65 % | 14.06 % | 0.027 % | sign-off run of a03ca04 |
| regulated input node, 8 kohm gate resistors | 1.044 % | 1.812 % | 0.587 % (ss_1p08V_85C, k = 4 cell, read as the loading cell samples; 0.756 % from the memory pair), failing at both slow corners | settling bench of f5d6d86 on the cell of da5dab9 at both slow corners, signoff sim by hand |
| regulated input node, 5.6 kohm gate resistors | 1.083 % | 2.026 % | 0.172 % (ss_1p08V_m20C, k = 1 cell; 0.260 % from the memory pair) | settling bench at the four corners, sign-off run of f5d6d86 |
| regulated folded cascode | not run (operating points only, its regulation load out of saturation at ss_1p08V_m20C) | not run | not run | |

The regulated input node costs static error at the typical corner (1.32 % against 0.022 %). The
memory transistor runs with 40 to 50 mV of saturation margin and its drain sits up to 12 mV
higher in hold than in sampling (Design failures, "Static error of the cell with a regulated
input node"). V_in comes from a memory-transistor replica on a kit resistor (0.34 to 0.43 V over
the corners). The loop has a series resistor of 5.6 kohm a unit on a 0.18 pF gate capacitor for
its zero and keeps 61.3 degrees or more at every corner. With 8 kohm the loop's slow pole,
C(R + 1/gm1), left the first sample after a full-scale step 0.37 to 0.76 % off at the slow
corners (Design failures, "First held sample short of its step at the slow corners"). The memory switch's PMOS half and its
dummy sit in an n-well of their own, tied to the memory gate, because a k = 1 cell's low-current
gate near 0.58 V at the slow corners left a switch with its well at vdd at 37 kohm a unit. An off
PMOS of the switch's size in the same well takes the other side's amplifier output, so that the
switch's drain junction does not kick the held gate when the output is parked. Each memory gate
therefore needs a well of its own in the layout, tapped on the gate net.

The cell's gate pins are its memory capacitors' nodes, behind the gate resistors, and every copy
hangs there. A copy's gate then adds to the capacitor and never loads the regulation loop's fast
node. That matters because the copies on a second integrator, its feedback copy with the trim
divider and its output copy, carry 195 fingers of gate in resonator 2 and 262 in resonator 1:
ten times a k = 1 memory transistor and three times a k = 4 one. By ac at the operating point at
tt_1p20V_27C they put 165 fF on each gate pin of resonator 2's second integrator, against its
174 fF capacitor, 274 fF on resonator 1's second integrator, and 181 and 42 fF on the first
integrators. Each cell's capacitor gives up as much (the cell's parameter ccopy), so every cell
holds on the bare cell's total and keeps its slow pole C(R + 1/gm1) and its sampled noise: within
0.16 % at tt_1p20V_27C (hold_capacitance row) and -9.5 to +12.7 % at the other corners, where the
kit's capacitor moves and the copies' gates do not. Resonator 2's second integrator keeps a
2.4 um square of 9 fF. With the copies on uncut capacitors, that cell's first sample after a
full-scale step was 1.754 % short at tt_1p20V_27C (Design failures, "Memory cells slowed by the
copies on their capacitors").
With the copies on the memory gates, the difference between the two resonators' notches at the
mid codes moved by 3.1 % of fs/4 over the corners, beyond the balance's reach; with the copies on
the capacitors it moves by 0.6 % (whole circuit rung alone at fixed codes, by hand; Design
failures, "Calibrated notch off at both slow corners with the faster gate network").

Each memory pair has its own common-mode loop. Each memory gate has a sensing pair of its own
against vcm, 4 uA a k, so the two pairs balance at the mean of the gates at any difference
between them. The loop corrects the input node while the cell samples, and in hold the
correction is steered to the dump, so a common-mode input is absorbed and never passed on. The
amplifier's output leaves its capacitor for its own diode in hold, because an amplifier left
integrating through the hold phase rang the resonators in common mode.

## Behavioural model

`bpsdm/model.py` follows the error analysis of J. M. de la Rosa et al., "Analysis of Error
Mechanisms in Switched-Current Sigma-Delta Modulators". Its functions take the five errors eps_g,
eps_q, eps_s, eps_F and eps_FB (and the copies' conductance terms eps_gF and eps_gFB) with the
oversampling ratio, as the paper's expressions do: the resonator coefficients of equation (40),
the poles of equation (39) and the notch shift of equation (44), the noise transfer function of
equation (41), the in-band noise of equation (42), IM3 from equations (63) and (69), and the
stored thermal noise of a cell. The loop runs in time as the plan's difference equations with
each resonator as equation (39) and resonator 1's static cubic error as equation (61).

The model bench (`benches/model/run.py`, sign-off bench `model`) builds the model at each corner
from block benches alone (`bpsdm/blocks.py`, decks in `benches/model`):

| Block bench | Figures | Model parameter |
|---|---|---|
| memory cell, k = 4 and k = 1 | static transfer at seven held levels, settling after one phase, input conductance in sampling, output conductance in hold, gate capacitance | eps_g = 2 go/gm, eps_q from the linear fit less eps_g, eps_s, the cubic term |
| copies | gains of the feedback copies at the mid codes, codes 0 and 31, both half-step legs and balance 0 and 15, of the feedforward and output copies, and each copy's output conductance | eps_F and eps_FB against the loop coefficients 3/2, 4/3 (resonator 1) and 1, 2 (resonator 2), the trim and balance steps, eps_gF and eps_gFB |
| .noise of a sampling cell | stored noise of a1 and a2 with every device that conducts into them | input-referred thermal noise |
| comparator | offset at the mid code and the step of its trim | comparator offset |

It then rings resonator 1 on transistors with the resonator bench's own deck, calibrates notch_cal's
RTL in Icarus against the model, and runs 65536-sample records at the calibrated codes: a tone
at 10.02 MHz swept from -20 to -1 dBFS for the peak SNR, and two -10 dBFS tones at 9.97 and
10.01 MHz for IM3. The noise is an estimate from .noise, because ngspice has no periodic noise
analysis. Seeds are fixed and no result is kept between runs.

The model's notch differs from the transistor ringing by 0.179 % of fs/4 at tt_1p20V_27C and by
0.17 to 0.43 % at the other corners, because its pole radius misses the cells' loss (model bench
in the sign-off run of f5d6d86). Its SNR of 43 to 44 dB is set by thermal noise, 1537 nA rms a sample at
tt_1p20V_27C: the gate capacitor is 0.18 pF a unit (0.72 pF a side at k = 4) against the
1.2 pF of the budget, and the grounded-gate amplifier's devices conduct into the sampling cell
(Design failures, "Memory capacitor a quarter of its budget").
