settling: resonator 1 memory cell between its driving and loading cells, full swing step ending at its lowest current

* the driver holds in phase 1, the cell under test samples then and holds in phase 2 into the load
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd_digital})
iref vdd ref pwl(0 0 100n 10u)
vclk clks 0 pulse(0 {vdd_digital} 0 100p 100p 12.4n 25n)
rclk clks clk 50
vclr clr 0 0
vclrb clrb 0 {vdd_digital}
xclk clk p1 p1b p2 p2b p1e p1eb p2e p2eb pg pgb lat latb vddd 0 clkgen

xbias ref vcm vbj vbc vba vbl vbt ib1 ib2 ib3 ib4 ib5 vdd 0 bias

* follower at the amplifier's density, standing in for the dump block
xdmp vdd vba dump 0 sg13_lv_nmos w=64u l=0.5u ng=32
idmp dump 0 100u

* step of 120 ua on each side, the largest state swing of a resonator 1 cell, steered into the driver in phase 2
.param istep=60u tstep=505n
isp 0 sp pwl(0 {-istep} {tstep} {-istep} {tstep+0.2n} {istep})
isn 0 sn pwl(0 {istep} {tstep} {istep} {tstep+0.2n} {-istep})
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

xdrv dinp dinn drp drn gdp gdn adp adn adp adn cmd cmd p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4
vinp drp dutp 0
vinn drn dutn 0
xdut dutp dutn outp outn gp gn ap an ap an cm cm p1 p1b p1e p1eb p2 p2b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

* the bus steps by 10 mV while the cell holds in the last period
.param tbus=790n
voutp outp ldp pwl(0 0 {tbus} 0 {tbus+0.2n} 10m)
voutn outn ldn 0
xload ldp ldn dump dump glp gln alp aln alp aln cml cml p2 p2b p2e p2eb p1 p1b pg pgb clr clrb vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

* static sampling cell at both ends of the swing: 1.5 j on its p side, 0.5 j on its n side
von on 0 {vdd_digital}
voff off 0 0
isatp dump satp 100u
isatn satn dump 100u
xsat satp satn dump dump gsp gsn asp asn asp asn cms cms on off on off off on off on off on vcm vbj vbc vba vbl vbt dump vdd 0 memcell k=4

.save i(vinp) i(vinn) i(voutp) i(voutn) p1 p2 vddd xdut.dp xdut.dn xbias.vin
.save @n.xsat.xm1p.nsg13_lv_nmos[vsat] @n.xsat.xmjp.nsg13_lv_pmos[vsat] @n.xsat.xmhp.nsg13_lv_pmos[vsat]
.save @n.xsat.xmap.nsg13_lv_nmos[vsat] @n.xsat.xmlp.nsg13_lv_pmos[vsat] @n.xsat.xmqp.nsg13_lv_pmos[vsat]
.save @n.xsat.xmwp.nsg13_lv_pmos[vsat] @n.xsat.xmkp.nsg13_lv_nmos[vsat]
.save @n.xsat.xm1n.nsg13_lv_nmos[vsat] @n.xsat.xmjn.nsg13_lv_pmos[vsat] @n.xsat.xmhn.nsg13_lv_pmos[vsat]
.save @n.xsat.xman.nsg13_lv_nmos[vsat] @n.xsat.xmln.nsg13_lv_pmos[vsat] @n.xsat.xmqn.nsg13_lv_pmos[vsat]
.save @n.xsat.xmwn.nsg13_lv_pmos[vsat] @n.xsat.xmkn.nsg13_lv_nmos[vsat]
.save @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmcr.nsg13_lv_nmos[vsat]
.save @n.xsat.xmct.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
.tran 0.1n 800n 0 0.5n uic

.control
set num_threads=1
run

* differential input at the end of sampling and held output: before the step, first after it, and settled
let iin = (i(vinp)-i(vinn))/2
let iout = (i(voutp)-i(voutn))/2
meas tran in_before avg iin from=485.5n to=486.5n
meas tran in_first avg iin from=535.5n to=536.5n
meas tran out_first avg iout from=544n to=549n
meas tran in_final avg iin from=735.5n to=736.5n
meas tran out_final avg iout from=744n to=749n
meas tran cm_out avg i(voutp) from=744n to=749n
let step_ua = 1e6*(in_first-in_before)
let error_first = out_first+in_first
let error_final = out_final+in_final
let error_pct = 100*abs(error_first-error_final)/abs(in_first-in_before)
let static_pct = 100*abs(error_final)/abs(in_final)
print step_ua error_pct static_pct

* drain excursion through both gaps of the first period after the step and of the last one,
* against the drain voltage where each gap begins
meas tran vdig find v(vddd) at=700n
let vhalf = vdig/2
let drain_excursion_v = 0
foreach start 530n 730n
  meas tran ts when v(p1)=$&vhalf fall=1 td=$start
  meas tran tr2 when v(p2)=$&vhalf rise=1 td=$start
  meas tran tf2 when v(p2)=$&vhalf fall=1 td=$start
  meas tran tr1 when v(p1)=$&vhalf rise=1 td=$&tf2
  foreach node xdut.dp xdut.dn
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
foreach margin_vector @n.xsat.xm1p.nsg13_lv_nmos[vsat] @n.xsat.xmjp.nsg13_lv_pmos[vsat] @n.xsat.xmhp.nsg13_lv_pmos[vsat] @n.xsat.xmap.nsg13_lv_nmos[vsat] @n.xsat.xmlp.nsg13_lv_pmos[vsat] @n.xsat.xmqp.nsg13_lv_pmos[vsat] @n.xsat.xmwp.nsg13_lv_pmos[vsat] @n.xsat.xmkp.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmcr.nsg13_lv_nmos[vsat] @n.xsat.xmct.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  let margin = -1
  meas tran margin find $margin_vector at=780n
  if margin < sat_high_v
    let sat_high_v = margin
  end
end
let sat_low_v = 1
foreach margin_vector @n.xsat.xm1n.nsg13_lv_nmos[vsat] @n.xsat.xmjn.nsg13_lv_pmos[vsat] @n.xsat.xmhn.nsg13_lv_pmos[vsat] @n.xsat.xman.nsg13_lv_nmos[vsat] @n.xsat.xmln.nsg13_lv_pmos[vsat] @n.xsat.xmqn.nsg13_lv_pmos[vsat] @n.xsat.xmwn.nsg13_lv_pmos[vsat] @n.xsat.xmkn.nsg13_lv_nmos[vsat] @n.xsat.xmcp.nsg13_lv_nmos[vsat] @n.xsat.xmcn.nsg13_lv_nmos[vsat] @n.xsat.xmcr.nsg13_lv_nmos[vsat] @n.xsat.xmct.nsg13_lv_nmos[vsat] @n.xsat.xmco.nsg13_lv_pmos[vsat]
  let margin = -1
  meas tran margin find $margin_vector at=780n
  if margin < sat_low_v
    let sat_low_v = margin
  end
end
print sat_high_v sat_low_v

* input node against v_in at the end of sampling and of hold, before the step and settled
meas tran vin_v avg v(xbias.vin) from=735.5n to=736.5n
let node_sample_mv = 0
let node_hold_mv = 0
foreach node xdut.dp xdut.dn
  meas tran sample_high avg v($node) from=485.5n to=486.5n
  meas tran sample_low avg v($node) from=735.5n to=736.5n
  meas tran hold_high avg v($node) from=494n to=499n
  meas tran hold_low avg v($node) from=744n to=749n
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

* holding cell's output before and after the bus step, in % of j
meas tran held_before avg i(voutp) from=769n to=774n
meas tran held_after avg i(voutp) from=794n to=799n
let bus_step_pct = 100*abs(held_after-held_before)/200u
print bus_step_pct
.endc
.end
