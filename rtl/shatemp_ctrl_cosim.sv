`timescale 1ns / 1ps

// Vector wrapper of shatemp_ctrl for ngspice d_cosim under Icarus.
module shatemp_ctrl_cosim (
  input  logic [12:0] ins,
  output logic [25:0] status,
  output logic [29:0] counts
);

  // The ivlng shim carries at most 32 bits per port, so the outputs take two
  // vectors. d_cosim lists every port from its MSB, status before counts.
  // ins: clk rst_n short_window cco_p cco_c lambda[7:0]
  // status: cal swap dac[5:0] valid cal_done ratio[15:0]
  // counts: count_p[14:0] count_c[14:0]
  shatemp_ctrl ctrl (
    .clk          (ins[12]),
    .rst_n        (ins[11]),
    .short_window (ins[10]),
    .cco_p        (ins[9]),
    .cco_c        (ins[8]),
    .lambda       (ins[7:0]),
    .cal          (status[25]),
    .swap         (status[24]),
    .dac          (status[23:18]),
    .valid        (status[17]),
    .cal_done     (status[16]),
    .ratio        (status[15:0]),
    .count_p      (counts[29:15]),
    .count_c      (counts[14:0])
  );

endmodule
