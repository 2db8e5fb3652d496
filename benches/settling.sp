settling: memory cells of both sizes sampling a steered source into a memory cell, full-scale steps from zero, across the range and back to zero

.include ../cells/dump.spice

* each cell under test samples in phase 1 and holds in phase 2 into a loading cell, as in the delay
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vclr clr 0 0
vclrb clrb 0 {vdd_digital}
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump

* source levels: zero until period 22, then +fs, -fs, +fs, zero, -fs and zero, each sampled first
* in the period after its step: +fs in 23 to 26, -fs in 27 to 30, +fs in 31 to 36, zero in 37 to
* 40, -fs in 41 to 44 and zero from 45
* the steps wait until the dump and vba have settled from the start-up, which takes about 530 ns
* at ss_1p08V_85C. every level changes late in phase 2, while the source is steered to the dump
.param ta={22*25n+24.5n} tb={26*25n+24.5n} tc={30*25n+24.5n} td={36*25n+24.5n} te={40*25n+24.5n}
.param tf={44*25n+24.5n} tr=0.1n
.param fs4=60u fs1=18u

* resonator 1 cell, k = 4, +-60 ua a side
is4p 0 s4p pwl(0 0 {ta} 0 {ta+tr} {fs4} {tb} {fs4} {tb+tr} {-fs4} {tc} {-fs4} {tc+tr} {fs4}
+ {td} {fs4} {td+tr} 0 {te} 0 {te+tr} {-fs4} {tf} {-fs4} {tf+tr} 0)
is4n 0 s4n pwl(0 0 {ta} 0 {ta+tr} {-fs4} {tb} {-fs4} {tb+tr} {fs4} {tc} {fs4} {tc+tr} {-fs4}
+ {td} {-fs4} {td+tr} 0 {te} 0 {te+tr} {fs4} {tf} {fs4} {tf+tr} 0)
xc4p s4p 0 cap_cmim w=10u l=13u                                $ a copy's output and its switches, 0.2 pf
xc4n s4n 0 cap_cmim w=10u l=13u
r4p s4p dump 100meg                                           $ keeps the node defined in the gaps
r4n s4n dump 100meg
xg4pn s4p p1 i4p 0 sg13_lv_nmos w=4u l=0.13u
xg4pp s4p p1b i4p vdd sg13_lv_pmos w=8u l=0.13u
xg4nn s4n p1 i4n 0 sg13_lv_nmos w=4u l=0.13u
xg4np s4n p1b i4n vdd sg13_lv_pmos w=8u l=0.13u
xd4pn s4p p2 dump 0 sg13_lv_nmos w=4u l=0.13u
xd4pp s4p p2b dump vdd sg13_lv_pmos w=8u l=0.13u
xd4nn s4n p2 dump 0 sg13_lv_nmos w=4u l=0.13u
xd4np s4n p2b dump vdd sg13_lv_pmos w=8u l=0.13u
vi4p i4p dut4p 0
vi4n i4n dut4n 0
xdut dut4p dut4n o4p o4n gp gn ap an ap an cm cm p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

* the bus steps by 10 mv while the k = 4 cell holds in period 35, and back in the sampling phase of 36
.param tbus={35*25n+15n} tback={36*25n+5n}
vo4p o4p l4p pwl(0 0 {tbus} 0 {tbus+0.2n} 10m {tback} 10m {tback+0.2n} 0)
vo4n o4n l4n 0
xload l4p l4n dump dump gl4p gl4n al4p al4n al4p al4n cml4 cml4 p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

* delay and resonator 2 cell, k = 1, +-18 ua a side
is1p 0 s1p pwl(0 0 {ta} 0 {ta+tr} {fs1} {tb} {fs1} {tb+tr} {-fs1} {tc} {-fs1} {tc+tr} {fs1}
+ {td} {fs1} {td+tr} 0 {te} 0 {te+tr} {-fs1} {tf} {-fs1} {tf+tr} 0)
is1n 0 s1n pwl(0 0 {ta} 0 {ta+tr} {-fs1} {tb} {-fs1} {tb+tr} {fs1} {tc} {fs1} {tc+tr} {-fs1}
+ {td} {-fs1} {td+tr} 0 {te} 0 {te+tr} {fs1} {tf} {fs1} {tf+tr} 0)
xc1p s1p 0 cap_cmim w=5u l=6.5u                                $ 0.05 pf
xc1n s1n 0 cap_cmim w=5u l=6.5u
r1p s1p dump 100meg
r1n s1n dump 100meg
xg1pn s1p p1 i1p 0 sg13_lv_nmos w=1u l=0.13u
xg1pp s1p p1b i1p vdd sg13_lv_pmos w=2u l=0.13u
xg1nn s1n p1 i1n 0 sg13_lv_nmos w=1u l=0.13u
xg1np s1n p1b i1n vdd sg13_lv_pmos w=2u l=0.13u
xd1pn s1p p2 dump 0 sg13_lv_nmos w=1u l=0.13u
xd1pp s1p p2b dump vdd sg13_lv_pmos w=2u l=0.13u
xd1nn s1n p2 dump 0 sg13_lv_nmos w=1u l=0.13u
xd1np s1n p2b dump vdd sg13_lv_pmos w=2u l=0.13u
vi1p i1p dut1p 0
vi1n i1n dut1n 0
xdutq dut1p dut1n o1p o1n gqp gqn aqp aqn aqp aqn cmq cmq p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1
vo1p o1p l1p 0
vo1n o1n l1n 0
xloadq l1p l1n dump dump gl1p gl1n al1p al1n al1p al1n cml1 cml1 p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=1

* static sampling cell at both ends of the swing: 1.5 j on its p side, 0.5 j on its n side
von on 0 {vdd_digital}
voff off 0 0
isatp dump satp 100u
isatn satn dump 100u
xsat satp satn dump dump gsp gsn asp asn asp asn cms cms on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

.save i(vi4p) i(vi4n) i(vo4p) i(vo4n) i(vi1p) i(vi1n) i(vo1p) i(vo1n) p1 p2 p2e vddd
.save @n.xdut.xm1p.nsg13_lv_nmos[ids] @n.xdut.xm1n.nsg13_lv_nmos[ids]
.save @n.xdutq.xm1p.nsg13_lv_nmos[ids] @n.xdutq.xm1n.nsg13_lv_nmos[ids]
.save xdut.dp xdut.dn xdutq.dp xdutq.dn xbias.vin
.save @n.xsat.xm1p.nsg13_lv_nmos[vsat] @n.xsat.xmjp.nsg13_lv_pmos[vsat] @n.xsat.xmhp.nsg13_lv_pmos[vsat]
.save @n.xsat.xmap.nsg13_lv_nmos[vsat] @n.xsat.xmlp.nsg13_lv_pmos[vsat] @n.xsat.xmqp.nsg13_lv_pmos[vsat]
.save @n.xsat.xmwp.nsg13_lv_pmos[vsat] @n.xsat.xmkp.nsg13_lv_nmos[vsat]
.save @n.xsat.xm1n.nsg13_lv_nmos[vsat] @n.xsat.xmjn.nsg13_lv_pmos[vsat] @n.xsat.xmhn.nsg13_lv_pmos[vsat]
.save @n.xsat.xman.nsg13_lv_nmos[vsat] @n.xsat.xmln.nsg13_lv_pmos[vsat] @n.xsat.xmqn.nsg13_lv_pmos[vsat]
.save @n.xsat.xmwn.nsg13_lv_pmos[vsat] @n.xsat.xmkn.nsg13_lv_nmos[vsat]
.save @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmrp.nsg13_lv_nmos[vsat]
.save @n.xsat.xmrn.nsg13_lv_nmos[vsat] @n.xsat.xmtp.nsg13_lv_nmos[vsat] @n.xsat.xmtn.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]

* the newton tolerance leaves a node voltage uncertain by reltol times its value, 0.65 mv on a
* memory gate at reltol=1e-3, which moved single held samples by up to 0.2 % of the step between
* the two runs. at the project's trtol=20 the truncation error let the steps grow until a first
* sample moved by up to 0.12 % between the maximum steps of 0.1, 0.2 and 0.4 ns; at trtol=1 the
* halved step moves every reading by 0.014 % at ss_1p08V_m20C
.option reltol=1e-4 trtol=1

.control
set num_threads=1

* the same transient at half the bench's maximum step first, then at the bench's step
* each settling error is the first sample after a step against the last sample of the same level,
* as a share of the step between the last samples of both levels. each sample is read twice:
* - switch: the cell's output current as the loading cell's memory switch opens (p2e falling early
*   in the next period), which is the current that the loading cell stores. it is averaged over the
*   0.3 ns before p2e falls through 90 % of the supply: read at a single time point inside the
*   edge, it moved by up to 0.28 % with the time step
* - pair: the cell's own memory pair (xm1p less xm1n), averaged over 20 to 24 ns of its hold
* an output current averaged over the hold phase is no reading of either: while the loading cell's
* input node recovers from the start of hold, its current carries that recovery with the opposite
* sign to the held error
* steps: 0 up from zero, 1 down, 2 up, 3 down to zero, 4 down from zero, 5 up to zero
foreach run 1 2
  if $run = 1
    tran 0.1n 1230n 0 0.2n uic
  else
    tran 0.1n 1230n 0 0.4n uic
  end
  meas tran vdig find v(vddd) at=850n
  let vhalf = vdig/2
  let vopen = 0.9*vdig
  let iout4 = (i(vo4p)-i(vo4n))/2
  let iout1 = (i(vo1p)-i(vo1n))/2
  let pair4 = (@n.xdut.xm1p.nsg13_lv_nmos[ids]-@n.xdut.xm1n.nsg13_lv_nmos[ids])/2
  let pair1 = (@n.xdutq.xm1p.nsg13_lv_nmos[ids]-@n.xdutq.xm1n.nsg13_lv_nmos[ids])/2
  let switch4 = vector(13)
  let switch1 = vector(13)
  let held4 = vector(13)
  let held1 = vector(13)
  let index = 0
  foreach period 22 23 26 27 30 31 36 37 40 41 44 45 48
    let from = $period*25n + 20n
    let to = $period*25n + 24n
    let late = $period*25n + 12.5n
    meas tran topen when v(p2e)=$&vopen fall=1 td=$&late
    let window = topen - 0.3n
    meas tran level4 avg iout4 from=$&window to=$&topen
    meas tran level1 avg iout1 from=$&window to=$&topen
    let switch4[$&index] = level4
    let switch1[$&index] = level1
    meas tran level4 avg pair4 from=$&from to=$&to
    meas tran level1 avg pair1 from=$&from to=$&to
    let held4[$&index] = level4
    let held1[$&index] = level1
    let index = index + 1
  end
  let error4 = vector(6)
  let error1 = vector(6)
  let pairerror4 = vector(6)
  let pairerror1 = vector(6)
  foreach step 0 1 2 3 4 5
    let before = 2*$step
    let error4[$step] = 100*(switch4[before+1]-switch4[before+2])/(switch4[before+2]-switch4[before])
    let error1[$step] = 100*(switch1[before+1]-switch1[before+2])/(switch1[before+2]-switch1[before])
    let pairerror4[$step] = 100*(held4[before+1]-held4[before+2])/(held4[before+2]-held4[before])
    let pairerror1[$step] = 100*(held1[before+1]-held1[before+2])/(held1[before+2]-held1[before])
  end
  if $run = 1
    foreach step 0 1 2 3 4 5
      let keep = error4[$step]
      set half4_$step = $&keep
      let keep = error1[$step]
      set half1_$step = $&keep
      let keep = pairerror4[$step]
      set halfpair4_$step = $&keep
      let keep = pairerror1[$step]
      set halfpair1_$step = $&keep
    end
  end
end
rusage all > rusage.txt
inventory > inventory.txt

* settling error of each cell, step and reading, the worst of them, and its change at half the step
let half4 = vector(6)
let half1 = vector(6)
let halfpair4 = vector(6)
let halfpair1 = vector(6)
let half4[0] = $half4_0
let half1[0] = $half1_0
let halfpair4[0] = $halfpair4_0
let halfpair1[0] = $halfpair1_0
let half4[1] = $half4_1
let half1[1] = $half1_1
let halfpair4[1] = $halfpair4_1
let halfpair1[1] = $halfpair1_1
let half4[2] = $half4_2
let half1[2] = $half1_2
let halfpair4[2] = $halfpair4_2
let halfpair1[2] = $halfpair1_2
let half4[3] = $half4_3
let half1[3] = $half1_3
let halfpair4[3] = $halfpair4_3
let halfpair1[3] = $halfpair1_3
let half4[4] = $half4_4
let half1[4] = $half1_4
let halfpair4[4] = $halfpair4_4
let halfpair1[4] = $halfpair1_4
let half4[5] = $half4_5
let half1[5] = $half1_5
let halfpair4[5] = $halfpair4_5
let halfpair1[5] = $halfpair1_5
let k4_up_from_zero_switch_pct = abs(error4[0])
let k4_down_switch_pct = abs(error4[1])
let k4_up_switch_pct = abs(error4[2])
let k4_down_to_zero_switch_pct = abs(error4[3])
let k4_down_from_zero_switch_pct = abs(error4[4])
let k4_up_to_zero_switch_pct = abs(error4[5])
let k4_up_from_zero_pair_pct = abs(pairerror4[0])
let k4_down_pair_pct = abs(pairerror4[1])
let k4_up_pair_pct = abs(pairerror4[2])
let k4_down_to_zero_pair_pct = abs(pairerror4[3])
let k4_down_from_zero_pair_pct = abs(pairerror4[4])
let k4_up_to_zero_pair_pct = abs(pairerror4[5])
let k1_up_from_zero_switch_pct = abs(error1[0])
let k1_down_switch_pct = abs(error1[1])
let k1_up_switch_pct = abs(error1[2])
let k1_down_to_zero_switch_pct = abs(error1[3])
let k1_down_from_zero_switch_pct = abs(error1[4])
let k1_up_to_zero_switch_pct = abs(error1[5])
let k1_up_from_zero_pair_pct = abs(pairerror1[0])
let k1_down_pair_pct = abs(pairerror1[1])
let k1_up_pair_pct = abs(pairerror1[2])
let k1_down_to_zero_pair_pct = abs(pairerror1[3])
let k1_down_from_zero_pair_pct = abs(pairerror1[4])
let k1_up_to_zero_pair_pct = abs(pairerror1[5])
print k4_up_from_zero_switch_pct k4_down_switch_pct k4_up_switch_pct k4_down_to_zero_switch_pct k4_down_from_zero_switch_pct k4_up_to_zero_switch_pct
print k4_up_from_zero_pair_pct k4_down_pair_pct k4_up_pair_pct k4_down_to_zero_pair_pct k4_down_from_zero_pair_pct k4_up_to_zero_pair_pct
print k1_up_from_zero_switch_pct k1_down_switch_pct k1_up_switch_pct k1_down_to_zero_switch_pct k1_down_from_zero_switch_pct k1_up_to_zero_switch_pct
print k1_up_from_zero_pair_pct k1_down_pair_pct k1_up_pair_pct k1_down_to_zero_pair_pct k1_down_from_zero_pair_pct k1_up_to_zero_pair_pct
let error_pct = 0
let held_error_pct = 0
let switch_step_pct = 0
let pair_step_pct = 0
foreach step 0 1 2 3 4 5
  foreach figure error4[$step] error1[$step]
    if abs($figure) > error_pct
      let error_pct = abs($figure)
    end
  end
  foreach figure pairerror4[$step] pairerror1[$step]
    if abs($figure) > held_error_pct
      let held_error_pct = abs($figure)
    end
  end
  foreach change error4[$step]-half4[$step] error1[$step]-half1[$step]
    if abs($change) > switch_step_pct
      let switch_step_pct = abs($change)
    end
  end
  foreach change pairerror4[$step]-halfpair4[$step] pairerror1[$step]-halfpair1[$step]
    if abs($change) > pair_step_pct
      let pair_step_pct = abs($change)
    end
  end
end
let step_sensitivity_pct = switch_step_pct
if pair_step_pct > step_sensitivity_pct
  let step_sensitivity_pct = pair_step_pct
end
print error_pct held_error_pct switch_step_pct pair_step_pct step_sensitivity_pct

* static transmission error at the end of the +fs level
* the output of period 34 averaged over 20 to 24 ns, against the input current late in its sampling
let iin4 = (i(vi4p)-i(vi4n))/2
let iin1 = (i(vi1p)-i(vi1n))/2
meas tran in_final avg iin4 from=860.5n to=861.5n
meas tran in_final_q avg iin1 from=860.5n to=861.5n
meas tran out_final avg iout4 from=870n to=874n
meas tran out_final_q avg iout1 from=870n to=874n
let static_pct = 100*abs(out_final+in_final)/abs(in_final)
let static_q_pct = 100*abs(out_final_q+in_final_q)/abs(in_final_q)
print static_pct static_q_pct

* drain excursion of both cells through both gaps of the first period after each step and of
* the last one, against the drain voltage where each gap begins
let drain_excursion_v = 0
foreach start 580n 680n 780n 855n
  meas tran ts when v(p1)=$&vhalf fall=1 td=$start
  meas tran tr2 when v(p2)=$&vhalf rise=1 td=$start
  meas tran tf2 when v(p2)=$&vhalf fall=1 td=$start
  meas tran tr1 when v(p1)=$&vhalf rise=1 td=$&tf2
  foreach node xdut.dp xdut.dn xdutq.dp xdutq.dn
    meas tran held1 find v($node) at=$&ts
    meas tran held2 find v($node) at=$&tf2
    meas tran high1 max v($node) from=$&ts to=$&tr2
    meas tran low1 min v($node) from=$&ts to=$&tr2
    meas tran high2 max v($node) from=$&tf2 to=$&tr1
    meas tran low2 min v($node) from=$&tf2 to=$&tr1
    foreach excursion high1-held1 held1-low1 high2-held2 held2-low2
      if $excursion > drain_excursion_v
        let drain_excursion_v = $excursion
      end
    end
  end
end
print drain_excursion_v

* least saturation margin of the static cell's devices, its p side at 1.5 j and its n side at 0.5 j
let sat_high_v = 1
foreach margin_vector @n.xsat.xm1p.nsg13_lv_nmos[vsat] @n.xsat.xmjp.nsg13_lv_pmos[vsat] @n.xsat.xmhp.nsg13_lv_pmos[vsat] @n.xsat.xmap.nsg13_lv_nmos[vsat] @n.xsat.xmlp.nsg13_lv_pmos[vsat] @n.xsat.xmqp.nsg13_lv_pmos[vsat] @n.xsat.xmwp.nsg13_lv_pmos[vsat] @n.xsat.xmkp.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmrp.nsg13_lv_nmos[vsat] @n.xsat.xmrn.nsg13_lv_nmos[vsat] @n.xsat.xmtp.nsg13_lv_nmos[vsat] @n.xsat.xmtn.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  let margin = -1
  meas tran margin find $margin_vector at=880n
  if margin < sat_high_v
    let sat_high_v = margin
  end
end
let sat_low_v = 1
foreach margin_vector @n.xsat.xm1n.nsg13_lv_nmos[vsat] @n.xsat.xmjn.nsg13_lv_pmos[vsat] @n.xsat.xmhn.nsg13_lv_pmos[vsat] @n.xsat.xman.nsg13_lv_nmos[vsat] @n.xsat.xmln.nsg13_lv_pmos[vsat] @n.xsat.xmqn.nsg13_lv_pmos[vsat] @n.xsat.xmwn.nsg13_lv_pmos[vsat] @n.xsat.xmkn.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmrp.nsg13_lv_nmos[vsat] @n.xsat.xmrn.nsg13_lv_nmos[vsat] @n.xsat.xmtp.nsg13_lv_nmos[vsat] @n.xsat.xmtn.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  let margin = -1
  meas tran margin find $margin_vector at=880n
  if margin < sat_low_v
    let sat_low_v = margin
  end
end
print sat_high_v sat_low_v

* input node of the k = 4 cell against v_in at the end of sampling and of hold, at -fs and +fs
meas tran vin_v avg v(xbias.vin) from=860.5n to=861.5n
let node_sample_mv = 0
let node_hold_mv = 0
foreach node xdut.dp xdut.dn
  meas tran sample_low avg v($node) from=760.5n to=761.5n
  meas tran sample_high avg v($node) from=860.5n to=861.5n
  meas tran hold_low avg v($node) from=769n to=774n
  meas tran hold_high avg v($node) from=869n to=874n
  foreach level sample_high sample_low
    if 1e3*abs($level - vin_v) > node_sample_mv
      let node_sample_mv = 1e3*abs($level - vin_v)
    end
  end
  foreach level hold_high hold_low
    if 1e3*abs($level - vin_v) > node_hold_mv
      let node_hold_mv = 1e3*abs($level - vin_v)
    end
  end
end
print vin_v node_sample_mv node_hold_mv

* k = 4 cell's output before and after the bus step, in % of j
meas tran held_before avg i(vo4p) from=869n to=874n
meas tran held_after avg i(vo4p) from=894n to=899n
let bus_step_pct = 100*abs(held_after-held_before)/200u
print bus_step_pct
.endc
.end
