dump bench: static level against a memory cell's input node over the load range, and excursion under switching edges

* supplies and reference currents
vanalog vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vreference refsupply 0 {vdd}
ireference_low refsupply ib_low 10u
ireference_zero refsupply ib_zero 10u
ireference_high refsupply ib_high 10u
ireference_sweep refsupply ib_sweep 10u

* bias block; the amplifier unit and its current are the memory cell's
.param unit_w=2u unit_l=0.5u unit_current=3.125u
ireference_bias refsupply ib_bias 10u
xbias ib_bias vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias

* memory cell input node at the same vba, the amplifier's drain at a memory gate level
vmemory_drain memory_drain 0 0.7
xmemory memory_drain vba memory_input 0 sg13_lv_nmos w={unit_w} l={unit_l}
imemory memory_input 0 {unit_current}

* load sweep
iload_sweep 0 out_sweep 0
xsweep vba ib_sweep out_sweep vdd 0 dump unit_w={unit_w} unit_l={unit_l}

* switching edges: 1.5 mA for 1 ns, alternating in sign every 12.5 ns, on a steady load of -200, 0 and +200 uA
.param first=50n period=12.5n
ipositive_low 0 out_low pulse(0 1.5m {first} 0.1n 0.1n 0.9n {2*period})
inegative_low out_low 0 pulse(0 1.5m {first+period} 0.1n 0.1n 0.9n {2*period})
isteady_low out_low 0 200u
xlow vba ib_low out_low vdd 0 dump unit_w={unit_w} unit_l={unit_l}
ipositive_zero 0 out_zero pulse(0 1.5m {first} 0.1n 0.1n 0.9n {2*period})
inegative_zero out_zero 0 pulse(0 1.5m {first+period} 0.1n 0.1n 0.9n {2*period})
xzero vba ib_zero out_zero vdd_dut 0 dump unit_w={unit_w} unit_l={unit_l}
ipositive_high 0 out_high pulse(0 1.5m {first} 0.1n 0.1n 0.9n {2*period})
inegative_high out_high 0 pulse(0 1.5m {first+period} 0.1n 0.1n 0.9n {2*period})
isteady_high 0 out_high 200u
xhigh vba ib_high out_high vdd 0 dump unit_w={unit_w} unit_l={unit_l}

.options method=gear reltol=1e-4

.control
set num_threads=1

* static level, net current into the dump from -300 uA to +300 uA
dc iload_sweep -300u 300u 10u
let deviation = abs(v(out_sweep) - v(memory_input))
let static_error_mv = 1000*vecmax(deviation)
let deviation_200 = deviation[10,50]
let static_error_200_mv = 1000*vecmax(deviation_200)
echo "static_error_mv = $&static_error_mv"
echo "static_error_200_mv = $&static_error_200_mv"

* idle current at zero load, then the pulse train on its three steady loads
op
let i_vdd_ua = -1e6*vdut#branch
echo "i_vdd_ua = $&i_vdd_ua"
tran 20p 300n 0 0.2n
meas tran reference avg v(memory_input) from=20n to=300n
let excursion = abs(v(out_low) - reference)
let excursion = max(excursion, abs(v(out_zero) - reference))
let excursion = max(excursion, abs(v(out_high) - reference))
meas tran swing max excursion from=40n to=300n
let swing_mv = 1000*swing
meas tran zero_high max v(out_zero) from=40n to=300n
meas tran zero_low min v(out_zero) from=40n to=300n
let zero_peak_to_peak_mv = 1000*(zero_high - zero_low)

echo "swing_mv = $&swing_mv"
echo "zero_peak_to_peak_mv = $&zero_peak_to_peak_mv"
.endc
.end
