comparator offset: threshold at the mid code and at codes 0 and 15, each by an eight-step successive approximation

.include {{header}}
.include {{netlist}}
.param period=25n start=5n first={start+8*period} segment={9*period}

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
* each side is a current source on a cell node that a kit nmos switch puts onto the comparator
* in phase 2, and another onto the node at v_in in phase 1; the differential input is v(search) in ua
bcell_p 0 cell_p i=0.5u*v(search)
bcell_n 0 cell_n i=-0.5u*v(search)
xnode_p cell_p 0 cap_cmim w=7u l=7u
xnode_n cell_n 0 cap_cmim w=7u l=7u
xswitch_p cell_p p2 inp 0 sg13_lv_nmos w=2u l=0.13u
xswitch_n cell_n p2 inn 0 sg13_lv_nmos w=2u l=0.13u
xpark_p cell_p p2b park 0 sg13_lv_nmos w=2u l=0.13u
xpark_n cell_n p2b park 0 sg13_lv_nmos w=2u l=0.13u

* offset code through kit buffers: 8 in the first segment, 0 in the second, 15 in the third,
* every change 2 ns into phase 1
vcode3 code3 0 pwl(0 0 2n {vdd_digital} {first+segment+2n} {vdd_digital} {first+segment+2.1n} 0
+ {first+2*segment+2n} 0 {first+2*segment+2.1n} {vdd_digital})
vcode_low code_low 0 pwl(0 0 {first+2*segment+2n} 0 {first+2*segment+2.1n} {vdd_digital})
xbuffer0 offset0 code_low controlsupply 0 sg13g2_buf_1
xbuffer1 offset1 code_low controlsupply 0 sg13g2_buf_1
xbuffer2 offset2 code_low controlsupply 0 sg13g2_buf_1
xbuffer3 offset3 code3 controlsupply 0 sg13g2_buf_1

xdut inp inn lat offset0 offset1 offset2 offset3 out outb ib vba vdd vddd 0 comparator

* successive approximation
* in a 2 ns window of phase 1 the search node (1 v per ua) moves by a halving step, down if the
* previous decision was 1. the first cycle of each segment discharges it to zero, the next eight
* step it from 2 ua down to 1/128 of that.
vwindow window 0 pulse(0 1 {start+3n} 100p 100p 1.9n {period})
vsearching searching 0 pwl(0 0 {first} 0 {first+0.1n} 1)
bdecision decision 0 v=v(out) > 0.5*v(vddd) ? -1 : 1
bstep search 0 i=v(searching)*v(window)*(floor((time-first)/period) - 9*floor((time-first)/segment) < 0.5
+ ? 10m*v(search)
+ : -1m*v(decision)*pow(0.5, floor((time-first)/period) - 9*floor((time-first)/segment) - 1))
csearch search 0 1p
rsearch search 0 1e12

* the searches end on steps of a few tens of microvolts at the latch, which the default
* 1e-3 tolerance would flip, and gear integration avoids the kit's timestep failures
.options reltol=1e-4 method=gear

.control
set num_threads=1
save vddd out search
tran 200p 880n uic
let period = 25n
let first = 5n + 8*period
let segment = 9*period

* threshold after the eighth step of each segment
let level = vector(3)
let part = 0
while part < 3
  let at = first + part*segment + 8*period + 10n
  let m_threshold = -1e30
  meas tran m_threshold find v(search) at=at
  if m_threshold < -1e29
    echo "measure of segment $&part failed"
    quit 1
  end
  let level[part] = m_threshold
  let part = part + 1
end

* a positive offset means the comparator needs a positive differential input (p above n) to decide 1
let offset_ua = level[0]
let threshold_code0_ua = level[1]
let threshold_code15_ua = level[2]
let step_ua = (level[1] - level[2])/15
print offset_ua threshold_code0_ua threshold_code15_ua step_ua

rusage all
inventory
.endc
.end
