PTAT path offset referred to R_P: sensor front end at CAL low, both SWAP halves
* The followers and the output pair of the PTAT converter trade roles with SWAP, so every figure
* is the mean of the two halves, as the chopped conversion sums them. Figures in mV are referred
* to R_P (a current times this sample's own R_P).
VSUP vdd 0 {vdd}
.param swap_on=0
ESWAP swap 0 vdd 0 {swap_on}
XFRONT vdd 0 gm gm 0 swap 0 0 0 0 0 0 0 vdd ipo ico shatemp_front
VMP ipo ipo_cco 0
VMC ico ico_cco 0

* CCO INPUT LOADS
* The CCOs' input diodes load IPO and ICO, because a ring oscillator has no operating point of
* its own and stalls the solver.
XINP ipo_cco ipo_cco 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u
XINC ico_cco ico_cco 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u

* Off trim units leave floating nodes, and a 1e14 ohm shunt on every node keeps the solver off them.
.option rshunt=1e14

.control
set num_threads=1
let half = vector(2)
let vtap = half
let vout = half
let iresistor = half
let ishunt = half
let icopy = half
let iadd = half
let ifollower = half
let icco = half
let density = half
let inject = half
let slope = half

foreach phase 0 1
  alterparam swap_on = $phase
  reset
  op
  let vtap[$phase] = v(xfront.a) - v(xfront.c)
  let vout[$phase] = v(xfront.xa) - v(xfront.xc)
  let iresistor[$phase] = abs(@n.xfront.xcore.xres.xrp1.nr1[ibody])
  let ishunt[$phase] = @n.xfront.xptat.xmsac.nsg13_lv_pmos[ide]
  let icopy[$phase] = @n.xfront.xptat.xmoac.nsg13_lv_pmos[ide]
  let iadd[$phase] = @n.xfront.xptat.xmaddc.nsg13_lv_pmos[ide]
  let ifollower[$phase] = -@n.xfront.xptat.xsua1x.nsg13_lv_nmos[ise] - @n.xfront.xptat.xsua2x.nsg13_lv_nmos[ise]
* With SWAP high the steering sends I_P to CCO_C's input.
  if $phase = 0
    let icco[$phase] = i(vmp)
  else
    let icco[$phase] = i(vmc)
  end

* DTMOST currents, and the slope of V_SG against ln I_D of D1
  let d1 = @n.xfront.xcore.xdtmost.xd1.xm1.nsg13_lv_pmos[ids]
  let d8 = @n.xfront.xcore.xdtmost.xd8_0.xm1.nsg13_lv_pmos[ids] + @n.xfront.xcore.xdtmost.xd8_1.xm1.nsg13_lv_pmos[ids]
  let d8 = d8 + @n.xfront.xcore.xdtmost.xd8_2.xm1.nsg13_lv_pmos[ids] + @n.xfront.xcore.xdtmost.xd8_3.xm1.nsg13_lv_pmos[ids]
  let d8 = d8 + @n.xfront.xcore.xdtmost.xd8_4.xm1.nsg13_lv_pmos[ids] + @n.xfront.xcore.xdtmost.xd8_5.xm1.nsg13_lv_pmos[ids]
  let d8 = d8 + @n.xfront.xcore.xdtmost.xd8_6.xm1.nsg13_lv_pmos[ids] + @n.xfront.xcore.xdtmost.xd8_7.xm1.nsg13_lv_pmos[ids]
  let g1 = @n.xfront.xcore.xdtmost.xd1.xm1.nsg13_lv_pmos[gm] + @n.xfront.xcore.xdtmost.xd1.xm1.nsg13_lv_pmos[gmb] + @n.xfront.xcore.xdtmost.xd1.xm1.nsg13_lv_pmos[gds]
  let slope[$phase] = d1/g1
  let density[$phase] = ln(d1/d8)
  let replica_a = @n.xfront.xptat.xsua1t.nsg13_lv_nmos[ids] + @n.xfront.xptat.xsua2t.nsg13_lv_nmos[ids] + @n.xfront.xptat.xmjac.nsg13_lv_pmos[ide]
  let replica_c = @n.xfront.xptat.xsuc1t.nsg13_lv_nmos[ids] + @n.xfront.xptat.xsuc2t.nsg13_lv_nmos[ids] + @n.xfront.xptat.xmjcc.nsg13_lv_pmos[ide]
  let inject[$phase] = 2*(replica_a - replica_c)/(d1 + d8)
end

* TOTAL AND PARTS
let rp = mean(vout/iresistor)
let ptat_mv = 1e3*mean(icco)*rp
let vac_mv = 1e3*mean(vtap)
let follower_mv = 1e3*mean(vout - vtap)
let cancel_mv = 1e3*mean(iadd - ifollower)*rp
let mirror_mv = 1e3*mean(icopy - ishunt)*rp
let steer_mv = 1e3*mean(icco - icopy - iadd)*rp
let converter_mv = ptat_mv - vac_mv

* V_A - V_C split: the tap currents' density (PMOS mirror and replica currents) and the DTMOST pair
let inject_mv = 1e3*mean(slope*inject)
let mirror_cvm_mv = 1e3*mean(slope*density) - inject_mv
let dtmost_mv = vac_mv - 1e3*mean(slope*density)

* HALVES
* Half the difference between the two halves, which the chopping removes.
let chop_follower_mv = 1e3*(vout[1] - vtap[1] - vout[0] + vtap[0])/2
let chop_copy_pct = 100*(icopy[1]/ishunt[1] - icopy[0]/ishunt[0])/2

print ptat_mv vac_mv follower_mv cancel_mv mirror_mv steer_mv converter_mv
print dtmost_mv mirror_cvm_mv inject_mv chop_follower_mv chop_copy_pct
.endc
.end
