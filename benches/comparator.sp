comparator bench: offset at mid code and at every trim code by successive approximation over clock cycles, memory, decision delay, supply current
.param vdd=1.2 vdd_digital=1.2
.param period=25n start=5n first={start+8*period}
.param sweep_start={first+38*period} segment={9*period}
.param full=50

* supplies and reference current
* everything ramps up from zero and the run starts with uic, because the operating point
* of the clock generator's latches does not always converge at the slow cold corner
vanalog vdd 0 pwl(0 0 2n {vdd})
vdigital vddd 0 pwl(0 0 2n {vdd_digital})
vclocks clocksupply 0 pwl(0 0 2n {vdd_digital})
vreference refsupply 0 pwl(0 0 2n {vdd})
ireference refsupply ib pwl(0 0 2n 10u)
vcontrol controlsupply 0 pwl(0 0 2n {vdd_digital})

* clock
vsource clksource 0 pulse(0 {vdd_digital} {start} 100p 100p {period/2-100p} {period})
rsource clksource clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb clocksupply 0 clkgen

* bias block, and v_in where a memory cell's bus and the dump sit: an amplifier unit at its current under vba
ibias refsupply ib_bias pwl(0 0 2n 10u)
xbias ib_bias vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xreplica vdd vba replica 0 sg13_lv_nmos w=2u l=0.5u
ireplica replica 0 3.125u
epark park 0 replica 0 1

* memory-cell stand-ins
* each side is a current source on a cell node that a kit NMOS switch puts onto the
* comparator in phase 2, and another onto the node at v_in in phase 1
bcell_p 0 cell_p i=0.5u*v(stimulus)
bcell_n 0 cell_n i=-0.5u*v(stimulus)
xnode_p cell_p 0 cap_cmim w=7u l=7u
xnode_n cell_n 0 cap_cmim w=7u l=7u
xswitch_p cell_p p2 inp 0 sg13_lv_nmos w=2u l=0.13u
xswitch_n cell_n p2 inn 0 sg13_lv_nmos w=2u l=0.13u
xpark_p cell_p p2b park 0 sg13_lv_nmos w=2u l=0.13u
xpark_n cell_n p2b park 0 sg13_lv_nmos w=2u l=0.13u

* offset code through kit buffers
* mid code 8 until the sweep, then codes 0 to 15 for 9 cycles each, every change 2 ns into phase 1
vcode3 code3 0 pwl(0 0 2n {vdd_digital} {sweep_start+2n} {vdd_digital} {sweep_start+2.1n} 0
+ {sweep_start+8*segment+2n} 0 {sweep_start+8*segment+2.1n} {vdd_digital})
vcode2 code2 0 pulse(0 {vdd_digital} {sweep_start+2n+4*segment} 100p 100p {4*segment-100p} {8*segment})
vcode1 code1 0 pulse(0 {vdd_digital} {sweep_start+2n+2*segment} 100p 100p {2*segment-100p} {4*segment})
vcode0 code0 0 pulse(0 {vdd_digital} {sweep_start+2n+segment} 100p 100p {segment-100p} {2*segment})
xbuffer0 offset0 code0 controlsupply 0 sg13g2_buf_1
xbuffer1 offset1 code1 controlsupply 0 sg13g2_buf_1
xbuffer2 offset2 code2 controlsupply 0 sg13g2_buf_1
xbuffer3 offset3 code3 controlsupply 0 sg13g2_buf_1

xdut inp inn lat offset0 offset1 offset2 offset3 out outb ib vba vdd vddd 0 comparator

* stimulus schedule
* cycle k starts at first+k*period, eight periods after the clock starts so that the inputs
* have settled from the supply ramp, and every change falls 2 ns into phase 1.
* cycles 1 to 9 search the plain threshold. Cycles 10 to 21 alternate +50 uA, the full
* state of the holding cell, with a search step around it, and cycles 22 to 33 do the same after -50 uA. Cycles 34 to 37
* flip the output with 1 uA beyond the threshold for the delay. From cycle 38 each code
* gets a search of its own, which starts from zero input.
vplain plain 0 pwl(0 0 {first+period+2n} 0 {first+period+2.1n} 1 {first+10*period+2n} 1 {first+10*period+2.1n} 0)
vpositive positive 0 pwl(0 0 {first+10*period+2n} 0 {first+10*period+2.1n} 1 {first+22*period+2n} 1 {first+22*period+2.1n} 0)
vnegative negative 0 pwl(0 0 {first+22*period+2n} 0 {first+22*period+2.1n} 1 {first+34*period+2n} 1 {first+34*period+2.1n} 0)
vlarge large 0 pulse(0 1 {first+10*period+2n} 100p 100p {period-100p} {2*period})
vflip flip 0 pwl(0 0 {first+34*period+2n} 0 {first+34*period+2.1n} {-full} {first+35*period+2n} {-full} {first+35*period+2.1n} 1
+ {first+36*period+2n} 1 {first+36*period+2.1n} {full} {first+37*period+2n} {full} {first+37*period+2.1n} -1
+ {sweep_start+2n} -1 {sweep_start+2.1n} 0)
vnear near 0 pwl(0 0 {first+35*period+2n} 0 {first+35*period+2.1n} 1 {first+36*period+2n} 1 {first+36*period+2.1n} 0
+ {first+37*period+2n} 0 {first+37*period+2.1n} 1 {sweep_start+2n} 1 {sweep_start+2.1n} 0)
vsweep sweep 0 pwl(0 0 {sweep_start+2n} 0 {sweep_start+2.1n} 1)
bstimulus stimulus 0 v=v(plain)*v(search_a) + (1-v(large))*(v(positive)*(v(search_a) + v(search_b))
+ + v(negative)*(v(search_a) + v(search_c))) + {full}*v(large)*(v(positive) - v(negative)) + v(flip) + v(near)*v(search_a)
+ + v(sweep)*v(search_d)

* successive approximation
* in a 2 ns window of phase 1 each search node moves (1 V per uA) by a halving step,
* down if the previous decision was 1. The searches after a large input start from the
* plain threshold with a smaller first step.
vwindow window 0 pulse(0 1 {start+3n} 100p 100p 1.9n {period})
vupdate_a update_a 0 pwl(0 0 {first+2*period} 0 {first+2*period+0.1n} 1 {first+10*period} 1 {first+10*period+0.1n} 0)
vupdate_b update_b 0 pwl(0 0 {first+12*period} 0 {first+12*period+0.1n} 1 {first+23*period} 1 {first+23*period+0.1n} 0)
vupdate_c update_c 0 pwl(0 0 {first+24*period} 0 {first+24*period+0.1n} 1 {first+35*period} 1 {first+35*period+0.1n} 0)
bdecision decision 0 v=v(out) > 0.5*v(vddd) ? -1 : 1
bstep_a search_a 0 i=-0.5m*v(window)*v(update_a)*v(decision)*2*pow(0.5, floor((time-(first+2*period))/period))
bstep_b search_b 0 i=-0.5m*v(window)*v(update_b)*v(large)*v(decision)*0.5*pow(0.5, floor((time-(first+12*period))/(2*period)))
bstep_c search_c 0 i=-0.5m*v(window)*v(update_c)*v(large)*v(decision)*0.5*pow(0.5, floor((time-(first+24*period))/(2*period)))

* code sweep
* the first cycle of each segment discharges the search node to zero, and the next eight
* step it from 2 uA down to 1/128 of that
bstep_d search_d 0 i=v(sweep)*v(window)*(floor((time-sweep_start)/period) - 9*floor((time-sweep_start)/segment) < 0.5
+ ? 10m*v(search_d)
+ : -1m*v(decision)*pow(0.5, floor((time-sweep_start)/period) - 9*floor((time-sweep_start)/segment) - 1))
csearch_a search_a 0 1p
csearch_b search_b 0 1p
csearch_c search_c 0 1p
csearch_d search_d 0 1p
rsearch_a search_a 0 1e12
rsearch_b search_b 0 1e12
rsearch_c search_c 0 1e12
rsearch_d search_d 0 1e12

* the searches end on steps of a few tens of microvolts at the latch, which the default
* 1e-3 tolerance would flip, and gear integration avoids the kit's timestep failures
.options reltol=1e-4 method=gear

.control
set num_threads=1
save vddd lat out search_a search_b search_c search_d vanalog#branch vdigital#branch inp inn
tran 200p 4767n uic
let period = 25n
let start = 5n
let first = start + 8*period
let sweep_start = first + 38*period
let segment = 9*period

* every measure starts from a value that no measure returns, because a failed
* measure keeps whatever the name held before
let missing = -1e30
let supply = missing
let threshold = missing
let shift_positive = missing
let shift_negative = missing
let delay_up = missing
let delay_down = missing
let ianalog = missing
let idigital = missing
let high_p = missing
let low_p = missing
let high_n = missing
let low_n = missing
let failed = 0

meas tran supply find v(vddd) at=start
let half = 0.5*supply

* thresholds at mid code after the plain search and after +50 uA and -50 uA
let at_a = first + 10*period + 10n
let at_b = first + 23*period + 10n
let at_c = first + 35*period + 10n
meas tran threshold find v(search_a) at=at_a
meas tran shift_positive find v(search_b) at=at_b
meas tran shift_negative find v(search_c) at=at_c

* decision delay, 1 uA beyond the threshold after a full-scale opposite decision
let from_up = first + 35*period + 12n
let from_down = first + 37*period + 12n
meas tran delay_up trig v(lat) val=half rise=1 td=from_up targ v(out) val=half rise=1 td=from_up
meas tran delay_down trig v(lat) val=half rise=1 td=from_down targ v(out) val=half fall=1 td=from_down

* supply current over whole periods, both comparator supplies
let from_i = first + 10*period
let to_i = first + 34*period
meas tran ianalog avg vanalog#branch from=from_i to=to_i
meas tran idigital avg vdigital#branch from=from_i to=to_i

* input nodes 16 ns into each of the cycles 10 to 33, before the latch edge, so at +-50 uA and
* at the search steps
let high_p = 0
let low_p = 1
let high_n = 0
let low_n = 1
let cycle = 10
while cycle < 34
  let at_input = first + cycle*period + 16n
  let level_p = missing
  let level_n = missing
  meas tran level_p find v(inp) at=at_input
  meas tran level_n find v(inn) at=at_input
  if min(level_p, level_n) < -1e29
    echo "measure of the input nodes in cycle $&cycle failed"
    let failed = failed + 1
  end
  let high_p = max(high_p, level_p)
  let low_p = min(low_p, level_p)
  let high_n = max(high_n, level_n)
  let low_n = min(low_n, level_n)
  let cycle = cycle + 1
end

foreach name supply threshold shift_positive shift_negative delay_up delay_down ianalog idigital high_p low_p high_n low_n
  if $name < -1e29
    echo "measure $name failed"
    let failed = failed + 1
  end
end

* threshold at every code
let level = vector(16)
let code = 0
while code < 16
  let at_code = sweep_start + code*segment + 8*period + 10n
  let found = missing
  meas tran found find v(search_d) at=at_code
  if found < -1e29
    echo "measure of code $&code failed"
    let failed = failed + 1
  end
  let level[code] = found
  let code = code + 1
end

echo "thresholds from code 0 to code 15 in uA: $&level"
if failed > 0
  echo "$&failed measures failed, so no figure is printed"
  quit 1
end

let offset_untrimmed_ua = abs(threshold)
let memory_pct = 100/50*max(abs(shift_positive), abs(shift_negative))
let delay_ns = 1e9*max(delay_up, delay_down)
let i_vdd_ua = -1e6*(ianalog + idigital)
let input_deviation_mv = 1e3*max(max(high_p - 0.4, 0.4 - low_p), max(high_n - 0.4, 0.4 - low_n))

* best code and the trim's steps
let trim_code = 0
let widest = level[0] - level[1]
let narrowest = widest
let code = 1
while code < 16
  if abs(level[code]) < abs(level[trim_code])
    let trim_code = code
  end
  if code < 15
    let gap = level[code] - level[code + 1]
    let widest = max(widest, gap)
    let narrowest = min(narrowest, gap)
  end
  let code = code + 1
end
let offset_trimmed_ua = abs(level[trim_code])
let trim_step_ua = (level[0] - level[15])/15
let trim_widest_step_ua = widest
let trim_narrowest_step_ua = narrowest
let threshold_code0_ua = level[0]
let threshold_code15_ua = level[15]
let mid_code_repeat_ua = abs(level[8] - threshold)

echo "offset_untrimmed_ua = $&offset_untrimmed_ua"
echo "offset_trimmed_ua = $&offset_trimmed_ua"
echo "trim_code = $&trim_code"
echo "trim_step_ua = $&trim_step_ua"
echo "trim_widest_step_ua = $&trim_widest_step_ua"
echo "trim_narrowest_step_ua = $&trim_narrowest_step_ua"
echo "threshold_code0_ua = $&threshold_code0_ua"
echo "threshold_code15_ua = $&threshold_code15_ua"
echo "mid_code_repeat_ua = $&mid_code_repeat_ua"
echo "memory_pct = $&memory_pct"
echo "delay_ns = $&delay_ns"
echo "i_vdd_ua = $&i_vdd_ua"
echo "input_deviation_mv = $&input_deviation_mv"
.endc
.end
