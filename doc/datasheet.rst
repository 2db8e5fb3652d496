bpsdm datasheet
===============

bpsdm is a fourth-order bandpass switched-current sigma-delta modulator for the IF stage of a radio
receiver on IHP SG13G2. It is built from sg13_lv devices at 1.2 V, samples at fs = 40 MHz and
digitises a 200 kHz channel centred on fs/4 = 10 MHz (oversampling ratio 100) to a one-bit stream.
A calibration state machine (notch_cal) rings the resonators at start-up and trims their feedback
copies to move both zeros of the noise transfer function onto fs/4.

The error analysis that the design and its behavioural model follow is J. M. de la Rosa,
B. Perez-Verdu, F. Medeiro, R. del Rio and A. Rodriguez-Vazquez, "Analysis of Error Mechanisms in
Switched-Current Sigma-Delta Modulators", Sections III to VI.

Status
------

This is a schematic design. No layout is drawn, so every transistor figure below comes from the
schematic netlists with estimated wire loads and junction areas. Several rows of the
specification are not met. They are given with their figures in the tables and listed under Open
items.

Design
------

The loop is the lowpass CIFB prototype with delaying integrators mapped by z^-1 -> -z^-2. Each
resonator is a loop of two LDI integrators (loop coefficient 2) followed by a full-period delay, so
a resonator block has the transfer -z^-2/(1+z^-2) and the noise transfer function is
(1+z^-2)^2. Currents are differential and normalised to the DAC 1 step I_FS = 40 uA (0 dBFS).

.. code-block:: text

    iinp/n --Rs--> [input] --> [resonator 1] --> [delay] --> [resonator 2] --> [half delay] --> [comparator] --> vout
                    dac 1 --^   trim, balance ^              dac 2 --^   trim ^                    offset ^   |
    iref --> [bias] --> every block    clk --> [clkgen] --> phases     [notch_cal] <-- vout --> trim, balance, offset, controls

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Function
     - Scale
   * - memcell
     - fully differential second-generation memory cell whose input node is held at V_in by a
       grounded-gate amplifier, with half-size dummy switches (the PMOS half in a well on the
       memory gate), a clear switch and a common-mode loop of its own; its gate pins are the
       memory capacitors' nodes behind the gate resistors, where the copies hang
     - J = 200 uA a side in resonator 1, 50 uA elsewhere
   * - resonator
     - two LDI integrators of memory cells, a feedforward copy (ffcopy), a feedback copy with its
       trim and balance legs (fbcopy) and a scaled output copy (outcopy)
     - resonator 1 at full scale with its first integrator at 2/3, resonator 2 at a quarter
   * - delay
     - one full-period pair of memory cells
     - J = 50 uA
   * - input
     - common-gate input stage that stays biased while muted and steers to the dump instead,
       both shares ending at V_in, with a start-up device in its bias loop
     - 2/3 of the source current to the bus
   * - comparator
     - regenerative latch with a current input and a 4-bit offset trim
     - reset every cycle
   * - dac
     - one-bit current steering with a kick leg, disabled and kicked by steering
     - DAC 1 step I_FS, DAC 2 step I_FS/4
   * - bias
     - mirrors, cascode biases and V_in (through vba) from iref = 10 uA
     -
   * - dump
     - holds the dump node at V_in for every steered current, with a 62 pF capacitor
     - within 50 mV under switching edges
   * - clkgen
     - two non-overlapping phases, early copies and a gap phase, from kit standard cells
     -
   * - notch_cal
     - calibration state machine, synthesisable SystemVerilog
     - 383 cells after synthesis

Pins
----

.. list-table:: Analog block bpsdm
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - iinp, iinn
     - input
     - differential IF current, through the source resistance (100 kohm a side on the benches)
   * - iref
     - input
     - reference current, 10 uA into the pin
   * - clk
     - input
     - 40 MHz clock, vdd_digital levels
   * - vout
     - output
     - one-bit output, valid from the comparator's decision in each period
   * - t0 to t4, half
     - input
     - shared trim code of both feedback copies and its half-step leg
   * - bal0 to bal3, balh
     - input
     - balance code of resonator 1's feedback copy and its half-step leg
   * - offset0 to offset3
     - input
     - comparator offset trim
   * - dac_en, mute, kick, kick_sel, kick_neg, clear1, clear2
     - input
     - calibration controls from notch_cal
   * - vdd_res1, vdd_res2, vdd_input, vdd_dac, vdd_comparator, vdd_bias
     - supply
     - analog supplies, 1.2 V nominal, split for measurement
   * - vddd, vss
     - supply
     - digital supply of the clock generator, switch drivers and logic, and ground

.. list-table:: Logic block notch_cal
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Type
     - Function
   * - clk, rst_n
     - input
     - clock and active-low asynchronous reset; the clock must run for two cycles while reset is
       held so that warm is sampled
   * - comp
     - input
     - the comparator's output
   * - warm, stored_trim[4:0], stored_balance[3:0]
     - input
     - warm-start request and the codes that it loads; static from reset release
   * - test, test_sel
     - input
     - after done, rings resonator 1 (test_sel low) or resonator 2 (high) once
   * - trim[4:0], half, balance[3:0], balance_half, offset[3:0]
     - output
     - codes and half-step legs
   * - dac_en, mute, kick, kick_sel, kick_neg, clear1, clear2
     - output
     - controls; kick_neg is held low
   * - done
     - output
     - high from the end of calibration

Calibration
-----------

notch_cal starts after reset release with the input muted by steering and both DACs steered to
their dumps, so every summing node carries the load that it has in conversion. Three searches run
in turn.

.. list-table:: Cold start
   :header-rows: 1
   :widths: 22 40 20 18

   * - Step
     - Resonators
     - Decisions
     - Cycles
   * - comparator offset
     - both cleared
     - 4 on offset[3:0]
     - 16
   * - shared trim
     - resonator 1 cleared, resonator 2 kicked
     - 5 on trim[4:0], half on
     - 140
   * - balance
     - resonator 1 kicked, read through resonator 2
     - 4 on balance[3:0], balance_half on
     - 96
   * - final clear
     - both cleared
     -
     - 2

A decision clears the resonators that take part, kicks once, and reads the comparator on five
samples at which an exact fs/4 ringing is zero. The signs are demodulated by the sign pattern of
those samples and summed, and the sum's sign keeps or drops the trial bit. The half-step leg of the
search in progress is on during its decisions and off at done, so each search rounds to the
nearest code. done rises 254 cycles after reset release, the DACs are enabled and the input is
unmuted on the same edge.

A warm start (warm high at reset release) loads stored_trim and stored_balance, clears both
resonators for two cycles and raises done on the third clock edge, with no search.

Electrical characteristics
--------------------------

Transistor figures are from the schematic netlists with estimated wire loads. The run column
names where each figure comes from. CI is the sign-off run of `.ci/run` on a fresh clone of
commit 6b387a7, whose memory capacitors give up the copies' gate capacitance. Hand runs are single
`signoff sim` runs.

.. list-table:: Conditions
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - analog and digital supply
     - 1.08 to 1.32 V, 1.2 V nominal
     - corners of the specification
   * - temperature
     - -20 to 85 C
     -
   * - clock
     - 40 MHz
     -
   * - channel
     - 200 kHz centred on 10 MHz
     - oversampling ratio 100
   * - full scale (0 dBFS)
     - 40 uA differential peak
     - the DAC 1 step
   * - reference current
     - 10 uA
     -

.. list-table:: Characteristics
   :header-rows: 1
   :widths: 28 24 14 12 10 12

   * - Parameter
     - Condition
     - Figure
     - Limit
     - Source
     - Run
   * - power, both supplies
     - tt_1p20V_27C, converting
     - 6.47 mW
     - 7 mW max
     - schematic
     - CI
   * - in-band gain error
     - -6 dBFS at 10.02 MHz, warm start at the mid codes, tt, ss cold, ss hot, ff
     - 1.76, 0.594, 1.97, 2.08 dB (fails)
     - 0.5 dB max
     - schematic
     - CI
   * - peak SNR in 200 kHz
     - tt, ss cold, ss hot, ff, peak at -1 dBFS
     - 48.86, 48.99, 48.07, 47.91 dB (fails)
     - 60 dB min
     - model
     - CI
   * - IM3
     - two -10 dBFS tones at 9.97 and 10.01 MHz, tt, ss cold, ss hot, ff
     - -59.64, -57.02, -60.23, -58.73 dBc
     - -55 dBc max
     - model
     - CI
   * - notch after calibration
     - worse resonator at the codes that notch_cal reaches, tt, ss hot, ff; ss cold stopped on a
       time step
     - 0.0103, 0.0733, 0.111 % (no figure at ss cold)
     - 0.3 % max
     - schematic
     - CI
   * - notch after calibration under mismatch
     - mismatch samples 1 to 5 at tt_1p20V_27C
     - 1.105, 1.334, 2.055, 1.613, 0.112 % (fails)
     - 0.3 % max
     - schematic
     - CI
   * - shared trim, resonator 2's notch at codes 0, 16 and 31
     - tt_1p20V_27C, balance at the mid code
     - -3.40, -0.047, +3.16 % of fs/4 (span 6.56 %; 6.61, 6.37, 6.46 % at ss cold, ss hot, ff)
     - span 6 % min
     - schematic
     - CI
   * - shared trim, resonator 1's notch at codes 0, 16 and 31
     - tt_1p20V_27C, balance at the mid code
     - -3.53, -0.012, +3.31 % of fs/4 (span 6.84 %; 6.86, 6.82, 6.87 % at ss cold, ss hot, ff)
     - span 6 % min
     - schematic
     - CI
   * - balance, resonator 1's notch at codes 0 and 15
     - tt_1p20V_27C, trim at the mid code
     - -1.77, +1.53 % of fs/4 (span 3.31 %; 3.32, 3.30, 3.32 % at ss cold, ss hot, ff)
     - span 3 % min
     - schematic
     - CI
   * - resonator pole radius
     - smaller of the two at the calibrated codes, tt, ss hot, ff; ss cold stopped on a time step
     - 0.961, 0.935, 0.976 (fails)
     - 0.99 min
     - schematic
     - CI
   * - memory-cell settling error
     - first held sample against the settled one, read over the 0.3 ns before the loading cell's
       memory switch opens, worst of steps 0 to +-FS, across the range and +-FS to 0 from a
       steered source into a loading cell; each integrator's cell with the copies on its gate
       pins, resonator 1's (k = 4) at +-60 uA a side and resonator 2's (k = 1) at +-18 uA a
       side; tt, ss cold, ss hot, ff
     - 0.071, 0.123, 0.110, 0.071 %
     - 0.3 % max
     - schematic
     - CI
   * - memory-cell settling error, memory pair
     - the same samples read from the cell's own memory pair late in hold, tt, ss cold, ss hot, ff
     - 0.043, 0.259, 0.156, 0.058 %
     - 0.3 % max
     - schematic
     - CI
   * - memory-cell static error
     - resonator 1's second integrator after its -FS to +FS step, tt, ss cold, ss hot, ff
     - 1.364, 1.094, 2.123, 1.020 % (fails)
     - 0.3 % max
     - schematic
     - CI
   * - regulation phase margin
     - four corners
     - 61.27 deg min
     - 60 deg min
     - schematic
     - CI
   * - common-mode loop phase margin
     - four corners
     - 91.16 deg min
     - 60 deg min
     - schematic
     - CI
   * - calibration time, cold start
     - from reset release to done, four corners
     - 254 cycles
     - 400 cycles max
     - model with the logic
     - CI
   * - calibration time, warm start
     - from reset release to done
     - 3 cycles
     - 4 cycles
     - RTL
     - logic bench
   * - calibrated codes against the best
     - tt, ss cold, ss hot, ff
     - 0, 0, 1, 1 LSB
     - 1 LSB max
     - model with the logic
     - CI
   * - comparator offset, untrimmed
     - tt_1p20V_27C, mid code
     - -0.077 uA
     -
     - schematic
     - hand
   * - comparator offset trim step
     - tt_1p20V_27C
     - 0.131 uA a code
     -
     - schematic
     - hand
   * - notch_cal setup and hold slack
     - slow Liberty with a 5 % derate, 40 MHz
     - 17.01 ns, 0.341 ns
     - 0 ns min
     - routed
     - CI
   * - notch_cal setup and hold slack
     - fast Liberty with a 5 % derate, 40 MHz
     - 18.64 ns, 0.111 ns
     - 0 ns min
     - routed
     - CI
   * - notch_cal routing
     - stock OpenROAD flow
     - 0 DRC, 0 antenna violations, 457 cells placed
     - 0
     - routed
     - CI


Model
-----

The model follows the paper's Sections III to VI. Each resonator is equation (39) with the
coefficients of equation (40), built from the errors that the block benches measure at the
corner:

.. list-table:: Model parameters at tt_1p20V_27C (model bench in the sign-off run of a03ca04, telescopic cell)
   :header-rows: 1
   :widths: 30 20 20 30

   * - Error
     - Resonator 1
     - Resonator 2
     - From
   * - eps_g
     - 0.53 %
     - 0.50 %
     - 2 go/gm of the memory cell
   * - eps_q
     - -1.53 %
     - -0.33 %
     - linear static error less eps_g
   * - eps_s
     - 0.009 %
     - 0.012 %
     - settling after one phase
   * - eps_F
     - 1.22 %
     - 1.22 %
     - feedforward copy against 3/2 and 1
   * - eps_FB at the mid codes
     - -1.95 %
     - -1.94 %
     - feedback copy against 4/3 and 2
   * - eps_gF, eps_gFB
     - 2.71 %, 1.43 %
     - 1.61 %, 1.85 %
     - copies' output conductance against the cell's input conductance

The table is the telescopic cell's. On the circuit of f5d6d86 (its sign-off run) the
input-referred thermal noise is 1537, 1436, 1318 and 1726 nA rms a sample at tt, ss cold, ss hot
and ff, an estimate from .noise of resonator 1's sampling
cells with every device that conducts into them, referred to the input through the first
integrator's weight of 2/3 and, for the second integrator, through |1-z^-1|^2 = 2 and the
feedforward copy. The model and the transistor ringing disagree on resonator 1's notch by 0.179,
0.181, 0.427 and 0.165 % of fs/4 at those corners, so the model's notch is not yet a stand-in
for the transistors.


Plots
-----

The plots are drawn by `doc/plots.py` (`make plots`) from the model bench's run at
tt_1p20V_27C in the sign-off run of a03ca04 and a trim sweep of the resonator bench at
tt_1p20V_27C by hand, both on the earlier telescopic cell. They have not been drawn again for the
circuit with a regulated input node.

.. figure:: plots/notch_trim.png

   Resonator 1's notch against the trim code: transistor ringing (resonator bench, hand runs) and
   the model.

.. figure:: plots/ringing.png

   Resonator 1 rung on transistors at trim code 19, the code that notch_cal reaches against the
   model at tt_1p20V_27C (model bench in CI); the transistors ring there at +0.25 % of fs/4. The
   memory-gate difference is shown at each sample after the kick.

.. figure:: plots/spectrum.png

   Model output spectrum at the calibrated codes, -1 dBFS at 10.02 MHz, tt_1p20V_27C, with the
   thermal noise of the cells; the shaded band is the channel.

No layout is drawn, so there is no layout plot.


Open items
----------

Every unmet row and unbuilt part stands in `signoff/pending` with its attempts and best figure.
The main ones are the memory cell's static error (0.83 to 2.03 %), the gain error of 1.74 to
2.00 dB, the SNR of 43 to 44 dB, IM3 at three corners, the calibrated notch under mismatch (up
to 2.05 %), the pole radius of 0.952 to 0.975, the model's disagreement with the transistors, the
time-step stops of whole-circuit runs, which leave the calibrated notch without a figure at
ss_1p08V_85C (it is met at the other three corners), and the drawn resonator.

