Core start-up under a 10 us supply ramp, loaded by both CCOs
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice

* SUPPLY
* The DC value gives the biased operating point at full supply, the PWL the ramp.
VSUP sup 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
RSUP sup vdd 10

* SENSOR WITHOUT CONTROLLER
.include sensor_open.inc
* Bench-side I_B copy, the yardstick for the calibration currents
XREF iref gm vdd vdd sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
VREF iref iref_load 0
XREFLOAD iref_load iref_load 0 0 sg13_lv_nmos w=4u l=2u as=0.8p ad=0.8p ps=9u pd=9u
* Marker: a small extra current on the first calibration copy, which SWAP must move to the other CCO
.param mark=0
IMARK 0 xfront.xsteer.ib1 {mark}

.control
* Figures cross the analyses as variables, because each analysis starts a new plot.
op
let ip_op = i(vmp)
let ic_op = i(vmc)
set ip_final = $&ip_op
set ic_final = $&ic_op
* A core left in its zero-current state must not pass, so the operating point has to be biased.
if (ip_op < 0.3e-6) | (ic_op < 0.3e-6)
  echo "Error: the operating point at full supply is not biased"
end

tran 5n 45u
meas tran ip_settle avg i(vmp) from=29u to=31u
meas tran ic_settle avg i(vmc) from=29u to=31u
meas tran ip_end avg i(vmp) from=43u to=45u
meas tran ic_end avg i(vmc) from=43u to=45u
let settle_error_pct = 100*max(abs(ip_settle/$ip_final - 1), abs(ic_settle/$ic_final - 1))
let end_error_pct = 100*max(abs(ip_end/$ip_final - 1), abs(ic_end/$ic_final - 1))
print settle_error_pct end_error_pct
if end_error_pct > 2
  echo "Error: the run ends away from the biased operating point"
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
* two inputs changes sign again. The bench runs at -40 and 125 C, where I_P and I_C are far apart.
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
.endc
.end
