resonator: resonator 1 rung alone at one trim code, with the input stage and dac 1 on its bus and the delay as its load

.include ../cells/resonator.spice
.include ../cells/delay.spice

vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50

* trim code trim_code (mid code 16), half-step legs off, cleared until 300 ns, one kick at 350 ns
* every control reaches its pins through a kit buffer, as notch_cal's outputs do
.param trim_code=16
vlow low 0 0
vhigh high 0 {vdd_digital}
vt0s t0s 0 {vdd_digital*(trim_code-2*floor(trim_code/2))}
vt1s t1s 0 {vdd_digital*(floor(trim_code/2)-2*floor(trim_code/4))}
vt2s t2s 0 {vdd_digital*(floor(trim_code/4)-2*floor(trim_code/8))}
vt3s t3s 0 {vdd_digital*(floor(trim_code/8)-2*floor(trim_code/16))}
vt4s t4s 0 {vdd_digital*floor(trim_code/16)}
vclears clears 0 pwl(0 {vdd_digital} 300n {vdd_digital} 300.1n 0)
vkicks kicks 0 pwl(0 0 325n 0 325.1n {vdd_digital} 350n {vdd_digital} 350.1n 0)
xbt0 t0 t0s vddd 0 sg13g2_buf_1
xbt1 t1 t1s vddd 0 sg13g2_buf_1
xbt2 t2 t2s vddd 0 sg13g2_buf_1
xbt3 t3 t3s vddd 0 sg13g2_buf_1
xbt4 t4 t4s vddd 0 sg13g2_buf_1
xbhalf half low vddd 0 sg13g2_buf_1
xbclear clear clears vddd 0 sg13g2_buf_1
xbkick kick kicks vddd 0 sg13g2_buf_1
xbdacen dac_en low vddd 0 sg13g2_buf_1
xbmute mute high vddd 0 sg13g2_buf_1
xbkneg kneg low vddd 0 sg13g2_buf_1
xbvout vout low vddd 0 sg13g2_buf_1

xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump
xit0 t0b t0 vddd 0 sg13g2_inv_1
xit1 t1b t1 vddd 0 sg13g2_inv_1
xit2 t2b t2 vddd 0 sg13g2_inv_1
xit3 t3b t3 vddd 0 sg13g2_inv_1
xit4 t4b t4 vddd 0 sg13g2_inv_1
xith halfb half vddd 0 sg13g2_inv_1
xicl clearb clear vddd 0 sg13g2_inv_2

* source at zero signal, 100 kohm on each side
vsp srcp 0 0.15
vsn srcn 0 0.15
rsp srcp inp 100k
rsn srcn inn 100k

xin inp inn bus1p bus1n mute p1 dump ib1 vdd vddd 0 input
xr1 bus1p bus1n r1p r1n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ 0 0 0 vddd vddd vddd vddd 0 0 vddd clear clearb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 resonator k=4 nff=120 nmean=10 nffd=4 nffj=24
+ nfb=108 ntrim=12 nrest=26 centre=-3 nfbm=10 nfbd=4 nfbj=24 nout=10 nom=2 nod=2 noj=5 cff=181 cfb=274
* the delay delivers into the dump, which stands at V_in as resonator 2's input bus would
xd1 r1p r1n dump dump clear clearb p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd 0 delay k=1
xdac1 vout dac_en kick kneg p1 bus1p bus1n dump ib3 vdd vddd 0 dac step=2.66667

.save v(xr1.g2p) v(xr1.g2n) v(bus1p) v(bus1n) v(dump)
.tran 0.1n 1.3u 0 0.5n uic

.control
set num_threads=1
stop when time > 400n
run
rusage all > rusage0.txt
delete all
resume
rusage all > rusage1.txt
echo "fs 40e6" > info.txt
echo "t_ring 408e-9" >> info.txt
echo "ring_samples 36" >> info.txt
wrdata ring.txt v(xr1.g2p)-v(xr1.g2n)
.endc
.end
