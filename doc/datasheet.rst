bpsdm datasheet
===============

bpsdm is a fourth-order bandpass switched-current sigma-delta modulator for the IF stage of a radio
receiver on IHP SG13G2. It is built from sg13_lv devices at 1.2 V, samples at fs = 40 MHz and
digitises a 200 kHz channel centred on fs/4 = 10 MHz (oversampling ratio 100) to a one-bit stream.
A calibration state machine (notch_cal) rings the resonators at start-up and trims their feedback
copies, so both zeros of the noise transfer function sit on fs/4 at every corner.

The error analysis that the design and its behavioural model follow is J. M. de la Rosa,
B. Perez-Verdu, F. Medeiro, R. del Rio and A. Rodriguez-Vazquez, "Analysis of Error Mechanisms in
Switched-Current Sigma-Delta Modulators", Sections III to VI.

Status
------

This is a schematic design. No layout is drawn, so every transistor figure below comes from the
schematic netlists with estimated wire loads and junction areas. Rows that are not met are listed
under Open items with their best figures; they are not hidden in the tables.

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
     - fully differential second-generation memory cell with a regulated cascode, half-size dummy
       switches, a clear switch and a common-mode loop of its own
     - J = 200 uA a side in resonator 1, 50 uA elsewhere
   * - resonator
     - two LDI integrators of memory cells, a feedforward copy (ffcopy), a feedback copy with its
       trim and balance legs (fbcopy) and a scaled output copy (outcopy)
     - resonator 1 at full scale with its first integrator at 2/3, resonator 2 at a quarter
   * - delay
     - one full-period pair of memory cells
     - J = 50 uA
   * - input
     - common-gate input stage that stays biased while muted and steers to a dump instead
     - 2/3 of the source current to the bus
   * - comparator
     - regenerative latch with a current input and a 4-bit offset trim
     - reset every cycle
   * - dac
     - one-bit current steering with a kick leg, disabled and kicked by steering
     - DAC 1 step I_FS, DAC 2 step I_FS/4
   * - bias
     - mirrors and cascode biases from iref = 10 uA
     -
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

RESULTS_TABLE

Model
-----

MODEL_TEXT

Plots
-----

PLOTS_TEXT

Open items
----------

OPEN_TEXT
