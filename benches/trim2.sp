trim2: resonator 2 rung at trim codes 0, 16 and 31, each in a slice of its own

.include ../cells/resonator.spice
.include ../cells/delay.spice

* one slice: resonator 2 with the delay and dac 2 on its bus and the last half delay as its load,
* and its own bias, dump and clock generator, so no slice loads another. the delay is held cleared,
* as resonator 1 is during the shared search, and its input is left on its wire as resonator 1's
* output pins leave it. half-step legs off, dac disabled
.subckt ring2 clks clears kicks vdd vddd trim=16
iref vdd ref pwl(0 0 100n 10u)
rclk clks clk 50
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* codes
* the static controls are sources that follow the digital supply; the clears and the kick reach
* their pins through kit cells, as notch_cal's outputs do
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)}
.param t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
vhigh high 0 pwl(0 0 100n {vdd_digital})
vt0 t0 0 pwl(0 0 100n {vdd_digital*t0})
vt1 t1 0 pwl(0 0 100n {vdd_digital*t1})
vt2 t2 0 pwl(0 0 100n {vdd_digital*t2})
vt3 t3 0 pwl(0 0 100n {vdd_digital*t3})
vt4 t4 0 pwl(0 0 100n {vdd_digital*t4})
vt0b t0b 0 pwl(0 0 100n {vdd_digital*(1-t0)})
vt1b t1b 0 pwl(0 0 100n {vdd_digital*(1-t1)})
vt2b t2b 0 pwl(0 0 100n {vdd_digital*(1-t2)})
vt3b t3b 0 pwl(0 0 100n {vdd_digital*(1-t3)})
vt4b t4b 0 pwl(0 0 100n {vdd_digital*(1-t4)})
xbclear1 clear1 high vddd 0 sg13g2_buf_1
xbclear2 clear2 clears vddd 0 sg13g2_buf_1
xbkick kick kicks vddd 0 sg13g2_buf_1
xic1 clear1b clear1 vddd 0 sg13g2_inv_2
xic2 clear2b clear2 vddd 0 sg13g2_inv_2

* resonator 2 as the whole circuit drives it, its balance legs tied at the mid code
xd1 r1p r1n bus2p bus2n clear1 clear1b p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 delay k=1
xr2 bus2p bus2n r2p r2n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b 0 vddd
+ 0 0 0 vddd vddd vddd vddd 0 0 vddd clear2 clear2b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 resonator k=1 nff=20 nmean=10 nffd=4 nffj=4
+ nfb=41 ntrim=4 nrest=24 centre=-4 nfbm=10 nfbd=4 nfbj=9 nout=20 nom=2 nod=2 noj=10 cff=42 cfb=165
xdac2 0 0 kick 0 p1 bus2p bus2n dump ib4 vdd vddd 0 dac step=1 kick_size=1
* the last half delay delivers into the dump in place of the comparator
xz r2p r2n dump dump gzp gzn rzp rzn rzp rzn cmz cmz p1 p1b p1e p1eb p2 p2b pg pgb clear2 clear2b vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1

* wire loads of the whole circuit
cwb2p bus2p 0 20f
cwb2n bus2n 0 20f
cwr1p r1p 0 20f
cwr1n r1n 0 20f
cwr2p r2p 0 20f
cwr2n r2n 0 20f
.ends

vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)

* cleared until 300 ns, one kick at 350 ns
vclears clears 0 pwl(0 {vdd_digital} 300n {vdd_digital} 300.1n 0)
vkicks kicks 0 pwl(0 0 325n 0 325.1n {vdd_digital} 350n {vdd_digital} 350.1n 0)

xtrim0 clks clears kicks vdd vddd ring2 trim=0
xmid clks clears kicks vdd vddd ring2 trim=16
xtrim31 clks clears kicks vdd vddd ring2 trim=31

.save v(xtrim0.xr2.g2p) v(xtrim0.xr2.g2n) v(xmid.xr2.g2p) v(xmid.xr2.g2n) v(xtrim31.xr2.g2p) v(xtrim31.xr2.g2n)
.tran 0.1n 0.89u 0 0.5n uic

.control
set num_threads=1
run
rusage all > rusage.txt
inventory > inventory.txt
echo "fs 40e6" > info.txt
echo "t_ring 408e-9" >> info.txt
echo "ring_samples 20" >> info.txt
wrdata ring_trim0.txt v(xtrim0.xr2.g2p)-v(xtrim0.xr2.g2n)
wrdata ring_mid.txt v(xmid.xr2.g2p)-v(xmid.xr2.g2n)
wrdata ring_trim31.txt v(xtrim31.xr2.g2p)-v(xtrim31.xr2.g2n)
.endc
.end
