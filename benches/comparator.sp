comparator bench: offset and memory by successive approximation over clock cycles, decision delay, supply current
.param vdd=1.2 vdd_digital=1.2
.param period=25n start=5n

* supplies and reference current
* everything ramps up from zero and the run starts with uic, because the operating point
* of the clock generator's latches does not always converge at the slow cold corner
vanalog vdd 0 pwl(0 0 2n {vdd})
vdigital vddd 0 pwl(0 0 2n {vdd_digital})
vclocks clocksupply 0 pwl(0 0 2n {vdd_digital})
vreference refsupply 0 pwl(0 0 2n {vdd})
ireference refsupply ib pwl(0 0 2n 10u)

* clock
vsource clksource 0 pulse(0 {vdd_digital} {start} 100p 100p {period/2-100p} {period})
rsource clksource clk 50
xclock clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb clocksupply 0 clkgen

* memory-cell stand-ins
* each side is a current source on a cell node that a kit PMOS switch puts onto the
* comparator in phase 2, and another onto a 0.7 V node in phase 1
vpark park 0 pwl(0 0 2n 0.7)
bcell_p 0 cell_p i=0.5u*v(stimulus)
bcell_n 0 cell_n i=-0.5u*v(stimulus)
xnode_p cell_p 0 cap_cmim w=7u l=7u
xnode_n cell_n 0 cap_cmim w=7u l=7u
xswitch_p cell_p p2b inp vdd sg13_lv_pmos w=2u l=0.13u
xswitch_n cell_n p2b inn vdd sg13_lv_pmos w=2u l=0.13u
xpark_p cell_p p2 park vdd sg13_lv_pmos w=2u l=0.13u
xpark_n cell_n p2 park vdd sg13_lv_pmos w=2u l=0.13u

xdut inp inn lat out outb ib vdd vddd 0 comparator

* stimulus schedule
* cycle k starts at start+k*period, and every change falls 2 ns into phase 1.
* cycles 1 to 9 search the plain threshold. Cycles 10 to 21 alternate +30 uA with a
* search step around it, and cycles 22 to 33 do the same after -30 uA. Cycles 34 to 37
* flip the output with 1 uA beyond the threshold for the delay.
vplain plain 0 pwl(0 0 {start+period+2n} 0 {start+period+2.1n} 1 {start+10*period+2n} 1 {start+10*period+2.1n} 0)
vpositive positive 0 pwl(0 0 {start+10*period+2n} 0 {start+10*period+2.1n} 1 {start+22*period+2n} 1 {start+22*period+2.1n} 0)
vnegative negative 0 pwl(0 0 {start+22*period+2n} 0 {start+22*period+2.1n} 1 {start+34*period+2n} 1 {start+34*period+2.1n} 0)
vlarge large 0 pulse(0 1 {start+10*period+2n} 100p 100p {period-100p} {2*period})
vflip flip 0 pwl(0 0 {start+34*period+2n} 0 {start+34*period+2.1n} -30 {start+35*period+2n} -30 {start+35*period+2.1n} 1
+ {start+36*period+2n} 1 {start+36*period+2.1n} 30 {start+37*period+2n} 30 {start+37*period+2.1n} -1)
vnear near 0 pwl(0 0 {start+35*period+2n} 0 {start+35*period+2.1n} 1 {start+36*period+2n} 1 {start+36*period+2.1n} 0
+ {start+37*period+2n} 0 {start+37*period+2.1n} 1)
bstimulus stimulus 0 v=v(plain)*v(search_a) + (1-v(large))*(v(positive)*(v(search_a) + v(search_b))
+ + v(negative)*(v(search_a) + v(search_c))) + 30*v(large)*(v(positive) - v(negative)) + v(flip) + v(near)*v(search_a)

* successive approximation
* in a 2 ns window of phase 1 each search node moves (1 V per uA) by a halving step,
* down if the previous decision was 1. The searches after a large input start from the
* plain threshold with a smaller first step.
vwindow window 0 pulse(0 1 {start+3n} 100p 100p 1.9n {period})
vupdate_a update_a 0 pwl(0 0 {start+2*period} 0 {start+2*period+0.1n} 1 {start+10*period} 1 {start+10*period+0.1n} 0)
vupdate_b update_b 0 pwl(0 0 {start+12*period} 0 {start+12*period+0.1n} 1 {start+23*period} 1 {start+23*period+0.1n} 0)
vupdate_c update_c 0 pwl(0 0 {start+24*period} 0 {start+24*period+0.1n} 1 {start+35*period} 1 {start+35*period+0.1n} 0)
bdecision decision 0 v=v(out) > 0.5*v(vddd) ? -1 : 1
bstep_a search_a 0 i=-0.5m*v(window)*v(update_a)*v(decision)*2*pow(0.5, floor((time-(start+2*period))/period))
bstep_b search_b 0 i=-0.5m*v(window)*v(update_b)*v(large)*v(decision)*0.5*pow(0.5, floor((time-(start+12*period))/(2*period)))
bstep_c search_c 0 i=-0.5m*v(window)*v(update_c)*v(large)*v(decision)*0.5*pow(0.5, floor((time-(start+24*period))/(2*period)))
csearch_a search_a 0 1p
csearch_b search_b 0 1p
csearch_c search_c 0 1p
rsearch_a search_a 0 1e12
rsearch_b search_b 0 1e12
rsearch_c search_c 0 1e12

* the searches end on steps of a few tens of microvolts at the latch, which the default
* 1e-3 tolerance would flip, and gear integration avoids the kit's timestep failures
.options reltol=1e-4 method=gear

.control
save vddd lat out inp inn search_a search_b search_c stimulus vanalog#branch vdigital#branch
tran 200p 955n uic
let period = 25n
let start = 5n
meas tran supply find v(vddd) at=start
let half = 0.5*supply

* thresholds after the plain search and after +30 uA and -30 uA
let at_a = start + 10*period + 10n
let at_b = start + 23*period + 10n
let at_c = start + 35*period + 10n
meas tran threshold find v(search_a) at=at_a
meas tran shift_positive find v(search_b) at=at_b
meas tran shift_negative find v(search_c) at=at_c
let offset_ua = abs(threshold)
let memory_pct = 100/30*max(abs(shift_positive), abs(shift_negative))

* decision delay, 1 uA beyond the threshold after a full-scale opposite decision
let from_up = start + 35*period + 12n
let from_down = start + 37*period + 12n
meas tran delay_up trig v(lat) val=half rise=1 td=from_up targ v(out) val=half rise=1 td=from_up
meas tran delay_down trig v(lat) val=half rise=1 td=from_down targ v(out) val=half fall=1 td=from_down
let delay_ns = 1e9*max(delay_up, delay_down)

* supply current over whole periods, both comparator supplies
let from_i = start + 10*period
let to_i = start + 34*period
meas tran ianalog avg vanalog#branch from=from_i to=to_i
meas tran idigital avg vdigital#branch from=from_i to=to_i
let i_vdd_ua = -1e6*(ianalog + idigital)

echo "offset_ua = $&offset_ua"
echo "memory_pct = $&memory_pct"
echo "delay_ns = $&delay_ns"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
