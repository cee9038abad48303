`timescale 1ns / 1ps

// Reset test of shatemp_ctrl: reset at the start, in the middle of a search and of a conversion.
module tb_reset;

  localparam int HOLD_CYCLES  = 3;
  localparam int AFTER_CYCLES = 400;
  // The conversion case runs this many cycles after its release, which leaves the new search 8
  // cycles into its fourth step of six: with the short window CAL rises on the 2nd edge, the
  // first step takes 28 cycles (CAL blank 18, step blank 6, two halves of 2) and each other 16.
  localparam int SEARCH_AT    = 2 + 28 + 2 * 16 + 8;
  localparam int OUTPUT_BITS  = 56;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cco_p = 1'b0;
  logic        cco_c = 1'b0;
  logic        cal, swap, valid, cal_done;
  logic [5:0]  dac;
  logic [15:0] ratio;
  logic [14:0] count_p, count_c;
  logic [OUTPUT_BITS-1:0] outputs;

  shatemp_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .short_window (1'b1),
    .lambda       (8'd65),
    .cco_p        (cco_p),
    .cco_c        (cco_c),
    .cal          (cal),
    .swap         (swap),
    .dac          (dac),
    .ratio        (ratio),
    .count_p      (count_p),
    .count_c      (count_c),
    .valid        (valid),
    .cal_done     (cal_done)
  );

  assign outputs = {cal, swap, dac, ratio, count_p, count_c, valid, cal_done};

  always #500 clk = ~clk;     // 1 MHz
  always #263.157 cco_p = ~cco_p;  // about 1.9 MHz
  always #301.203 cco_c = ~cco_c;  // about 1.66 MHz

  logic [OUTPUT_BITS-1:0] seen_unknown;
  bit     looking = 1'b0;
  integer total = 0;

  // Each output bit ever found X or Z while looking.
  task automatic look();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen_unknown[i] = 1'b1;
  endtask

  always @(negedge clk) if (looking) look();
  always @(posedge clk) if (looking) #1 look();

  // Reset falls between clock edges, as an asynchronous reset may, is held for HOLD_CYCLES and
  // released; the case then runs for `after` cycles, and its count covers all of that.
  task automatic reset_case(input string name, input integer after);
    integer n;
    seen_unknown = '0;
    #123 rst_n = 1'b0;
    #1 look();
    looking = 1'b1;
    repeat (HOLD_CYCLES) @(negedge clk);
    #200 rst_n = 1'b1;
    repeat (after) @(negedge clk);
    n = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      n += seen_unknown[i];
    $display("case %s: %0d unknown output bits", name, n);
    total += n;
  endtask

  integer waited;

  initial begin
    // Reset at the start. It falls after time zero, because Icarus needs that edge to leave X.
    #77;
    reset_case("start", AFTER_CYCLES);

    // Reset in the middle of a conversion, five cycles after a window's divide starts; the case
    // runs SEARCH_AT cycles after the release, into the new search.
    waited = 0;
    while (valid !== 1'b1 && waited < 2000) begin
      @(negedge clk);
      waited++;
    end
    repeat (64 - 18 + 4) @(negedge clk);
    if (cal_done !== 1'b1 || dut.div_steps == 0)
      $display("note: case conversion: the divider is not running when reset falls");
    reset_case("conversion", SEARCH_AT);

    // Reset in the middle of the search that the last release started (its fourth step of six).
    if (cal !== 1'b1 || cal_done !== 1'b0 || dut.trial !== 6'd4)
      $display("note: case search: the search is not in its fourth step when reset falls");
    reset_case("search", AFTER_CYCLES);

    $display("END unknown_outputs %0d", total);
    $finish;
  end

endmodule
