ringing: whole circuit, start-up calibration, then each resonator rung alone with the source attached at zero signal

.include ../cells/bpsdm.spice
.include ../cells/resonator.spice
.include ../cells/delay.spice
.include notch_cal.inc

* supplies from a ramp, reference current, clock through 50 ohm
vdd vdd 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vrst rstn 0 pwl(0 0 312.4n 0 312.5n {vdd_digital})

* test mode after calibration: resonator 1 from 4.55 us, resonator 2 from 5.8 us
vtest test 0 pwl(0 0 4.55u 0 4.5501u {vdd_digital} 5.7u {vdd_digital} 5.7001u 0 5.8u 0 5.8001u {vdd_digital})
vsel test_sel 0 pwl(0 0 5.75u 0 5.7501u {vdd_digital})

* source at zero signal, 100 kohm on each side
vsp srcp 0 0.35
vsn srcn 0 0.35
rsp srcp inp 100k
rsn srcn inn 100k

xdut inp inn ref clk vout t0 t1 t2 t3 t4 half dac_en mute kick kick_sel kick_neg clear vdd vdd vdd vdd vdd vdd vddd 0 bpsdm
xcal clk rstn vout test test_sel 0 0 0 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 half b0 b1 b2 b3 dac_en mute kick kick_sel kick_neg clear done vddd 0 notch_cal_io

.save v(done) v(kick) v(t0) v(t1) v(t2) v(t3) v(t4)
.save v(xdut.xr1.g2p) v(xdut.xr1.g2n) v(xdut.xr2.g2p) v(xdut.xr2.g2n)
.tran 0.1n 7.0u 0 1n uic

.control
set num_threads=1
run

* calibration end and the code it left
meas tran tdone when v(done)=0.6 rise=1
let cycles = floor((tdone-312.5e-9)/25e-9+0.5)
meas tran b0 find v(t0) at=4.5u
meas tran b1 find v(t1) at=4.5u
meas tran b2 find v(t2) at=4.5u
meas tran b3 find v(t3) at=4.5u
meas tran b4 find v(t4) at=4.5u
let code = (b0 gt 0.5) + 2*(b1 gt 0.5) + 4*(b2 gt 0.5) + 8*(b3 gt 0.5) + 16*(b4 gt 0.5)

* the test-mode kicks follow the five of calibration
meas tran tkick1 when v(kick)=0.6 rise=6
meas tran tkick2 when v(kick)=0.6 rise=7
let tring1 = (floor(tkick1/25e-9)+2)*25e-9+8e-9
let tring2 = (floor(tkick2/25e-9)+2)*25e-9+8e-9

* resonator 2 during calibration, in mv of differential memory-gate voltage
let r2 = 1000*abs(v(xdut.xr2.g2p)-v(xdut.xr2.g2n))
meas tran r2_peak_cal_mv max r2 from=0.4u to=$&tdone

echo "fs 40e6" > info.txt
echo "t_ring1 $&tring1" >> info.txt
echo "t_ring2 $&tring2" >> info.txt
echo "ring_samples 36" >> info.txt
echo "code $&code" >> info.txt
echo "cycles $&cycles" >> info.txt
wrdata ring1.txt v(xdut.xr1.g2p)-v(xdut.xr1.g2n)
wrdata ring2.txt v(xdut.xr2.g2p)-v(xdut.xr2.g2n)
.endc
.end
