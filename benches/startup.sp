startup bench: input stage with its bias and dump blocks from supply ramps of 20 ns and 2 us, supply current against its operating point

* supplies and reference current, ramped from 0 V in transient and at their full values at the operating point
.param ramp=20n
vanalog vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdut vdd_dut 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdigital vddd 0 dc {vdd_digital} pwl(0 0 {ramp} {vdd_digital})
ireference vdd ref dc 10u pwl(0 0 {ramp} 10u)

xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* bus held at the dump node's level without loading it
ebus_p bus_p 0 dump 0 1
ebus_n bus_n 0 dump 0 1

* source resistors to the input node's 0.15 V
vsource source 0 0.15
rsource_p source inp 100k
rsource_n source inn 100k

* phase clock as in the input bench, mute low
.param period=25n start=5n
vphase phase_in 0 pulse(0 {vdd_digital} {start} 100p 100p {period/2-100p} {period})
vmute mute_in 0 0
xbuffer_ph ph phase_in vddd 0 sg13g2_buf_1
xbuffer_mute mute mute_in vddd 0 sg13g2_buf_1

xdut inp inn bus_p bus_n mute ph dump ib1 vdd_dut vddd 0 input

.options method=gear reltol=1e-4

.control
set num_threads=1
save vdut#branch vdd inp inn xdut.vbp

* on state
op
let on_ua = -1e6*vdut#branch
let on_node_v = (v(inp) + v(inn))/2
echo "on_ua = $&on_ua"
echo "on_node_v = $&on_node_v"
set on_ua = "$&on_ua"

* supply current over eight periods ending 2 us after each ramp
tran 1n 2.02u 0 5n uic
rusage all
meas tran supply_fast avg vdut#branch from=1.82u to=2.02u
meas tran node_fast avg v(inp) from=1.82u to=2.02u
meas tran vbp_fast avg v(xdut.vbp) from=1.82u to=2.02u
meas tran fast_mid_v find v(vdd) at=10n
let fast_ua = -1e6*supply_fast
let ratio_fast = fast_ua/$on_ua
echo "fast_ua = $&fast_ua"
echo "fast_node_v = $&node_fast"
echo "fast_vbp_v = $&vbp_fast"
echo "ratio_fast = $&ratio_fast"
set ratio_fast = "$&ratio_fast"

alterparam ramp=2u
reset
save vdut#branch vdd inp inn xdut.vbp
tran 1n 4u 0 5n uic
rusage all
meas tran supply_slow avg vdut#branch from=3.8u to=4u
meas tran node_slow avg v(inp) from=3.8u to=4u
meas tran vbp_slow avg v(xdut.vbp) from=3.8u to=4u
meas tran slow_mid_v find v(vdd) at=1u
let slow_ua = -1e6*supply_slow
let ratio_slow = slow_ua/$on_ua
echo "slow_ua = $&slow_ua"
echo "slow_node_v = $&node_slow"
echo "slow_vbp_v = $&vbp_slow"
echo "ratio_slow = $&ratio_slow"

* the ratio further from 1
compose ratios values $ratio_fast $&ratio_slow
let deviation = abs(ratios - 1)
let startup_ratio = ratios[0]
if deviation[1] > deviation[0]
  let startup_ratio = ratios[1]
end
echo "startup_ratio = $&startup_ratio"
inventory
.endc
.end
