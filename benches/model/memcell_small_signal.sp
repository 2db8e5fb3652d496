memory cell small signal: input conductance in sampling, output conductance and gate capacitance in hold, at zero signal

.include {{header}}
.include {{netlist}}
.param k={{k}}

vdd vdd 0 {vdd}
von on 0 {vdd_digital}
voff off 0 0
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* sampling cell, open input, so the memory transistor carries j: three quarters from the source, the rest from the amplifier load
isp 0 inp dc 0 ac 0.5
isn 0 inn dc 0 ac 0.5 180
xs inp inn outp outn gp gn rp rn rp rn cm cm on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k}
rsop outp dump 100k
rson outn dump 100k

* holding cell, gates and common-mode gate held at the sampling cell's values, output at its input voltage
vhgp hgp 0 dc 0.6 ac 0.5
vhgn hgn 0 dc 0.6 ac 0.5 180
vhcm hcmg 0 dc 0.6
xh hip hin hop hon hgp hgn hrp hrn hrp hrn hcm hcmg off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k}
rhip hip dump 100k
rhin hin dump 100k
vhop hop 0 dc 0.6 ac 0.5
vhon hon 0 dc 0.6 ac 0.5 180

.control
set num_threads=1

* operating point of the sampling cell
op
let j_ua = 1e6*abs(@n.xs.xm1p.nsg13_lv_nmos[ids])
let gm1_us = 1e6*@n.xs.xm1p.nsg13_lv_nmos[gm]
let gm2_us = 1e6*@n.xs.xmjp.nsg13_lv_pmos[gm]
print j_ua gm1_us gm2_us
let gate_p = v(gp)
let gate_n = v(gn)
let gate_cm = v(cm)
let input_p = v(inp)
let input_n = v(inn)
alter vhgp dc = gate_p
alter vhgn dc = gate_n
alter vhcm dc = gate_cm
alter vhop dc = input_p
alter vhon dc = input_n

* input and output conductance, one side, from differential drive
alter vhgp acmag = 0
alter vhgn acmag = 0
ac lin 1 10k 10k
let gm_us = 1e6*real(1/(v(inp)-v(inn)))
let go_us = -1e6*real(i(vhop)-i(vhon))
print gm_us go_us

* gate capacitance, one side
alter isp acmag = 0
alter isn acmag = 0
alter vhop acmag = 0
alter vhon acmag = 0
alter vhgp acmag = 0.5
alter vhgn acmag = 0.5
ac lin 1 1meg 1meg
let cgate_pf = -1e12*imag(i(vhgp)-i(vhgn))/(2*pi*1e6)
print cgate_pf

* the holding cell's output at zero signal, a check that its gates hold j
op
let hold_offset_ua = -1e6*(i(vhop)-i(vhon))
print hold_offset_ua

rusage all
inventory
.endc
.end
