loops: memory cell and feedback copy regulation and common-mode loops by Tian's injection

* the sampling and hold states are set by static phases, the held gate by a source at the sampled value,
* and every input source follows the gate voltage of a memory transistor at j
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0


* regulation loop in sampling, resonator 1 cell
iref1 vdd ref1 10u
xb1 ref1 vcm1 vbj1 vbc1 vbl1 vbt1 dump1 a11 a12 a13 a14 vdd 0 bias
esrc1 src1 0 vcm1 0 1
rs1p in1p src1 5k
rs1n in1n src1 5k
xs1 in1p in1n o1p o1n g1p g1n r1p r1n c1p c1n cm1 cm1 on off on off off on off on off on vcm1 vbj1 vbc1 vbl1 vbt1 dump1 vdd 0 memcell k=4
ro1p o1p src1 100k
ro1n o1n src1 100k
vreg1 r1p c1p dc 0 ac 0
ireg1 0 r1p dc 0 ac 0
vc1n r1n c1n 0

* regulation loop in hold, resonator 1 cell, loaded by a sampling cell
iref2 vdd ref2 10u
xb2 ref2 vcm2 vbj2 vbc2 vbl2 vbt2 dump2 a21 a22 a23 a24 vdd 0 bias
esrc2 src2 0 vcm2 0 1
rs2p in2p src2 5k
rs2n in2n src2 5k
vg2p g2p 0 0.6
vg2n g2n 0 0.6
vcg2 cg2 0 0.6
xs2 in2p in2n o2p o2n g2p g2n r2p r2n c2p c2n cmx2 cg2 off on off on on off off on off on vcm2 vbj2 vbc2 vbl2 vbt2 dump2 vdd 0 memcell k=4
xl2 o2p o2n x2p x2n h2p h2n q2p q2n q2p q2n w2 w2 on off on off off on off on off on vcm2 vbj2 vbc2 vbl2 vbt2 dump2 vdd 0 memcell k=4
rx2p x2p src2 100k
rx2n x2n src2 100k
vreg2 r2p c2p dc 0 ac 0
ireg2 0 r2p dc 0 ac 0
vc2n r2n c2n 0

* common-mode loop in sampling, resonator 1 cell
iref3 vdd ref3 10u
xb3 ref3 vcm3 vbj3 vbc3 vbl3 vbt3 dump3 a31 a32 a33 a34 vdd 0 bias
esrc3 src3 0 vcm3 0 1
rs3p in3p src3 5k
rs3n in3n src3 5k
xs3 in3p in3n o3p o3n g3p g3n r3p r3n r3p r3n cm3 cg3 on off on off off on off on off on vcm3 vbj3 vbc3 vbl3 vbt3 dump3 vdd 0 memcell k=4
ro3p o3p src3 100k
ro3n o3n src3 100k
vcmi3 cm3 cg3 dc 0 ac 0
icmi3 0 cm3 dc 0 ac 0

* the same three loops for a quarter-scale cell
iref4 vdd ref4 10u
xb4 ref4 vcm4 vbj4 vbc4 vbl4 vbt4 dump4 a41 a42 a43 a44 vdd 0 bias
esrc4 src4 0 vcm4 0 1
rs4p in4p src4 20k
rs4n in4n src4 20k
xs4 in4p in4n o4p o4n g4p g4n r4p r4n c4p c4n cm4 cm4 on off on off off on off on off on vcm4 vbj4 vbc4 vbl4 vbt4 dump4 vdd 0 memcell k=1
ro4p o4p src4 100k
ro4n o4n src4 100k
vreg4 r4p c4p dc 0 ac 0
ireg4 0 r4p dc 0 ac 0
vc4n r4n c4n 0

iref5 vdd ref5 10u
xb5 ref5 vcm5 vbj5 vbc5 vbl5 vbt5 dump5 a51 a52 a53 a54 vdd 0 bias
esrc5 src5 0 vcm5 0 1
rs5p in5p src5 20k
rs5n in5n src5 20k
vg5p g5p 0 0.6
vg5n g5n 0 0.6
vcg5 cg5 0 0.6
xs5 in5p in5n o5p o5n g5p g5n r5p r5n c5p c5n cmx5 cg5 off on off on on off off on off on vcm5 vbj5 vbc5 vbl5 vbt5 dump5 vdd 0 memcell k=1
xl5 o5p o5n x5p x5n h5p h5n q5p q5n q5p q5n w5 w5 on off on off off on off on off on vcm5 vbj5 vbc5 vbl5 vbt5 dump5 vdd 0 memcell k=1
rx5p x5p src5 100k
rx5n x5n src5 100k
vreg5 r5p c5p dc 0 ac 0
ireg5 0 r5p dc 0 ac 0
vc5n r5n c5n 0

iref6 vdd ref6 10u
xb6 ref6 vcm6 vbj6 vbc6 vbl6 vbt6 dump6 a61 a62 a63 a64 vdd 0 bias
esrc6 src6 0 vcm6 0 1
rs6p in6p src6 20k
rs6n in6n src6 20k
xs6 in6p in6n o6p o6n g6p g6n r6p r6n r6p r6n cm6 cg6 on off on off off on off on off on vcm6 vbj6 vbc6 vbl6 vbt6 dump6 vdd 0 memcell k=1
ro6p o6p src6 100k
ro6n o6n src6 100k
vcmi6 cm6 cg6 dc 0 ac 0
icmi6 0 cm6 dc 0 ac 0

* regulation of the feedback copies' split cascodes, each copying a sampling cell held by its own loop,
* its output into a node at the bus voltage
iref7 vdd ref7 10u
xb7 ref7 vcm7 vbj7 vbc7 vbl7 vbt7 dump7 a71 a72 a73 a74 vdd 0 bias
esrc7 src7 0 vcm7 0 1
rs7p in7p src7 5k
rs7n in7n src7 5k
xs7 in7p in7n o7p o7n g7p g7n r7p r7n r7p r7n cm7 cm7 on off on off off on off on off on vcm7 vbj7 vbc7 vbl7 vbt7 dump7 vdd 0 memcell k=4
ro7p o7p src7 100k
ro7n o7n src7 100k
xf7 g7p g7n r7p f7p f7n a7p a7n c7p c7n off off off off on on on on on off off on
+ off off off on on on on off off on vbl7 vbc7 vdd 0 fbcopy nfb=59 nfbm=5 nfbd=4 nfbj=22
vf7p f7p src7 0
vf7n f7n src7 0
vreg7 a7p c7p dc 0 ac 0
ireg7 0 a7p dc 0 ac 0
vc7n a7n c7n 0

iref8 vdd ref8 10u
xb8 ref8 vcm8 vbj8 vbc8 vbl8 vbt8 dump8 a81 a82 a83 a84 vdd 0 bias
esrc8 src8 0 vcm8 0 1
rs8p in8p src8 20k
rs8n in8n src8 20k
xs8 in8p in8n o8p o8n g8p g8n r8p r8n r8p r8n cm8 cm8 on off on off off on off on off on vcm8 vbj8 vbc8 vbl8 vbt8 dump8 vdd 0 memcell k=1
ro8p o8p src8 100k
ro8n o8n src8 100k
xf8 g8p g8n r8p f8p f8n a8p a8n c8p c8n off off off off on on on on on off off on
+ off off off on on on on off off on vbl8 vbc8 vdd 0 fbcopy nfb=22 nfbm=5 nfbd=4 nfbj=8
vf8p f8p src8 0
vf8n f8n src8 0
vreg8 a8p c8p dc 0 ac 0
ireg8 0 a8p dc 0 ac 0
vc8n a8n c8n 0

.control
set num_threads=1

* held gates at the sampled values
op
let gs1 = v(g1p)
let gs4 = v(g4p)
let cg1 = v(cm1)
let cg4 = v(cm4)
alter vcg2 dc = cg1
alter vcg5 dc = cg4
alter vg2p dc = gs1
alter vg2n dc = gs1
alter vg5p dc = gs4
alter vg5n dc = gs4

* voltage injection
alter vreg1 ac = 1
alter vreg2 ac = 1
alter vcmi3 ac = 1
alter vreg4 ac = 1
alter vreg5 ac = 1
alter vcmi6 ac = 1
alter vreg7 ac = 1
alter vreg8 ac = 1
ac dec 40 10k 10g

* current injection
alter vreg1 ac = 0
alter vreg2 ac = 0
alter vcmi3 ac = 0
alter vreg4 ac = 0
alter vreg5 ac = 0
alter vcmi6 ac = 0
alter vreg7 ac = 0
alter vreg8 ac = 0
alter ireg1 ac = 1
alter ireg2 ac = 1
alter icmi3 ac = 1
alter ireg4 ac = 1
alter ireg5 ac = 1
alter icmi6 ac = 1
alter ireg7 ac = 1
alter ireg8 ac = 1
ac dec 40 10k 10g

let t1 = -1/(1-1/(2*(ac1.i(vreg1)*v(r1p)-ac1.v(r1p)*i(vreg1))+ac1.v(r1p)+i(vreg1)))
let t2 = -1/(1-1/(2*(ac1.i(vreg2)*v(r2p)-ac1.v(r2p)*i(vreg2))+ac1.v(r2p)+i(vreg2)))
let t3 = -1/(1-1/(2*(ac1.i(vcmi3)*v(cm3)-ac1.v(cm3)*i(vcmi3))+ac1.v(cm3)+i(vcmi3)))
let t4 = -1/(1-1/(2*(ac1.i(vreg4)*v(r4p)-ac1.v(r4p)*i(vreg4))+ac1.v(r4p)+i(vreg4)))
let t5 = -1/(1-1/(2*(ac1.i(vreg5)*v(r5p)-ac1.v(r5p)*i(vreg5))+ac1.v(r5p)+i(vreg5)))
let t6 = -1/(1-1/(2*(ac1.i(vcmi6)*v(cm6)-ac1.v(cm6)*i(vcmi6))+ac1.v(cm6)+i(vcmi6)))
let t7 = -1/(1-1/(2*(ac1.i(vreg7)*v(a7p)-ac1.v(a7p)*i(vreg7))+ac1.v(a7p)+i(vreg7)))
let t8 = -1/(1-1/(2*(ac1.i(vreg8)*v(a8p)-ac1.v(a8p)*i(vreg8))+ac1.v(a8p)+i(vreg8)))
let d1 = db(t1)
let d2 = db(t2)
let d3 = db(t3)
let d4 = db(t4)
let d5 = db(t5)
let d6 = db(t6)
let d7 = db(t7)
let d8 = db(t8)
let p1 = 180+180*cph(t1)/pi
let p2 = 180+180*cph(t2)/pi
let p3 = 180+180*cph(t3)/pi
let p4 = 180+180*cph(t4)/pi
let p5 = 180+180*cph(t5)/pi
let p6 = 180+180*cph(t6)/pi
let p7 = 180+180*cph(t7)/pi
let p8 = 180+180*cph(t8)/pi

* dc gains, crossings and margins
* each figure is computed only from its own measures and starts from a failing value,
* so a loop without a unity-gain crossing fails its own row and leaves the other intact
meas ac reg_sample_dc find d1 at=10k
meas ac reg_hold_dc find d2 at=10k
meas ac reg_sample_q_dc find d4 at=10k
meas ac reg_hold_q_dc find d5 at=10k
meas ac cmfb_dc find d3 at=10k
meas ac cmfb_q_dc find d6 at=10k
meas ac reg_copy_dc find d7 at=10k
meas ac reg_copy_q_dc find d8 at=10k
let reg_sample_pm = -1
let reg_hold_pm = -1
let reg_sample_q_pm = -1
let reg_hold_q_pm = -1
let reg_copy_pm = -1
let reg_copy_q_pm = -1
let cmfb_pm = -1
let cmfb_q_pm = -1
meas ac reg_sample_ugf when d1=0
meas ac reg_sample_pm find p1 when d1=0
meas ac reg_hold_ugf when d2=0
meas ac reg_hold_pm find p2 when d2=0
meas ac reg_sample_q_ugf when d4=0
meas ac reg_sample_q_pm find p4 when d4=0
meas ac reg_hold_q_ugf when d5=0
meas ac reg_hold_q_pm find p5 when d5=0
meas ac reg_copy_ugf when d7=0
meas ac reg_copy_pm find p7 when d7=0
meas ac reg_copy_q_ugf when d8=0
meas ac reg_copy_q_pm find p8 when d8=0
let regulation_pm_deg = reg_sample_pm
foreach margin reg_hold_pm reg_sample_q_pm reg_hold_q_pm reg_copy_pm reg_copy_q_pm
  if $margin < regulation_pm_deg
    let regulation_pm_deg = $margin
  end
end
print regulation_pm_deg

meas ac cmfb_ugf when d3=0
meas ac cmfb_pm find p3 when d3=0
meas ac cmfb_q_ugf when d6=0
meas ac cmfb_q_pm find p6 when d6=0
let cmfb_pm_deg = cmfb_pm
if cmfb_q_pm < cmfb_pm_deg
  let cmfb_pm_deg = cmfb_q_pm
end
print cmfb_pm_deg
.endc
.end
