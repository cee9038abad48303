One-point trim on the front end: injected voltage at the codes the corners need, its drift, step and span
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice

VSUP vdd 0 {vdd}

* SENSOR WITHOUT CONTROLLER
.include sensor_open.inc

* R_C READOUT
* R_C is 25 units of rppd 2/80 um in series. The bench reads one unit of its own, because the
* core's units lose their names once the core is drawn.
VRCU rcu 0 0.1
XRCU rcu 0 0 rppd w=2u l=80u

* OPERATING POINT AID
* The trim reference's nodes are seeded in sensor_open.inc. A 1e12 ohm shunt on every node moves
* at most 1 pA per volt, against a 1.5 nA step.
.option rshunt=1e12

.control
set num_threads=1
* Codes 44 and 212 are 84 steps from 128, about the 33 mV that ss and ff need.
* V_inj = (I_C at 128 - I_C at the code) R_C.
* Each point is solved by trim_point.inc.
let vsup = @vsup[dc]
let k = 0
foreach celsius -40 25 125
  if $celsius = 25
    set codes = ( 128 44 212 0 255 127 129 )
  else
    set codes = ( 128 44 212 )
  end
  foreach code $codes
    alterparam trim=$code
.include trim_point.inc
    if $ramped = 1
      let ic = i(vmc)[last]
      let iru = i(vrcu)[last]
      let vt = v(xfront.t)[last]
    else
      let ic = i(vmc)
      let iru = i(vrcu)
      let vt = v(xfront.t)
    end
    let rc = 25 * 0.1 / abs(iru)
    set ic{$&k} = $&ic
    set rc{$&k} = $&rc
    if $celsius = 25
      if $code = 128
        set vt_room = $&vt
        let idd = 0
        foreach dev xmpra xmpya xmsa xmprb xmpyb xmsb xmhca
          let idd = idd + abs(@n.xfront.xtrim.{$dev}.nsg13_lv_pmos[ise])
        end
        set idd_room = $&idd
      end
    end
    let k = k + 1
  end
end

* FIGURES
* Point order: -40 C codes 128 44 212, 25 C codes 128 44 212 0 255 127 129, 125 C codes 128 44 212.
let lo = vector(3)
let hi = vector(3)
let lo[0] = ($ic0 - $ic1) * $rc0 * 1e3
let hi[0] = ($ic0 - $ic2) * $rc0 * 1e3
let lo[1] = ($ic3 - $ic4) * $rc3 * 1e3
let hi[1] = ($ic3 - $ic5) * $rc3 * 1e3
let lo[2] = ($ic10 - $ic11) * $rc10 * 1e3
let hi[2] = ($ic10 - $ic12) * $rc10 * 1e3
let trim_mv_lo_m40 = lo[0]
let trim_mv_lo_25 = lo[1]
let trim_mv_lo_125 = lo[2]
let trim_mv_hi_m40 = hi[0]
let trim_mv_hi_25 = hi[1]
let trim_mv_hi_125 = hi[2]
let trim_drift_lo_mv = maximum(lo) - minimum(lo)
let trim_drift_hi_mv = maximum(hi) - minimum(hi)
let trim_step_mv = ($ic8 - $ic9) * $rc3 * 1e3 / 2
let trim_span_lo_mv = ($ic3 - $ic6) * $rc3 * 1e3
let trim_span_hi_mv = ($ic3 - $ic7) * $rc3 * 1e3
let vt_mv = $vt_room * 1e3
let trim_idd_ua = $idd_room * 1e6
print trim_mv_lo_m40 trim_mv_lo_25 trim_mv_lo_125 trim_mv_hi_m40 trim_mv_hi_25 trim_mv_hi_125
print trim_drift_lo_mv trim_drift_hi_mv trim_step_mv trim_span_lo_mv trim_span_hi_mv vt_mv trim_idd_ua
.endc
.end
