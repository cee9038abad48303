// CCO counting, DAC calibration search and chopped ratio conversion for shatemp.
module shatemp_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        short_window,
  input  logic [7:0]  lambda,
  input  logic        cco_p,
  input  logic        cco_c,
  output logic        cal,
  output logic        swap,
  output logic [5:0]  dac,
  output logic [15:0] ratio,
  output logic [14:0] count_p,
  output logic [14:0] count_c,
  output logic        valid,
  output logic        cal_done
);

  // Cycles from reset's release to CAL's rise, for the analog bias to come up. The short window
  // waits just long enough that the search's first count starts 20 cycles (20 us) after reset
  // (settle, CAL blank and synchroniser delay), the start-up time the bias is held to.
  localparam int SETTLE_LONG   = 32;
  localparam int SETTLE_SHORT  = 2;   // at least 2: the START edge is one of them
  localparam int CAL_BLANK     = 16;
  localparam int STEP_BLANK    = 4;
  localparam int SYNC_DELAY    = 2;  // synchroniser latency, added to every blank
  localparam int HALF_LONG     = 256;
  localparam int HALF_SHORT    = 2;
  localparam int WINDOW_LONG   = 1000;
  localparam int WINDOW_SHORT  = 64;
  localparam int QUOTIENT_BITS = 17;

  function automatic logic [14:0] to_gray(input logic [14:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [14:0] from_gray(input logic [14:0] gray);
    logic [14:0] binary;
    binary[14] = gray[14];
    for (int i = 13; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // EDGE COUNTERS IN THE CCO DOMAINS
  // Only the Gray registers leave their domain. Reset release may race a CCO
  // edge, which is harmless because a Gray step changes a single bit.
  logic [14:0] rise_p_bin, rise_p_gray, fall_p_bin, fall_p_gray;
  logic [14:0] rise_c_bin, rise_c_gray, fall_c_bin, fall_c_gray;

  always_ff @(posedge cco_p or negedge rst_n)
    if (!rst_n) begin
      rise_p_bin  <= '0;
      rise_p_gray <= '0;
    end else begin
      rise_p_bin  <= rise_p_bin + 15'd1;
      rise_p_gray <= to_gray(rise_p_bin + 15'd1);
    end

  always_ff @(negedge cco_p or negedge rst_n)
    if (!rst_n) begin
      fall_p_bin  <= '0;
      fall_p_gray <= '0;
    end else begin
      fall_p_bin  <= fall_p_bin + 15'd1;
      fall_p_gray <= to_gray(fall_p_bin + 15'd1);
    end

  always_ff @(posedge cco_c or negedge rst_n)
    if (!rst_n) begin
      rise_c_bin  <= '0;
      rise_c_gray <= '0;
    end else begin
      rise_c_bin  <= rise_c_bin + 15'd1;
      rise_c_gray <= to_gray(rise_c_bin + 15'd1);
    end

  always_ff @(negedge cco_c or negedge rst_n)
    if (!rst_n) begin
      fall_c_bin  <= '0;
      fall_c_gray <= '0;
    end else begin
      fall_c_bin  <= fall_c_bin + 15'd1;
      fall_c_gray <= to_gray(fall_c_bin + 15'd1);
    end

  // SYNCHRONISERS
  logic [14:0] rise_p_meta, fall_p_meta, rise_c_meta, fall_c_meta;
  logic [14:0] rise_p_sync, fall_p_sync, rise_c_sync, fall_c_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_p_meta <= '0;
      fall_p_meta <= '0;
      rise_c_meta <= '0;
      fall_c_meta <= '0;
      rise_p_sync <= '0;
      fall_p_sync <= '0;
      rise_c_sync <= '0;
      fall_c_sync <= '0;
    end else begin
      rise_p_meta <= rise_p_gray;
      fall_p_meta <= fall_p_gray;
      rise_c_meta <= rise_c_gray;
      fall_c_meta <= fall_c_gray;
      rise_p_sync <= rise_p_meta;
      fall_p_sync <= fall_p_meta;
      rise_c_sync <= rise_c_meta;
      fall_c_sync <= fall_c_meta;
    end

  // WINDOW COUNTS
  // At most about 6600 edges a CCO in a 1000-cycle window (3.3 MHz at ff, 125 C),
  // so 15 bits hold a window and the chopped sums.
  logic [14:0] edges_p, edges_c;
  logic [14:0] start_p, start_c;
  logic [14:0] window_p, window_c;
  logic [14:0] chop_p, chop_c;
  logic [15:0] first_p, first_c;  // SWAP-low half of a step or a window

  assign edges_p  = from_gray(rise_p_sync) + from_gray(fall_p_sync);
  assign edges_c  = from_gray(rise_c_sync) + from_gray(fall_c_sync);
  assign window_p = edges_p - start_p;
  assign window_c = edges_c - start_c;
  assign chop_p   = first_p[14:0] + window_c;  // at the end of a SWAP-high half
  assign chop_c   = first_c[14:0] + window_p;

  // SEARCH DECISION
  logic [15:0] step_p, step_c;
  logic        c_faster;

  assign step_p   = first_p + 16'(window_p);
  assign step_c   = first_c + 16'(window_c);
  assign c_faster = 26'(step_c) * 26'd800 > 26'(step_p) * 26'd801;

  // SEQUENCER
  typedef enum logic [1:0] {START, SETTLE, BLANK, COUNT} state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [5:0]  trial;
  logic [5:0]  kept;
  logic [9:0]  settle_length, half_length, window_length, count_length;
  logic        count_start, count_end;
  logic        launch;

  assign settle_length = short_window ? 10'(SETTLE_SHORT) : 10'(SETTLE_LONG);
  assign half_length   = short_window ? 10'(HALF_SHORT) : 10'(HALF_LONG);
  assign window_length = short_window ? 10'(WINDOW_SHORT) : 10'(WINDOW_LONG);
  // A conversion half less its blank: 26 cycles short, 494 long.
  assign count_length  = (window_length >> 1) - 10'(STEP_BLANK + SYNC_DELAY);
  assign kept          = c_faster ? dac & ~trial : dac;
  // start_p and start_c take the synchronised counts at count_start, and a
  // half's counts are read at count_end (the logic bench watches both).
  assign count_start   = state == BLANK && timer == '0;
  assign count_end     = state == COUNT && timer == '0;
  assign launch        = count_end && cal_done && swap;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= START;
      timer    <= '0;
      trial    <= 6'b100000;
      cal      <= 1'b0;
      swap     <= 1'b0;
      dac      <= 6'd32;
      cal_done <= 1'b0;
      start_p  <= '0;
      start_c  <= '0;
      first_p  <= '0;
      first_c  <= '0;
    end else if (timer != '0) begin
      timer <= timer - 10'd1;
    end else begin
      case (state)
        START: begin
          // The first edge after reset; the timer counts the settle wait's other edges, so
          // that the reset value stays a constant whatever short_window is.
          state <= SETTLE;
          timer <= settle_length - 10'd2;
        end

        SETTLE: begin
          cal   <= 1'b1;
          dac   <= trial;
          state <= BLANK;
          timer <= 10'(CAL_BLANK + SYNC_DELAY - 1);
        end

        BLANK: begin
          start_p <= edges_p;
          start_c <= edges_c;
          state   <= COUNT;
          timer   <= (cal_done ? count_length : half_length) - 10'd1;
        end

        default: begin
          if (!swap) begin
            // End of a SWAP-low half, in a search step or a window.
            first_p <= 16'(window_p);
            first_c <= 16'(window_c);
            swap    <= 1'b1;
            state   <= BLANK;
            timer   <= 10'(STEP_BLANK + SYNC_DELAY - 1);
          end else if (cal_done) begin
            // End of a window: launch takes the chopped sums, the next window starts.
            swap  <= 1'b0;
            state <= BLANK;
            timer <= 10'(STEP_BLANK + SYNC_DELAY - 1);
          end else if (trial[0]) begin
            // CAL, SWAP and the DAC change on this one edge, so the CAL blank, the longer,
            // covers the first window's step blank too: the first window's SWAP-low half
            // starts STEP_BLANK + SYNC_DELAY cycles before the CAL blank ends and counts
            // count_length cycles from there, as every other half does.
            dac      <= kept;
            swap     <= 1'b0;
            cal      <= 1'b0;
            cal_done <= 1'b1;
            state    <= BLANK;
            timer    <= 10'(CAL_BLANK + SYNC_DELAY - 1);
          end else begin
            dac   <= kept | (trial >> 1);
            trial <= trial >> 1;
            swap  <= 1'b0;
            state <= BLANK;
            timer <= 10'(STEP_BLANK + SYNC_DELAY - 1);
          end
        end
      endcase
    end

  // RATIO DIVIDER
  // The quotient N_P*2^22/(64*N_P + lambda*N_C) is at most 2^16, so the
  // remainder starts at N_P*2^5 and 17 restoring steps finish the division.
  // A zero divisor gives all ones, which saturates like any other overflow.
  logic [23:0] remainder, divisor;
  logic [15:0] quotient;
  logic [16:0] quotient_next;
  logic [24:0] shifted;
  logic        fits;
  logic [4:0]  div_steps;
  logic [14:0] held_p, held_c;

  assign shifted       = {remainder, 1'b0};
  assign fits          = shifted >= {1'b0, divisor};
  assign quotient_next = {quotient, fits};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      div_steps <= '0;
      held_p    <= '0;
      held_c    <= '0;
      ratio     <= '0;
      count_p   <= '0;
      count_c   <= '0;
      valid     <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (launch) begin
        remainder <= {4'd0, chop_p, 5'd0};
        divisor   <= {3'd0, chop_p, 6'd0} + 24'(lambda) * 24'(chop_c);
        quotient  <= '0;
        div_steps <= 5'(QUOTIENT_BITS);
        held_p    <= chop_p;
        held_c    <= chop_c;
      end else if (div_steps != '0) begin
        remainder <= fits ? 24'(shifted - {1'b0, divisor}) : shifted[23:0];
        quotient  <= quotient_next[15:0];
        div_steps <= div_steps - 5'd1;
        if (div_steps == 5'd1) begin
          ratio   <= quotient_next[16] ? 16'hffff : quotient_next[15:0];
          count_p <= held_p;
          count_c <= held_c;
          valid   <= 1'b1;
        end
      end
    end

endmodule
