memcell noise: input-referred noise current density of a sampling resonator 1 cell with its amplifier

* an estimate from .noise with the phases held static, because ngspice has no periodic noise analysis
vdd vdd 0 {vdd}
von on 0 {vdd_digital}
voff off 0 0
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdmp vdd vba dump 0 sg13_lv_nmos w=64u l=0.5u ng=32     $ follower standing in for the dump block
idmp dump 0 100u

* noise in the sampling cell's gate voltage, referred to a current into one side of the bus
xs busp busn dump dump gp gn ap an ap an cm cm on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
eh h 0 vcm 0 1
xh dump dump busp busn h h ahp ahn ahp ahn ch ch off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
iin 0 busp dc 0 ac 1

.control
set num_threads=1
op

* density at 10 mhz, the 21st point, in pa per root hz, and the amplifier devices' share of its power
noise v(gp,gn) iin dec 20 1meg 100meg 1
setplot noise1
let input_pa = 1e12*inoise_spectrum[20]
let total = onoise_spectrum[20]^2
let amplifier = onoise_n.xs.xmap.nsg13_lv_nmos[20]^2 + onoise_n.xs.xman.nsg13_lv_nmos[20]^2
let amplifier = amplifier + onoise_n.xs.xmlp.nsg13_lv_pmos[20]^2 + onoise_n.xs.xmln.nsg13_lv_pmos[20]^2
let memory = onoise_n.xs.xm1p.nsg13_lv_nmos[20]^2 + onoise_n.xs.xm1n.nsg13_lv_nmos[20]^2
let source = onoise_n.xs.xmjp.nsg13_lv_pmos[20]^2 + onoise_n.xs.xmjn.nsg13_lv_pmos[20]^2
let amplifier_share_pct = 100*amplifier/total
let memory_share_pct = 100*memory/total
let source_share_pct = 100*source/total
print input_pa amplifier_share_pct memory_share_pct source_share_pct
.endc
.end
