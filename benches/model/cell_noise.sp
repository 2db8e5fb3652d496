cell noise: gate noise that a resonator 1 cell stores in sampling, with every block that conducts into it then

* an estimate from .noise with the phases held static, because ngspice has no periodic noise
* analysis: the sampling state's noise, integrated over frequency, stands for what the cell holds

.include {{header}}
.include {{netlist}}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd_digital}
von on 0 {vdd_digital}
voff off 0 0
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* bench resistors make no noise, so the figures are the circuit's own
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k noisy=0

* phase 1: a1 samples bus 1, which carries the input stage, dac 1, the feedback copy and b1 in hold
xa1 bus1p bus1n a1op a1on g1p g1n r1p r1n r1p r1n cma1 cma1 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
ra1p a1op dump 100k noisy=0
ra1n a1on dump 100k noisy=0
xb1 b1ip b1in bus1p bus1n hb1p hb1n s1p s1n s1p s1n cmb1 cmgb1 off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
rb1p b1ip dump 100k noisy=0
rb1n b1in dump 100k noisy=0
vgb1p hb1p 0 0.6
vgb1n hb1n 0 0.6
vcb1 cmgb1 0 0.6

* source at zero signal, 100 kohm on each side, into the unmuted input stage
vsp srcp 0 0.15
vsn srcn 0 0.15
rsp srcp iinp 100k noisy=0
rsn srcn iinn 100k noisy=0
xin iinp iinn bus1p bus1n off on dump ib1 vdd vddd 0 input

* dac 1 steered onto the bus with a static bit
xdac1 off on off off on bus1p bus1n dump ib3 vdd vddd 0 dac step=2.66667 kick_size=2

* feedback copy at the mid codes, copying a2 in hold; its switches to the bus are left out
xa2 a2ip a2in a2op a2on ha2p ha2n r2p r2n r2p r2n cma2 cmga2 off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
ra2ip a2ip dump 100k noisy=0
ra2in a2in dump 100k noisy=0
ra2op a2op dump 100k noisy=0
ra2on a2on dump 100k noisy=0
vga2p ha2p 0 0.6
vga2n ha2n 0 0.6
vca2 cmga2 0 0.6
xfb ha2p ha2n bus1p bus1n off off off off on on on on on off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3
+ nfbm=10 nfbd=4 nfbj=24
cw1p bus1p 0 20f
cw1n bus1n 0 20f

* phase 2: a2 samples bus 2, which carries the feedforward copy of a1 in hold and b2 in hold
xs2 bus2p bus2n s2op s2on g2p g2n q2p q2n q2p q2n cms2 cms2 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
rs2p s2op dump 100k noisy=0
rs2n s2on dump 100k noisy=0
xh1 h1ip h1in dump dump hh1p hh1n q1p q1n q1p q1n cmh1 cmgh1 off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
rh1p h1ip dump 100k noisy=0
rh1n h1in dump 100k noisy=0
vgh1p hh1p 0 0.6
vgh1n hh1n 0 0.6
vch1 cmgh1 0 0.6
xff hh1n hh1p bus2p bus2n vba vbc vdd 0 ffcopy nff=120 nmean=10 nffd=4 nffj=24
xb2 b2ip b2in bus2p bus2n hb2p hb2n s2p s2n s2p s2n cmb2 cmgb2 off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
rb2p b2ip dump 100k noisy=0
rb2n b2in dump 100k noisy=0
vgb2p hb2p 0 0.6
vgb2n hb2n 0 0.6
vcb2 cmgb2 0 0.6
cw2p bus2p 0 10f
cw2n bus2n 0 10f

.control
set num_threads=1

* held gates at vcm, the gate of a memory transistor at j, and held common-mode gates at the
* sampling cells'; sources hold them, because a held gate takes no noise while its switch is open
op
let held = v(vcm)
let common = (v(cma1) + v(cms2))/2
foreach source vgb1p vgb1n vga2p vga2n vgh1p vgh1n vgb2p vgb2n
  alter $source dc = held
end
foreach source vcb1 vca2 vch1 vcb2
  alter $source dc = common
end

* differential gate noise from 1 mhz to 100 ghz, every device's integrated share listed
* below 1 mhz the flicker noise stays correlated from sample to sample, so it is left out
noise v(g1p,g1n) vnoise dec 20 1meg 100g 1
echo "noise table a1 begin"
print all
echo "noise table a1 end"
let a1_gate_noise_uv = 1e6*onoise_total
let a1_gm1_us = 1e6*(@n.xa1.xm1p.nsg13_lv_nmos[gm] + @n.xa1.xm1n.nsg13_lv_nmos[gm])/2
print a1_gate_noise_uv a1_gm1_us

noise v(g2p,g2n) vnoise dec 20 1meg 100g 1
echo "noise table a2 begin"
print all
echo "noise table a2 end"
let a2_gate_noise_uv = 1e6*onoise_total
let a2_gm1_us = 1e6*(@n.xs2.xm1p.nsg13_lv_nmos[gm] + @n.xs2.xm1n.nsg13_lv_nmos[gm])/2
print a2_gate_noise_uv a2_gm1_us

rusage all
inventory
.endc
.end
