ringing: whole circuit, start-up calibration, then each resonator rung alone with the source attached at zero signal

.include ../cells/bpsdm.spice
.include ../cells/resonator.spice
.include ../cells/delay.spice
.include notch_cal.inc

* supplies from a ramp, reference current, clock through 50 ohm
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
* clock with 100 ps edges; the run's 0.5 ns maximum step carries time points through the
* comparator's decision window, where a 1 ns step crosses the latch's regeneration and takes
* decisions that its inputs do not give
vclk clks 0 pwl(0 0 0.1n {vdd_digital} 12.5n {vdd_digital} 12.6n 0 25n 0) r=0
rclk clks clk 50
vrst rstn 0 pwl(0 0 312.4n 0 312.5n {vdd_digital})

* test mode after calibration: resonator 1 from 6.8 us, resonator 2 from 7.65 us
* each kick comes about 104 ns after test rises, and its 24 ring samples take 575 ns more
vtest test 0 pwl(0 0 6.8u 0 6.8001u {vdd_digital} 7.6u {vdd_digital} 7.6001u 0 7.65u 0 7.6501u {vdd_digital})
vsel test_sel 0 pwl(0 0 7.62u 0 7.6201u {vdd_digital})

* source at zero signal, 100 kohm on each side
vsp srcp 0 0.15
vsn srcn 0 0.15
rsp srcp inp 100k
rsn srcn inn 100k

xdut inp inn ref clk vout t0 t1 t2 t3 t4 half bal0 bal1 bal2 bal3 balh off0 off1 off2 off3 dac_en mute kick kick_sel kick_neg
+ clear1 clear2 vdd vdd vdd vdd vdd vdd vddd 0 bpsdm
xcal clk rstn vout test test_sel 0 0 0 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 half bal0 bal1 bal2 bal3 balh off0 off1 off2 off3
+ dac_en mute kick kick_sel kick_neg clear1 clear2 done vddd 0 notch_cal_io

.save v(done) v(kick) v(test) v(t0) v(t1) v(t2) v(t3) v(t4) v(bal0) v(bal1) v(bal2) v(bal3)
.save v(xdut.xr1.g2p) v(xdut.xr1.g2n) v(xdut.xr2.g2p) v(xdut.xr2.g2n)
* 1 tohm from every node to ground, a picoampere at a volt, as on the modulator bench. chgtol
* 1e-13 c (0.1 pf at 1 v) is the charge below which the time-step control's tolerance stops
* shrinking, so femtofarad nodes no longer set the step between edges. over the first 1.5 us at
* tt_1p20V_27C it took 25 % fewer newton iterations than the default with the forced decision
* points, and left resonator 2 within 0.26 mv of a run at a 0.1 ns maximum step, where the
* default had left it within 0.44 mv (of 36 mv), with the same 46 decisions
.option rshunt=1e12 chgtol=1e-13
.tran 0.1n 8.4u 0 0.5n uic

.control
set num_threads=1
run

* calibration end and the code it left
meas tran tdone when v(done)=0.6 rise=1
let cycles = floor((tdone-312.5e-9)/25e-9+0.5)
meas tran b0 find v(t0) at=6.75u
meas tran b1 find v(t1) at=6.75u
meas tran b2 find v(t2) at=6.75u
meas tran b3 find v(t3) at=6.75u
meas tran b4 find v(t4) at=6.75u
let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5)
meas tran c0 find v(bal0) at=6.75u
meas tran c1 find v(bal1) at=6.75u
meas tran c2 find v(bal2) at=6.75u
meas tran c3 find v(bal3) at=6.75u
let balance = (c0 gt 0.5) + 2*(c1 gt 0.5) + 4*(c2 gt 0.5) + 8*(c3 gt 0.5)

* the test-mode kicks follow the nine of calibration
meas tran tkick1 when v(kick)=0.6 rise=10
meas tran tkick2 when v(kick)=0.6 rise=11
let tring1 = (floor(tkick1/25e-9)+2)*25e-9+8e-9
let tring2 = (floor(tkick2/25e-9)+2)*25e-9+8e-9
meas tran ttest1_end when v(test)=0.6 fall=1
let tend_run = time[length(time)-1]

* resonator 2 during calibration, in mv of differential memory-gate voltage
let r2 = 1000*abs(v(xdut.xr2.g2p)-v(xdut.xr2.g2n))
meas tran r2_peak_cal_mv max r2 from=0.4u to=$&tdone

echo "fs 40e6" > info.txt
echo "t_ring1 $&tring1" >> info.txt
echo "t_ring2 $&tring2" >> info.txt
echo "t_test1_end $&ttest1_end" >> info.txt
echo "t_stop $&tend_run" >> info.txt
echo "ring_samples 24" >> info.txt
echo "code $&code" >> info.txt
echo "balance $&balance" >> info.txt
echo "cycles $&cycles" >> info.txt
wrdata ring1.txt v(xdut.xr1.g2p)-v(xdut.xr1.g2n)
wrdata ring2.txt v(xdut.xr2.g2p)-v(xdut.xr2.g2n)
.endc
.end
