Design failures
===============

Each entry gives what was seen, why, what was changed and the run that showed it. Block-level runs
were made by hand at tt_1p20V_27C unless a corner is named.

Folded cascode without headroom
-------------------------------

:Symptom: The planned regulated folded cascode needed its regulation amplifier output near 0.9 to
  1.0 V, or its folding node above 1.0 V, at ss_1p08V_m20C, so one device of every memory cell
  left saturation.
:Cause: A 1.08 V supply cannot stack a memory gate near 0.65 V, a PMOS cascode and a bias source.
:Fix: The memory cell uses an NMOS cascode regulated by a common-source amplifier in weak
  inversion (drain of the memory transistor near 0.27 V) and a cascoded PMOS bias source. The
  regulation current is 5 uA for each 50 uA of J, and no fold current is drawn.
:Run: Operating points of the memory cell at the four corners; loops bench.

Copies with unequal finger widths
---------------------------------

:Symptom: A 40 um PMOS source with two fingers gave 85 uA where 2 x 51 uA was expected.
:Cause: The kit's devices carry a strong finger-width dependence (-17 % from 10 um to 20 um PMOS
  fingers, +6 % from 1.5 um to 3 um NMOS fingers).
:Fix: Every copy is a count of the unit finger of its reference: 0.15 um fingers for memory
  transistors and their copies, 5 um fingers for bias sources. The replicas in the bias block use
  the same fingers.
:Run: Operating point of single devices.

Common mode held by the integrators
-----------------------------------

:Symptom: With the common-mode loop adjusting J, an integrator held a common-mode current that
  never decayed, and the feedback copies collapsed their output node.
:Cause: The common-mode loop sensed the memory gates. A common-mode current that circulates
  between the two cells of an integrator leaves both gates at the reference, so the loop cannot
  see it.
:Fix: J is fixed by the bias replica. A common-mode correction (12.5 uA standing for each 50 uA of
  J, cascoded on both sides) is switched onto the signal node only while the cell samples, so
  a common-mode input is absorbed there and never stored.
:Run: Integrator and resonator decks at block level.

Single-device switches below their threshold
--------------------------------------------

:Symptom: The common-mode correction of one side of a cell was disconnected, giving 3 uA of
  differential error on a 20 uA signal.
:Cause: A PMOS switch with its well at the supply does not conduct at 0.5 V, where the lower
  signal node of a cell sits.
:Fix: Every switch on a signal or steering node is a transmission gate.
:Run: Operating point of a sampling and a holding cell.

Leaky integrators
-----------------

:Symptom: An integrator lost 14.5 % of its state each period, then 5.6 % with a first cascode.
:Cause: The bias source's output conductance against a signal node that moves by twice the signal
  over gm between sampling and hold. A first cascode bias left the source itself in triode, and two
  devices of the cell shared one instance name, so one of them was lost.
:Fix: Cascoded bias sources and corrections with the cascode gate from a diode at five times the
  source density, and the names made unique. The leak is now about 2 % a period (a1 and b1
  together).
:Run: Integrator deck at block level.

Common-mode oscillation at fs/4
-------------------------------

:Symptom: Resonator 1 rang at -26 % of fs/4 with a pole radius of 0.70, and its dump node swung
  over 0.8 V at fs/4.
:Cause: The inverting feedforward copy passes common mode like difference, so the common mode
  of each resonator is itself a lossless resonator, and its growth saturated the corrections.
:Fix: The bias taken back out of the feedforward copy is the mean of both gates (half of its
  fingers on each), so the copy delivers no common mode. The dump node was stiffened to 100 uA.
:Run: Resonator deck at block level, k = 4.

Simulation cost of the whole circuit
------------------------------------

:Symptom: The first clock generator alone needed 150 time points a period, and the whole
  circuit cost about 16 minutes per simulated microsecond during the supply ramp.
:Cause: Fast internal edges and long gate chains, and about 1270 transistors of PSP.
:Fix: A shorter clock generator, trtol = 20 (the ringing notch of a resonator moved by 0.001 %),
  and one kick for each trim decision instead of a pair of opposite kicks. The trtol = 20 did not
  reach the co-simulated decks, as the entry on logic bridges below explains.
:Run: Clock generator deck and the first 300 ns of the modulator bench.

Operating point of the settling bench
-------------------------------------

:Symptom: The settling bench stopped with "Transient op failed, timestep too small".
:Cause: The clock generator and the cells found no operating point at full supply.
:Fix: The bench starts from a supply ramp, as the whole-circuit benches do.
:Run: Settling bench.

Time step too small in the whole circuit
----------------------------------------

:Symptom: Whole-circuit runs stopped with "Timestep too small ... cause unrecorded": the ringing
  bench at 0.47 us at ss_1p08V_m20C and at 2.37 us at tt_1p20V_27C in the first circuit, two of
  five mismatch samples of the ringing bench at 1.72 us, and the modulator bench at 317 ns, just
  as the comparator decided, once the maximum step was raised to 1 ns.
:Cause: The logic's co-simulation model cuts the analog step short when its output falls inside a
  step that is longer than its output delay (1 ns by default), and its recovery can place the
  next point a few zeptoseconds after the last one. No device is to blame, which is why ngspice
  records no cause.
:Fix: The logic's outputs follow the clock by 2 ns, longer than the 1 ns maximum step, so the
  co-simulation never cuts a step. The modulator bench then finished at all four corners, but the
  sign-off run's ringing bench still stopped at 4.53 us at ff_1p32V_m20C (no cause recorded),
  at 2.12 us at ss_1p08V_m20C (a device named) and in two mismatch samples at tt_1p20V_27C
  (0.47 us and 1.94 us), so the cause was only partly found.
:Run: Modulator bench at all four corners; ringing bench in the sign-off run.

The rest of the cause: once the circuit moved, modulator decks at tt_1p20V_27C stopped the same
way at 0.30, 0.49, 0.52, 0.57, 1.59, 1.99, 2.12, 2.29 and 2.99 us, each at a comparator decision
(17 to 19.5 ns into the period) or just after a clock edge, each with a step of one to three
ulps of the time. Tying the logic's comparator input low removed the stop at 0.30 us; the input
bridge's delay (1 ns, 0.3 ns, 1 ps, 0) and a 0.5 ns maximum step did not, and a 0.2 ns RC before
the bridge removed it in two decks but not in a third. The co-simulated logic ran at a 1 ps
precision, and an input change at an arbitrary analog time is rounded to the logic's tick, so a
co-simulator call a few ulps from the analog time point was suspected. At a 1 fs precision the
stop stayed; at a 1 ns precision (the logic has no delays of its own, every output follows the
clock) the decks that had stopped at 0.30 us, 0.52 us and 1.99 us ran through without the RC, the
second one to its end at 4.45 us. Two sign-off runs then still stopped the same six of their thirteen
whole-circuit runs the same way, at the same times, between 0.25 and 5.6 us, each 17 to 24 ns into a period, where
the comparator decides (later at the slow corners). So the cause is not found: it sits between
the comparator's edge and the co-simulated logic's input, and changing one deck's conditions only
moves the stop. The 1 ns precision is kept, as it does no harm.


Co-simulation hung on a resumed run
-----------------------------------

:Symptom: The modulator bench stopped using CPU after its second pause, with every thread of
  ngspice waiting on a lock, until the time limit ended it.
:Cause: The bench paused the run at the start and the end of the record to read the Newton
  iterations there, and the co-simulated logic can deadlock when a paused run is resumed.
:Fix: The bench runs without a pause and counts the cost over the whole run, 178 periods of
  which 128 are the kept record.
:Run: Modulator bench at tt_1p20V_27C.

Untrimmed notch below the trim centre
-------------------------------------

:Symptom: In the whole circuit at tt_1p20V_27C both notches sat 2.1 % below fs/4 at the first
  trial code (16 with the half-step leg), where the resonator alone had given -1.1 % at code 16.
  The second trial (code 24) gave -0.93 % and -0.75 %, so the step is about 0.15 % a code and the
  search will end near code 30, one or two codes from the rail.
:Cause: The resonators were centred on their own, with an ideal source and load. In the circuit
  they carry the input stage, the DACs and the delay, whose conductances add to the integrator
  losses.
:Fix: Not made yet. The feedback copies must grow by about 3 % (two fingers of resonator 1's copy,
  one of resonator 2's), then be checked in the circuit.
:Run: The ringing bench by hand at tt_1p20V_27C, first two calibration steps.

Logic bridges cut the time-step tolerance
-----------------------------------------

:Symptom: The whole circuit took 1650 Newton iterations and 109 rejected time points a period,
  three times as many as the same circuit with its control pins on static sources.
:Cause: ngspice reduces trtol to 1 for the whole circuit as soon as one XSPICE device is present.
  One adc_bridge on the clock, with nothing behind it, raised the first 300 ns of the modulator
  bench from 5134 to 13008 iterations. The deck's trtol = 20 was silently overridden.
:Fix: xtrtol = 20 beside trtol = 20 in the sign-off options, so the co-simulated decks keep the
  tolerance of every other deck. The same 300 ns then took 5200 iterations.
:Run: The first 300 ns of the modulator bench at tt_1p20V_27C, with and without a lone
  adc_bridge, by hand.

Correction switches sized for one cell
--------------------------------------

:Symptom: The common-mode correction of a resonator 1 cell sat 0.34 V above its drain node, and
  the correction ran out of range.
:Cause: The correction switches had a fixed width while the correction current scales with k.
:Fix: The correction switches scale with k.
:Run: Operating point of a k = 4 cell at ss_1p08V_m20C.

Wide memory transistor in the switches' dead band
-------------------------------------------------

:Symptom: With a memory transistor eight times wider (80 fingers a k) the settling bench gave
  10.6 % settling error and 12.9 % static error at ss_1p08V_m20C, worse than before.
:Cause: The wide transistor brings the memory gate, and with it every signal node, to 0.45 to
  0.55 V at ss_1p08V_m20C. A transmission gate of 2 um and 4 um has 18.7 kohm there against
  1.4 kohm at 0.3 V, because the NMOS half loses its drive to the body effect and the PMOS half
  is below its threshold. NMOS switches alone left the correction node at 1.0 V.
:Fix: The memory transistor keeps 10 fingers a k, so the nodes sit above the dead band, and the
  input and output switches are twice as wide.
:Run: Settling bench at all four corners; on-resistance of a transmission gate against its node
  voltage at each corner.

Correction conductance on the signal node
-----------------------------------------

:Symptom: The static transmission error at tt_1p20V_27C grew from 0.002 % to 2.8 %. An ammeter
  in each correction path read 33.9 uA and 35.8 uA, and the difference followed the signal.
:Cause: The correction entered the drain node, which swings with the differential gate voltage,
  and its sink lost its cascode, so its output conductance turned the swing into a differential
  current.
:Fix: The correction enters the memory transistor's drain, which the regulation loop holds at
  the same voltage on both sides. The static error is 0.11 % at tt_1p20V_27C.
:Run: Settling bench at tt_1p20V_27C by hand, with ammeters in the correction and bias paths.

Copy cascodes at another density than the cell's
------------------------------------------------

:Symptom: Resonator 1 rang at -26 % of fs/4.
:Cause: The cell's cascode was made five times wider without its copies, so each copy's cascode
  left the copy transistor at a lower drain voltage than the memory transistor, and the copies
  delivered far less than their ratio.
:Fix: The cell's cascode is back at 4 um fingers and 0.16 um a microampere, the density of every
  copy cascode.
:Run: Resonator bench at tt_1p20V_27C.

Common-mode amplifier out of its range
--------------------------------------

:Symptom: The common-mode loop had 0.7 to 13.6 dB of gain at 10 kHz and no unity-gain crossing
  for the k = 1 cell at ss_1p08V_m20C.
:Cause: The amplifier drove the gate of the correction sink, which needs about 0.42 V, while the
  amplifier's reference device has its source at 0.38 V, so that device sat in triode.
:Fix: The amplifier drives a PMOS correction source against a fixed sink of three tail units a
  k, so its output sits near 0.65 V, and the sensing pair is narrower to keep the tail low. The
  loop has 14 to 22 dB and 84 to 89 degrees at all four corners.
:Run: Loops bench at all four corners.

Feedforward copy against a fixed bias
-------------------------------------

:Symptom: With the feedforward copy's standing current returned by a fixed PMOS source,
  resonator 1 rang at +10.6 % of fs/4 with a pole radius of 0.93, and at -19.6 % with 0.83
  before the common-mode amplifier was fixed. A2's gate sat at 0.25 V while cleared.
:Cause: A fixed source cancels the copy's standing current only while a1's gates sit exactly at
  vcm. Any common-mode error of a1 reaches bus 2 at 1.5 times its current.
:Fix: The standing current is returned by a PMOS mirror of a copy of both gates, so a
  common-mode error of a1 cancels. The mirror carries no differential signal, and the copy
  draws a third less than the earlier inverting mirror.
:Run: Resonator bench at tt_1p20V_27C.

Guard phase too late
--------------------

:Symptom: The gap phase from a four-input NAND rose 0.28 to 0.74 ns after a phase fell and never
  reached full swing, so the drains were not held.
:Cause: A slow gate that saw the phases at their loaded pins.
:Fix: The gap phase comes from the late nodes one stage before the phase drivers, through a
  NAND and a NOR of kit transistors and an inv_8, and rises within 23 ps of the later phase at
  every corner.
:Run: Clock generator bench at all four corners with a 10 ps step.

Clock edges read at the whole-circuit step
------------------------------------------

:Symptom: An edge read 416 ps at ss_1p08V_85C.
:Cause: At a 0.5 ns maximum step and trtol = 20 an edge spans two or three time points, so the
  edge and the skews were interpolations. The same edge is 233 ps at a 10 ps step.
:Fix: The clock generator bench takes every timing figure from a second run at a 10 ps step.
:Run: Clock generator bench at ss_1p08V_85C at both steps.

Whole circuit does not convert
------------------------------

:Symptom: With the reworked cells the modulator bench gives a gain error of 18.9 dB at
  tt_1p20V_27C (3.1 to 12.1 dB at the other corners), resonator 1 draws 4.57 mA where its blocks
  add up to about 3.7 mA, its second integrator's hold cell b2 peaks at 8.7 mV against 98 mV for
  a2, and the delay after it sees 3 mV.
:Cause: A common-mode latch inside resonator 1. Averaged over 0.9 to 1.0 us of the modulator bench
  at tt_1p20V_27C, a2's gates sat at 0.34 V and b2's at 0.77 V against vcm = 0.62 V, a1's at
  0.91 V, and all four common-mode amplifiers were at a rail (a1 and b2 at 1.2 V, b1 and a2 at
  0.1 V). Bus 1 sat at 1.08 V and the dump node at 0.77 V. Each cell passes a common-mode error
  on inverted, so the two cells of an integrator hold it with positive gain once their
  corrections run out of range (about 48 uA a side for a k = 4 cell), and the corrections steered
  into the dump in hold lift the dump node. The resonator bench, muted and with its DAC off, never
  leaves the range; conversion does.
:Fix: The latch had three causes, each with an entry below: the feedback and output copies
  against a fixed bias, a common-mode loop too slow to act within a sampling phase, and a cascode
  bias that settled only 400 ns after the supply ramp. With all three mended, the first 1.3 us of
  the modulator deck at tt_1p20V_27C show every common mode of both resonators back within 30 mV
  of vcm by 1.2 us and the common-mode amplifiers in mid range. The circuit still does not
  convert; see "Second resonator overloaded".
:Run: Modulator bench at all four corners; its first 1.3 us at tt_1p20V_27C by hand with every
  memory gate, common-mode amplifier output and bias node saved.

Resonator notch that moves with the time-step tolerance
-------------------------------------------------------

:Symptom: Resonator 1 at the mid code rang at +1.85 % of fs/4 with trtol = 20, at +2.50 % with
  trtol = 7 and at +4.69 % with reltol = 1e-4. The first cells moved by 0.008 % between the same
  settings.
:Cause: Not found. The reworked cell switches its common-mode correction and shorts its drains
  in every gap, and one of these events is likely integrated with a charge error that depends on
  the step.
:Fix: None yet. Every whole-circuit figure carries this uncertainty until it is found.
:Run: Resonator bench at tt_1p20V_27C at three settings, by hand.

Feedback and output copies against a fixed bias
-----------------------------------------------

:Symptom: In the first 1.3 us of the modulator deck at tt_1p20V_27C, resonator 1's four memory
  pairs left vcm together during the start-up clear (a1's gates at 0.91 V, a2's at 0.15 V) and
  never came back; a1's and b2's common-mode amplifiers sat at 1.2 V, b1's and a2's below 0.2 V.
:Cause: The feedback copy's and the output copy's standing currents came from PMOS sources on the
  fixed bias vbj, so a2's common mode reached bus 1 at 1.4 times its current (58 fingers against
  a2's 40) and the next block at an eighth. With a2 low, the feedback copy put about 275 uA of
  common mode into bus 1, where a1's correction reaches 48 uA. The same mistake had been mended in
  the feedforward copy only (see "Feedforward copy against a fixed bias").
:Fix: Both copies return their standing current through a PMOS mirror of a mean copy of a2's
  gates, as the feedforward copy does; the feedforward mean copy shrank from 15 to 5 fingers a
  gate, which saves 100 uA. Resonator 1 then left its latch, but its common mode rang for about
  1 us (next entry).
:Run: The first 1.3 us of the modulator deck at tt_1p20V_27C by hand, before and after.

Common-mode loop slower than a sampling phase
---------------------------------------------

:Symptom: With the copies mended, the common mode of every resonator 1 cell rang with a period of
  about 200 ns for 1 us after start-up, and the amplifier outputs swung rail to rail. The loops
  bench gave the common-mode loop a unity-gain frequency of 4.2 MHz in a k = 4 cell and 14 MHz in
  a k = 1 cell at tt_1p20V_27C, so a common-mode step was corrected over many periods instead of
  within the sampling phase, and the stored correction and the integrator's own memory made a
  second-order loop.
:Cause: The amplifier, 4 uA for every k, drove the gates of two 10u x k by 1u correction
  sources, about 0.8 pF at k = 4.
:Fix: Correction sources 5u x k by 0.2u (2.5 times the W/L, a tenth of the gate area), amplifier
  devices and tail scaled with k, and the loop capacitor 5u by 5(k + 1)u behind a 5 kohm
  resistor. The loops bench then gives 32 to 64 MHz and at least 68.9 degrees at all four
  corners. Without the resistor the margin at k = 4 was 59.6 degrees; a capacitor large enough
  for 63 degrees (5u by (8k + 2)u) slowed the loop so much that the settling error at
  ss_1p08V_85C rose from 0.10 % to 0.37 %, because the square law moves the sensed common mode
  with the differential step. With the resistor it is 0.028 %.
:Run: Loops bench by hand at all four corners, seven capacitor, resistor and source sizes;
  settling bench at ss_1p08V_85C by hand for three of them.

Cascode bias settling after the start-up
----------------------------------------

:Symptom: Saved bias nodes in the first 420 ns of the modulator deck at tt_1p20V_27C: vbc fell
  from 0.92 V at the end of the supply ramp to 0.69 V at 410 ns against 0.47 V at its operating
  point, vbj undershot to 0.45 V, the bias sources sat in triode behind their cascodes, and every
  memory gate collapsed to about 0.06 V during the clear.
:Cause: vbc is the gate of every PMOS cascode, about 10 pF, and came from a 5 uA diode; vbt
  drives every sink from a 4 uA diode.
:Fix: vbc from a 40 uA diode and vbt from a 16 uA diode, both at the densities they had, so no
  current they set moves; 47 uA more from the bias supply.
:Run: The first 420 ns of the modulator deck at tt_1p20V_27C by hand, before and after.

Common mode sensed as a current
-------------------------------

:Symptom: The gate-mean sensing of the common-mode amplifier reads a lower common mode as the
  differential signal grows (square law), so at large swings it drives the cell's mean current
  above j and its correction to a rail. A current-domain sense was tried: one finger copying each
  memory transistor, summed in a PMOS mirror against two fingers at vcm, the loop switched off
  outside the sampling phase. Its loops bench met 64 to 82 degrees at every corner, but in the
  modulator deck at tt_1p20V_27C every cell's common mode swung between 0.25 and 0.9 V with a
  period of about 150 ns for the whole 1.6 us, and the run stopped on a time step at 569 ns with
  the old bias.
:Cause: Not found; the swing is a limit cycle across the cells and the dump node, which all the
  corrections share in hold and which swung rail to rail in those runs.
:Fix: None; the gate-mean amplifier with the faster loop above is kept, and the square-law drift
  stays a known limit of its range.
:Run: The modulator deck at tt_1p20V_27C by hand, four variants (loop always on, on outside hold,
  old and new bias).

Second resonator overloaded in conversion
-----------------------------------------

:Symptom: With the common mode held, the modulator deck at tt_1p20V_27C still does not convert:
  between 0.5 and 2 us the largest differential swing of each of resonator 2's memory pairs, taken
  over each half microsecond, is 380 to 890 mV and resonator 1's 120 to 560 mV, against about 55 mV and
  50 mV at the ideal loop's peak states, and the last half delay holds up to 810 mV. Flipping
  DAC 1, DAC 2 or both left the same overload.
:Cause: Not found. The circuit's signs were traced by hand from the cells (each memory cell and
  straight copy inverts, the crossed feedforward copy does not, the comparator's output is the
  sign of resonator 2's a2, DAC and input add with one sign) and match the plan's equations once
  the output bit is read inverted. An ideal loop with the resonators' measured errors (notches
  +0.3 % and +6.4 %, radii 0.93 and 0.955) stays within 2.8 full scales, so these errors alone do
  not explain it. The resonator bench's figures themselves move far with small changes
  (resonator 1: radius 0.91 to 1.08 and notch +0.3 % to +11 % between bias and amplifier
  variants), so the resonators are not yet under control; see "Resonator notch that moves with the
  time-step tolerance".
  The sign-off run's ringing bench then showed resonator 2 ringing up after calibration (pole
  radius 1.019 a sample at +8.57 % of fs/4, tt_1p20V_27C), the likely cause of the overload; why
  resonator 2 gains is not found.
:Fix: None yet.
:Run: The modulator deck at tt_1p20V_27C by hand to 2 us with each DAC polarity; resonator bench
  at tt_1p20V_27C for both resonators and four cell variants; the plan's equations in Python with
  the measured notch and radius errors.

Ringing bench's code line
-------------------------

:Symptom: In the sign-off run the ringing bench at tt_1p20V_27C finished its 7 us for the first
  time, and then gave no figure: "ambiguous output redirect" and no code in its record.
:Cause: The line that builds the final code from the trim pins compared with ">", which ngspice's
  control language reads as an output redirect; it had never run, because the bench had never
  finished.
:Fix: The comparisons use "gt".
:Run: Two sign-off runs. With the fix the bench gives, at tt_1p20V_27C, resonator 1 at +3.56 %
  of fs/4 with a pole radius of 0.948 and resonator 2 at +8.57 % with 1.019 after a cold start
  of 162 cycles ending at code 14. Resonator 2 rings up, not down, which fits the overload of
  "Second resonator overloaded in conversion".


Common-mode amplifier winding up in hold
----------------------------------------

:Symptom: In the resonator bench with probes on every memory transistor (resonator 2, mid code,
  tt_1p20V_27C), the common mode of the memory currents swung from about 0.1 uA to 105 uA (J is
  50 uA) over two to three clock periods, before any kick and with the resonator cleared. The
  differential transfers were then meaningless.
:Cause: The common-mode amplifier integrates on its capacitor in every phase, but its correction
  reaches the cell only while it samples. In hold the gate cannot follow, so a residual error
  from the end of sampling was integrated for a whole phase and overshot in the next one.
:Fix: In hold the amplifier output leaves the capacitor for the amplifier's own diode node, so
  the capacitor keeps the correction of the last sampling phase.
:Run: Resonator bench with current probes (a copy of the cells), before and after: common mode
  of every cell 53 to 56 uA after the fix. The loops bench keeps 67 to 70 degrees of
  common-mode phase margin at the four corners.

Common-mode tail switched off in hold
-------------------------------------

:Symptom: The first cure for the windup, a switch that turned the amplifier's tail off in hold,
  gave every memory cell 5 % more current in hold than it had sampled. Resonator 2 rang up with
  a pole radius of 1.07 a sample at +7 % of fs/4.
:Cause: The gates are sensed by a pair whose channel charge, set by each gate's own voltage,
  returns to the gates when the tail turns off, so the error follows the signal.
:Fix: The amplifier is parked on its diode instead ("Common-mode amplifier winding up in hold").
:Run: Resonator bench with current probes; the memory gates moved by 1.5 mV of 28 mV within
  4 ns after the hold phase began.

Bias source left 0.16 V
-----------------------

:Symptom: With the common mode settled, each transfer between memory cells lost 1.7 % at
  tt_1p20V_27C, and the bias source's differential current in hold was 1.7 % of the signal.
  The settling bench's static error was 1.7 %.
:Cause: The cascode gate vbc came from a wide diode, which put the bias source's drain at 1.04 V,
  0.16 V below the supply, so the source was barely saturated and its output conductance took
  the drain swing between sampling and hold.
:Fix: A narrower diode for vbc (6 um by 2 um in three fingers) leaves the bias source 0.33 V at
  tt_1p20V_27C. Static error 0.02 % (tt_1p20V_27C), 9.6 % (ss_1p08V_m20C), 14.1 %
  (ss_1p08V_85C), 0.87 % (ff_1p32V_m20C); diodes of 4 um and 16 um gave 1.9 % and 1.7 % at
  tt_1p20V_27C. The slow corners keep their headroom fault (static_error row).
:Run: Settling bench by hand at the four corners for six diode widths.

Feedback copy at another cascode density
----------------------------------------

:Symptom: Resonator 2's feedback copy delivered 2.25 times a2's current against the 2.1 of its
  finger ratio.
:Cause: The trim split needs cascodes of 0.15 um fingers, which at a2's regulated cascode gate
  sat 56 mV lower in gate-source voltage than the cell's 4 um cascode fingers (a narrow-width
  effect that a longer channel does not undo), so the copy's drain stood 56 mV above the
  memory drain.
:Fix: The split cascodes have a regulation amplifier of their own, the same device at the same
  current as a memory cell's, so the copy's drain sits at the memory drain. The copy now runs
  0.4 % high. The split cascodes are 1 um long, because at 0.2 um their conductance took the
  bus voltage. The feedback copy became its own block, fbcopy, so the loops bench can break
  its loop: 88 degrees of phase margin at 72 MHz (resonator 1 scale) and 87 degrees at 87 MHz
  (resonator 2 scale), tt_1p20V_27C.
:Run: DC sweep of both cascode geometries; resonator bench with current probes; loops bench.

Static trim switches of one PMOS
--------------------------------

:Symptom: With single PMOS switches on the static trim and balance legs both notches moved up
  by about 4 % at the mid codes (+5.0 % and +4.5 % of fs/4).
:Cause: With its body at the supply and its source near 0.4 to 0.6 V, the PMOS threshold rose
  above the gate drive, so the legs steered to the dump carried almost nothing and their
  current went to the bus.
:Fix: Transmission gates on every leg, as before.
:Run: Resonator bench for both resonators at tt_1p20V_27C.

Resonator loss in the copies' output conductance
------------------------------------------------

:Symptom: After the fixes above both resonators ring at fs/4 within 1.3 % at the mid codes, but
  with a pole radius of 0.974 (resonator 2) and 0.977 (resonator 1) a sample, against 0.99. An
  ideal loop with that loss loses about 0.9 dB of in-band gain at -6 dBFS, above the 0.5 dB of
  function_typical.
:Cause: Found in part. Fitting each transfer on the probed currents gives integrator gains of
  0.992 and 0.994 a sample, which alone would give a radius of 0.993. The rest comes from the
  feedforward and feedback copies' currents, each of which carries about 0.8 % of the previous
  sample; the resonator equations with the fitted coefficients give a radius of 0.977. The terms
  match a conductance on each bus, which follows the sampling cell's gate: the copies' PMOS
  standing-current mirrors and cascodes. A 1 um cascode on the feedforward copy's mirror removed
  its term but raised the feedback copy's (radius 0.973); a feedforward copy with its own
  regulation rang up (radius 1.03). A bus held at a fixed voltage would remove the cause.
:Fix: None yet.
:Run: Resonator bench for resonator 2 with current probes at tt_1p20V_27C, five variants; the
  same bench at a 20 MHz clock (radius 0.978), so incomplete settling is not the cause; the
  plan's loop equations in Python with lossy resonators.

Dump voltage in the notch
-------------------------

:Symptom: Holding the dump node at 0.40 V or at 0.60 V with a source in the resonator bench
  moved resonator 2's notch from +1.40 % to -0.13 % of fs/4; the dump node itself moved 35 mV
  within a period.
:Cause: The unselected trim and balance legs and the copies in their idle phase work into the
  dump, so its voltage sets their drain voltage and, through their conductance, the copy ratio.
  The dump diode was given the memory transistor's density so that the dump would sit at the
  buses' voltage, but the legs and copies sink most of its 100 uA and it sits near 0.4 V.
:Fix: None yet.
:Run: Resonator bench at tt_1p20V_27C with the dump held by a source.

Comparator decisions stepped over
---------------------------------

:Symptom: In the modulator bench at tt_1p20V_27C the comparator's decision did not follow its
  input. Over 45 periods the output agreed with the sign of the input current (its input nodes'
  difference 3.5 ns into phase 2) no better than chance, while the last half delay followed
  resonator 2 exactly and the DACs followed the comparator exactly. Large inputs (about 200 mV
  across the input nodes) were decided wrong more often than small ones.
:Cause: The simulator took one 1 ns step across the rising edge of lat. The latch regenerated
  inside that step, so its state came from the Newton iteration, not from the input. The
  project's time-step tolerance (trtol=20) lets the steps grow to the 1 ns maximum in the quiet
  half of the period, where the latch fires; the decision window holds no source breakpoint.
  With trtol=7 the edge was resolved in 10 to 50 ps steps and all six decisions of a short run
  followed the input, at 3.1 times the Newton iterations. The resonators are not affected: the
  resonator bench gives the same notch and pole radius at trtol=7 and trtol=20 (within 0.03 %
  of fs/4 and 0.0002).
:Fix: The clock source of the whole-circuit benches carries flat time points every 0.5 ns from
  15.5 to 22 ns of each period, which brings the simulator to 0.15 ns steps at the latch edge.
  All six decisions of the same short run then followed the input, at 25 % more Newton
  iterations. The circuit is unchanged.
:Run: The modulator deck by hand to 0.58 us at tt_1p20V_27C with the latch nodes saved, at
  trtol=20, trtol=7 and with the time points; the resonator bench at trtol=7 for both
  resonators.

Memory capacitor a quarter of its budget
----------------------------------------

:Symptom: The model's peak SNR at tt_1p20V_27C is 46.8 dB against the 60 dB row. The
  input-referred thermal noise is 978 nA rms a sample, and resonator 1's first cell stores
  254 nA a side.
:Cause: The memory capacitor of a resonator 1 cell is four cap_cmim units of 7 um by 6.2 um,
  66 fF each, so the memory gate carries 0.35 pF a side with the device (model block bench). The
  cell's comment had it at 0.3 pF a unit, and the noise budget holds 1.2 pF. The bias source
  adds its own noise at gm2 = 1.4 gm1, and the feedback copy, the holding cell, DAC 1 and the
  input stage add as much again.
:Fix: None yet. The capacitor goes up with the memory cell's redesign, which also sets gm2
  against gm1; the settling budget allows a time constant of 1.8 ns, four times today's 0.48 ns.
  The comment now gives the true value.
:Run: Model bench at tt_1p20V_27C (signoff sim, by hand), its noise and memory-cell decks.

Model notch against the transistor ringing
------------------------------------------

:Symptom: At tt_1p20V_27C the model puts resonator 1's notch at -0.867 % of fs/4 with a pole
  radius of 0.9991, and the transistor ringing of the same resonator at -0.553 % with 0.9735. At
  ff_1p32V_m20C the model is at -0.057 % and the transistors at +0.727 %.
:Cause: Not found. The terms of equation (38), the copies' output conductance against the
  sampling cell's input conductance, lower the model's notch by 1.3 % (eps_gF 0.027, eps_gFB
  0.014). The cell's static transfer from its block bench has an error that changes sign across
  the range (+0.84 % at J/2, -0.84 % at J), so its linear fit gives a gain above one (eps_q =
  -1.5 %) that cancels the copies' loss in the radius. Either the bus terms count a loss that the
  resonator does not see in full, or the cell's transfer deck, whose dump node falls to 0.02 V at
  full scale, misstates the cell.
:Fix: None yet.
:Run: Model bench at tt_1p20V_27C (signoff sim, by hand, -1.037 % with the copy gains taken
  against the cell's input) and at tt_1p20V_27C and ff_1p32V_m20C in the sign-off run of a03ca04.

Model without complex poles at the slow corner
----------------------------------------------

:Symptom: At ss_1p08V_85C the model bench stops with xi1 = -0.48, which leaves equation (39) with
  real poles, and at ss_1p08V_m20C with xi2 = 1.15, which leaves no pole pair.
:Cause: The cell's output conductance in hold is 39.6 uS against an input conductance of
  343 uS, a conductance error of 23 %, and the copies' output conductance reaches 70 to 88 uS.
  This is the headroom fault of the telescopic cell at 1.08 V (static error 14 %). The paper's
  first-order coefficients do not hold for errors of that size, and the resonator does not ring
  near fs/4 in the model.
:Fix: The memory cell with a regulated input node. The bench stops with the reason rather than
  print a figure from coefficients outside their range.
:Run: Model bench at ss_1p08V_85C (signoff sim, by hand) and at both slow corners in the
  sign-off run of a03ca04.

Circuit fault caught by a bench check instead of a row
-------------------------------------------------------

:Symptom: A planted fault with the dummy switches drawn at the memory switch's width stopped the
  model bench in the memory-cell transfer deck, whose half-scale level moved by 0.0206 uA between
  8 and 16 periods against a check of 1e-4 of J, so no model row was judged.
:Cause: The check of the level's repeat held 0.01 % of J, which a faulty but working cell can
  exceed. The model's rows, not a deck's check, must judge a circuit that works.
:Fix: The repeat check holds 0.02 % of J, and the copy-gain deck accepts a copy within a quarter
  of its nominal ratio. The circuit fault that the model catches is now the balance legs steered
  crossed, which turns the balance search the wrong way (balance 15 against a best of 2 at
  tt_1p20V_27C). It runs by hand (make model-fault). As a fault entry of the sign-off run of
  a03ca04 it was refused, because calibration_code also fails without it at the slow corners, and
  its fault stage took 49 minutes and brought the run to 126 minutes.
:Run: Model bench at tt_1p20V_27C with each fault applied to a copy (signoff sim, by hand).

Grounded-gate amplifier switched off at its gate
------------------------------------------------

:Symptom: In the first memory cell with a regulated input node, vba collapsed in the settling
  bench's transient and every input node followed it.
:Cause: The amplifier device was turned off in hold by switching its gate from vba to ground, so
  every cell drew about 5 uA of charge from vba at each phase edge (a k = 4 cell).
:Fix: The gate stays on vba. In hold the load's steering switch shorts the device's drain to
  its source, so it carries no current and its gm never loads the bus.
:Run: Settling bench at tt_1p20V_27C (signoff sim, by hand).

Series gate resistor leaving a slow tail
----------------------------------------

:Symptom: With the bus at 0.9 pF the grounded-gate loop had 44 to 49 degrees. An 8 kohm series
  resistor a unit on the gate capacitor restored 64 degrees, but the settling error rose to
  0.58 % (tt_1p20V_27C) and 1.38 % (ss_1p08V_85C).
:Cause: With gm1 R above 1 the slow closed-loop pole sits at C (R + 1/gm1), near 2.9 ns, and
  the sample is held on the capacitor side of the resistor while current still flows.
  Both amplifiers' sources also kicked vba in common mode, which halved the crossing of the
  common-mode part of the regulation loop.
:Fix: Gate capacitor at 0.18 pF a unit and vba decoupled in every cell (75 fF a unit). Settling
  is then 0.030, 0.170, 0.204 and 0.022 % (ss cold, ss hot, tt, ff) with at least 60.8 degrees.
  The capacitor is below the 0.3 pF a unit that the noise budget wants.
:Run: Settling and loops benches at the four corners (signoff sim, by hand).

Static error of the cell with a regulated input node
----------------------------------------------------

:Symptom: The static transmission error is 1.40 % (tt_1p20V_27C), 0.97 % (ss_1p08V_m20C),
  1.93 % (ss_1p08V_85C) and 0.55 % (ff_1p32V_m20C), against 0.022 % at tt_1p20V_27C for the
  telescopic cell, while the slow corners improve from 9.6 % and 14 %. Resonator 1 rings with a
  pole radius of 0.961 against 0.9735.
:Cause: The memory transistor is barely saturated (vds - vdsat near 40 to 50 mV, gds 38 to
  75 uS at k = 4), and its drain sits up to 12 mV higher in hold than in sampling: the regulated
  node rises about 11 mV for each J of memory current, in the cell and in the next one, four times
  what the loop's dc gain predicts. The gate also jumps by up to 0.9 mV when the memory switch
  opens, and the load's drain moves between the gate voltage and the input node. At
  ss_1p08V_85C the memory gate at 0.5 J less the memory transistor's saturation voltage at 1.5 J
  leaves 0.14 to 0.19 V, less than the amplifier device needs with margin.
:Fix: None yet. A memory transistor of 30 fingers a k, V_in moved by -60 to +30 mV, wider
  memory and steering switches and an unparked amplifier output were each tried and gave 1.28
  to 2.10 %.
:Run: Settling bench at the four corners and a 50 ps maximum-step copy at tt_1p20V_27C (by hand).

Memory transistor 0.5 um long behind the bus switches
-----------------------------------------------------

:Symptom: Static transmission error of 2.7 % at tt_1p20V_27C.
:Cause: The output current crosses the cell's output switch and the next cell's input switch, so
  the memory drain sits higher in hold than in sampling, and a 0.5 um memory transistor's gds
  turns the difference into current.
:Fix: 1 um memory transistor, twenty 0.15 um fingers a k. Every copy follows this unit.
:Run: Settling bench at tt_1p20V_27C (by hand).

Input stage share set by its sinks
----------------------------------

:Symptom: With both shares ending at V_in the delivered share was 0.636 to 0.646, then 0.660 at
  ss_1p08V_85C, varying with the signal.
:Cause: The input sinks' Early voltage is about 1.6 V at 0.2 V of drain voltage even at 2 um, and
  the split node moved by 90 mV over the current range.
:Fix: An amplifier on each input node holds it at a reference near 0.15 V through the
  common-gate gates, and each share has its own cascode. The share is 0.6659, 0.6658, 0.6649 and
  0.6662 (tt, ss cold, ss hot, ff).
:Run: Input bench at the four corners (signoff sim, by hand).

Dump regulator against switching edges
--------------------------------------

:Symptom: The dump block's first loops gave a static slope of 20 to 35 mV over +-300 uA, a second
  stable state with the dump near 1.0 V at ss_1p08V_m20C, and 55 to 70 mV of swing under a train
  of 1.5 mA edges with 40 pF of hold capacitance.
:Cause: The sense device's own gain is about 15 and cannot be cascoded under vba, a reference that
  rose with the dump allowed a state with the sense devices off, and a fast loop answered the
  alternating edges out of phase.
:Fix: A second stage holds the sense node 0.3 V above a local unit at the dump's level, followers
  and a slew-assist follower bring the dump back after start-up, and 62 pF with a slower loop
  take the edges: 27 to 42 mV of swing, 4.5 to 6.9 mV of static error.
:Run: Dump bench at the four corners (signoff sim, by hand).

Copy legs behind unequal switch drops
-------------------------------------

:Symptom: The feedback copy without cascodes ran 0.5 to 0.9 % low, and the mean copy's cascode
  left saturation at ss_1p08V_85C (2.4 % of common mode).
:Cause: Equal 0.3 um switches dropped 30 mV on the widest leg, and the PMOS mirror's diode sat at
  0.45 V.
:Fix: One switch finger for each leg finger, so every leg sees the same drop (0.005 % left), and
  the mirror's diode at a fifth of a bias source's density.
:Run: Copies bench at the four corners (signoff sim, by hand).

Comparator inputs off V_in with the bias block's vba
----------------------------------------------------

:Symptom: The comparator's inputs sat 92 mV from V_in at tt_1p20V_27C once vba came from the
  bias block, against 41 mV with the bench's own vba.
:Cause: The bench's vba was set by a grounded-gate unit at 12.5 uA, while the memory cell's
  amplifier runs its unit at 3.1 uA, so the comparator's common-gate inputs ran at four times the
  density of the unit that sets V_in.
:Fix: Twenty-four units instead of six, and every bench takes vba from the bias block: 31.8 mV.
:Run: Comparator bench at tt_1p20V_27C (signoff sim, by hand).

Input stage off after power-up at ss_1p08V_m20C
-----------------------------------------------

:Symptom: From supply ramps of 20 ns and 2 us with no initial condition, the input stage drew
  6.10 uA against 83.94 uA at its operating point, with both input pins at ground, so the whole
  circuit did not convert at that corner. The other corners started, and the input bench starts
  from the operating point, which finds the on state.
:Cause: The vbp diode draws its current through a common-gate unit on vcgr, and vcgr is fed from
  vbp, while the reference's common-gate unit hangs on vcgr too. With vbp at the supply nothing
  flows, ib rises to the supply and the sinks pull the pins to ground. Leakage lifts the loop out
  of this state at the warmer and faster corners only.
:Fix: An NMOS of 0.5/1 um with its gate on ib draws the vbp diode's current into vcgr. It conducts
  only while ib stands above vcgr, which happens only with no current. In the on state its gate
  sits 0.20 to 0.22 V below its source and it carries at most 11 pA.
:Run: Startup bench at the four corners, 0.0726 before and 1.0000 after at ss_1p08V_m20C (signoff
  sim, by hand). The input share and the stage's current did not change in the printed digits.

Shared trim sized in copy gain instead of notch
-----------------------------------------------

:Symptom: At tt_1p20V_27C the trim benches put resonator 1's notch at -0.57, +1.29 and +3.07 % of
  fs/4 at trim codes 0, 16 and 31, and resonator 2's at +0.07, +2.09 and +4.10 %. Over the four
  corners resonator 1 spanned 3.64 to 3.74 % and resonator 2 3.84 to 4.28 %, against +-3 %.
  Resonator 2's mid codes sat at +1.13 to +3.06 %, so the calibration ended on trim 0 at three
  corners, and resonator 1's balance legs spanned only 1.76 to 1.81 %.
:Cause: The trim unit was four divider fingers, 0.183 % of resonator 1's copy and 0.192 % of
  resonator 2's, as if a notch moved by the whole relative change of its copy. It moves by about
  0.64 of it. The balance and half-step legs share the unit, and the mid codes had been centred
  on the telescopic cell only.
:Fix: Larger trim sources over shorter dividers (12 fingers over 120 in resonator 1, 4 over 118 in
  resonator 2) make a unit of 0.345 % and 0.327 % of the copy, 0.218 % and 0.211 % of notch a
  code at tt_1p20V_27C. A centring parameter moves the divider's rest fingers from crossed to
  straight in half steps and puts both mid codes within 0.03 % of fs/4 there. Each copy sinks a
  little more, because most of a trim source's current cancels in the crossed legs. A first
  sizing at 0.311 % of resonator 2's copy spanned 6.22 % at tt_1p20V_27C, too little for
  ss_1p08V_85C, where the step is 0.952 of the typical one.
:Run: trim1 and trim2 benches at the four corners before and after, copies bench at
  tt_1p20V_27C (signoff sim, by hand).

Settling bench blind to the common-mode fault
---------------------------------------------

:Symptom: The settling bench gave 0.022 to 0.204 % while a full-scale step from zero gave 0.30 to
  0.85 % over the corners, and the k = 1 cells were never stepped.
:Cause: The bench stepped only a k = 4 cell between -FS and +FS, where the sensed common mode is
  the same at both ends. It read the cell against a driving cell with the same error, and its
  0.5 ns step at trtol = 20 carried numerical errors of the size of the limit.
:Fix: Both cell sizes, steered sources with a copy's capacitance, a loading cell, the bias and dump
  blocks, steps from zero and across the range, and each error checked at a halved time step in
  a row of its own.
:Run: Settling bench at the four corners (signoff sim, by hand).

Held samples inside the Newton tolerance
----------------------------------------

:Symptom: Settling errors changed by 0.19 to 0.23 % between 0.1 and 0.2 ns maximum steps at
  tt_1p20V_27C and ff_1p32V_m20C, single held samples moving by 0.1 uA.
:Cause: At reltol = 1e-3 a node voltage converges only to reltol times its value, 0.65 mV on a
  memory gate, which is 0.1 % of a held current.
:Fix: The settling bench runs at reltol = 1e-4, where the change is at most 0.041 %. It costs 42 to
  47 million device evaluations a corner.
:Run: Settling bench at the four corners at both settings (signoff sim, by hand).

Common-mode sense led by the higher gate
----------------------------------------

:Symptom: The first held sample after a full-scale step was 0.76 % off at ss_1p08V_85C and 0.85 %
  at ss_1p08V_m20C (k = 1), and 0.65 % after a step from zero at k = 4, settling over several
  periods.
:Cause: Both gates were sensed in parallel in weak inversion against one reference, so the higher
  gate dominated and the sensed common mode moved by 15 to 20 mV at full scale. The loop moved
  the correction with every step, and with the two sides at different currents the unsettled
  common mode left a differential error.
:Fix: One pair for each gate against vcm, each on one sink unit, so the pairs balance at the mean
  of the gates. The worst error is 0.077 % at tt_1p20V_27C and 0.048 % at ff_1p32V_m20C, and the
  k = 4 cell is within 0.18 % at every corner. The static error rose by up to 0.16 points,
  because the old sense let the gate mean sag at full scale, which had lowered the high side's
  current.
:Run: Settling and loops benches at the four corners (signoff sim, by hand).

Slow regulation tail in a k = 1 cell
------------------------------------

:Symptom: After the sense was mended the k = 1 cell's first held sample is still 0.45 to 0.48 %
  off at ss_1p08V_85C and 0.53 to 0.77 % at ss_1p08V_m20C, while the k = 4 cell gives at most
  0.18 %.
:Cause: Found in part. With the correction held at a fixed voltage, or the common-mode capacitor
  halved, the -FS to +FS error at ss_1p08V_85C stayed at 0.43 %. The low-current gate is still
  about 1 mV from its settled value when the memory switch opens, and decays with about 2.7 ns,
  the slow pole of the gate resistor and capacitor. Why the k = 1 cell is twice as slow as the
  k = 4 cell is not known. Its fixed-size park and clear switches and fixed wire loads are the
  parts that do not scale with k.
:Fix: See "Memory switch in its body-effect dead band".
:Run: Settling bench at ss_1p08V_85C by hand, with the correction tied to a source and with the
  capacitor halved.

Memory switch in its body-effect dead band
------------------------------------------

:Symptom: After the common-mode sense was mended, the k = 1 cell's first held sample after a
  full-scale step was still 0.48 % off at ss_1p08V_85C and 0.77 % at ss_1p08V_m20C, while the
  k = 4 cell gave at most 0.18 %. Pinning the cell's correction, halving the common-mode
  capacitor or holding the k = 4 sources at zero did not help, and a loading cell replaced by
  fixed sources gave 0.14 %.
:Cause: The low-current gate sits near 0.58 V at the slow corners, where the switch's NMOS half is
  off and its PMOS half, with its well at vdd, is 37 kohm a unit. After the step the amplifier
  pulled its output 150 mV below the gate, its device left saturation, and the next cell's input
  node stayed 10 to 30 mV low through the measurement window. The cell's output conductance turned
  that into current. The k = 1 cell's 0.36 J full scale puts its low gate deeper into the dead band
  than the k = 4 cell's 0.30 J.
:Fix: The switch PMOS and its dummy sit in an n-well tied to the memory gate, at 1.6 um a k. An
  off PMOS of the same size takes the other side's amplifier output into the well, so the drain
  junction does not kick the held gate when the output is parked (without it the static error
  rose from 0.98 to 1.23 %). The settling error is 0.077, 0.198, 0.269 and 0.054 % (tt, ss cold,
  ss hot, ff). The full 2.4 um in the well left the k = 4 cell 0.34 % short at ss_1p08V_85C. The
  drain excursion at ss_1p08V_m20C rose from 0.099 to 0.108 V. The well-to-substrate capacitance
  is an estimate (5 fF and 2 fF a k on each gate), because the kit's extraction deck gives no
  n-well junction values.
:Run: Settling bench at the four corners and loops bench at both slow corners (signoff sim at
  3fc34b8). By hand at ss_1p08V_m20C: settling decks with the loading cell, the correction, the
  k = 4 sources, the fixed parts and the step size each isolated, the switch's conductance against
  node voltage and well connection, and a single-sided loop gain with a full-scale dc signal.

Time-step stops of the whole circuit at the slow corners
--------------------------------------------------------

:Symptom: In the sign-off run of 2214bb2 the modulator bench stopped on 'timestep too small'
  (1.25e-21 s) at 0.448 us at ss_1p08V_m20C and at 1.848 us at ss_1p08V_85C, where the circuit
  before the common-mode sense of each gate and the trim sized in notch had converted.
:Cause: Numerical, not a node of the design. The step fell to the minimum step over eight and the
  Newton iteration still failed to converge, with no node recorded. The deck cut to 0.6 us stopped
  at the same instant with the iteration limit raised from 10 to 100. It ran through with gear
  integration, and with 1 Tohm added from any one of four unrelated sets of memory-cell nodes to
  ground (the common-mode capacitor nodes, the gates, the sense nodes, or the correction and
  amplifier drains). The earlier cell's single sensing pair ran through in the same way, so the
  stop moves with any small change of the circuit.
:Fix: Not found. The whole-circuit benches add 1 Tohm from every node to ground (rshunt), a
  picoampere at a volt. With it the modulator bench converted at both slow corners (0.854 dB of
  gain error at ss_1p08V_m20C, 2.36 dB at ss_1p08V_85C) and the ringing bench ran through at all
  four corners, but the modulator bench started through its own calibration stopped the same way
  at 9.32 us at ss_1p08V_m20C. The modulator bench now integrates with gear, at 1.30 million
  device evaluations a period at tt_1p20V_27C against 1.00 million with trapezoidal integration,
  and its gain error there moved from 2.18 dB to 1.99 dB. After the memory switch was moved into
  a well on its gate, the ringing bench stopped at ss_1p08V_m20C at 2.97 us (trapezoidal, sign-off
  run of 1379554) and at 2.07 us (gear, by hand), and the modulator bench started through its own
  calibration stopped at 9.70 us with gear (by hand). Every stop so far lies 0.75 to 1.34 ns after
  the clock source's last forced point at 22 ns of the period, where the step grows towards the
  next edge. The gear deck with forced points every 0.5 ns up to the edge ran past 2.07 us to
  3 us, which is one more perturbation and not yet a cure. By hand on the deck of signoff sim at
  a61bfd2 for ss_1p08V_m20C: the ringing bench with a maximum step of 0.5 ns in place of 1 ns ran
  through to 8.4 us (trapezoidal; notch error 0.262 %, pole radius 0.951, trim 15, balance 8);
  with the comparator bridge's delays at 2 ns in place of the default 1 ns it stopped later, at
  8.224 us; the modulator bench started through its own calibration with those 2 ns delays and
  gear ran through to 10.75 us and converted (gain error 0.80 dB). A maximum step below the
  bridge's delay is the likely cure; it is not yet in the benches, nor run at the other corners.
  With the copies on the memory capacitors the ringing bench stopped at ss_1p08V_85C at
  4.62345 us, in the balance search (trapezoidal, sign-off run of 4887f3f). By hand on that deck
  it stopped at 0.523 us with gear, and at the same 4.62345 us with the logic's sense bridge given
  thresholds at 0.4 and 0.6 of the digital supply in place of one at half, so the comparator's
  decision crossing is not the cause; with resonator 2's centre one count lower it stopped at
  1.47392 us, with the iteration limit at 10 and at 100 alike. These stops lie 1.5 and 1.9 ns
  after the 22 ns point of the period.
:Run: Modulator bench to 0.6 us at ss_1p08V_m20C by hand on copies of 2214bb2 (six variants), the
  whole bench at both slow corners, the same started through its own calibration at
  ss_1p08V_m20C, the ringing bench at the four corners, and the modulator bench with gear at
  tt_1p20V_27C (signoff sim, by hand at 66944e3). Ringing bench in the sign-off run of 1379554,
  and by hand at ss_1p08V_m20C with gear and with the forced clock points. Ringing and modulator
  decks of signoff sim at a61bfd2 for ss_1p08V_m20C, by hand, with the variants named above.
  Ringing deck of signoff sim at 4887f3f for ss_1p08V_85C by hand with gear and with the bridge
  thresholds, and with resonator 2's centre at 5 with either iteration limit.

Ring record past its test-mode window
-------------------------------------

:Symptom: The first ringing run to finish at tt_1p20V_27C gave resonator 1 at +0.599 % of fs/4 with
  a pole radius of 0.930, while its first 20 samples alone fit +0.188 % and 0.960.
:Cause: Resonator 1's test mode ended at 7.45 us, but its ring started at 6.958 us, so the last
  four of its 24 samples fell after the window had closed, and the 24th was already disturbed.
:Fix: Resonator 1's window now ends at 7.6 us and resonator 2's starts at 7.65 us. The deck
  prints the end of each window, and ringing_post.py fails on a sample that falls after it.
:Run: Ringing bench at tt_1p20V_27C (signoff sim, by hand at 66944e3), its samples refitted by hand.

Calibrated notch under mismatch
-------------------------------

:Symptom: The first ringing runs to finish on mismatch samples left resonator 2 at -1.18, -1.34,
  -2.15 and +1.75 % of fs/4 after calibration on four of the five samples at tt_1p20V_27C (0.157 %
  on the fifth), while without mismatch both resonators lie within 0.19 % at three corners.
:Cause: Not found. The trim searches ended on codes 9, 7, 8, 19 and 13 against 17 without
  mismatch, up to ten codes of 0.21 % from it, so a mismatch offset in the cells, the copies or
  the comparator misleads the search's sign decisions.
:Fix: None yet.
:Run: Ringing bench in the sign-off run of 1379554.

First held sample short of its step at the slow corners
-------------------------------------------------------

:Symptom: Read as the loading cell's memory switch opens, the first sample after a full-scale step
  was 0.368 % short at ss_1p08V_m20C and 0.587 % at ss_1p08V_85C, and 0.450 % and 0.756 % read
  from the cell's own memory pair late in hold (steps from +FS and -FS to zero the worst), while
  the settling bench gave 0.198 % and 0.269 % there.
:Cause: Two. The bench averaged the output current over 20 to 24 ns of the period. When hold
  begins the loading cell's input node is displaced and recovers over about 6 ns, and the output
  current carries that recovery with the opposite sign to the held error, so the average hid part
  of it. In the cell, the gate resistor of 8 kohm a unit on the 0.18 pF gate capacitor put the
  regulation loop's slow closed-loop pole at C(R + 1/gm1), about 2.3 ns at ss_1p08V_85C, so the
  capacitor was still charging through its resistor when the switch opened, and the isolated gate
  then took the capacitor's lagging voltage.
:Fix: The bench reads each first sample over the 0.3 ns before the loading cell's memory switch
  opens and from the memory pair (row settling_held), for steps from zero, across the range and
  back to zero of both cell sizes, at trtol = 1: at trtol = 20 a first sample moved by up to
  0.12 % between maximum steps of 0.1, 0.2 and 0.4 ns. The gate resistor is 5.6 kohm a unit. The
  worst readings are 0.172 % (switch) and 0.260 % (memory pair, k = 1 cell, step from zero) at
  ss_1p08V_m20C, with the regulation loop at 61.3 degrees or more. The static error at
  ss_1p08V_85C rose from 1.81 to 2.03 %. A resistor of 4.8 kohm left 60.0 degrees at
  ss_1p08V_m20C, a gate capacitor cut by a quarter 54.8 degrees, and twice the amplifier's
  current raised the static error to 2.4 %. Read from the memory pair, the k = 1 cell's first
  sample after a step from zero at ss_1p08V_m20C is 0.26 % off, against 0.12 % with 8 kohm; it
  grew as the resistor fell, halving the common-mode capacitor did not change it, and its cause
  is not found.
:Run: Settling bench of f5d6d86 at the four corners (sign-off run of f5d6d86) and on the cell of
  da5dab9 at both slow corners (signoff sim by hand), loops and trim benches at the four corners (signoff sim by
  hand); settling decks at both slow corners and loops decks at the four corners, by hand, for
  the resistor at 0.6 and 0.7 of 8 kohm, the gate capacitor at 0.75, the amplifier at 0.5 J and
  the common-mode capacitor halved; the settling deck at ss_1p08V_m20C at maximum steps of 0.1,
  0.2 and 0.4 ns, at trtol = 20 and 1.

Calibrated notch off at both slow corners with the faster gate network
----------------------------------------------------------------------

:Symptom: With the memory gate resistors at 5.6 kohm a unit, resonator 1's notch after calibration
  is 0.702 % off at ss_1p08V_m20C (trim 15, balance 2) and 0.893 % at ss_1p08V_85C (trim 6,
  balance 15, its top code), against 0.190 % at ss_1p08V_85C with 8 kohm; 0.158 % at
  tt_1p20V_27C and 0.031 % at ff_1p32V_m20C.
:Cause: The two resonators' notches moved apart over the corners. Every copy's gate sat on its
  memory transistor's gate, the fast node of the cell's regulation loop, and the copies on a
  second integrator (the feedback copy with its trim divider, and the output copy) put 195 fingers
  there in resonator 2 and 262 in resonator 1: ten times resonator 2's 20-finger memory
  transistor and three times resonator 1's 80. Rung alone at the mid codes in
  the whole circuit, resonator 2 sat 0.53 % below resonator 1 at tt_1p20V_27C, 0.73 % below at
  ss_1p08V_m20C, 0.11 % above at ff_1p32V_m20C and 2.36 % above at ss_1p08V_85C, where the
  balance reaches 1.55 % above its mid code. The copies' static gains at ss_1p08V_85C lay within
  0.3 % of their values at tt_1p20V_27C, so the drift came from the cells' dynamics under that
  load, not from the copies' ratios. At ss_1p08V_m20C the whole circuit put resonator 1 0.73 %
  above resonator 2, where the trim benches' slices put them 0.07 % apart, so the balance search
  had to end well below its mid code.
:Fix: The memory cell's gate pins are the capacitors' nodes behind the gate resistors, and every
  copy hangs there, so a copy's gate adds to the capacitor and never loads the fast node. On the
  same mid codes resonator 2 then sat 1.08, 1.01, 0.92 and 0.50 % below resonator 1 (tt, ss cold,
  ss hot, ff): the two move together within 0.6 %. The feedback copies' centres went from -2 to 0
  (resonator 1) and from -6 to 6 (resonator 2) to put the mid codes back on fs/4 at
  tt_1p20V_27C. After calibration the worse resonator is at 0.070, 0.265 and 0.088 % at
  tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_m20C (balance 7, 7 and 11). At ss_1p08V_85C the
  ringing bench stops on 'timestep too small' in the balance search, so that corner has no figure
  yet; rung at the mid codes there, the two resonators sit at -1.301 and -1.315 % of fs/4.
  The move narrowed resonator 2's trim span at ss_1p08V_85C to 5.99 % (trim2 bench), under its
  6 %. With that resonator's divider rest legs at 22 fingers in place of 24, which widens its trim
  step by 1.7 %, it was 6.10 % there; that change is not yet in the circuit.
:Run: The ringing bench's whole circuit with static code sources in place of notch_cal, each
  resonator rung alone from one kick at the mid codes, 0.5 ns maximum step, at the four corners
  on f5d6d86 and with the copies moved, and at ss_1p08V_85C with the centres re-set (by hand); the model's copy-gain deck at tt_1p20V_27C and
  ss_1p08V_85C (by hand); trim benches at tt_1p20V_27C, and trim2 at ss_1p08V_85C and ff_1p32V_m20C on 4887f3f and at
  ss_1p08V_85C with 22 rest fingers (by hand); ringing bench in the sign-off run of 4887f3f

Sign-off run past CI's two hours
--------------------------------

:Symptom: The sign-off run of 4887f3f did not end within CI's 120 minutes. In a `.ci/run` of the
  same commit on this machine, with other runs sharing it part of the time, its ringing runs took
  about 79 minutes each and its modulator runs about 46; the nine ringing runs (four corners and
  five mismatch samples) put two in series on one core, with the modulator, settling, model and
  trim benches after them.
:Cause: The whole-circuit decks spent most of their time points on settings, not on the circuit.
  The clock source's points every 0.5 ns through the comparator's decision window were
  breakpoints, and after each one the simulator cuts the step to a tenth of the gap, so the window
  took about 90 of the 141 time points of a period. Between edges the step was held by the
  charge on femtofarad nodes, under ngspice's default charge floor of 1e-14 C.
:Fix: The clock source has its edges only, and the runs take a maximum step of 0.5 ns, which
  still carries time points through the decision window (at 1 ns, with no forced points, 7 of 46
  decisions differed from a run at a 0.1 ns maximum step), and a charge floor of 1e-13 C. Over
  the first 1.5 us of the ringing deck at tt_1p20V_27C this took 28896 Newton iterations against
  38544, with the same 46 decisions as the 0.1 ns run, and left resonator 2 within 0.26 mV of it
  where the old deck was 0.44 mV off (of 36 mV). A floor of 3e-13 C or 1e-12 C saved 8 % more but
  moved the state by 1.7 to 2.2 mV and, at 3e-13 C, changed a decision; abstol and vntol raised
  tenfold saved 2 %; xtrtol 40 changed nothing; reltol 2e-3 cost more. The modulator bench (gear)
  costs 851616 device evaluations a period at tt_1p20V_27C, against 1323126, and a run took 25
  minutes with seven runs sharing the machine; a ringing run took 40 minutes. The ringing bench
  stays trapezoidal: with gear its runs had not ended after 41 minutes with four sharing the
  machine. On the new settings the ringing bench stops on 'timestep too small' at both slow
  corners in the calibration (4.49 us at ss_1p08V_m20C, 4.00 us at ss_1p08V_85C), where before it
  stopped at ss_1p08V_85C only; see 'Time-step stops of the whole circuit at the slow corners'.
  The sign-off run of 7cf48bb then ended its rows in 110 minutes, and its fault stage re-ran the
  settling bench at four corners for the memory capacitor fault for over 18 minutes more. That
  fault is now caught by the trim_centre row, one trim2 run at tt_1p20V_27C (69.9 % against
  0.3 %, by hand); the settling row still gates every build.
:Run: The ringing deck of signoff sim at 4887f3f for tt_1p20V_27C cut to 1.5 us, by hand, in
  eighteen variants (forced points or none; maximum step 0.1, 0.5 and 1 ns; charge floor,
  tolerances, gear); the modulator bench at tt_1p20V_27C and both slow corners and the ringing
  bench at the four corners with the new settings, trapezoidal and gear (signoff sim, by hand).

Memory cells slowed by the copies on their capacitors
-----------------------------------------------------

:Symptom: With each integrator's memory cell carrying the copies that the resonators hang on its
  gate pins, the first held sample after a full-scale step was 1.754 % short for resonator 2's
  second integrator at tt_1p20V_27C (1.763 % from the memory pair), against 0.3 %; resonator 1's
  second integrator read 0.298 % there. The settling bench read cells with nothing on those pins,
  at 0.070 to 0.172 %.
:Cause: Since the copies moved onto the memory capacitors' nodes, their gates add to C in the
  cell's slow closed-loop pole C(R + 1/gm1), for which the gate resistor and the 0.18 pF a unit
  were sized. By ac at the operating point at tt_1p20V_27C the copies put 165 fF on each gate pin
  of resonator 2's second integrator, against its 174 fF capacitor and 28 fF of memory gate;
  274 fF on resonator 1's second integrator (against 4 x 174 fF), and 181 and 42 fF on the first
  integrators. The same figures lie within 5 % at the other corners.
:Fix: Each memory capacitor gives up the copies' gate capacitance (the cell's ccopy, set in the
  resonator from those figures), so every cell holds on the bare cell's total: within 0.16 % at
  tt_1p20V_27C (hold_capacitance row), and -9.5 to +12.7 % at the other corners, where the kit's
  capacitor moves and the copies' gates do not. Resonator 2's second integrator keeps a 2.4 um
  square of 9 fF. The settling bench reads all four integrators' cells with their copies, each in
  a slice of its own bias, dump and clock generator. With the four cells and their loads on one
  bias block and one dump, the cells with the capacitors so cut read 0.271, 0.346, 0.338 and
  0.321 % (tt, ss cold, ss hot, ff); one cell alone with its copies at ss_1p08V_85C read 0.047 %
  (0.139 % from the memory pair), so most of that came from the other cells' steps on the shared
  lines, not from the cell. In slices with a bias block and dump each and one clock generator,
  the worst first samples are 0.071, 0.123, 0.110 and 0.071 % (tt, ss cold, ss hot, ff), and
  0.043, 0.259, 0.156 and 0.058 % from the memory pair (sign-off run of 6b387a7). Better settling raised both notches at the
  mid codes, by 1.0 % for
  resonator 2 and 0.32 % for resonator 1 at tt_1p20V_27C, and the feedback copies' centres went
  from 6 to -4 and from 0 to -3 counts.
:Run: Settling bench with the loaded cells on the circuit before the change at tt_1p20V_27C, and
  on one bias block at the four corners after it; a deck of resonator 2's second integrator alone
  at ss_1p08V_85C, with its copies, without them, and with the gate resistor at 0.7 and 0.5 of
  its value (no gain); capacitance decks (ac at the operating point) at the four corners; the
  settling bench in slices at the four corners (all signoff sim by hand), and the sign-off run
  of `.ci/run` on a fresh clone of 6b387a7.

Resonator 2's trim span short at ss_1p08V_85C
---------------------------------------------

:Symptom: Resonator 2's notch spanned 5.99 % from trim code 0 to 31 at ss_1p08V_85C (-4.70 to
  +1.29 % of fs/4), under the trim_span row's 6 %, after the copies moved onto the memory
  capacitors; it held at the other corners.
:Cause: With the copies' gates on its capacitor, resonator 2's second integrator settled slowly
  (1.754 % short at tt_1p20V_27C). When only the memory capacitors changed (previous entry), with the
  divider and centres as they were, the span there rose to 6.54 %, so the slow cell, not the
  divider, had narrowed it; the hand-run change to 22 rest legs (6.10 %) is not taken.
:Fix: The settling repair above. With the capacitors giving up the copies' gates and the centres
  re-set, the span is 6.56, 6.61, 6.37 and 6.46 % (tt, ss cold, ss hot, ff).
:Run: trim2 bench at ss_1p08V_85C before the centres moved (6.54 %, signoff sim by hand), and
  at the four corners in the sign-off run of 6b387a7.
