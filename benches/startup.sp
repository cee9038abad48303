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

* KLU factors the extracted core's coupling capacitances with a quarter of the default solver's fill-in.
.option klu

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
.endc
.end
