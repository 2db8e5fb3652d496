modulator: whole circuit, warm start at mid code (or its own calibration with warm=0), then a -6 dBFS tone at 10.02 MHz

.include ../cells/bpsdm.spice
.include ../cells/resonator.spice
.include ../cells/delay.spice
.include notch_cal.inc

* record timing
* with warm=1 (sign-off) notch_cal loads the mid codes and done rises on the third clock edge after
* reset release; with warm=0 it calibrates first, 254 clock edges from reset release to done, with
* the input muted. Each bit is read where dac 1 takes it, 11 ns into the phase after its decision, so
* the first is read three periods after done. The power window starts on the clock edge before the
* first kept sample, and the run ends on a clock edge.
.param warm=1
.param period=25n trelease=312.5n skip=32 kept=128 tread=11n
.param tdone={(floor(trelease/period)+3+(1-warm)*251)*period}
.param tfirst={tdone+3*period+tread}
.param tstart={tfirst+skip*period-tread}
.param tstop={tstart+kept*period}
.param tend={ceil((tfirst+(skip+kept)*period)/period)*period}
.csparam period={period} tdone={tdone} tfirst={tfirst} tstart={tstart} tstop={tstop} tend={tend} skip={skip} kept={kept}

* analog supply from a ramp, one ammeter for each block group
vdd vdd 0 pwl(0 0 200n {vdd})
vres1 vdd vdd_res1 0
vres2 vdd vdd_res2 0
vinput vdd vdd_input 0
vdac vdd vdd_dac 0
vcomparator vdd vdd_comparator 0
vbias vdd vdd_bias 0

* digital supply, reference current, clock through 50 ohm, reset
vddd vddd 0 pwl(0 0 200n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
* clock with 100 ps edges; the run's 0.5 ns maximum step carries time points through the
* comparator's decision window, where a 1 ns step crosses the latch's regeneration and takes
* decisions that its inputs do not give
vclk clks 0 pwl(0 0 0.1n {vdd_digital} 12.5n {vdd_digital} 12.6n 0 25n 0) r=0
rclk clks clk 50
vrst rstn 0 pwl(0 0 {trelease-0.1n} 0 {trelease} {vdd_digital})
vtest test 0 0
vsel test_sel 0 0

* warm start at mid code: stored_trim 16, stored_balance 8
vhigh high 0 pwl(0 0 200n {vdd_digital})
vlow low 0 0
vwarm warmin 0 pwl(0 0 200n {warm*vdd_digital})

* tone source: 20.05 ua of differential amplitude through 100 kohm on each side
.param rs=100k ftone=10.02meg iamp=20.05u
vsp srcp 0 sin(0.15 {iamp*rs/2} {ftone})
vsn srcn 0 sin(0.15 {-iamp*rs/2} {ftone})
rsp srcp inp {rs}
rsn srcn inn {rs}

xdut inp inn ref clk vout t0 t1 t2 t3 t4 half bal0 bal1 bal2 bal3 balh off0 off1 off2 off3 dac_en mute kick kick_sel kick_neg
+ clear1 clear2
+ vdd_res1 vdd_res2 vdd_input vdd_dac vdd_comparator vdd_bias vddd 0 bpsdm
xcal clk rstn vout test test_sel warmin low low low low high low low low high
+ t0 t1 t2 t3 t4 half bal0 bal1 bal2 bal3 balh off0 off1 off2 off3 dac_en mute kick kick_sel kick_neg clear1 clear2 done vddd 0 notch_cal_io

.save v(vout) v(done) v(vdd) v(vddd) v(xdut.dump)
.save i(vdd) i(vddd) i(vres1) i(vres2) i(vinput) i(vdac) i(vcomparator) i(vbias)
.save v(xdut.xr1.g1p) v(xdut.xr1.g1n) v(xdut.xr1.h1p) v(xdut.xr1.h1n) v(xdut.xr1.g2p) v(xdut.xr1.g2n) v(xdut.xr1.h2p) v(xdut.xr1.h2n)
.save v(xdut.xr2.g1p) v(xdut.xr2.g1n) v(xdut.xr2.h1p) v(xdut.xr2.h1n) v(xdut.xr2.g2p) v(xdut.xr2.g2n) v(xdut.xr2.h2p) v(xdut.xr2.h2n)
.save v(xdut.xd1.gap) v(xdut.xd1.gan) v(xdut.xd1.gbp) v(xdut.xd1.gbn) v(xdut.gzp) v(xdut.gzn)
* gear integration and 1 tohm from every node to ground (a picoampere at a volt). with trapezoidal
* integration the newton iteration failed at a vanishing step at the slow corners, at points that
* moved with any small change of the circuit. chgtol 1e-13 c as on the ringing bench
.option method=gear rshunt=1e12 chgtol=1e-13
.tran 0.1n {tend} 0 0.5n uic

.control
set num_threads=1

* simulation cost over the whole run
* the co-simulated logic can hang when a run is paused and resumed, so the cost is counted over
* the whole run, a whole number of periods, and not over the kept record alone
rusage all > rusage_start.txt
run
rusage all > rusage_stop.txt
let tcost1 = time[length(time)-1]

* device count of the simulated circuit
inventory > inventory.txt

* warm start and the kept record
meas tran tdone_seen when v(done)=0.6 rise=1
meas tran vdd_run avg v(vdd) from=$&tstart to=$&tstop
meas tran vddd_run avg v(vddd) from=$&tstart to=$&tstop
let fs = 1/period
echo "fs $&fs" > info.txt
echo "t_done $&tdone" >> info.txt
echo "t_done_seen $&tdone_seen" >> info.txt
echo "t_first $&tfirst" >> info.txt
echo "f_tone 10.02e6" >> info.txt
echo "amplitude 0.5012" >> info.txt
echo "skip $&skip" >> info.txt
echo "kept $&kept" >> info.txt
echo "vdd $&vdd_run" >> info.txt
echo "vddd $&vddd_run" >> info.txt
echo "t_power_start $&tstart" >> info.txt
echo "t_power_stop $&tstop" >> info.txt
echo "t_cost_from 0" >> info.txt
echo "t_cost_to $&tend" >> info.txt
echo "t_cost_start 0" >> info.txt
echo "t_cost_stop $&tcost1" >> info.txt
wrdata bits.txt v(vout)
wrdata supply.txt i(vdd) i(vddd) i(vres1) i(vres2) i(vinput) i(vdac) i(vcomparator) i(vbias)
wrdata dump.txt v(xdut.dump)

* peak differential memory-gate voltage of every cell over the kept record, in mv
let g11 = 1000*abs(v(xdut.xr1.g1p)-v(xdut.xr1.g1n))
let g12 = 1000*abs(v(xdut.xr1.h1p)-v(xdut.xr1.h1n))
let g13 = 1000*abs(v(xdut.xr1.g2p)-v(xdut.xr1.g2n))
let g14 = 1000*abs(v(xdut.xr1.h2p)-v(xdut.xr1.h2n))
let g21 = 1000*abs(v(xdut.xr2.g1p)-v(xdut.xr2.g1n))
let g22 = 1000*abs(v(xdut.xr2.h1p)-v(xdut.xr2.h1n))
let g23 = 1000*abs(v(xdut.xr2.g2p)-v(xdut.xr2.g2n))
let g24 = 1000*abs(v(xdut.xr2.h2p)-v(xdut.xr2.h2n))
let gd1 = 1000*abs(v(xdut.xd1.gap)-v(xdut.xd1.gan))
let gd2 = 1000*abs(v(xdut.xd1.gbp)-v(xdut.xd1.gbn))
let gz = 1000*abs(v(xdut.gzp)-v(xdut.gzn))
meas tran peak_r1_a1_mv max g11 from=$&tstart to=$&tstop
meas tran peak_r1_b1_mv max g12 from=$&tstart to=$&tstop
meas tran peak_r1_a2_mv max g13 from=$&tstart to=$&tstop
meas tran peak_r1_b2_mv max g14 from=$&tstart to=$&tstop
meas tran peak_r2_a1_mv max g21 from=$&tstart to=$&tstop
meas tran peak_r2_b1_mv max g22 from=$&tstart to=$&tstop
meas tran peak_r2_a2_mv max g23 from=$&tstart to=$&tstop
meas tran peak_r2_b2_mv max g24 from=$&tstart to=$&tstop
meas tran peak_d1_a_mv max gd1 from=$&tstart to=$&tstop
meas tran peak_d1_b_mv max gd2 from=$&tstart to=$&tstop
meas tran peak_z_mv max gz from=$&tstart to=$&tstop
.endc
.end
