Reading change from 1.08 to 1.32 V, core and CCOs
.param vdd=1.2
.param vsupply=1.08
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice

VSUP sup 0 {vsupply}
RSUP sup vdd 10

* SENSOR WITHOUT CONTROLLER
.include sensor_open.inc

* KLU factors the extracted core's coupling capacitances with a quarter of the default solver's fill-in.
.option klu

.control
* Figures cross the two runs as variables, because each run starts a new plot.
foreach supply 1.08 1.32
  alterparam vsupply = $supply
  reset
  tran 5n 24u
  meas tran tp trig v(fp) val=0.6 rise=1 td=8u targ v(fp) val=0.6 rise=21 td=8u
  meas tran tc trig v(fc) val=0.6 rise=1 td=8u targ v(fc) val=0.6 rise=21 td=8u
  meas tran ip avg i(vmp) from=8u to=24u
  meas tran ic avg i(vmc) from=8u to=24u
  let fp = 20/tp
  let fc = 20/tc
  if $supply < 1.2
    set fp_low = $&fp
    set fc_low = $&fc
    set ip_low = $&ip
    set ic_low = $&ic
  else
    set fp_high = $&fp
    set fc_high = $&fc
    set ip_high = $&ip
    set ic_high = $&ic
  end
end
echo fp_low = $fp_low
echo fc_low = $fc_low
echo ip_low = $ip_low
echo ic_low = $ic_low
echo fp_high = $fp_high
echo fc_high = $fc_high
echo ip_high = $ip_high
echo ic_high = $ic_high
.endc
.end
