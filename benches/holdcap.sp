holdcap: capacitance on each integrator's memory-capacitor nodes with the copies that hang there, against a cell that carries none

.include ../cells/memcell.spice
.include ../cells/fbcopy.spice
.include ../cells/ffcopy.spice
.include ../cells/outcopy.spice

* every cell holds on the same total, so its slow closed-loop pole c(r + 1/gm1) and its sampled
* noise are those of the bare cell whatever it carries: the capacitor gives up the copies' gates.
* each cell is held (input and memory switches open, output switch closed into the dump) and its
* two memory-capacitor pins are driven differentially at the memory gate's operating voltage, read
* off a sampling cell of the same size at zero signal
vdd vdd 0 {vdd}
vddd vddd 0 {vdd_digital}
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump
von on 0 {vdd_digital}
voff off 0 0

* sampling cells at zero signal, for the memory gate's voltage
xs4 s4p s4n dump dump gs4p gs4n as4p as4n as4p as4n cms4 cms4 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
xs1 s1p s1n dump dump gs1p gs1n as1p as1n as1p as1n cms1 cms1 on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1

* static sampling cell at both ends of the swing: 1.5 j on its p side, 0.5 j on its n side, for
* the least saturation margin of its devices, with a bias block and dump of its own
irefs vdd refs 10u
xbiass refs vcms vbjs vbcs vbas vbls vbts ib1s ib2s ib3s ib4s ib5s vdd 0 bias
xdumps vbas ib5s dumps vdd 0 dump
isatp dumps satp 100u
isatn satn dumps 100u
xsat satp satn dumps dumps gsp gsn asp asn asp asn cms cms on off on off off on off on off on vcms vbjs vbcs vbas vbls vbts dumps vdd 0 memcell k=4

* held cells, bare and with the copies at the top level's sizes, centres and mid codes (trim 16,
* balance 8); the copies' outputs go to the dump, which sits at v_in as the buses do
.subckt held gp gn vbias vcm vbj vbc vba vbl vbt dump on off vdd vss k=1 ccopy=0
vp gp vbias dc 0 ac 1
vn gn vbias dc 0 ac 1 180
xcell dump dump dump dump gp gn ap an ap an cm cm off on off on on off off on off on vcm vbj vbc vba vbl vbt dump vdd vss memcell k={k} ccopy={ccopy}
.ends

vg4 vg4 0 0.6
vg1 vg1 0 0.6
xbare4 b4p b4n vg4 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=4
xbare1 b1p b1n vg1 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=1

* resonator 1, second integrator: the feedback copy with its legs, and the output copy
xr1a2 r1a2p r1a2n vg4 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=4 ccopy=274
xfb4 r1a2p r1a2n dump dump off off off off on on on on on off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=108 ntrim=12 nrest=26 centre=-3 nfbm=10 nfbd=4 nfbj=24
xoc4 r1a2p r1a2n dump dump vba vbc vdd 0 outcopy nout=10 nom=2 nod=2 noj=5

* resonator 1, first integrator: the feedforward copy, crossed
xr1a1 r1a1p r1a1n vg4 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=4 ccopy=181
xff4 r1a1n r1a1p dump dump vba vbc vdd 0 ffcopy nff=120 nmean=10 nffd=4 nffj=24

* resonator 2, second integrator
xr2a2 r2a2p r2a2n vg1 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=1 ccopy=165
xfb1 r2a2p r2a2n dump dump off off off off on on on on on off off on
+ off off off on on on on off off on vba vbc vdd 0 fbcopy nfb=41 ntrim=4 nrest=24 centre=-4 nfbm=10 nfbd=4 nfbj=9
xoc1 r2a2p r2a2n dump dump vba vbc vdd 0 outcopy nout=20 nom=2 nod=2 noj=10

* resonator 2, first integrator
xr2a1 r2a1p r2a1n vg1 vcm vbj vbc vba vbl vbt dump on off vdd 0 held k=1 ccopy=42
xff1 r2a1n r2a1p dump dump vba vbc vdd 0 ffcopy nff=20 nmean=10 nffd=4 nffj=4

.control
set num_threads=1
op
let g4 = (v(gs4p)+v(gs4n))/2
let g1 = (v(gs1p)+v(gs1n))/2
print g4 g1

* least saturation margin of the static cell's devices, its p side at 1.5 j and its n side at 0.5 j
let sat_high_v = 1
foreach margin @n.xsat.xm1p.nsg13_lv_nmos[vsat] @n.xsat.xmjp.nsg13_lv_pmos[vsat] @n.xsat.xmhp.nsg13_lv_pmos[vsat] @n.xsat.xmap.nsg13_lv_nmos[vsat] @n.xsat.xmlp.nsg13_lv_pmos[vsat] @n.xsat.xmqp.nsg13_lv_pmos[vsat] @n.xsat.xmwp.nsg13_lv_pmos[vsat] @n.xsat.xmkp.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmrp.nsg13_lv_nmos[vsat] @n.xsat.xmrn.nsg13_lv_nmos[vsat] @n.xsat.xmtp.nsg13_lv_nmos[vsat] @n.xsat.xmtn.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  if $margin < sat_high_v
    let sat_high_v = $margin
  end
end
let sat_low_v = 1
foreach margin @n.xsat.xm1n.nsg13_lv_nmos[vsat] @n.xsat.xmjn.nsg13_lv_pmos[vsat] @n.xsat.xmhn.nsg13_lv_pmos[vsat] @n.xsat.xman.nsg13_lv_nmos[vsat] @n.xsat.xmln.nsg13_lv_pmos[vsat] @n.xsat.xmqn.nsg13_lv_pmos[vsat] @n.xsat.xmwn.nsg13_lv_pmos[vsat] @n.xsat.xmkn.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmrp.nsg13_lv_nmos[vsat] @n.xsat.xmrn.nsg13_lv_nmos[vsat] @n.xsat.xmtp.nsg13_lv_nmos[vsat] @n.xsat.xmtn.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  if $margin < sat_low_v
    let sat_low_v = $margin
  end
end
print sat_high_v sat_low_v
alter vg4 dc = g4
alter vg1 dc = g1

* capacitance on one pin in ff from the current of its source at 1 mhz, the pins driven in antiphase
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let bare4_ff = 1e15*abs(imag(i(v.xbare4.vp)))/w
let bare1_ff = 1e15*abs(imag(i(v.xbare1.vp)))/w
let r1a2_ff = 1e15*abs(imag(i(v.xr1a2.vp)))/w
let r1a1_ff = 1e15*abs(imag(i(v.xr1a1.vp)))/w
let r2a2_ff = 1e15*abs(imag(i(v.xr2a2.vp)))/w
let r2a1_ff = 1e15*abs(imag(i(v.xr2a1.vp)))/w
print bare4_ff bare1_ff r1a2_ff r1a1_ff r2a2_ff r2a1_ff

* each cell against the bare cell of its size, in %
let r1a2_pct = 100*(r1a2_ff/bare4_ff - 1)
let r1a1_pct = 100*(r1a1_ff/bare4_ff - 1)
let r2a2_pct = 100*(r2a2_ff/bare1_ff - 1)
let r2a1_pct = 100*(r2a1_ff/bare1_ff - 1)
print r1a2_pct r1a1_pct r2a2_pct r2a1_pct
let spread_pct = 0
foreach excess r1a2_pct r1a1_pct r2a2_pct r2a1_pct
  if abs($excess) > spread_pct
    let spread_pct = abs($excess)
  end
end
print spread_pct
.endc
.end
