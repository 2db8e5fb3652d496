memory cell transfer: staircase of held currents and a full-scale step through a memory cell between its driving and loading cells

.include {{header}}
.include {{netlist}}

* levels are differential input currents of the cell under test, in units of j a side, held for
* n periods each and the second for 2n; the last one is the full-scale step
.param k={{k}} j={50u*k} n={{periods}} period=25n
.param first={{first}} second={first+n} third={first+3*n} fourth={first+4*n} fifth={first+5*n} sixth={first+6*n} seventh={first+7*n} last={first+8*n}
.param l1=0.25 l2=0.5 l3=0 l4=-0.25 l5=-0.5 l6=-1 l7=1

* the default 1e-3 tolerance leaves up to 0.05 ua of scatter from period to period in the held
* currents, more than the 0.01 % of j that the levels need
.options reltol=1e-4

vdd vdd 0 pwl(0 0 100n {vdd})
vcell vcell 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vclr clr 0 0
vclrb clrb 0 {vdd_digital}
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* phase-line loads of the converting circuit, so the switch edges are the ones it sees
xlp1 p1 0 cap_cmim w=20u l=20u
xlp1b p1b 0 cap_cmim w=20u l=20u
xlp2 p2 0 cap_cmim w=20u l=20u
xlp2b p2b 0 cap_cmim w=20u l=20u
xlp1e p1e 0 cap_cmim w=20u l=20u
xlp1eb p1eb 0 cap_cmim w=20u l=20u
xlp2e p2e 0 cap_cmim w=20u l=20u
xlp2eb p2eb 0 cap_cmim w=20u l=20u
xlpg pg 0 cap_cmim w=10u l=10u
xlpgb pgb 0 cap_cmim w=10u l=10u

* source, 1 mohm on each side, steered into the driver in phase 2; the driver inverts, so each side
* carries minus half the level
isp 0 sp pwl(0 0 {first*period+5n} 0 {first*period+5.2n} {-l1*j/2}
+ {second*period+5n} {-l1*j/2} {second*period+5.2n} {-l2*j/2} {third*period+5n} {-l2*j/2} {third*period+5.2n} {-l3*j/2}
+ {fourth*period+5n} {-l3*j/2} {fourth*period+5.2n} {-l4*j/2} {fifth*period+5n} {-l4*j/2} {fifth*period+5.2n} {-l5*j/2}
+ {sixth*period+5n} {-l5*j/2} {sixth*period+5.2n} {-l6*j/2} {seventh*period+5n} {-l6*j/2} {seventh*period+5.2n} {-l7*j/2})
isn 0 sn pwl(0 0 {first*period+5n} 0 {first*period+5.2n} {l1*j/2}
+ {second*period+5n} {l1*j/2} {second*period+5.2n} {l2*j/2} {third*period+5n} {l2*j/2} {third*period+5.2n} {l3*j/2}
+ {fourth*period+5n} {l3*j/2} {fourth*period+5.2n} {l4*j/2} {fifth*period+5n} {l4*j/2} {fifth*period+5.2n} {l5*j/2}
+ {sixth*period+5n} {l5*j/2} {sixth*period+5.2n} {l6*j/2} {seventh*period+5n} {l6*j/2} {seventh*period+5.2n} {l7*j/2})
rsp sp dump 1meg
rsn sn dump 1meg
xgpn sp p2 dinp 0 sg13_lv_nmos w=4u l=0.13u
xgpp sp p2b dinp vdd sg13_lv_pmos w=8u l=0.13u
xgnn sn p2 dinn 0 sg13_lv_nmos w=4u l=0.13u
xgnp sn p2b dinn vdd sg13_lv_pmos w=8u l=0.13u
xdpn sp p1 dump 0 sg13_lv_nmos w=4u l=0.13u
xdpp sp p1b dump vdd sg13_lv_pmos w=8u l=0.13u
xdnn sn p1 dump 0 sg13_lv_nmos w=4u l=0.13u
xdnp sn p1b dump vdd sg13_lv_pmos w=8u l=0.13u

* driver holds in phase 1, the cell under test samples then and holds in phase 2 into the load
xdrv dinp dinn drp drn gdp gdn rdp rdn rdp rdn cmd cmd p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k}
vinp drp dutp 0
vinn drn dutn 0
xdut dutp dutn outp outn gp gn rp rn rp rn cm cm p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vcell 0 memcell k={k}
voutp outp ldp 0
voutn outn ldn 0
xload ldp ldn lop lon glp gln rlp rln rlp rln cml cml p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k}
rlop lop dump 1meg
rlon lon dump 1meg

.save i(vinp) i(vinn) i(voutp) i(voutn) i(vcell)
.tran 0.1n {last*period} 0 0.5n uic

.control
set num_threads=1
run
let period = 25n
let n = {{periods}}
let first = {{first}}
let missing = -1e30
let iin = 1e6*(i(vinp)-i(vinn))
let iout = 1e6*(i(voutp)-i(voutn))

* input at the end of the cell's sampling phase and output at the end of its hold phase
* a level that starts in period m is sampled by the driver in phase 2 of m and by the cell in
* phase 1 of m+1; the cell holds it through phase 2 of m+n, when the driver samples the next one,
* so each level is taken as the mean of periods m+n-2 and m+n-1. every window starts from a value
* that no measure returns, because a failed measure keeps the old one.
let changes = vector(7)
let changes[0] = first + n
let changes[1] = first + 3*n
let changes[2] = first + 4*n
let changes[3] = first + 5*n
let changes[4] = first + 6*n
let changes[5] = first + 7*n
let changes[6] = first + 8*n
let windows = vector(18)
let level = 0
while level < 7
  let windows[2*level] = changes[level] - 2
  let windows[2*level + 1] = changes[level] - 1
  let level = level + 1
end
* the doubled level after n periods, and the full-scale step: before it and the first sample after
let windows[14] = first + 2*n - 2
let windows[15] = first + 2*n - 1
let windows[16] = first + 7*n
let windows[17] = first + 7*n + 1

let window = 0
while window < 18
  let at = windows[window]*period
  let in_from = at + 10.5n
  let in_to = at + 11.5n
  let out_from = at + 23n
  let out_to = at + 24n
  let m_in = missing
  let m_out = missing
  meas tran m_in avg iin from=in_from to=in_to
  meas tran m_out avg iout from=out_from to=out_to
  if m_in < -1e29 or m_out < -1e29
    echo "window $&window: measure failed"
    quit 1
  end
  let in$&window = m_in
  let out$&window = m_out
  let window = window + 1
end

* supply current over the two periods of the zero level
let supply_from = (changes[2] - 2)*period
let supply_to = changes[2]*period
let m_supply = missing
meas tran m_supply avg i(vcell) from=supply_from to=supply_to
if m_supply < -1e29
  echo "supply measure failed"
  quit 1
end

* levels in ua, in the order of the schedule
let level = 0
while level < 7
  let early = 2*level
  let late = 2*level + 1
  let in_level$&level = (in$&early + in$&late)/2
  let out_level$&level = (out$&early + out$&late)/2
  print in_level$&level out_level$&level
  let level = level + 1
end

* full-scale step: the first held output after it against the settled one, each error against
* its own input, so the driver's own settling drops out
let settling_error = abs((out17 + in17) - (out_level6 + in_level6))/abs(in17 - in16)
print settling_error

* the doubled level after n periods against 2n
let repeat_in_ua = abs((in14 + in15)/2 - in_level1)
let repeat_out_ua = abs((out14 + out15)/2 - out_level1)
print repeat_in_ua repeat_out_ua

let i_cell_ua = -1e6*m_supply/2
print i_cell_ua

rusage all
inventory
.endc
.end
