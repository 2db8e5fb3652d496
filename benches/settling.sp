settling: each integrator's memory cell with the copies on its gate pins, sampling a steered source into a memory cell, full-scale steps from zero, across the range and back to zero

.include ../cells/dump.spice

* each cell under test samples in phase 1 and holds in phase 2 into a loading cell, as in the delay.
* each cell sits in a slice of its own, with its own bias and dump, so no cell's steps reach
* another through the bias lines or the dump; one clock generator drives every slice, as one
* drives the whole circuit
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen

* source levels: zero until period 22, then +fs, -fs, +fs, zero, -fs and zero, each sampled first
* in the period after its step: +fs in 23 to 26, -fs in 27 to 30, +fs in 31 to 36, zero in 37 to
* 40, -fs in 41 to 44 and zero from 45
* the steps wait until the dump and vba have settled from the start-up, which takes about 530 ns
* at ss_1p08V_85C. every level changes late in phase 2, while the source is steered to the dump
.param ta={22*25n+24.5n} tb={26*25n+24.5n} tc={30*25n+24.5n} td={36*25n+24.5n} te={40*25n+24.5n}
.param tf={44*25n+24.5n} tr=0.1n

* the bus steps by bus while the cell holds in period 35, and back in the sampling phase of 36
.param tbus={35*25n+15n} tback={36*25n+5n}

* one slice: the full-scale source, a steered current switched onto the cell under test in phase 1
* and into the dump in phase 2 (fs a side; cw and cl size the capacitor of a copy's output and its
* switches), the cell under test with its gate pins out for the copies, and its loading cell.
* vip and vin carry the cell's input, vop and von its output
.subckt slice p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vdd vddd gp gn vba vbc dump k=4 fs=60u cw=10u cl=13u ccopy=0 bus=0
iref vdd ref pwl(0 0 100n 10u)
vclr clr 0 0
vclrb clrb 0 {vdd_digital}
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xdump vba ib5 dump vdd 0 dump
isp 0 sp pwl(0 0 {ta} 0 {ta+tr} {fs} {tb} {fs} {tb+tr} {-fs} {tc} {-fs} {tc+tr} {fs}
+ {td} {fs} {td+tr} 0 {te} 0 {te+tr} {-fs} {tf} {-fs} {tf+tr} 0)
isn 0 sn pwl(0 0 {ta} 0 {ta+tr} {-fs} {tb} {-fs} {tb+tr} {fs} {tc} {fs} {tc+tr} {-fs}
+ {td} {-fs} {td+tr} 0 {te} 0 {te+tr} {fs} {tf} {fs} {tf+tr} 0)
xcp sp 0 cap_cmim w={cw} l={cl}
xcn sn 0 cap_cmim w={cw} l={cl}
rp sp dump 100meg                                             $ keeps the node defined in the gaps
rn sn dump 100meg
xgpn sp p1 ip 0 sg13_lv_nmos w={1u*k} l=0.13u
xgpp sp p1b ip vdd sg13_lv_pmos w={2u*k} l=0.13u
xgnn sn p1 in 0 sg13_lv_nmos w={1u*k} l=0.13u
xgnp sn p1b in vdd sg13_lv_pmos w={2u*k} l=0.13u
xdpn sp p2 dump 0 sg13_lv_nmos w={1u*k} l=0.13u
xdpp sp p2b dump vdd sg13_lv_pmos w={2u*k} l=0.13u
xdnn sn p2 dump 0 sg13_lv_nmos w={1u*k} l=0.13u
xdnp sn p2b dump vdd sg13_lv_pmos w={2u*k} l=0.13u
vip ip dutp 0
vin in dutn 0
xdut dutp dutn op on gp gn ap an ap an cm cm p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k} ccopy={ccopy}
vop op lp pwl(0 0 {tbus} 0 {tbus+0.2n} {bus} {tback} {bus} {tback+0.2n} 0)
von on ln 0
xload lp ln dump dump glp gln alp aln alp aln cml cml p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k={k}
.ends

* codes of the copies' legs: trim 16 and balance 8, the mid codes, half-step legs off
vcode1 code1 0 pwl(0 0 100n {vdd_digital})
vcode0 code0 0 0

* each integrator's memory cell, as the resonators build it, with the copies that hang on its gate
* pins at the top level's sizes and centres; the copies' outputs go to the slice's dump, which sits
* at v_in as the buses and the dump do in the circuit

* resonator 1, second integrator, k = 4, +-60 ua a side: the feedback copy with its trim and
* balance legs, and the output copy; its bus steps by 10 mv while it holds
xr1a2 p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vdd vddd r1a2p r1a2n vba1 vbc1 dump1 slice k=4 fs=60u cw=10u cl=13u ccopy=274 bus=10m   $ a copy's output and its switches, 0.2 pf
xfb4 r1a2p r1a2n dump1 dump1 code0 code0 code0 code0 code1 code1 code1 code1 code1 code0 code0 code1
+ code0 code0 code0 code1 code1 code1 code1 code0 code0 code1 vba1 vbc1 vdd 0 fbcopy
+ nfb=108 ntrim=12 nrest=26 centre=-3 nfbm=10 nfbd=4 nfbj=24
xoc4 r1a2p r1a2n dump1 dump1 vba1 vbc1 vdd 0 outcopy nout=10 nom=2 nod=2 noj=5

* resonator 1, first integrator, k = 4: the feedforward copy, crossed
xr1a1 p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vdd vddd r1a1p r1a1n vba2 vbc2 dump2 slice k=4 fs=60u cw=10u cl=13u ccopy=181
xff4 r1a1n r1a1p dump2 dump2 vba2 vbc2 vdd 0 ffcopy nff=120 nmean=10 nffd=4 nffj=24

* resonator 2, second integrator, k = 1, +-18 ua a side: the feedback copy with its trim and
* balance legs, and the output copy
xr2a2 p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vdd vddd r2a2p r2a2n vba3 vbc3 dump3 slice k=1 fs=18u cw=5u cl=6.5u ccopy=165   $ 0.05 pf
xfb1 r2a2p r2a2n dump3 dump3 code0 code0 code0 code0 code1 code1 code1 code1 code1 code0 code0 code1
+ code0 code0 code0 code1 code1 code1 code1 code0 code0 code1 vba3 vbc3 vdd 0 fbcopy
+ nfb=41 ntrim=4 nrest=24 centre=-4 nfbm=10 nfbd=4 nfbj=9
xoc1 r2a2p r2a2n dump3 dump3 vba3 vbc3 vdd 0 outcopy nout=20 nom=2 nod=2 noj=10

* resonator 2, first integrator, k = 1: the feedforward copy, crossed
xr2a1 p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb vdd vddd r2a1p r2a1n vba4 vbc4 dump4 slice k=1 fs=18u cw=5u cl=6.5u ccopy=42
xff1 r2a1n r2a1p dump4 dump4 vba4 vbc4 vdd 0 ffcopy nff=20 nmean=10 nffd=4 nffj=4


.save v.xr1a2.vip#branch v.xr1a2.vin#branch v.xr1a2.vop#branch v.xr1a2.von#branch
.save v.xr1a1.vop#branch v.xr1a1.von#branch v.xr2a2.vip#branch v.xr2a2.vin#branch
.save v.xr2a2.vop#branch v.xr2a2.von#branch v.xr2a1.vop#branch v.xr2a1.von#branch vddd
.save p1 p2 p2e
.save @n.xr1a2.xdut.xm1p.nsg13_lv_nmos[ids] @n.xr1a2.xdut.xm1n.nsg13_lv_nmos[ids]
.save @n.xr1a1.xdut.xm1p.nsg13_lv_nmos[ids] @n.xr1a1.xdut.xm1n.nsg13_lv_nmos[ids]
.save @n.xr2a2.xdut.xm1p.nsg13_lv_nmos[ids] @n.xr2a2.xdut.xm1n.nsg13_lv_nmos[ids]
.save @n.xr2a1.xdut.xm1p.nsg13_lv_nmos[ids] @n.xr2a1.xdut.xm1n.nsg13_lv_nmos[ids]
.save xr1a2.xdut.dp xr1a2.xdut.dn xr1a1.xdut.dp xr1a1.xdut.dn xr2a2.xdut.dp xr2a2.xdut.dn
.save xr2a1.xdut.dp xr2a1.xdut.dn xr1a2.xbias.vin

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
* cells: r1a2 and r1a1 are resonator 1's second and first integrators, r2a2 and r2a1 resonator 2's
foreach run 1 2
  if $run = 1
    tran 0.1n 1230n 0 0.2n uic
  else
    tran 0.1n 1230n 0 0.4n uic
  end
  meas tran vdig find v(vddd) at=850n
  let vhalf = vdig/2
  let vopen = 0.9*vdig
  foreach cell r1a2 r1a1 r2a2 r2a1
    let iout_$cell = (v.x{$cell}.vop#branch-v.x{$cell}.von#branch)/2
    let pair_$cell = (@n.x{$cell}.xdut.xm1p.nsg13_lv_nmos[ids]-@n.x{$cell}.xdut.xm1n.nsg13_lv_nmos[ids])/2
  end
  foreach cell r1a2 r1a1 r2a2 r2a1
    let switch_$cell = vector(13)
    let held_$cell = vector(13)
  end
  let index = 0
  foreach period 22 23 26 27 30 31 36 37 40 41 44 45 48
    let from = $period*25n + 20n
    let to = $period*25n + 24n
    let late = $period*25n + 12.5n
    foreach cell r1a2 r1a1 r2a2 r2a1
      meas tran topen when v(p2e)=$&vopen fall=1 td=$&late
      let window = topen - 0.3n
      meas tran level avg iout_$cell from=$&window to=$&topen
      let switch_{$cell}[$&index] = level
      meas tran level avg pair_$cell from=$&from to=$&to
      let held_{$cell}[$&index] = level
    end
    let index = index + 1
  end
  foreach cell r1a2 r1a1 r2a2 r2a1
    let error_$cell = vector(6)
    let pairerror_$cell = vector(6)
    foreach step 0 1 2 3 4 5
      let before = 2*$step
      let error_{$cell}[$step] = 100*(switch_{$cell}[before+1]-switch_{$cell}[before+2])/(switch_{$cell}[before+2]-switch_{$cell}[before])
      let pairerror_{$cell}[$step] = 100*(held_{$cell}[before+1]-held_{$cell}[before+2])/(held_{$cell}[before+2]-held_{$cell}[before])
    end
  end
end
rusage all > rusage.txt
inventory > inventory.txt

* settling error of each cell, step and reading, the worst of them, and its change at half the step
let error_pct = 0
let held_error_pct = 0
let switch_step_pct = 0
let pair_step_pct = 0
* the first transient's plot is tran1, at half the step
foreach cell r1a2 r1a1 r2a2 r2a1
  let {$cell}_error_pct = vecmax(abs(error_$cell))
  let {$cell}_held_error_pct = vecmax(abs(pairerror_$cell))
  print {$cell}_error_pct {$cell}_held_error_pct
  let cellerror = {$cell}_error_pct
  if cellerror > error_pct
    let error_pct = cellerror
  end
  let cellerror = {$cell}_held_error_pct
  if cellerror > held_error_pct
    let held_error_pct = cellerror
  end
  let change = vecmax(abs(error_$cell - tran1.error_$cell))
  if change > switch_step_pct
    let switch_step_pct = change
  end
  let change = vecmax(abs(pairerror_$cell - tran1.pairerror_$cell))
  if change > pair_step_pct
    let pair_step_pct = change
  end
end
let step_sensitivity_pct = switch_step_pct
if pair_step_pct > step_sensitivity_pct
  let step_sensitivity_pct = pair_step_pct
end
print error_pct held_error_pct switch_step_pct pair_step_pct step_sensitivity_pct

* static transmission error at the end of the +fs level
* the output of period 34 averaged over 20 to 24 ns, against the input current late in its sampling
let iin4 = (v.xr1a2.vip#branch-v.xr1a2.vin#branch)/2
let iin1 = (v.xr2a2.vip#branch-v.xr2a2.vin#branch)/2
meas tran in_final avg iin4 from=860.5n to=861.5n
meas tran in_final_q avg iin1 from=860.5n to=861.5n
meas tran out_final avg iout_r1a2 from=870n to=874n
meas tran out_final_q avg iout_r2a2 from=870n to=874n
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
  foreach node xr1a2.xdut.dp xr1a2.xdut.dn xr1a1.xdut.dp xr1a1.xdut.dn xr2a2.xdut.dp xr2a2.xdut.dn xr2a1.xdut.dp xr2a1.xdut.dn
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

* input node of the k = 4 cell against v_in at the end of sampling and of hold, at -fs and +fs
meas tran vin_v avg v(xr1a2.xbias.vin) from=860.5n to=861.5n
let node_sample_mv = 0
let node_hold_mv = 0
foreach node xr1a2.xdut.dp xr1a2.xdut.dn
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
meas tran held_before avg v.xr1a2.vop#branch from=869n to=874n
meas tran held_after avg v.xr1a2.vop#branch from=894n to=899n
let bus_step_pct = 100*abs(held_after-held_before)/200u
print bus_step_pct
.endc
.end
