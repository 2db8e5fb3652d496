.subckt bpsdm iinp iinn iref clk vout t0 t1 t2 t3 t4 half bal0 bal1 bal2 bal3 balh offset0 offset1 offset2 offset3
+ dac_en mute kick kick_sel kick_neg clear1 clear2
+ vdd_res1 vdd_res2 vdd_input vdd_dac vdd_comparator vdd_bias vddd vss

* clocks and bias
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd vss clkgen
xbias iref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd_bias vss bias
xdump vba ib5 dump vdd_bias vss dump

* control complements and kick decoding
xit0 t0b t0 vddd vss sg13g2_inv_1
xit1 t1b t1 vddd vss sg13g2_inv_1
xit2 t2b t2 vddd vss sg13g2_inv_1
xit3 t3b t3 vddd vss sg13g2_inv_1
xit4 t4b t4 vddd vss sg13g2_inv_1
xith halfb half vddd vss sg13g2_inv_1
xib0 bal0b bal0 vddd vss sg13g2_inv_1
xib1 bal1b bal1 vddd vss sg13g2_inv_1
xib2 bal2b bal2 vddd vss sg13g2_inv_1
xib3 bal3b bal3 vddd vss sg13g2_inv_1
xibh balhb balh vddd vss sg13g2_inv_1
xic1 clear1b clear1 vddd vss sg13g2_inv_2
xic2 clear2b clear2 vddd vss sg13g2_inv_2
xisl kick_selb kick_sel vddd vss sg13g2_inv_1
xak1 kick1 kick kick_selb vddd vss sg13g2_and2_1
xak2 kick2 kick kick_sel vddd vss sg13g2_and2_1

* signal path
* copies count 0.15 um fingers of a 20 k finger memory transistor: feedforward 3/2 and 1, feedback 4/3 and 2
* at the mid codes, output 1/8 and 1
* each feedback copy's centre puts its notch at the mid codes on fs/4 at tt_1p20V_27C, and moves
* it by half a trim step a count
xin iinp iinn bus1p bus1n mute p1 dump ib1 vdd_input vddd vss input
xr1 bus1p bus1n r1p r1n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ bal0 bal1 bal2 bal3 bal0b bal1b bal2b bal3b balh balhb clear1 clear1b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd_res1 vss resonator k=4 nff=120 nmean=10 nffd=4 nffj=24
+ nfb=108 ntrim=12 nrest=26 centre=-3 nfbm=10 nfbd=4 nfbj=24 nout=10 nom=2 nod=2 noj=5 cff=181 cfb=274
xd1 r1p r1n bus2p bus2n clear1 clear1b p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd_res2 vss delay k=1
* resonator 2 has the same legs, its balance held at the mid code
xr2 bus2p bus2n r2p r2n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ vss vss vss vddd vddd vddd vddd vss vss vddd clear2 clear2b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vcm vbj vbc vba vbl vbt dump vdd_res2 vss resonator k=1 nff=20 nmean=10 nffd=4 nffj=4
+ nfb=41 ntrim=4 nrest=24 centre=-4 nfbm=10 nfbd=4 nfbj=9 nout=20 nom=2 nod=2 noj=10 cff=42 cfb=165

* last half delay, read by the comparator half a period early
xz r2p r2n zp zn gzp gzn rzp rzn rzp rzn cmz cmz p1 p1b p1e p1eb p2 p2b pg pgb clear2 clear2b vcm vbj vbc vba vbl vbt dump vdd_res2 vss memcell k=1
xcmp zp zn lat offset0 offset1 offset2 offset3 vout voutb ib2 vba vdd_comparator vddd vss comparator

* feedback dacs into both first integrators in phase 1
xdac1 vout dac_en kick1 kick_neg p1 bus1p bus1n dump ib3 vdd_dac vddd vss dac step=2.66667 kick_size=2
xdac2 vout dac_en kick2 kick_neg p1 bus2p bus2n dump ib4 vdd_dac vddd vss dac step=1 kick_size=1

* wire loads
cwp1 p1 vss 100f                                              $ phase lines across both resonators, about 1 mm each
cwp1b p1b vss 100f
cwp2 p2 vss 100f
cwp2b p2b vss 100f
cwp1e p1e vss 100f
cwp1eb p1eb vss 100f
cwp2e p2e vss 100f
cwp2eb p2eb vss 100f
cwpg pg vss 100f
cwpgb pgb vss 100f
cwlat lat vss 20f                                             $ clock generator to comparator, 200 um
cwb1p bus1p vss 20f                                           $ input stage and dac 1 to resonator 1, 200 um
cwb1n bus1n vss 20f
cwb2p bus2p vss 20f                                           $ delay and dac 2 to resonator 2, 200 um
cwb2n bus2n vss 20f
cwr1p r1p vss 20f                                             $ resonator 1 to the delay, 200 um
cwr1n r1n vss 20f
cwr2p r2p vss 20f                                             $ resonator 2 to the last half delay, 200 um
cwr2n r2n vss 20f
cwzp zp vss 10f                                               $ last half delay to the comparator, 100 um
cwzn zn vss 10f
cwdump dump vss 50f                                           $ dump node to every steering switch, 500 um
.ends
