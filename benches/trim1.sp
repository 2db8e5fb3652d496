trim1: resonator 1 rung at trim codes 0, 16 and 31 and at balance codes 0 and 15, each in a slice of its own

.include ../cells/resonator.spice
.include ../cells/delay.spice

* one slice: resonator 1 with the input stage and dac 1 on its bus and the delay as its load, and
* its own bias, dump and clock generator, so no slice loads another. half-step legs off, input
* muted, dac disabled
.subckt ring1 clks clears kicks vdd vddd trim=16 balance=8
iref vdd ref pwl(0 0 100n 10u)
rclk clks clk 50
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* codes
* the static controls are sources that follow the digital supply; the clear and the kick reach
* their pins through kit cells, as notch_cal's outputs do
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)}
.param t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
.param b0={balance-2*floor(balance/2)} b1={floor(balance/2)-2*floor(balance/4)} b2={floor(balance/4)-2*floor(balance/8)}
.param b3={floor(balance/8)}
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
vb0 bal0 0 pwl(0 0 100n {vdd_digital*b0})
vb1 bal1 0 pwl(0 0 100n {vdd_digital*b1})
vb2 bal2 0 pwl(0 0 100n {vdd_digital*b2})
vb3 bal3 0 pwl(0 0 100n {vdd_digital*b3})
vb0b bal0b 0 pwl(0 0 100n {vdd_digital*(1-b0)})
vb1b bal1b 0 pwl(0 0 100n {vdd_digital*(1-b1)})
vb2b bal2b 0 pwl(0 0 100n {vdd_digital*(1-b2)})
vb3b bal3b 0 pwl(0 0 100n {vdd_digital*(1-b3)})
xbclear clear clears vddd 0 sg13g2_buf_1
xbkick kick kicks vddd 0 sg13g2_buf_1
xicl clearb clear vddd 0 sg13g2_inv_2

* source at zero signal, 100 kohm on each side
vsp srcp 0 0.15
vsn srcn 0 0.15
rsp srcp inp 100k
rsn srcn inn 100k

xin inp inn bus1p bus1n vddd p1 dump ib1 vdd vddd 0 input
xr1 bus1p bus1n r1p r1n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b 0 vddd
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b 0 vddd clear clearb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 resonator k=4 nff=120 nmean=10 nffd=4 nffj=24
+ nfb=108 ntrim=12 nrest=26 centre=-3 nfbm=10 nfbd=4 nfbj=24 nout=10 nom=2 nod=2 noj=5 cff=181 cfb=274
* the delay delivers into the dump, which stands at v_in as resonator 2's input bus would
xd1 r1p r1n dump dump clear clearb p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 delay k=1
xdac1 0 0 kick 0 p1 bus1p bus1n dump ib3 vdd vddd 0 dac step=2.66667

* wire loads of the whole circuit
cwb1p bus1p 0 20f
cwb1n bus1n 0 20f
cwr1p r1p 0 20f
cwr1n r1n 0 20f
.ends

vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)

* cleared until 300 ns, one kick at 350 ns
vclears clears 0 pwl(0 {vdd_digital} 300n {vdd_digital} 300.1n 0)
vkicks kicks 0 pwl(0 0 325n 0 325.1n {vdd_digital} 350n {vdd_digital} 350.1n 0)

xtrim0 clks clears kicks vdd vddd ring1 trim=0 balance=8
xmid clks clears kicks vdd vddd ring1 trim=16 balance=8
xtrim31 clks clears kicks vdd vddd ring1 trim=31 balance=8
xbalance0 clks clears kicks vdd vddd ring1 trim=16 balance=0
xbalance15 clks clears kicks vdd vddd ring1 trim=16 balance=15

.save v(xtrim0.xr1.g2p) v(xtrim0.xr1.g2n) v(xmid.xr1.g2p) v(xmid.xr1.g2n) v(xtrim31.xr1.g2p) v(xtrim31.xr1.g2n)
+ v(xbalance0.xr1.g2p) v(xbalance0.xr1.g2n) v(xbalance15.xr1.g2p) v(xbalance15.xr1.g2n)
.tran 0.1n 0.89u 0 0.5n uic

.control
set num_threads=1
run
rusage all > rusage.txt
inventory > inventory.txt
echo "fs 40e6" > info.txt
echo "t_ring 408e-9" >> info.txt
echo "ring_samples 20" >> info.txt
wrdata ring_trim0.txt v(xtrim0.xr1.g2p)-v(xtrim0.xr1.g2n)
wrdata ring_mid.txt v(xmid.xr1.g2p)-v(xmid.xr1.g2n)
wrdata ring_trim31.txt v(xtrim31.xr1.g2p)-v(xtrim31.xr1.g2n)
wrdata ring_balance0.txt v(xbalance0.xr1.g2p)-v(xbalance0.xr1.g2n)
wrdata ring_balance15.txt v(xbalance15.xr1.g2p)-v(xbalance15.xr1.g2n)
.endc
.end
