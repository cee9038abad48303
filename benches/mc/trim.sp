One-point trim with mismatch: step, span, carries and drift of the injected voltage, and the voltage the trim must cancel
* V_inj = (I_C at 128 - I_C at the code) R_C, with this sample's R_C from its first unit's current.
* need_mv is the V_inj that brings this sample's I_C/I_P at 25 C to the typical corner's nominal
* ratio r0, so its spread holds V_SG of D_T, the CTAT follower and the PTAT path as the trim sees them.
VSUP vdd 0 {vdd}
.param trim=128 swap_on=0
ESWAP swap 0 vdd 0 {swap_on}
XFRONT vdd 0 gm gm 0 swap trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ipo ico shatemp_front
VMP ipo ipo_cco 0
VMC ico ico_cco 0

* CCO INPUT LOADS
* The CCOs' input diodes stand in for the oscillators, which have no operating point.
XINP ipo_cco ipo_cco 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u
XINC ico_cco ico_cco 0 0 sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u

* TRIM CODE
ETRIM0 trim0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
ETRIM1 trim1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
ETRIM2 trim2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
ETRIM3 trim3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
ETRIM4 trim4 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
ETRIM5 trim5 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
ETRIM6 trim6 0 vdd 0 {floor(trim/64)-2*floor(trim/128)}
ETRIM7 trim7 0 vdd 0 {floor(trim/128)-2*floor(trim/256)}

* OPERATING POINT AID
* A 1e12 ohm shunt on every node moves at most 1 pA per volt, against a 1.5 nA step.
.option rshunt=1e12
.nodeset v(xfront.xtrim.ya)={vdd-0.4} v(xfront.xtrim.yb)={vdd-0.43} v(xfront.xtrim.hsa)={vdd}

.control
set num_threads=1
* Each point is solved by trim_point.inc.
let vsup = @vsup[dc]
let r0 = 1.0792
let k = 0
foreach celsius 25 -40 125
  if $celsius = 25
    set codes = ( 1128 128 0 255 127 129 63 64 191 192 44 212 )
  else
    set codes = ( 128 44 212 )
  end
  foreach code $codes
    if $code = 1128
      alterparam trim=128
      alterparam swap_on=1
    else
      alterparam trim=$code
      alterparam swap_on=0
    end
.include ../trim_point.inc
    if $ramped = 1
      let ic = i(vmc)[last]
      let ip = i(vmp)[last]
      let xt = v(xfront.xt)[last]
      let vt = v(xfront.t)[last]
      let ptat = v(xfront.xa)[last] - v(xfront.xc)[last]
    else
      let ic = i(vmc)
      let ip = i(vmp)
      let xt = v(xfront.xt)
      let vt = v(xfront.t)
      let ptat = v(xfront.xa) - v(xfront.xc)
    end
* With SWAP high the steering exchanges I_P and I_C between the CCO inputs.
    if $code = 1128
      let exchanged = ic
      let ic = ip
      let ip = exchanged
    end
    let rc = xt / abs(@n.xfront.xcore.xres.xrc1.nr1[ibody])
    set ic{$&k} = $&ic
    set ip{$&k} = $&ip
    set rc{$&k} = $&rc
    set xt{$&k} = $&xt
    set vt{$&k} = $&vt
    set ptat{$&k} = $&ptat
    let k = k + 1
  end
end

* FIGURES
* Points: 25 C codes 128 (SWAP high) 128 0 255 127 129 63 64 191 192 44 212, then -40 C and 125 C
* codes 128 44 212. The arrays' carries are 191 to 192 and 64 to 63.
let rc = $rc1
let trim_span_lo_mv = ($ic1 - $ic2) * rc * 1e3
let trim_span_hi_mv = ($ic1 - $ic3) * rc * 1e3
let trim_step_mv = ($ic2 - $ic3) * rc * 1e3 / 255
let trim_zero_step_mv = ($ic4 - $ic5) * rc * 1e3 / 2
let trim_carry_p_lsb = ($ic8 - $ic9) * rc * 1e3 / trim_step_mv
let trim_carry_n_lsb = ($ic6 - $ic7) * rc * 1e3 / trim_step_mv
let lo = vector(3)
let hi = vector(3)
let lo[0] = ($ic12 - $ic13) * $rc12 * 1e3
let hi[0] = ($ic12 - $ic14) * $rc12 * 1e3
let lo[1] = ($ic1 - $ic10) * rc * 1e3
let hi[1] = ($ic1 - $ic11) * rc * 1e3
let lo[2] = ($ic15 - $ic16) * $rc15 * 1e3
let hi[2] = ($ic15 - $ic17) * $rc15 * 1e3
let trim_mv_lo_25 = lo[1]
let trim_mv_hi_25 = hi[1]
let trim_drift_lo_mv = maximum(lo) - minimum(lo)
let trim_drift_hi_mv = maximum(hi) - minimum(hi)
let vt_mv = $vt1 * 1e3
let ctat_offset_mv = (($xt0 + $xt1) / 2 - $vt1) * 1e3
let ptat_mv = ($ptat0 + $ptat1) / 2 * 1e3
let ratio = ($ic0 + $ic1) / ($ip0 + $ip1)
let need_mv = (($ic0 + $ic1) / 2 - r0 * ($ip0 + $ip1) / 2) * rc * 1e3
print trim_step_mv trim_span_lo_mv trim_span_hi_mv trim_zero_step_mv trim_carry_p_lsb trim_carry_n_lsb
print trim_mv_lo_25 trim_mv_hi_25 trim_drift_lo_mv trim_drift_hi_mv
print vt_mv ctat_offset_mv ptat_mv ratio need_mv
.endc
.end
