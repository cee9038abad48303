Ratio I_P/I_C of the two V-I converters at fixed taps, both SWAP halves
* Bench sources hold the taps A, C and T, and bench diodes make GM, PC and NB. gain_pct is the
* gain error that the V_SG trim cannot remove: the output pairs and R_C against R_P. ratio_pct
* adds the bias-cancel currents, which are offsets (the PTAT one is in the PTAT path budget, the
* CTAT one is a V_SG offset that the trim removes). taps_pct adds the CTAT follower's offset too.

* BIAS LINES
.param ib = {vdd < 1.1 ? 0.69e-6 : vdd > 1.3 ? 0.94e-6 : 0.80e-6}
VSUP vdd 0 {vdd}
XBP1 bp1 gm vdd vdd sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=41.36u pd=32.76u
XBP1C gm pc bp1 vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=41.36u pd=32.76u
IGM gm 0 {ib}
XBPC pc pc vdd vdd sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u
IPC pc 0 {ib}
XBNB nb nb 0 0 sg13_lv_nmos w=3.2u l=8u as=1.088p ad=1.088p ps=7.08u pd=7.08u
INB vdd nb {ib/2}

* TAPS
* The corner's tap voltages, as the front end sets them (ss at -40 C, ff at 125 C).
.param va = {vdd < 1.1 ? 0.346 : vdd > 1.3 ? 0.167 : 0.273}
.param vc = {vdd < 1.1 ? 0.300 : vdd > 1.3 ? 0.091 : 0.214}
.param vt = {vdd < 1.1 ? 0.340 : vdd > 1.3 ? 0.155 : 0.265}
VA a 0 {va}
VC c 0 {vc}
VT t 0 {vt}

* CONVERTERS, RESISTORS AND CCO INPUT LOADS
.param swap_on=0
ESWAP swap 0 vdd 0 {swap_on}
XPTAT vdd 0 gm pc nb swap a c xa xc ip shatemp_vi_ptat
XCTAT vdd 0 gm pc swap t xt ic shatemp_vi_ctat
XRES xa xc xt 0 shatemp_res
VMP ip ipl 0
VMC ic icl 0
XINP ipl ipl 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u
XINC icl icl 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u

* A 1e14 ohm shunt on every node helps the operating point converge and moves no current that counts.
.option rshunt=1e14

.control
set num_threads=1
let half = vector(2)
let iptat = half
let ictat = half
let vout = half
let vxt = half
let iresp = half
let iresc = half
let copyp = half
let copyc = half
let cancelp = half
let cancelc = half
foreach phase 0 1
  alterparam swap_on = $phase
  reset
  op
  let iptat[$phase] = i(vmp)
  let ictat[$phase] = i(vmc)
  let vout[$phase] = v(xa) - v(xc)
  let vxt[$phase] = v(xt)
  let iresp[$phase] = abs(@n.xres.xrp1.nr1[ibody])
  let iresc[$phase] = abs(@n.xres.xrc1.nr1[ibody])
  let copyp[$phase] = @n.xptat.xmoac.nsg13_lv_pmos[ide]/@n.xptat.xmsac.nsg13_lv_pmos[ide]
  let copyc[$phase] = @n.xctat.xmotc.nsg13_lv_pmos[ide]/@n.xctat.xmstc.nsg13_lv_pmos[ide]
  let cancelp[$phase] = @n.xptat.xmaddc.nsg13_lv_pmos[ide] + @n.xptat.xsua1x.nsg13_lv_nmos[ise] + @n.xptat.xsua2x.nsg13_lv_nmos[ise]
  let cancelc[$phase] = @n.xctat.xmaddc.nsg13_lv_pmos[ide] + @n.xctat.xsut1x.nsg13_lv_nmos[ise] + @n.xctat.xsut2x.nsg13_lv_nmos[ise]
  let vtaps = v(a) - v(c)
  let vtapt = v(t)
end

* RATIO AND PARTS
* R_C is 25 units and R_P 6 of the same rppd unit.
let units = 25/6
let rp = mean(vout/iresp)
let rc = mean(vxt/iresc)
let gain_pct = 100*((mean(copyp)/mean(copyc))*(rc/rp)/units - 1)
let ratio_pct = 100*((mean(iptat)/vtaps)/(mean(ictat)/mean(vxt))/units - 1)
let resistor_pct = 100*((rc/rp)/units - 1)
let mirror_pct = 100*(mean(copyp) - mean(copyc))
let cancel_pct = 100*(mean(cancelp)/mean(iresp) - mean(cancelc)/mean(iresc))
let taps_pct = 100*((mean(iptat)/vtaps)/(mean(ictat)/vtapt)/units - 1)
let chop_p_pct = 100*(copyp[1] - copyp[0])/2
let chop_c_pct = 100*(copyc[1] - copyc[0])/2
print gain_pct ratio_pct resistor_pct mirror_pct cancel_pct taps_pct chop_p_pct chop_c_pct
.endc
.end
