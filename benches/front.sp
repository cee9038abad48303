Front end at its operating points: calibration steering, SWAP's exchange and I_P and I_C from 1.08 to 1.32 V
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice

VSUP sup 0 {vdd}
RSUP sup vdd 10

* SENSOR WITHOUT CONTROLLER
.include sensor_open.inc

* KLU factors the extracted core's coupling capacitances with a quarter of the default solver's fill-in.
.option klu
* Bench-side I_B copy, the yardstick for the calibration currents
XREF iref gm vdd vdd sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
VREF iref iref_load 0
XREFLOAD iref_load iref_load 0 0 sg13_lv_nmos w=4u l=2u as=0.8p ad=0.8p ps=9u pd=9u
* Marker: a small extra current on the first calibration copy, which SWAP must move to the other CCO
.param mark=0
IMARK 0 xfront.xsteer.ib1 {mark}

.control
* Figures cross the operating points as variables, because each analysis starts a new plot.
* A core left in its zero-current state must not pass, so every point has to be biased.
op
if (i(vmp) < 0.3e-6) | (i(vmc) < 0.3e-6)
  echo "Error: the operating point at the nominal supply is not biased"
end

* CALIBRATION STEERING
* With CAL high, each CCO input must carry one I_B copy in both SWAP halves.
set steer_error = 0
foreach exchange 0 1
  alterparam cal_on = 1
  alterparam swap_on = $exchange
  reset
  op
  let copy_error = 100*max(abs(i(vmp)/i(vref) - 1), abs(i(vmc)/i(vref) - 1))
  let worst = max(copy_error, $steer_error)
  set steer_error = $&worst
end
echo steer_error_pct = $steer_error
if $steer_error > 10
  echo "Error: with CAL high a CCO input does not carry one I_B copy"
end

* SWAP EXCHANGE
* 20 nA on the first copy must follow it from IPO to ICO, so the difference of the two
* inputs changes sign and keeps its size; swap_exchange is 1 for a complete exchange.
alterparam mark = 20n
alterparam swap_on = 0
reset
op
let split_low = i(vmp) - i(vmc)
set split_low = $&split_low
alterparam swap_on = 1
reset
op
let swap_exchange = (i(vmc) - i(vmp) + $split_low)/40n
print swap_exchange

* With CAL low, SWAP exchanges I_P and I_C between the CCO inputs, so the difference of the
* two inputs changes sign again. The row reads it at -40 and 125 C, where I_P and I_C are far apart.
alterparam mark = 0
alterparam cal_on = 0
alterparam swap_on = 0
reset
op
let split_low = i(vmp) - i(vmc)
set split_low = $&split_low
alterparam swap_on = 1
reset
op
let swap_exchange = (i(vmc) - i(vmp))/$split_low
print swap_exchange

* SUPPLY
* I_P and I_C as a conversion sums them, over both SWAP states: with SWAP high the steering
* gives I_P to ICO and I_C to IPO. A supply other than the corner's own is reached along a sweep
* in 40 mV steps from it, whose operating point each state has above, each step starting from the last.
let vnominal = v(sup)
set vnominal = $&vnominal
foreach supply 1.08 1.32
  let step = 0.04
  if $supply < $vnominal
    let step = -0.04
  end
  set step = $&step
  set sum_p = 0
  set sum_c = 0
  foreach exchange 0 1
    alterparam swap_on = $exchange
    reset
    if abs($supply - $vnominal) lt 1e-6
      op
      let into_p = i(vmp)
      let into_c = i(vmc)
    else
      dc VSUP $vnominal $supply $step
      let last = length(v(sup)) - 1
      if abs(v(sup)[last] - $supply) gt 1e-6
        echo "Error: the supply sweep ended away from $supply V"
      end
      let into_p = i(vmp)[last]
      let into_c = i(vmc)[last]
    end
    if $exchange = 0
      let sum_p = $sum_p + into_p
      let sum_c = $sum_c + into_c
    else
      let sum_p = $sum_p + into_c
      let sum_c = $sum_c + into_p
    end
    set sum_p = $&sum_p
    set sum_c = $&sum_c
  end
  if ($sum_p < 0.6e-6) | ($sum_c < 0.6e-6)
    echo "Error: the operating point at $supply V is not biased"
  end
  if $supply < 1.2
    set ip_low = $sum_p
    set ic_low = $sum_c
  else
    set ip_high = $sum_p
    set ic_high = $sum_c
  end
end
echo ip_low = $ip_low
echo ic_low = $ic_low
echo ip_high = $ip_high
echo ic_high = $ic_high
.endc
.end
