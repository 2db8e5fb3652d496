copies: feedforward, feedback and output copies on memory-transistor stand-ins, outputs held at v_in
.param vdd=1.2 vin=0.40
.param nfb4=108 ntrim4=12 nrest4=26 centre4=-3 nfbm4=10 nfbd4=4 nfbj4=24
.param nfb1=41 ntrim1=4 nrest1=24 centre1=-4 nfbm1=10 nfbd1=4 nfbj1=9

* supplies, one a block
vanalog vdd 0 {vdd}
vff4 vdd_ff4 0 {vdd}
vff1 vdd_ff1 0 {vdd}
vfb4 vdd_fb4 0 {vdd}
vfb1 vdd_fb1 0 {vdd}
vout4 vdd_out4 0 {vdd}
vout1 vdd_out1 0 {vdd}

* bias block, and v_in as a memory cell's input node sets it: an amplifier unit at its current under vba
iref vdd ref 10u
xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias
xreplica vdd vba replica 0 sg13_lv_nmos w=2u l=0.5u
ireplica replica 0 3.125u
evin vin 0 replica 0 1

* memory-cell stand-ins
* each side stands in for a memory cell: a memory transistor of the cell (k = 4 for resonator 1,
* k = 1 for the others) with its drain held at v_in, whose gate a bench loop sets until it takes the
* bench source's current, so the gate holds what a memory cell's gate would hold at that current.
* ratios are taken against the current that the transistor itself carries.
.param j4=200u j1=50u
bi4p vdd d4p i={j4}*(level(v(index)) + signal(v(index)))
bi4n vdd d4n i={j4}*(level(v(index)) - signal(v(index)))
bi1p vdd d1p i={j1}*(level(v(index)) + signal(v(index)))
bi1n vdd d1n i={j1}*(level(v(index)) - signal(v(index)))
vh4p d4p vin 0
vh4n d4n vin 0
vh1p d1p vin 0
vh1n d1n vin 0
xm4p d4p g4p s4p 0 sg13_lv_nmos w=12u l=1u ng=80
xm4n d4n g4n s4n 0 sg13_lv_nmos w=12u l=1u ng=80
xm1p d1p g1p s1p 0 sg13_lv_nmos w=3u l=1u ng=20
xm1n d1n g1n s1n 0 sg13_lv_nmos w=3u l=1u ng=20
vs4p s4p 0 0
vs4n s4n 0 0
vs1p s1p 0 0
vs1n s1n 0 0
bg4p g4p 0 v=0.6+0.6*tanh(2e6*i(vh4p))+1e3*i(vh4p)
bg4n g4n 0 v=0.6+0.6*tanh(2e6*i(vh4n))+1e3*i(vh4n)
bg1p g1p 0 v=0.6+0.6*tanh(8e6*i(vh1p))+4e3*i(vh1p)
bg1n g1n 0 v=0.6+0.6*tanh(8e6*i(vh1n))+4e3*i(vh1n)

* schedule
* one dc sweep of index steps every stimulus, so each point starts from the one before.
* points 0 to 8 put the p sides at 0.45 to 0.55 j, 0.95 to 1.05 j and 1.45 to 1.55 j, the n sides
* opposite; 9 and 10 a common mode of 1.1 j and 0.9 j; 11 and 12 the outputs 10 mv above v_in
* at zero signal and at the high end. From 13 the p sides sit at 1.5 j through each trim code, each
* balance code and the two half-step legs, and from 63 at 0.5 j through the same codes.
vindex index 0 0
.func signal(i) {i < 8.5 ? 0.5*(floor(i/3 + 0.1) - 1) + 0.05*(floor(i + 0.5) - 3*floor(i/3 + 0.1) - 1) : i < 11.5 ? 0 : i < 62.5 ? 0.5 : -0.5}
.func level(i) {abs(i - 9) < 0.5 ? 1.1 : abs(i - 10) < 0.5 ? 0.9 : 1}
.func above(i) {i > 10.5 && i < 12.5 ? 0.01 : 0}
.func trimcode(i) {i > 12.5 && i < 44.5 ? floor(i - 12.5) : i > 62.5 && i < 94.5 ? floor(i - 62.5) : 16}
.func balancecode(i) {i > 44.5 && i < 60.5 ? floor(i - 44.5) : i > 94.5 && i < 110.5 ? floor(i - 94.5) : 8}
.func halfcode(i) {abs(i - 61) < 0.5 || abs(i - 111) < 0.5 ? 1 : 0}
.func balancehalfcode(i) {abs(i - 62) < 0.5 || abs(i - 112) < 0.5 ? 1 : 0}
.func bit(n, b) {floor(n/pow(2, b) + 0.01) - 2*floor(n/pow(2, b + 1) + 0.01)}

* trim and balance codes
bt0 t0 0 v={vdd}*bit(trimcode(v(index)), 0)
bt1 t1 0 v={vdd}*bit(trimcode(v(index)), 1)
bt2 t2 0 v={vdd}*bit(trimcode(v(index)), 2)
bt3 t3 0 v={vdd}*bit(trimcode(v(index)), 3)
bt4 t4 0 v={vdd}*bit(trimcode(v(index)), 4)
bt0b t0b 0 v={vdd}*(1 - bit(trimcode(v(index)), 0))
bt1b t1b 0 v={vdd}*(1 - bit(trimcode(v(index)), 1))
bt2b t2b 0 v={vdd}*(1 - bit(trimcode(v(index)), 2))
bt3b t3b 0 v={vdd}*(1 - bit(trimcode(v(index)), 3))
bt4b t4b 0 v={vdd}*(1 - bit(trimcode(v(index)), 4))
bb0 b0 0 v={vdd}*bit(balancecode(v(index)), 0)
bb1 b1 0 v={vdd}*bit(balancecode(v(index)), 1)
bb2 b2 0 v={vdd}*bit(balancecode(v(index)), 2)
bb3 b3 0 v={vdd}*bit(balancecode(v(index)), 3)
bb0b b0b 0 v={vdd}*(1 - bit(balancecode(v(index)), 0))
bb1b b1b 0 v={vdd}*(1 - bit(balancecode(v(index)), 1))
bb2b b2b 0 v={vdd}*(1 - bit(balancecode(v(index)), 2))
bb3b b3b 0 v={vdd}*(1 - bit(balancecode(v(index)), 3))
bhalf half 0 v={vdd}*halfcode(v(index))
bhalfb halfb 0 v={vdd}*(1 - halfcode(v(index)))
bbh bh 0 v={vdd}*balancehalfcode(v(index))
bbhb bhb 0 v={vdd}*(1 - balancehalfcode(v(index)))

* copies under test
* every output is held at v_in, or 10 mv above it, by one node through a source that reads its current
xff4 g4p g4n ff4p ff4n vba vbc vdd_ff4 0 ffcopy nff=120 nmean=10 nffd=4 nffj=24
xff1 g1p g1n ff1p ff1n vba vbc vdd_ff1 0 ffcopy nff=20 nmean=10 nffd=4 nffj=4
xfb4 g4p g4n fb4p fb4n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ b0 b1 b2 b3 b0b b1b b2b b3b bh bhb vba vbc vdd_fb4 0 fbcopy nfb={nfb4} ntrim={ntrim4}
+ nrest={nrest4} centre={centre4} nfbm={nfbm4} nfbd={nfbd4} nfbj={nfbj4}
xfb1 g1p g1n fb1p fb1n t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b half halfb
+ b0 b1 b2 b3 b0b b1b b2b b3b bh bhb vba vbc vdd_fb1 0 fbcopy nfb={nfb1} ntrim={ntrim1}
+ nrest={nrest1} centre={centre1} nfbm={nfbm1} nfbd={nfbd1} nfbj={nfbj1}
xout4 g4p g4n out4p out4n vba vbc vdd_out4 0 outcopy nout=10 nom=2 nod=2 noj=5
xout1 g1p g1n out1p out1n vba vbc vdd_out1 0 outcopy nout=20 nom=2 nod=2 noj=10
bhold hold 0 v={vin} + above(v(index))
vff4p ff4p hold 0
vff4n ff4n hold 0
vff1p ff1p hold 0
vff1n ff1n hold 0
vfb4p fb4p hold 0
vfb4n fb4n hold 0
vfb1p fb1p hold 0
vfb1n fb1n hold 0
vout4p out4p hold 0
vout4n out4n hold 0
vout1p out1p hold 0
vout1n out1n hold 0

.control
set num_threads=1
save vff4#branch vff1#branch vfb4#branch vfb1#branch vout4#branch vout1#branch
+ vff4p#branch vff4n#branch vff1p#branch vff1n#branch vfb4p#branch vfb4n#branch
+ vfb1p#branch vfb1n#branch vout4p#branch vout4n#branch vout1p#branch vout1n#branch
+ vs4p#branch vs4n#branch vs1p#branch vs1n#branch
dc vindex 0 112 1
let j4 = 200u
let j1 = 50u

* nominal ratios
* copy fingers over the memory transistor's; the feedback copy's trim source counts at its
* divider's differential share at the mid codes, 6 fingers of the legs and the rest legs' lean
* of straight over crossed, over 94 leg fingers and the rest legs
let nominal = vector(6)
let nominal[0] = 120/80
let nominal[1] = 20/20
let main = @n.xfb4.xfbcp.nsg13_lv_nmos[nf]
let ntrim = @n.xfb4.xftp.nsg13_lv_nmos[nf]
let straight = @n.xfb4.xfrp.nsg13_lv_nmos[nf]
let crossed = @n.xfb4.xfxp.nsg13_lv_nmos[nf]
let nominal[2] = (main + ntrim*(6 + straight - crossed)/(94 + straight + crossed))/80
let main = @n.xfb1.xfbcp.nsg13_lv_nmos[nf]
let ntrim = @n.xfb1.xftp.nsg13_lv_nmos[nf]
let straight = @n.xfb1.xfrp.nsg13_lv_nmos[nf]
let crossed = @n.xfb1.xfxp.nsg13_lv_nmos[nf]
let nominal[3] = (main + ntrim*(6 + straight - crossed)/(94 + straight + crossed))/20
let nominal[4] = 10/80
let nominal[5] = 20/20
echo "fingers $&main $&ntrim $&straight $&crossed"
let j = vector(6)
let j[0] = j4
let j[1] = j1
let j[2] = j4
let j[3] = j1
let j[4] = j4
let j[5] = j1

* figures of each copy
* ratios are incremental, over 0.1 j of differential input, at the low end of the swing (p sides
* at 0.5 j), at zero signal and at the high end, and across the whole swing; the common mode is in
* % of the copy's current at zero signal; the output conductance is the larger side's change for
* 10 mv on the output, at zero signal and at the high end
let input4 = vs4p#branch - vs4n#branch
let input1 = vs1p#branch - vs1n#branch
let common4 = (vs4p#branch + vs4n#branch)/2
let common1 = (vs1p#branch + vs1n#branch)/2
let k = 0
foreach c ff4 ff1 fb4 fb1 out4 out1
  let size = 4
  if k = 1
    let size = 1
  end
  if k = 3
    let size = 1
  end
  if k = 5
    let size = 1
  end
  let input = input{$&size}
  let common = common{$&size}
  let dif = v{$c}p#branch - v{$c}n#branch
  let com = (v{$c}p#branch + v{$c}n#branch)/2
  let ratio = -(dif[5] - dif[3])/(input[5] - input[3])
  let error_low = 100*(-(dif[2] - dif[0])/(input[2] - input[0])/nominal[k] - 1)
  let error_mid = 100*(ratio/nominal[k] - 1)
  let error_high = 100*(-(dif[8] - dif[6])/(input[8] - input[6])/nominal[k] - 1)
  let error_swing = 100*(-(dif[7] - dif[1])/(input[7] - input[1])/nominal[k] - 1)
  let standing = nominal[k]*j[k]
  let cm = 100*max(max(abs(com[1]), abs(com[4])), abs(com[7]))/standing
  let cm_gain = 100*(com[9] - com[10])/(nominal[k]*(common[9] - common[10]))
  let gout = max(max(abs(v{$c}p#branch[11] - v{$c}p#branch[4]), abs(v{$c}n#branch[11] - v{$c}n#branch[4])), max(abs(v{$c}p#branch[12] - v{$c}p#branch[7]), abs(v{$c}n#branch[12] - v{$c}n#branch[7])))
  let gout_na = 1e9*gout
  let gout_pct = 100*gout/standing
  let supply_ua = -1e6*v{$c}#branch[4]
  let nominal_ratio = nominal[k]
  echo "{$c}_ratio = $&ratio"
  echo "{$c}_ratio_nominal = $&nominal_ratio"
  echo "{$c}_error_low_pct = $&error_low"
  echo "{$c}_error_mid_pct = $&error_mid"
  echo "{$c}_error_high_pct = $&error_high"
  echo "{$c}_error_swing_pct = $&error_swing"
  echo "{$c}_cm_pct = $&cm"
  echo "{$c}_cm_gain_pct = $&cm_gain"
  echo "{$c}_gout_na = $&gout_na"
  echo "{$c}_gout_pct = $&gout_pct"
  echo "{$c}_supply_ua = $&supply_ua"
  let k = k + 1
end

* trim and balance steps
* each code's ratio is taken across the whole swing; a step is a code's ratio less the one below,
* compared with the mean step, and a half-step leg's effect is in mean steps
foreach c 4 1
  let dif = vfb{$c}n#branch - vfb{$c}p#branch
  let input = input{$c}
  let ratios = (dif[13,62] - dif[63,112])/(input[13,62] - input[63,112])
  foreach first 0 32
    set sweep = trim
    if $first > 0
      set sweep = balance
    end
    let codes = 32 - $first/2
    let mid = codes/2
    let mean = (ratios[$first + codes - 1] - ratios[$first])/(codes - 1)
    let worst = 0
    let smallest = 1e9
    let t = $first
    while t < $first + codes - 1
      let gap = (ratios[t + 1] - ratios[t])/mean
      let worst = max(worst, abs(gap - 1))
      let smallest = min(smallest, gap)
      let t = t + 1
    end
    let step_pct = 100*mean/ratios[$first + mid]
    let low_pct = 100*(ratios[$first]/ratios[$first + mid] - 1)
    let high_pct = 100*(ratios[$first + codes - 1]/ratios[$first + mid] - 1)
    let half = (ratios[$first + mid] - ratios[48 + $first/32])/mean
    echo "fb{$c}_{$sweep}_step_pct = $&step_pct"
    echo "fb{$c}_{$sweep}_worst_step_deviation = $&worst"
    echo "fb{$c}_{$sweep}_smallest_step = $&smallest"
    echo "fb{$c}_{$sweep}_low_pct = $&low_pct"
    echo "fb{$c}_{$sweep}_high_pct = $&high_pct"
    echo "fb{$c}_{$sweep}_half_step = $&half"
  end
end
.endc
.end
