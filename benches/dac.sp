dac bench: step, common mode, kick and disabled output into 0.4 V summing-node stand-ins, output conductance
.param vdd=1.2 vdd_digital=1.2 step=2.6667 kick_size=2
.param period=25n start=1n
.param late={start+0.2n} middle={start+0.75*period}

* supplies, reference current and summing-node stand-ins
vanalog vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vdigital vddd 0 {vdd_digital}
vreference refsupply 0 {vdd}
ireference refsupply ib 10u
vdump dump 0 0.4
voutp outp 0 0.4
voutn outn 0 0.4

* control through kit buffers
* cycle k starts at start+k*period with ph high for its first half. d changes in the
* middle of ph low, en and kick 0.2 ns after ph rises. Cycle 1 has d=1, cycle 2 d=0,
* cycle 3 en=0, and cycles 4 and 5 kick with kneg 0 and 1 while en=0.
vphase phase_in 0 pulse(0 {vdd_digital} {start} 100p 100p {period/2-100p} {period})
vdata data_in 0 pwl(0 {vdd_digital} {middle+period} {vdd_digital} {middle+period+0.1n} 0 {middle+2*period} 0 {middle+2*period+0.1n} {vdd_digital})
venable enable_in 0 pwl(0 {vdd_digital} {late+3*period} {vdd_digital} {late+3*period+0.1n} 0 {late+6*period} 0 {late+6*period+0.1n} {vdd_digital})
vkick kick_in 0 pwl(0 0 {late+4*period} 0 {late+4*period+0.1n} {vdd_digital} {late+6*period} {vdd_digital} {late+6*period+0.1n} 0)
vsign sign_in 0 pwl(0 0 {late+5*period} 0 {late+5*period+0.1n} {vdd_digital} {late+6*period} {vdd_digital} {late+6*period+0.1n} 0)
xbuffer_ph ph phase_in vddd 0 sg13g2_buf_1
xbuffer_d d data_in vddd 0 sg13g2_buf_1
xbuffer_en en enable_in vddd 0 sg13g2_buf_1
xbuffer_kick kick kick_in vddd 0 sg13g2_buf_1
xbuffer_kneg kneg sign_in vddd 0 sg13g2_buf_1

xdut d en kick kneg ph outp outn dump ib vdd_dut vddd 0 dac step={step} kick_size={kick_size}

* output conductance
* two more copies sit steered to their outputs with d=1, outputs at 0.5 V and 0.3 V,
* so their currents are the static characteristic without bias-node recovery
ireference_high refsupply ib_high 10u
ireference_low refsupply ib_low 10u
vhigh_p high_p 0 0.5
vhigh_n high_n 0 0.5
vlow_p low_p 0 0.3
vlow_n low_n 0 0.3
xhigh vddd vddd 0 0 vddd high_p high_n dump ib_high vdd vddd 0 dac step={step} kick_size={kick_size}
xlow vddd vddd 0 0 vddd low_p low_n dump ib_low vdd vddd 0 dac step={step} kick_size={kick_size}

* gear integration, because trapezoidal ringing in the source currents would bias the averages
.options method=gear reltol=1e-4

.control
set num_threads=1
save vdut#branch voutp#branch voutn#branch vhigh_p#branch vhigh_n#branch vlow_p#branch vlow_n#branch
tran 100p 151n
let period = 25n
let start = 1n

* output currents late in each ph high, into each output
let k = 1
while k < 6
  let from = start + k*period + 8n
  let to = start + k*period + 12n
  meas tran into_p avg voutp#branch from=from to=to
  meas tran into_n avg voutn#branch from=from to=to
  let p{$&k} = into_p
  let n{$&k} = into_n
  let k = k + 1
end

let step_ua = 1e6*((p1 - n1) - (p2 - n2))/2
let kick_ua = 1e6*((p4 - n4) - (p5 - n5))/2
let off_ua = 1e6*max(abs(p3), abs(n3))
let cm = vector(5)
let cm[0] = abs(p1 + n1)
let cm[1] = abs(p2 + n2)
let cm[2] = abs(p3 + n3)
let cm[3] = abs(p4 + n4)
let cm[4] = abs(p5 + n5)
let cm_ua = 1e6*vecmax(cm)
meas tran high_p find vhigh_p#branch at=140n
meas tran high_n find vhigh_n#branch at=140n
meas tran low_p find vlow_p#branch at=140n
meas tran low_n find vlow_n#branch at=140n
let gout_us = 1e6*max(abs(high_p - low_p), abs(high_n - low_n))/0.2

* standing current from the analog supply over whole periods
meas tran supply avg vdut#branch from=26n to=151n
let i_vdd_ua = -1e6*supply

echo "step_ua = $&step_ua"
echo "cm_ua = $&cm_ua"
echo "kick_ua = $&kick_ua"
echo "off_ua = $&off_ua"
echo "gout_us = $&gout_us"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
