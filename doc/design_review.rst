Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Their findings, and the later cases on the plan, are kept here with the fix and the test or run
that covers each. A run marked planned comes with the part named beside it.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A shared trim cannot correct the spread between the two resonators, so each notch keeps
       half of it under mismatch.
     - serious
     - Balance legs on resonator 1's feedback copy (16 codes of 0.3 % of the copy each, with a
       half-step leg), searched by notch_cal after the shared trim. Resonator 2 carries the same
       legs held at the mid code.
     - logic bench (balance sweeps over every code and tie); notch_mismatch row
   * - 2
     - A sign-only search returns the code below the crossing, a full step of residual.
     - serious
     - A half-step leg, crossed so that it lowers the tested notch by half a step, is on during
       every decision and off at done.
     - notch row (ringing bench); logic bench sweep of the untrimmed notch over every code and
       tie, both directions
   * - 3
     - The noise budget was about 11 dB short.
     - serious
     - Resonator 1 cells at J = 200 uA, 1.2 pF of memory capacitance a side, 2/3 scaling.
     - snr row (model, cell noise from .noise at each corner)
   * - 4
     - The power budget left out regulation and fold currents.
     - serious
     - Recounted per cell, with no fold current.
     - power row with the modulator bench's per-block currents
   * - 5
     - The summing node loses the source's load while muted, so the calibrated notch is not the
       one in use.
     - serious
     - A common-gate input stage that stays biased and is muted by steering; DACs disabled and
       kicked by steering.
     - ringing bench, rung after unmuting with the source attached
   * - 6
     - Resonator 1's first integrator peaks at 4.5 full scales.
     - serious
     - 2/3 scaling of resonator 1 (input and DAC 2/3, feedback 4/3, feedforward 3/2); the
       settling bench steps resonator 1's cells (k = 4) by 60 uA a side and resonator 2's
       (k = 1) by 18 uA a side, from zero and across the range.
     - settling row; modulator bench prints each cell's peak
   * - 7
     - A full-step kick drives resonator 2 past half its bias inside the read window, and
       comparator memory biases the search.
     - serious
     - Kick legs of a quarter step, 12 reads, comparator reset every cycle, clear before done.
     - ringing bench prints resonator 2's peak during calibration; comparator block bench
   * - 8
     - CI time was underestimated.
     - serious
     - Cost measured on the first whole-circuit run, one kick per decision, a short clock
       generator.
     - README records the cost and the CI time
   * - 9
     - At ss_1p08V_m20C the memory gate sits where a 1.08 V switch conducts badly.
     - serious
     - Memory gate near 0.65 V at that corner and a transmission-gate memory switch whose PMOS
       half carries the slow corner.
     - settling row at ss_1p08V_m20C
   * - 10
     - The STF of the mapped loop is z^-4.
     - minor
     - Taken into the model's alignment.
     - the model's test of its loop's signal transfer (four samples of delay, unit gain)
   * - 11
     - Four half-period cells leave the DAC no slot.
     - minor
     - The comparator reads the first half of the last delay in phase 2 and latches 2 ns into
       it, so the DAC settles before phase 1.
     - modulator bench at every corner
   * - 12
     - A plain sine fit scatters by 0.35 dB.
     - minor
     - A Hann-windowed fit at the exact tone frequency after the settling samples.
     - pytest of the gain measurement
   * - 13
     - The trim range had no allowance for mismatch.
     - minor
     - The mid code is centred on the typical notch; the ringing bench prints the margin to
       each rail.
     - ringing bench; planned: corners and mismatch

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The noise budget counts only the memory cells of resonator 1, not the feedback and
       feedforward copies that conduct into a sampling cell.
     - serious
     - The model counts every device that conducts into a sampling cell: its .noise bench takes
       the feedback copy, the input stage, DAC 1 and the holding cell into a1, and the feedforward
       copy and the holding cell into a2.
     - snr row (model)
   * - A2
     - A comparator offset within its limit hides resonator 2's ringing from the balance search.
     - serious
     - A comparator offset trim searched first, and kicks of about 20 uA (resonator 1) and
       10 uA (resonator 2).
     - logic bench cases with 1 uA of offset in both signs; comparator bench; notch_mismatch row
   * - A3
     - Releasing clear starts an offset ringing that the search reads as notch error.
     - serious
     - No opposite-kick subtraction (it does not cancel once the signs are taken). Large kicks,
       read windows that end on clean samples, and the resonator not searched held cleared. Open
       for resonator 1's offset in the balance search: 0.5 uA biases it by 0.11 % of notch in
       the logic bench, and the kick that would cure it exceeds resonator 2's range.
     - logic bench cases with 0.5 uA in each resonator (13 listed misses)
   * - A4
     - The balance search doubles the shared-trim error in resonator 1.
     - serious
     - The shared search sets notch 2 on resonator 2 alone, and the balance legs move notch 1
       alone. The balance search reads the sum of both notch errors, so notch 1 ends near minus
       notch 2's residual plus its own rounding.
     - logic bench (balance checked against the sum it measures); notch_mismatch row
   * - A5
     - The half-step leg's polarity was not fixed, and a conventional search then shifts the
       code by one.
     - serious
     - The leg lowers the tested notch by half a step whenever trial bits are set, and notch_cal
       keeps a bit when the notch reads low.
     - notch row; logic bench check of exact rounding on both searches

.. list-table:: Review of the first circuit
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The whole circuit cost 2.1 million device evaluations a clock period, so no ringing or
       modulator run finished in CI.
     - serious
     - The logic's XSPICE bridges had cut trtol to 1 for the whole circuit; xtrtol keeps the
       decks' tolerance. A 1 ns maximum step, a shorter clock generator, unbuffered unused logic
       outputs, and a warm-started modulator bench of 128 kept samples. The whole-circuit
       benches take a 0.5 ns maximum step and a 1e-13 C charge floor in place of forced decision
       points: 0.85 million a period, above the 0.4 million row.
     - simulation_cost row (modulator bench prints its iterations, devices and evaluations a
       period); README records the cost and the CI time
   * - B2
     - The drain node flew from 0.30 to 1.03 V in every non-overlap gap.
     - serious
     - A gap phase shorts the two drains of every cell, and the common-mode correction stays on
       the cell through the gaps. The excursion is 0.089 to 0.102 V over the corners, 2 mV
       above the 0.1 V aim at ss_1p08V_85C.
     - settling bench prints drain_excursion_v; open in the pending list
   * - B3
     - Static transmission error of 4.9 % and 12.2 % at the slow corners, no common-mode
       crossing at ss_1p08V_85C.
     - serious
     - The common-mode loop was rebuilt and then made fast enough to act within a sampling
       phase: it crosses at 32 to 64 MHz with 68.9 to 71.2 degrees at every corner. The static
       error at the slow corners is still about 11 % and 13 %, because the peak memory gate
       leaves too little for the cascoded bias source.
     - static_error row (settling bench) and both loops rows; open in the pending list
   * - B4
     - The memory cell is a telescopic regulated cascode, not the specified folded cascode.
     - serious
     - A regulated folded cascode sized at ss_1p08V_m20C left its regulation load out of
       saturation and its PMOS cascode with 0.07 V, against 0.11 V and 0.17 V for the telescopic
       cell (operating points at the peak current). No settling run of the folded cell was made.
     - README; planned: settling bench of both cells at both slow corners
   * - B5
     - The untrimmed notch sat 2.1 % low, so the search ends near code 30.
     - serious
     - Not recentred. The cold start now ends at code 14 at tt_1p20V_27C and at code 31 (the
       rail) at ss_1p08V_85C, with resonator 2 at +8.57 % and -8.33 %, outside the trim range.
     - ringing bench prints the final code and its margin to each rail
   * - B6
     - One kick per decision leaves the clear-release and comparator-offset cases open.
     - serious
     - The three searches of the revised plan in 254 cycles (cases A2, A3, C1 to C3).
     - logic bench cases; notch and notch_mismatch rows
   * - B7
     - No estimated wire loads on the schematics.
     - serious
     - Wire loads of 1 fF for each 10 um on the memory gates, drain nodes, buses, copy outputs,
       dump node and phase lines.
     - read in the netlists
   * - B8
     - Whole-circuit runs stopped on "timestep too small".
     - serious
     - The logic's co-simulation cut steps longer than its 1 ns output delay and could end a
       step zeptoseconds after the last. Its outputs now follow the clock by 2 ns, longer than the
       maximum step. Later stops fall at the comparator's decisions and involve the logic's
       comparator input (tying it low removed one); a 1 ns logic precision let three hand decks
       run through, but the sign-off run still stopped six of thirteen whole-circuit runs, so
       the cause is not found. A hand run of the modulator deck stopped the same way at 283 ns,
       before reset release, in a quiet part of the period. Later stops move with any small change
       of the circuit and fall 0.75 to 1.34 ns after the clock source's last forced point of the
       period; open.
     - every whole-circuit run of the sign-off run; open in the pending list
   * - B9
     - A failed common-mode measure voided the regulation figure.
     - minor
     - Each loops figure comes from its own measures, which are listed as may_fail.
     - loops rows at every corner
   * - B10
     - The README's first command ran 11.8 us of the whole circuit.
     - minor
     - The warm-started modulator bench, about 4.4 us.
     - README
   * - B11
     - DAC legs built with m share one mismatch draw.
     - minor
     - Every leg (main, half-step, kick, half-kick, reference) is one instance of whole unit
       fingers, so each draws its own mismatch; on five samples the kick-to-step ratio varied from
       0.746 to 0.758.
     - DAC bench; notch_mismatch samples
   * - B12
     - Resonator 1 rang with a pole radius of 0.9485.
     - serious
     - Every copy cascode at the cell cascode's density, every copy (feedforward, feedback,
       output) returning its standing current through a mirror of a mean copy, and the
       correction on the regulated memory drain, the common-mode amplifier parked in hold, the
       bias source given 0.33 V, and the feedback copy's own regulation. Not met: 0.973 and 0.977
       at the mid codes (resonator bench, tt_1p20V_27C, the same at trtol=7); the copies' output
       conductance on the buses takes the rest (Design failures).
     - pole_radius row (ringing bench); resonator bench prints resonator 1's radius
   * - B13
     - 7.08 mW at typical.
     - serious
     - Per-block currents are printed. Not met: 7.63 mW at tt_1p20V_27C with the loop converting
       (resonator 1 4.70 mW, resonator 2 2.00 mW; sign-off run of 81f4d62).
     - power row; modulator bench prints each block group's current
   * - B14
     - The dump node swung by 0.26 V within a period.
     - minor
     - The correction is steered into the dump only while its cell holds, and the unused trim and
       balance legs are held at the supply instead. Still open: the dump moves from 0.05 V to
       1.03 V within a period, and held by a source it must source 116 uA on average against the
       bias block's 100 uA (modulator deck by hand, tt_1p20V_27C).
     - modulator bench prints dump_swing_mv; open in the pending list

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The balance search cannot resolve notch 2 better than about 1 %.
     - serious
     - A 4-bit comparator offset trim searched first, and kicks of tens of uA at each
       resonator's scale.
     - logic bench cases; comparator bench; notch rows
   * - C2
     - Notch 1 takes twice the shared-search residual.
     - serious
     - The shared search runs on resonator 2 alone and the balance legs move resonator 1 alone.
     - logic bench sweep with unequal notches; notch_mismatch row
   * - C3
     - Neither way of removing the release ringing works as written.
     - serious
     - No opposite-kick subtraction; large kicks, and the resonator not searched held by its own
       clear. Open for resonator 1's offset in the balance search (case A3).
     - logic bench cases with 0.5 uA in each resonator
   * - C4
     - 0.45 million evaluations a period does not fit CI.
     - serious
     - The limit is 0.4 million, held by the simulation_cost row.
     - simulation_cost row; README
   * - C5
     - At ss_1p08V_m20C a bias source with gm2 at most 0.3 gm1 cannot stay saturated.
     - serious
     - gm2 against gm1 is written beside the bias source. The headroom at the slow corners is
       still short.
     - settling bench at both slow corners; snr row (model, gm1 and gm2 of the cells as built)
   * - C6
     - Resonator 2's first integrator reaches 4.9 to 6.6 full scales at -1 dBFS.
     - minor
     - Not changed yet.
     - modulator bench prints each cell's peak; planned: the model at -1 dBFS

.. list-table:: Review of the converting circuit
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The telescopic cell cannot fit 1.08 V: 14.1 % static error at ss_1p08V_85C and 9.6 % at
       ss_1p08V_m20C, because the input node sits at the memory gate.
     - serious
     - The input node of every memory cell is held at V_in (0.34 to 0.43 V over the corners) by a
       grounded-gate amplifier that drives the gate through the memory switch. Settling is met at
       every corner; the static error falls to 0.97 % and 1.93 % at the slow corners but rises to
       1.40 % at typical and stays open (Design failures, "Static error of the cell with a
       regulated input node").
     - static_error and settling rows at all four corners; the settling bench prints the least
       saturation margin and the input node's deviation in sample and hold
   * - D2
     - The input stage delivers 0.542 of the source current to bus 1, not 2/3.
     - serious
     - Both shares end at V_in, the unused third on the dump, and an amplifier holds each input
       node: 0.66634, 0.66597, 0.66514 and 0.66670 of the source current reach the bus (tt, ss cold,
       ss hot, ff).
     - input bench (sign-off bench input) at every corner; function rows
   * - D3
     - About 1 dB of the 3.64 dB gain error at typical is not explained, and the bits are read
       2.2 ns after the latch edge.
     - serious
     - Each bit is read 11 ns into the phase after its decision, where DAC 1 steers it. The
       README splits the typical corner's gain error into the input share, the DAC step, the
       resonators' loss in an ideal loop and the rest; the other corners are not split yet.
     - function rows at every corner
   * - D4
     - The logic bench printed its failures and exited 0, so it could not fail CI.
     - serious
     - The logic bench is a sign-off command bench. logic.failures counts the failed cases outside
       the listed misses (tests/cases/logic_misses.txt), which print beside it, and a listed
       miss that passes prints as such.
     - logic_bench row; the logic fault demodulation_bit
   * - D5
     - Nothing tied notch_cal's signs and parities to the transistors, and the ringing bench gave
       no figure in CI.
     - serious
     - The model bench calibrates notch_cal's RTL against the model that its block benches
       build at each corner, and compares that model's notch with a transistor ringing of
       resonator 1. The ringing bench's cost is still open.
     - model_agreement, calibration_code rows; notch and notch_mismatch rows
   * - D6
     - The function rows warm-start at the mid codes.
     - serious
     - Open: the modulator bench still warm-starts at the mid codes.
     - function rows
   * - D7
     - The pending list and documents carried stale figures.
     - minor
     - Pending and documents are brought up from the last sign-off run at each landing.
     - reading at each review
   * - D8
     - A test checked kick_neg, an output tied low; modulator_post.py kept a peaks path that no
       deck fed; the resonator bench drove its controls from ideal sources.
     - minor
     - The kick_neg check and the peaks path are removed. The resonator bench drives every
       control through a kit buffer (the notch moved from -0.55276 % to -0.55259 % at
       tt_1p20V_27C).
     - reading at each review; resonator bench
   * - D9
     - The converting circuit draws 7.63 mW at typical.
     - serious
     - 6.65 mW at tt_1p20V_27C with the regulated input node (modulator bench by hand): the
       amplifiers' load is a quarter of J, not added to it, the regulation amplifiers went with
       the cascode and the common-mode correction fell from 0.28 J to 0.12 J.
     - power row with per-block currents

.. list-table:: Review of the regulated input node
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The grounded-gate amplifier cannot follow the bottom of the gate swing unless V_in sits
       near 0.4 V.
     - serious
     - V_in is set by a memory-transistor replica on a kit resistor, 0.34 to 0.43 V over the
       corners, and the regulated NMOS cascode is gone. At the operating point of a static cell at
       1.5 J and 0.5 J the least margin over its devices is -0.031, +0.064, -0.034 and -0.029 V
       (tt, ss cold, ss hot, ff; holdcap bench, by hand), still negative at three corners; open.
     - holdcap bench margins at 0.5 J and 1.5 J at every corner
   * - E2
     - A 0.1 J amplifier cannot make the loop both stable and fast.
     - serious
     - The amplifier's load is 0.25 J, and a series resistor of 5.6 kohm a unit on a 0.18 pF gate
       capacitor gives the loop a zero: 61.3 to 65.1 degrees with the bus loaded by its holding
       cell, copies and switches. The capacitor gives up the copies' gates on its node, so each
       integrator's cell with its copies settles within 0.3 % at every corner (at most 0.123 %,
       and 0.259 % from the memory pair).
     - regulation_stability row (loops bench); settling and settling_held rows
   * - E3
     - A holding cell whose amplifier stays biased loads the bus.
     - serious
     - In hold the load's steering switch shorts the amplifier device's drain to its source and
       the output is parked at vcm. A 10 mV step of the bus moves the held output by 0.05 to
       0.75 % of J over the corners.
     - settling bench (bus stepped while the cell holds); static_error row
   * - E4
     - The power line had no room for the amplifiers and the dump replicas.
     - serious
     - The amplifier's load carries a quarter of J into the input node, so it costs no current
       of its own, and the dump block draws 0.11 mA: 6.65 mW at tt_1p20V_27C (resonator 1
       3.84 mW, resonator 2 1.61 mW, bias and dump 0.35 mW, digital 0.42 mW).
     - power row with per-block currents
   * - E5
     - The amplifier's noise is stored with the cell's sample.
     - minor
     - The amplifier's devices carry 9.4 to 10 % of a sampling cell's noise at 10 MHz
       (memcell_noise bench by hand); the model's noise counts every device that conducts into a
       sampling cell, amplifier included, from .noise.
     - snr row (model, cell noise from .noise)
   * - E6
     - The input stage's bias loop has a stable state with no current at ss_1p08V_m20C.
     - serious
     - A start-up NMOS on ib draws the vbp diode's current into vcgr and is off once the stage is
       on.
     - input_startup row (startup bench)
   * - E7
     - The shared trim spans 3.6 to 4.3 % of notch with its mid codes off centre, because its unit
       was sized in copy gain.
     - serious
     - The unit is sized in notch and the mid codes centred: 6.40 to 6.89 % of span, balance
       3.3 %.
     - trim_span, balance_span and centre rows (trim benches)
   * - E8
     - The common-mode loop sensed the gates through one weak-inversion pair, so a full-scale step
       moved the sensed mean.
     - serious
     - One pair for each gate against vcm, and the memory switch's PMOS in a well on its gate,
       which at 0.58 V had left it 37 kohm a unit.
     - settling and settling_step rows
   * - E9
     - Copies on the memory gate loaded the regulation loop's fast node, ten times resonator 2's
       own gate, and moved its notch 2.4 % from resonator 1's at ss_1p08V_85C.
     - serious
     - Copies on the capacitor's node, behind the gate resistor.
     - notch row (ringing bench)
