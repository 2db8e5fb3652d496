loops: memory cell regulation and common-mode loops by Tian's injection, the bus as loaded in sampling

* the sampling and hold states are set by static phases; the driving cell holds its gates at vcm,
* so every cell sits at zero signal. the regulation loop is broken on both sides at once, injected in
* antiphase for its differential loop and in phase for its common-mode loop, which the common-mode
* correction closes around it
vdd vdd 0 {vdd}
von on 0 {vdd_digital}
voff off 0 0

* regulation loop in sampling, resonator 1 cell
iref1 vdd ref1 10u
xb1 ref1 vcm1 vbj1 vbc1 vba1 vbl1 vbt1 a11 a12 a13 a14 a15 vdd 0 bias
xf1 vdd vba1 dump1 0 sg13_lv_nmos w=64u l=0.5u ng=32    $ follower standing in for the dump block
if1 dump1 0 100u
eh1 h1 0 vcm1 0 1
xh1 dump1 dump1 bus1p bus1n h1 h1 ah1p ah1n ah1p ah1n ch1 ch1 off on off on on off off on off on vcm1 vbj1 vbc1 vba1 vbl1 vbt1 dump1 vdd 0 memcell k=4
xcb1p bus1p 0 cap_cmim w=10u l=13u                       $ copies and switches on the bus, 0.2 pf
xcb1n bus1n 0 cap_cmim w=10u l=13u
xs1 bus1p bus1n dump1 dump1 g1p g1n r1p r1n c1p c1n cm1 cm1 on off on off off on off on off on vcm1 vbj1 vbc1 vba1 vbl1 vbt1 dump1 vdd 0 memcell k=4
vreg1 r1p c1p dc 0 ac 0
ireg1 0 r1p dc 0 ac 0
vreg1n r1n c1n dc 0 ac 0
ireg1n 0 r1n dc 0 ac 0

* common-mode loop in sampling, resonator 1 cell
iref2 vdd ref2 10u
xb2 ref2 vcm2 vbj2 vbc2 vba2 vbl2 vbt2 a21 a22 a23 a24 a25 vdd 0 bias
xf2 vdd vba2 dump2 0 sg13_lv_nmos w=64u l=0.5u ng=32
if2 dump2 0 100u
eh2 h2 0 vcm2 0 1
xh2 dump2 dump2 bus2p bus2n h2 h2 ah2p ah2n ah2p ah2n ch2 ch2 off on off on on off off on off on vcm2 vbj2 vbc2 vba2 vbl2 vbt2 dump2 vdd 0 memcell k=4
xcb2p bus2p 0 cap_cmim w=10u l=13u
xcb2n bus2n 0 cap_cmim w=10u l=13u
xs2 bus2p bus2n dump2 dump2 g2p g2n r2p r2n r2p r2n cm2 cg2 on off on off off on off on off on vcm2 vbj2 vbc2 vba2 vbl2 vbt2 dump2 vdd 0 memcell k=4
vcmi2 cm2 cg2 dc 0 ac 0
icmi2 0 cm2 dc 0 ac 0

* the same two loops for a quarter-scale cell
iref3 vdd ref3 10u
xb3 ref3 vcm3 vbj3 vbc3 vba3 vbl3 vbt3 a31 a32 a33 a34 a35 vdd 0 bias
xf3 vdd vba3 dump3 0 sg13_lv_nmos w=64u l=0.5u ng=32
if3 dump3 0 100u
eh3 h3 0 vcm3 0 1
xh3 dump3 dump3 bus3p bus3n h3 h3 ah3p ah3n ah3p ah3n ch3 ch3 off on off on on off off on off on vcm3 vbj3 vbc3 vba3 vbl3 vbt3 dump3 vdd 0 memcell k=1
xcb3p bus3p 0 cap_cmim w=5u l=6.5u                       $ 0.05 pf
xcb3n bus3n 0 cap_cmim w=5u l=6.5u
xs3 bus3p bus3n dump3 dump3 g3p g3n r3p r3n c3p c3n cm3 cm3 on off on off off on off on off on vcm3 vbj3 vbc3 vba3 vbl3 vbt3 dump3 vdd 0 memcell k=1
vreg3 r3p c3p dc 0 ac 0
ireg3 0 r3p dc 0 ac 0
vreg3n r3n c3n dc 0 ac 0
ireg3n 0 r3n dc 0 ac 0

iref4 vdd ref4 10u
xb4 ref4 vcm4 vbj4 vbc4 vba4 vbl4 vbt4 a41 a42 a43 a44 a45 vdd 0 bias
xf4 vdd vba4 dump4 0 sg13_lv_nmos w=64u l=0.5u ng=32
if4 dump4 0 100u
eh4 h4 0 vcm4 0 1
xh4 dump4 dump4 bus4p bus4n h4 h4 ah4p ah4n ah4p ah4n ch4 ch4 off on off on on off off on off on vcm4 vbj4 vbc4 vba4 vbl4 vbt4 dump4 vdd 0 memcell k=1
xcb4p bus4p 0 cap_cmim w=5u l=6.5u
xcb4n bus4n 0 cap_cmim w=5u l=6.5u
xs4 bus4p bus4n dump4 dump4 g4p g4n r4p r4n r4p r4n cm4 cg4 on off on off off on off on off on vcm4 vbj4 vbc4 vba4 vbl4 vbt4 dump4 vdd 0 memcell k=1
vcmi4 cm4 cg4 dc 0 ac 0
icmi4 0 cm4 dc 0 ac 0

iref5 vdd ref5 10u
xb5 ref5 vcm5 vbj5 vbc5 vba5 vbl5 vbt5 a51 a52 a53 a54 a55 vdd 0 bias
xf5 vdd vba5 dump5 0 sg13_lv_nmos w=64u l=0.5u ng=32
if5 dump5 0 100u
eh5 h5 0 vcm5 0 1
xh5 dump5 dump5 bus5p bus5n h5 h5 ah5p ah5n ah5p ah5n ch5 ch5 off on off on on off off on off on vcm5 vbj5 vbc5 vba5 vbl5 vbt5 dump5 vdd 0 memcell k=4
xcb5p bus5p 0 cap_cmim w=10u l=13u
xcb5n bus5n 0 cap_cmim w=10u l=13u
xs5 bus5p bus5n dump5 dump5 g5p g5n r5p r5n c5p c5n cm5 cm5 on off on off off on off on off on vcm5 vbj5 vbc5 vba5 vbl5 vbt5 dump5 vdd 0 memcell k=4
vreg5 r5p c5p dc 0 ac 0
ireg5 0 r5p dc 0 ac 0
vreg5n r5n c5n dc 0 ac 0
ireg5n 0 r5n dc 0 ac 0

iref6 vdd ref6 10u
xb6 ref6 vcm6 vbj6 vbc6 vba6 vbl6 vbt6 a61 a62 a63 a64 a65 vdd 0 bias
xf6 vdd vba6 dump6 0 sg13_lv_nmos w=64u l=0.5u ng=32
if6 dump6 0 100u
eh6 h6 0 vcm6 0 1
xh6 dump6 dump6 bus6p bus6n h6 h6 ah6p ah6n ah6p ah6n ch6 ch6 off on off on on off off on off on vcm6 vbj6 vbc6 vba6 vbl6 vbt6 dump6 vdd 0 memcell k=1
xcb6p bus6p 0 cap_cmim w=5u l=6.5u
xcb6n bus6n 0 cap_cmim w=5u l=6.5u
xs6 bus6p bus6n dump6 dump6 g6p g6n r6p r6n c6p c6n cm6 cm6 on off on off off on off on off on vcm6 vbj6 vbc6 vba6 vbl6 vbt6 dump6 vdd 0 memcell k=1
vreg6 r6p c6p dc 0 ac 0
ireg6 0 r6p dc 0 ac 0
vreg6n r6n c6n dc 0 ac 0
ireg6n 0 r6n dc 0 ac 0

.control
set num_threads=1
op

* voltage injection
alter vreg1 ac = 1
alter vreg1n ac = -1
alter vcmi2 ac = 1
alter vreg3 ac = 1
alter vreg3n ac = -1
alter vcmi4 ac = 1
alter vreg5 ac = 1
alter vreg5n ac = 1
alter vreg6 ac = 1
alter vreg6n ac = 1
ac dec 40 10k 10g

* current injection
alter vreg1 ac = 0
alter vreg1n ac = 0
alter vcmi2 ac = 0
alter vreg3 ac = 0
alter vreg3n ac = 0
alter vcmi4 ac = 0
alter vreg5 ac = 0
alter vreg5n ac = 0
alter vreg6 ac = 0
alter vreg6n ac = 0
alter ireg1 ac = 1
alter ireg1n ac = -1
alter icmi2 ac = 1
alter ireg3 ac = 1
alter ireg3n ac = -1
alter icmi4 ac = 1
alter ireg5 ac = 1
alter ireg5n ac = 1
alter ireg6 ac = 1
alter ireg6n ac = 1
ac dec 40 10k 10g

let t1 = -1/(1-1/(2*(ac1.i(vreg1)*v(r1p)-ac1.v(r1p)*i(vreg1))+ac1.v(r1p)+i(vreg1)))
let t2 = -1/(1-1/(2*(ac1.i(vcmi2)*v(cm2)-ac1.v(cm2)*i(vcmi2))+ac1.v(cm2)+i(vcmi2)))
let t3 = -1/(1-1/(2*(ac1.i(vreg3)*v(r3p)-ac1.v(r3p)*i(vreg3))+ac1.v(r3p)+i(vreg3)))
let t4 = -1/(1-1/(2*(ac1.i(vcmi4)*v(cm4)-ac1.v(cm4)*i(vcmi4))+ac1.v(cm4)+i(vcmi4)))
let t5 = -1/(1-1/(2*(ac1.i(vreg5)*v(r5p)-ac1.v(r5p)*i(vreg5))+ac1.v(r5p)+i(vreg5)))
let t6 = -1/(1-1/(2*(ac1.i(vreg6)*v(r6p)-ac1.v(r6p)*i(vreg6))+ac1.v(r6p)+i(vreg6)))
let d1 = db(t1)
let d2 = db(t2)
let d3 = db(t3)
let d4 = db(t4)
let d5 = db(t5)
let d6 = db(t6)
let p1 = 180+180*cph(t1)/pi
let p2 = 180+180*cph(t2)/pi
let p3 = 180+180*cph(t3)/pi
let p4 = 180+180*cph(t4)/pi
let p5 = 180+180*cph(t5)/pi
let p6 = 180+180*cph(t6)/pi

* dc gains, crossings and margins
* each figure is computed only from its own measures and starts from a failing value,
* so a loop without a unity-gain crossing fails its own row and leaves the other intact
meas ac reg_sample_dc find d1 at=10k
meas ac reg_sample_q_dc find d3 at=10k
meas ac reg_cm_dc find d5 at=10k
meas ac reg_cm_q_dc find d6 at=10k
meas ac cmfb_dc find d2 at=10k
meas ac cmfb_q_dc find d4 at=10k
let reg_sample_pm = -1
let reg_sample_q_pm = -1
let reg_cm_pm = -1
let reg_cm_q_pm = -1
let cmfb_pm = -1
let cmfb_q_pm = -1
meas ac reg_sample_ugf when d1=0
meas ac reg_sample_pm find p1 when d1=0
meas ac reg_sample_q_ugf when d3=0
meas ac reg_sample_q_pm find p3 when d3=0
meas ac reg_cm_ugf when d5=0
meas ac reg_cm_pm find p5 when d5=0
meas ac reg_cm_q_ugf when d6=0
meas ac reg_cm_q_pm find p6 when d6=0
let regulation_pm_deg = reg_sample_pm
foreach margin reg_sample_q_pm reg_cm_pm reg_cm_q_pm
  if $margin < regulation_pm_deg
    let regulation_pm_deg = $margin
  end
end
print regulation_pm_deg

meas ac cmfb_ugf when d2=0
meas ac cmfb_pm find p2 when d2=0
meas ac cmfb_q_ugf when d4=0
meas ac cmfb_q_pm find p4 when d4=0
let cmfb_pm_deg = cmfb_pm
if cmfb_q_pm < cmfb_pm_deg
  let cmfb_pm_deg = cmfb_q_pm
end
print cmfb_pm_deg
.endc
.end
