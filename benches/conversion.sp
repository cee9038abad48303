Whole sensor with its controller, short window, supply ramp then reset release
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice
.include conversion_lambda.inc

* At reltol=3e-3 error_c and count_error agree within 0.01 C and 0.02 counts with reltol=1e-3
* (tt), at three quarters of the CPU time.
* KLU factors the extracted core's coupling capacitances with a quarter of the default solver's
* fill-in, so the run takes about half the CPU time for the same CCO periods (within 2e-5).
.option reltol=3e-3 klu

* SUPPLY
* The analog supply ramps in 10 us, and VMEAS carries only the IP's current.
VSUP sup 0 pwl(0 0 1u 0 11u {vdd})
RSUP sup vdd 1
VMEAS vdd vdd_ip 0

* SENSOR
XDUT vdd_ip 0 cal swap dac0 dac1 dac2 dac3 dac4 dac5 0 0 0 0 0 0 0 vdd_ip fp fc shatemp

* OPERATING POINT AID
* The trim reference carries a few nA, and from a cold start Newton can miss its biased state.
.nodeset v(xdut.xfront.xtrim.ya)={vdd-0.4} v(xdut.xfront.xtrim.yb)={vdd-0.43} v(xdut.xfront.xtrim.hsa)={vdd}

* BENCH CLOCK AND RESET
VCLK clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
RCLK clk_src clk 50
CCLK clk 0 20f
* Reset falls after time zero, because Icarus needs that edge to leave X.
VRST rst_src 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0 13u 0 13.01u {vdd})
RRST rst_src rst 1k
CRST rst 0 20f

* CONTROLLER
ABRIDGE_IN [clk rst vdd fp fc lam7 lam6 lam5 lam4 lam3 lam2 lam1 lam0]
+ [clk_d rst_d short_d fp_d fc_d lam7_d lam6_d lam5_d lam4_d lam3_d lam2_d lam1_d lam0_d] to_logic
* One threshold only, because a band between in_low and in_high passes X, which Verilog counts as an edge.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
ACTRL [clk_d rst_d short_d fp_d fc_d lam7_d lam6_d lam5_d lam4_d lam3_d lam2_d lam1_d lam0_d]
+ [cal_d swap_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d valid_d cal_done_d
+ ratio15_d ratio14_d ratio13_d ratio12_d ratio11_d ratio10_d ratio9_d ratio8_d
+ ratio7_d ratio6_d ratio5_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d
+ count_p14_d count_p13_d count_p12_d count_p11_d count_p10_d count_p9_d count_p8_d count_p7_d
+ count_p6_d count_p5_d count_p4_d count_p3_d count_p2_d count_p1_d count_p0_d
+ count_c14_d count_c13_d count_c12_d count_c11_d count_c10_d count_c9_d count_c8_d count_c7_d
+ count_c6_d count_c5_d count_c4_d count_c3_d count_c2_d count_c1_d count_c0_d] controller
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/shatemp_ctrl.vvp"])

* CONTROL TO THE SENSOR
* The logic drives the sensor's inputs through 1 kohm, as a local buffer would.
ABRIDGE_OUT [cal_d swap_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [cal_o swap_o dac5_o dac4_o dac3_o dac2_o dac1_o dac0_o] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
RCAL cal_o cal 1k
RSWAP swap_o swap 1k
RDAC5 dac5_o dac5 1k
RDAC4 dac4_o dac4 1k
RDAC3 dac3_o dac3 1k
RDAC2 dac2_o dac2 1k
RDAC1 dac1_o dac1 1k
RDAC0 dac0_o dac0 1k

* READOUT
ABRIDGE_READ [valid_d cal_done_d
+ count_p14_d count_p13_d count_p12_d count_p11_d count_p10_d count_p9_d count_p8_d count_p7_d
+ count_p6_d count_p5_d count_p4_d count_p3_d count_p2_d count_p1_d count_p0_d
+ count_c14_d count_c13_d count_c12_d count_c11_d count_c10_d count_c9_d count_c8_d count_c7_d
+ count_c6_d count_c5_d count_c4_d count_c3_d count_c2_d count_c1_d count_c0_d]
+ [valid cal_done
+ count_p14 count_p13 count_p12 count_p11 count_p10 count_p9 count_p8 count_p7
+ count_p6 count_p5 count_p4 count_p3 count_p2 count_p1 count_p0
+ count_c14 count_c13 count_c12 count_c11 count_c10 count_c9 count_c8 count_c7
+ count_c6 count_c5 count_c4 count_c3 count_c2 count_c1 count_c0] to_analog

.control
save time v(vdd) i(vmeas) v(fp) v(fc) v(cal) v(swap) v(cal_done) v(valid)
+ v(count_p0) v(count_p1) v(count_p2) v(count_p3) v(count_p4) v(count_p5) v(count_p6) v(count_p7)
+ v(count_p8) v(count_p9) v(count_p10) v(count_p11) v(count_p12) v(count_p13) v(count_p14)
+ v(count_c0) v(count_c1) v(count_c2) v(count_c3) v(count_c4) v(count_c5) v(count_c6) v(count_c7)
+ v(count_c8) v(count_c9) v(count_c10) v(count_c11) v(count_c12) v(count_c13) v(count_c14)
* The run ends 1.5 us after the first window's valid pulse (215.5 us), once its counts can be read.
tran 5n 217u
write conversion.raw v(vdd) i(vmeas) v(fp) v(fc) v(cal) v(swap) v(cal_done) v(valid)
+ v(count_p0) v(count_p1) v(count_p2) v(count_p3) v(count_p4) v(count_p5) v(count_p6) v(count_p7)
+ v(count_p8) v(count_p9) v(count_p10) v(count_p11) v(count_p12) v(count_p13) v(count_p14)
+ v(count_c0) v(count_c1) v(count_c2) v(count_c3) v(count_c4) v(count_c5) v(count_c6) v(count_c7)
+ v(count_c8) v(count_c9) v(count_c10) v(count_c11) v(count_c12) v(count_c13) v(count_c14)
.endc
.end
