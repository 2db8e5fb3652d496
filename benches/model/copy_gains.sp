copy gains: feedback, feedforward and output copies of both resonators, each on a sampling cell that carries a dc differential current, its output held at the bus voltage

.include {{header}}
.include {{netlist}}

* buses of a resonator 1 cell and of a quarter-scale cell, from the copy bus deck
.param bus4={{bus4}} bus1={{bus1}}

vdd vdd 0 {vdd}
von on 0 {vdd_digital}
voff off 0 0
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* copied cells, phases static in sampling; the memory transistors then carry j plus the
* input current at the gate and regulation voltages that they hold in conversion. a floating
* source puts half of the differential input into each side, and the quarter-scale cell gets a
* quarter of it.
iin4 in4n in4s dc 0
vin4 in4s in4p 0
x4 in4p in4n o4p o4n g4p g4n r4p r4n r4p r4n cm4 cm4 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
ro4p o4p dump 100k
ro4n o4n dump 100k
fin1 in1n in1p vin4 0.25
x1 in1p in1n o1p o1n g1p g1n r1p r1n r1p r1n cm1 cm1 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1
ro1p o1p dump 100k
ro1n o1n dump 100k

* resonator 1 feedback copy at the mid codes, trim 0 and 31, half-step leg on, balance 0 and 15,
* balance half-step leg on
xfb1_mid g4p g4n fb1_mid_p fb1_mid_n off off off off on on on on on off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_trim0 g4p g4n fb1_trim0_p fb1_trim0_n off off off off off on on on on on off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_trim31 g4p g4n fb1_trim31_p fb1_trim31_n on on on on on off off off off off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_half g4p g4n fb1_half_p fb1_half_n off off off off on on on on on off on off
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_balance0 g4p g4n fb1_balance0_p fb1_balance0_n off off off off on on on on on off off on
+ off off off off on on on on off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_balance15 g4p g4n fb1_balance15_p fb1_balance15_n off off off off on on on on on off off on
+ on on on on off off off off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
xfb1_balance_half g4p g4n fb1_balance_half_p fb1_balance_half_n off off off off on on on on on off off on
+ off off off on on on on off on off vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24

* resonator 2 feedback copy at the mid codes, trim 0 and 31, half-step leg on
xfb2_mid g1p g1n fb2_mid_p fb2_mid_n off off off off on on on on on off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=41 ntrim=4 nrest=24 centre=-4
+ nfbm=10 nfbd=4 nfbj=9
xfb2_trim0 g1p g1n fb2_trim0_p fb2_trim0_n off off off off off on on on on on off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=41 ntrim=4 nrest=24 centre=-4
+ nfbm=10 nfbd=4 nfbj=9
xfb2_trim31 g1p g1n fb2_trim31_p fb2_trim31_n on on on on on off off off off off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=41 ntrim=4 nrest=24 centre=-4
+ nfbm=10 nfbd=4 nfbj=9
xfb2_half g1p g1n fb2_half_p fb2_half_n off off off off on on on on on off on off
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=41 ntrim=4 nrest=24 centre=-4
+ nfbm=10 nfbd=4 nfbj=9

* feedforward copies, crossed as in the resonator, and output copies
xff1 g4n g4p ff1_p ff1_n vba vbc vdd 0 ffcopy nff=120 nmean=10 nffd=4 nffj=24
xff2 g1n g1p ff2_p ff2_n vba vbc vdd 0 ffcopy nff=20 nmean=10 nffd=4 nffj=4
xout1 g4p g4n out1_p out1_n vba vbc vdd 0 outcopy nout=10 nom=2 nod=2 noj=5
xout2 g1p g1n out2_p out2_n vba vbc vdd 0 outcopy nout=20 nom=2 nod=2 noj=10

* outputs held at the bus that each copy drives: resonator 1's feedback and feedforward copies a
* resonator 1 cell, the rest a quarter-scale cell; a differential drive gives the output conductance
vp_fb1_mid fb1_mid_p 0 dc {bus4} ac 0.5
vn_fb1_mid fb1_mid_n 0 dc {bus4} ac 0.5 180
vp_fb1_trim0 fb1_trim0_p 0 dc {bus4} ac 0.5
vn_fb1_trim0 fb1_trim0_n 0 dc {bus4} ac 0.5 180
vp_fb1_trim31 fb1_trim31_p 0 dc {bus4} ac 0.5
vn_fb1_trim31 fb1_trim31_n 0 dc {bus4} ac 0.5 180
vp_fb1_half fb1_half_p 0 dc {bus4} ac 0.5
vn_fb1_half fb1_half_n 0 dc {bus4} ac 0.5 180
vp_fb1_balance0 fb1_balance0_p 0 dc {bus4} ac 0.5
vn_fb1_balance0 fb1_balance0_n 0 dc {bus4} ac 0.5 180
vp_fb1_balance15 fb1_balance15_p 0 dc {bus4} ac 0.5
vn_fb1_balance15 fb1_balance15_n 0 dc {bus4} ac 0.5 180
vp_fb1_balance_half fb1_balance_half_p 0 dc {bus4} ac 0.5
vn_fb1_balance_half fb1_balance_half_n 0 dc {bus4} ac 0.5 180
vp_fb2_mid fb2_mid_p 0 dc {bus1} ac 0.5
vn_fb2_mid fb2_mid_n 0 dc {bus1} ac 0.5 180
vp_fb2_trim0 fb2_trim0_p 0 dc {bus1} ac 0.5
vn_fb2_trim0 fb2_trim0_n 0 dc {bus1} ac 0.5 180
vp_fb2_trim31 fb2_trim31_p 0 dc {bus1} ac 0.5
vn_fb2_trim31 fb2_trim31_n 0 dc {bus1} ac 0.5 180
vp_fb2_half fb2_half_p 0 dc {bus1} ac 0.5
vn_fb2_half fb2_half_n 0 dc {bus1} ac 0.5 180
vp_ff1 ff1_p 0 dc {bus4} ac 0.5
vn_ff1 ff1_n 0 dc {bus4} ac 0.5 180
vp_ff2 ff2_p 0 dc {bus1} ac 0.5
vn_ff2 ff2_n 0 dc {bus1} ac 0.5 180
vp_out1 out1_p 0 dc {bus1} ac 0.5
vn_out1 out1_n 0 dc {bus1} ac 0.5 180
vp_out2 out2_p 0 dc {bus1} ac 0.5
vn_out2 out2_n 0 dc {bus1} ac 0.5 180

* memory transistors' drain currents, which the copies mirror
.save all @n.x4.xm1p.nsg13_lv_nmos[ids] @n.x4.xm1n.nsg13_lv_nmos[ids] @n.x1.xm1p.nsg13_lv_nmos[ids] @n.x1.xm1n.nsg13_lv_nmos[ids]

.control
set num_threads=1

* differential inputs of minus and plus a quarter of j, a step of half of j
* each gain is taken against the memory transistors' own differential current, because at the slow
* corners the bias source's conductance keeps several percent of the input out of them
dc iin4 -25u 25u 50u
let held4 = @n.x4.xm1p.nsg13_lv_nmos[ids] - @n.x4.xm1n.nsg13_lv_nmos[ids]
let held1 = @n.x1.xm1p.nsg13_lv_nmos[ids] - @n.x1.xm1n.nsg13_lv_nmos[ids]
let memory4 = held4[1] - held4[0]
let memory1 = held1[1] - held1[0]
let k4_held_fraction = memory4/100u
let k1_held_fraction = memory1/25u
print k4_held_fraction k1_held_fraction
foreach copy fb1_mid fb1_trim0 fb1_trim31 fb1_half fb1_balance0 fb1_balance15 fb1_balance_half ff1 out1
  let sink = i(vn_$copy) - i(vp_$copy)
  let {$copy}_gain = (sink[1] - sink[0])/memory4
  print {$copy}_gain
end
foreach copy fb2_mid fb2_trim0 fb2_trim31 fb2_half ff2 out2
  let sink = i(vn_$copy) - i(vp_$copy)
  let {$copy}_gain = (sink[1] - sink[0])/memory1
  print {$copy}_gain
end

* output conductance a side at zero input
ac lin 1 10k 10k
foreach copy fb1_mid fb1_trim0 fb1_trim31 fb1_half fb1_balance0 fb1_balance15 fb1_balance_half fb2_mid fb2_trim0 fb2_trim31 fb2_half ff1 ff2 out1 out2
  let go_{$copy}_us = -1e6*real(i(vp_$copy) - i(vn_$copy))
  print go_{$copy}_us
end

rusage all
inventory
.endc
.end
