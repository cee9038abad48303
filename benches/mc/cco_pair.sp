CCO pair with mismatch: gain ratio, power-up code held over temperature, chopping residual
* Both CCOs take the same bench current in three steps: I_B, then the I_P and I_C that the
* sensor gives at the typical corner at this temperature (quadratic in temper, in uA).
* CCO_C carries its DAC at code 32, so both mirrors have 400 units.
.param ib=0.8u

BP 0 inp i = {ib} + (0.8875 + 0.002758*temper - 7.226e-7*temper*temper - 0.8)*1e-6*u(time - 25u)
+ + (1.173 - 0.003331*temper - 5.66e-6*temper*temper - (0.8875 + 0.002758*temper - 7.226e-7*temper*temper))*1e-6*u(time - 45u)
BC 0 inc i = {ib} + (0.8875 + 0.002758*temper - 7.226e-7*temper*temper - 0.8)*1e-6*u(time - 25u)
+ + (1.173 - 0.003331*temper - 5.66e-6*temper*temper - (0.8875 + 0.002758*temper - 7.226e-7*temper*temper))*1e-6*u(time - 45u)
XCCOP vdd 0 inp rsp fp shatemp_cco units=400
XCCOC vdd 0 inc rsc fc shatemp_cco
XDACC vdd 0 inc rsc 0 0 0 0 0 vdd shatemp_dac
XLP fp 0 cparasitic c=25f
XLC fc 0 cparasitic c=25f
VDD vdd 0 {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(fp) v(fc) v(vdd)
foreach temperature -40 25 125
  option temp = $temperature
  tran 2n 70u
  let half = mean(v(vdd))/2
  * 8 periods of each CCO at each step, after 11 us of settling (15 us from power-up)
  meas tran pb trig v(fp) val=$&half rise=1 td=16u targ v(fp) val=$&half rise=9 td=16u
  meas tran cb trig v(fc) val=$&half rise=1 td=16u targ v(fc) val=$&half rise=9 td=16u
  meas tran pp trig v(fp) val=$&half rise=1 td=36u targ v(fp) val=$&half rise=9 td=36u
  meas tran cp trig v(fc) val=$&half rise=1 td=36u targ v(fc) val=$&half rise=9 td=36u
  meas tran pc trig v(fp) val=$&half rise=1 td=56u targ v(fp) val=$&half rise=9 td=56u
  meas tran cc trig v(fc) val=$&half rise=1 td=56u targ v(fc) val=$&half rise=9 td=56u
  * g = ln(f_C / f_P) at I_B, I_P and I_C
  let gb = ln(pb/cb)
  let gp = ln(pp/cp)
  let gc = ln(pc/cc)
  * unchopped: CCO_P carries I_P and CCO_C carries I_C
  let unchopped = ln(cc/pp)
  * chopped: each current is counted on both CCOs
  let chopped = ln((1/pc + 1/cc)/(1/pp + 1/cp))
  if $temperature < 0
    set g_cold = "$&gb"
    set unchopped_cold = "$&unchopped"
    set chopped_cold = "$&chopped"
  end
  if $temperature = 25
    let mismatch_pct = 100*gb
    echo "mismatch_pct = $&mismatch_pct"
  end
  if $temperature > 100
    set g_hot = "$&gb"
    set unchopped_hot = "$&unchopped"
    set chopped_hot = "$&chopped"
  end
  destroy all
end

* A power-up code cancels g(I_B) at the temperature of the search. Held at the other end,
* what is left of the ratio I_P/I_C is the unchopped error; chopping leaves the common part.
let unchopped_hot_pct = 100*($unchopped_hot + $g_cold)
let unchopped_cold_pct = 100*($unchopped_cold + $g_hot)
let chopped_hot_pct = 100*$chopped_hot
let chopped_cold_pct = 100*$chopped_cold
let drift_pct = 100*($g_hot - $g_cold)
echo "unchopped_hot_pct = $&unchopped_hot_pct"
echo "unchopped_cold_pct = $&unchopped_cold_pct"
echo "chopped_hot_pct = $&chopped_hot_pct"
echo "chopped_cold_pct = $&chopped_cold_pct"
echo "gain_drift_pct = $&drift_pct"
.endc
.end
