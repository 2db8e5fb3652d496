input bench: delivered share of a full-scale differential source current, unmuted and muted, into a bus held at V_in

* supplies and reference currents
vanalog vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vdigital vddd 0 {vdd_digital}
vreference refsupply 0 {vdd}
ireference refsupply ib 10u
idump_reference refsupply ib_dump 10u

* bias block, and V_in as a memory cell's input node sets it: an amplifier unit at its current under vba
.param unit_w=2u unit_l=0.5u unit_current=3.125u
ireference_bias refsupply ib_bias 10u
xbias ib_bias vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xreplica vdd vba replica 0 sg13_lv_nmos w={unit_w} l={unit_l}
ireplica replica 0 {unit_current}
evin vin 0 replica 0 1

* bus held at V_in, dump held by its own block
vbus_p bus_p vin 0
vbus_n bus_n vin 0
xdump vba ib_dump dump vdd 0 dump unit_w={unit_w} unit_l={unit_l}

* source: 20 uA a side through 100 kohm around the input node's 0.15 V
* segment k covers periods 4k to 4k+3: full scale up and down unmuted, the same muted, then zero
* unmuted and muted
.param rs=100k swing={20u*rs} period=25n start=5n edge=0.5n
.param t1={start+4*period} t2={start+8*period} t3={start+12*period} t4={start+16*period} t5={start+20*period}
vsource_p source_p 0 pwl(0 {0.15+swing} {t1} {0.15+swing} {t1+edge} {0.15-swing} {t2} {0.15-swing} {t2+edge} {0.15+swing}
+ {t3} {0.15+swing} {t3+edge} {0.15-swing} {t4} {0.15-swing} {t4+edge} 0.15)
vsource_n source_n 0 pwl(0 {0.15-swing} {t1} {0.15-swing} {t1+edge} {0.15+swing} {t2} {0.15+swing} {t2+edge} {0.15-swing}
+ {t3} {0.15-swing} {t3+edge} {0.15+swing} {t4} {0.15+swing} {t4+edge} 0.15)
rsource_p source_p feed_p {rs}
rsource_n source_n feed_n {rs}
vfeed_p feed_p inp 0
vfeed_n feed_n inn 0

* control through kit buffers
vphase phase_in 0 pulse(0 {vdd_digital} {start} 100p 100p {period/2-100p} {period})
vmute mute_in 0 pwl(0 0 {t2-period/4} 0 {t2-period/4+0.1n} {vdd_digital} {t4-period/4} {vdd_digital} {t4-period/4+0.1n} 0
+ {t5-period/4} 0 {t5-period/4+0.1n} {vdd_digital})
xbuffer_ph ph phase_in vddd 0 sg13g2_buf_1
xbuffer_mute mute mute_in vddd 0 sg13g2_buf_1

xdut inp inn bus_p bus_n mute ph dump ib vdd_dut vddd 0 input

.options method=gear reltol=1e-4

.control
set num_threads=1
save vbus_p#branch vbus_n#branch vfeed_p#branch vfeed_n#branch vdut#branch inp inn
tran 50p 655n 0 0.5n

* currents late in the last phase-1 window of each segment
let k = 0
while k < 6
  let from = 5n + (4*k+3)*25n + 7n
  let to = from + 4n
  meas tran bus_p avg vbus_p#branch from=from to=to
  meas tran bus_n avg vbus_n#branch from=from to=to
  meas tran feed_p avg vfeed_p#branch from=from to=to
  meas tran feed_n avg vfeed_n#branch from=from to=to
  meas tran node_p avg v(inp) from=from to=to
  meas tran node_n avg v(inn) from=from to=to
  let out{$&k} = bus_p - bus_n
  let in{$&k} = feed_p - feed_n
  let node{$&k} = (node_p + node_n)/2
  let k = k + 1
end
let share = (out0 - out1)/(in0 - in1)
let share_muted = abs((out2 - out3)/(in2 - in3))
let node_unmuted_v = node4
let node_muted_v = node5
let node_shift_mv = 1000*abs(node4 - node5)
let in_ua = 1e6*(in0 - in1)/2

* standing current over the zero-signal unmuted periods
meas tran supply avg vdut#branch from={5n+16*25n} to={5n+20*25n}
let i_vdd_ua = -1e6*supply

echo "share = $&share"
echo "share_muted = $&share_muted"
echo "node_unmuted_v = $&node_unmuted_v"
echo "node_muted_v = $&node_muted_v"
echo "node_shift_mv = $&node_shift_mv"
echo "in_ua = $&in_ua"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
