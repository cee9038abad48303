`timescale 1ns / 1ps

// Self-checking bench of shatemp_ctrl around synthetic CCOs, one case and one window length a run.
module tb_logic;

  localparam int MAX_CYCLES   = 16000;
  localparam int MAX_HALVES   = 64;
  localparam int MAX_EVENTS   = 256;
  localparam int SETTLE_LONG  = 32;  // rising edges from reset's release to CAL's rise, inclusive
  localparam int SETTLE_SHORT = 2;   // so that the search's first count starts on the 20th edge
  localparam int SYNC_DELAY   = 2;   // synchroniser latency in cycles
  localparam int STEP_BLANK   = 4;   // review case R10: cycles after a dac or SWAP change
  localparam int CAL_BLANK    = 16;  // review case R10: cycles after a CAL change
  localparam int HALF_LONG    = 256; // calibration half, counted cycles
  localparam int HALF_SHORT   = 2;
  localparam int WINDOW_LONG  = 1000;
  localparam int WINDOW_SHORT = 64;
  localparam int STEPS        = 6;
  // Chopped sums: one edge of synchroniser uncertainty at each end of each of the two counting
  // intervals that make N_P or N_C. The bench places no edge on a clock edge, so it expects 0.
  localparam int SUM_TOLERANCE = 4;

  // CASE
  string  case_name, mode;
  real    f_ib, f_ip, f_ic, gain_c, copy_ratio, dac_step, tau_ns;
  integer short_sel, lambda_pin, windows, seed;
  integer window, half_cycles, count_cycles, settle_cycles;

  // DEVICE UNDER TEST
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        short_window = 1'b0;
  logic [7:0]  lambda = 8'd0;
  logic        cco_p = 1'b0;
  logic        cco_c = 1'b0;
  logic        cal, swap, valid, cal_done;
  logic [5:0]  dac;
  logic [15:0] ratio;
  logic [14:0] count_p, count_c;

  shatemp_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .short_window (short_window),
    .lambda       (lambda),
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

  // 1 MHz clock, rising edges at 500 + 1000 k ns
  always #500 clk = ~clk;

  // FAILURES
  integer failures = 0;
  integer checks = 0;

  localparam int PRINTED_FAILURES = 40;

  task automatic check(input bit ok, input string why);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINTED_FAILURES)
        $display("FAIL %s %s: %s", case_name, mode, why);
    end
  endtask

  // Any X or Z bit. (Icarus 13's $isunknown reads every concatenation as unknown.)
  function automatic bit unknown(input logic [15:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // CCO FREQUENCIES
  // In calibration CCO_P runs on copy 1 and CCO_C on copy 2 with SWAP low, and in conversion
  // CCO_P on I_P and CCO_C on I_C; SWAP high exchanges them. CCO_C's gain is
  // gain_c * (1 + dac_step * (dac - 32)). No CCO edge falls on a rising clock edge, so the
  // bench knows exactly which edges the synchroniser saw.
  function automatic real dac_gain(input logic [5:0] code);
    return gain_c * (1.0 + dac_step * ($itor(code) - 32.0));
  endfunction

  function automatic real target_p();
    if (unknown({cal, swap}))
      return f_ip;
    if (cal)
      return swap ? f_ib * copy_ratio : f_ib;
    return swap ? f_ic : f_ip;
  endfunction

  function automatic real target_c();
    if (unknown({cal, swap, dac}))
      return f_ic * gain_c;
    if (cal)
      return (swap ? f_ib : f_ib * copy_ratio) * dac_gain(dac);
    return (swap ? f_ip : f_ic) * dac_gain(dac);
  endfunction

  // CCO_C settles from fc_from towards fc_to from fc_t0 (ns).
  real fc_from, fc_to, fc_t0;

  function automatic real fc_at(input real t);
    if (tau_ns <= 0.0)
      return fc_to;
    return fc_to + (fc_from - fc_to) * $exp(-(t - fc_t0) / tau_ns);
  endfunction

  always @(cal or swap or dac) begin
    fc_from = fc_at($realtime);
    fc_to   = target_c();
    fc_t0   = $realtime;
  end

  // Delay to the edge half a period ahead, on the 1 ps grid and off the rising clock edges.
  function automatic real edge_delay(input real half_ns);
    longint now_ps, at_ps;
    now_ps = longint'($realtime * 1000.0 + 0.5);
    at_ps  = longint'(($realtime + half_ns) * 1000.0 + 0.5);
    if (at_ps <= now_ps)
      at_ps = now_ps + 1;
    if (at_ps % 1000000 == 500000)
      at_ps += 1;
    return $itor(at_ps - now_ps) / 1000.0;
  endfunction

  function automatic real uniform();
    return $itor($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  // Edges each CCO has made (both edges, as the controller counts).
  integer edges_p = 0, edges_c = 0;
  bit     running = 1'b0;

  initial begin : cco_p_wave
    real half;
    wait (running);
    #(edge_delay(uniform() * 1e9 / f_ip));
    forever begin
      cco_p = ~cco_p;
      edges_p++;
      half = 1e9 / (2.0 * target_p());
      #(edge_delay(half));
    end
  end

  initial begin : cco_c_wave
    real half;
    wait (running);
    #(edge_delay(uniform() * 1e9 / (f_ic * gain_c)));
    forever begin
      cco_c = ~cco_c;
      edges_c++;
      // frequency at the middle of the coming half period
      half = 1e9 / (2.0 * fc_at($realtime));
      half = 1e9 / (2.0 * fc_at($realtime + half / 2.0));
      #(edge_delay(half));
    end
  end

  // RECORDS
  // Rising edge 0 is the first after reset's release. At rising edge k the bench keeps the edges
  // made before it. The controller's counts at a latch on edge k are the edges made before edge
  // k - 2 (two synchroniser stages).
  integer hist_p [0:MAX_CYCLES-1];
  integer hist_c [0:MAX_CYCLES-1];
  integer cyc = 0;

  // Counting intervals, as the controller latches them: start edge k0, end edge k1, and the
  // outputs during the interval.
  integer nhalves = 0;
  integer hv_k0 [0:MAX_HALVES-1];
  integer hv_k1 [0:MAX_HALVES-1];
  integer hv_p  [0:MAX_HALVES-1];
  integer hv_c  [0:MAX_HALVES-1];
  integer hv_cal [0:MAX_HALVES-1];
  integer hv_swap [0:MAX_HALVES-1];
  integer hv_dac [0:MAX_HALVES-1];
  integer k0 = -1;
  integer first_count = -1;  // the edge at which the first count starts

  // Output changes, taken on the falling clock edge after the rising edge that made them.
  typedef enum int {SWAP_RISE, SWAP_FALL, DAC_CHANGE, CAL_RISE, CAL_FALL, DONE_RISE, DONE_FALL} event_t;
  integer nevents = 0;
  integer ev_cyc [0:MAX_EVENTS-1];
  integer ev_kind [0:MAX_EVENTS-1];
  integer last_cal_change = -1000, last_step_change = -1000;
  logic        cal_was, swap_was, done_was;
  logic [5:0]  dac_was;
  bit          watching = 1'b0;

  task automatic note(input integer kind, input integer at);
    if (nevents < MAX_EVENTS) begin
      ev_cyc[nevents]  = at;
      ev_kind[nevents] = kind;
    end
    nevents++;
  endtask

  always @(negedge clk) if (watching) begin
    // cyc is the index of the next rising edge, so the change came at cyc - 1.
    if (cal !== cal_was) begin
      note(cal ? CAL_RISE : CAL_FALL, cyc - 1);
      last_cal_change = cyc - 1;
    end
    if (swap !== swap_was) begin
      note(swap ? SWAP_RISE : SWAP_FALL, cyc - 1);
      last_step_change = cyc - 1;
    end
    if (dac !== dac_was) begin
      note(DAC_CHANGE, cyc - 1);
      last_step_change = cyc - 1;
    end
    if (cal_done !== done_was)
      note(cal_done ? DONE_RISE : DONE_FALL, cyc - 1);
    check(!unknown({cal, swap, dac, cal_done, valid}), "an output is unknown after reset");
    cal_was  = cal;
    swap_was = swap;
    dac_was  = dac;
    done_was = cal_done;
  end

  // CHOPPED CONVERSION AND READOUT
  integer low_p, low_c;                     // last SWAP-low conversion half
  integer expect_p [0:63];                  // N_P and N_C of windows that ended, waiting for valid
  integer expect_c [0:63];
  integer nexpect = 0, nvalid = 0, last_valid = -1, worst_sum = 0;
  bit     valid_before = 1'b0;

  function automatic integer exact_ratio(input integer n_p, input integer n_c, input integer lam);
    longint divisor, quotient;
    divisor = 64 * longint'(n_p) + longint'(lam) * longint'(n_c);
    if (divisor == 0)
      return 65535;
    quotient = (longint'(n_p) << 22) / divisor;
    return quotient > 65535 ? 65535 : integer'(quotient);
  endfunction

  // The bench samples before the controller's registers take the edge, so every value read here
  // is the one held since the previous rising edge.
  always @(posedge clk) if (watching) begin
    hist_p[cyc] = edges_p;
    hist_c[cyc] = edges_c;

    if (dut.count_start) begin
      k0 = cyc;
      if (first_count < 0)
        first_count = cyc;
      // Review case R10: counting starts 4 cycles after a dac or SWAP change and 16 after a
      // CAL change, each plus the synchroniser's 2.
      check(cyc - last_step_change >= STEP_BLANK + SYNC_DELAY,
            $sformatf("counting starts at cycle %0d, %0d cycles after a dac or SWAP change (least %0d)",
                      cyc, cyc - last_step_change, STEP_BLANK + SYNC_DELAY));
      check(cyc - last_cal_change >= CAL_BLANK + SYNC_DELAY,
            $sformatf("counting starts at cycle %0d, %0d cycles after a CAL change (least %0d)",
                      cyc, cyc - last_cal_change, CAL_BLANK + SYNC_DELAY));
    end

    if (dut.count_end) begin
      check(k0 >= 0, $sformatf("a count ends at cycle %0d with no start", cyc));
      check(k0 >= 0 && last_step_change < k0 && last_cal_change < k0,
            $sformatf("an output changed inside the counting interval that ends at cycle %0d", cyc));
      if (k0 >= SYNC_DELAY && nhalves < MAX_HALVES) begin
        hv_k0[nhalves]   = k0;
        hv_k1[nhalves]   = cyc;
        hv_p[nhalves]    = hist_p[cyc - SYNC_DELAY] - hist_p[k0 - SYNC_DELAY];
        hv_c[nhalves]    = hist_c[cyc - SYNC_DELAY] - hist_c[k0 - SYNC_DELAY];
        hv_cal[nhalves]  = cal;
        hv_swap[nhalves] = swap;
        hv_dac[nhalves]  = dac;
        if (!cal && cal_done) begin
          if (!swap) begin
            low_p = hv_p[nhalves];
            low_c = hv_c[nhalves];
          end else begin
            // N_P: CCO_P on I_P (low half) and CCO_C on I_P (high half); N_C the other way.
            check(nvalid >= nexpect,
                  $sformatf("window ending at cycle %0d: the window before it had no valid", cyc));
            if (nexpect < 64) begin
              expect_p[nexpect] = low_p + hv_c[nhalves];
              expect_c[nexpect] = low_c + hv_p[nhalves];
            end
            nexpect++;
          end
        end
      end
      nhalves++;
      k0 = -1;
    end

    if (valid) begin
      check(!valid_before, $sformatf("valid high for more than one cycle at cycle %0d", cyc));
      check(cal_done, $sformatf("valid at cycle %0d before cal_done", cyc));
      check(nvalid < nexpect, $sformatf("valid at cycle %0d with no window ended", cyc));
      if (last_valid >= 0)
        check(cyc - last_valid == window,
              $sformatf("valid at cycle %0d, %0d cycles after the previous one (window %0d)",
                        cyc, cyc - last_valid, window));
      if (nvalid < nexpect && nvalid < 64) begin
        integer dp, dc;
        dp = integer'(count_p) - expect_p[nvalid];
        dc = integer'(count_c) - expect_c[nvalid];
        if (dp < 0) dp = -dp;
        if (dc < 0) dc = -dc;
        if (dp > worst_sum) worst_sum = dp;
        if (dc > worst_sum) worst_sum = dc;
        check(dp <= SUM_TOLERANCE,
              $sformatf("window %0d: count_p %0d, bench's chopped N_P %0d (tolerance %0d)",
                        nvalid, count_p, expect_p[nvalid], SUM_TOLERANCE));
        check(dc <= SUM_TOLERANCE,
              $sformatf("window %0d: count_c %0d, bench's chopped N_C %0d (tolerance %0d)",
                        nvalid, count_c, expect_c[nvalid], SUM_TOLERANCE));
      end
      check(ratio == exact_ratio(count_p, count_c, lambda_pin),
            $sformatf("window %0d: ratio %0d, exact %0d from count_p %0d, count_c %0d, lambda %0d",
                      nvalid, ratio, exact_ratio(count_p, count_c, lambda_pin), count_p, count_c,
                      lambda_pin));
      nvalid++;
      last_valid = cyc;
    end
    valid_before = valid;
    cyc++;
  end

  // SEARCH MODEL
  // The exact model replays the controller's search on the bench's own counts of each step's two
  // counting intervals (centred compare 800 N_C > 801 N_P, bit kept unless CCO_C is faster).
  // The bench counts what the synchroniser saw, so it expects one code: the replayed one.
  // With long windows the code must also lie within one LSB of the frequency match, the largest
  // code whose CCO_C runs no more than 1/800 above CCO_P, because count quantization (about
  // 0.1 % a step) can flip the last decision. With short windows a step counts about 16 edges,
  // too few for that second check, which is left out.
  function automatic integer frequency_match();
    integer code;
    frequency_match = 0;
    for (code = 0; code < 64; code++)
      if (dac_gain(6'(code)) * 800.0 <= 801.0)
        frequency_match = code;
  endfunction

  task automatic judge_search();
    integer step, h, trial, code, kept, final_code, s_p, s_c, match;
    integer low[0:STEPS-1], high[0:STEPS-1];
    bit     c_faster;
    integer found;
    found = 0;
    for (h = 0; h < nhalves && h < MAX_HALVES; h++)
      if (hv_cal[h] == 1) begin
        if (found < 2 * STEPS) begin
          if (found % 2 == 0) low[found / 2] = h;
          else high[found / 2] = h;
        end
        found++;
      end
    check(found == 2 * STEPS, $sformatf("%0d counted halves in calibration, %0d expected", found, 2 * STEPS));
    if (found != 2 * STEPS)
      return;
    trial = 32;
    code = 32;
    final_code = -1;
    for (step = 0; step < STEPS; step++) begin
      check(hv_swap[low[step]] == 0 && hv_swap[high[step]] == 1,
            $sformatf("search step %0d: halves counted with SWAP %0d then %0d, not low then high",
                      step, hv_swap[low[step]], hv_swap[high[step]]));
      check(hv_dac[low[step]] == code && hv_dac[high[step]] == code,
            $sformatf("search step %0d ran at dac %0d and %0d, the model at %0d",
                      step, hv_dac[low[step]], hv_dac[high[step]], code));
      check(hv_k1[low[step]] - hv_k0[low[step]] == half_cycles &&
            hv_k1[high[step]] - hv_k0[high[step]] == half_cycles,
            $sformatf("search step %0d counted %0d and %0d cycles, not %0d each", step,
                      hv_k1[low[step]] - hv_k0[low[step]], hv_k1[high[step]] - hv_k0[high[step]],
                      half_cycles));
      s_p = hv_p[low[step]] + hv_p[high[step]];
      s_c = hv_c[low[step]] + hv_c[high[step]];
      c_faster = longint'(s_c) * 800 > longint'(s_p) * 801;
      kept = c_faster ? code & ~trial : code;
      if (trial == 1)
        final_code = kept;
      else
        code = kept | (trial >> 1);
      trial = trial >> 1;
    end
    check(dac == final_code,
          $sformatf("search ends at dac %0d, the exact model at %0d", dac, final_code));
    if (!short_sel) begin
      match = frequency_match();
      check(dac >= match - 1 && dac <= match + 1,
            $sformatf("search ends at dac %0d, more than one LSB from the frequency match %0d", dac, match));
    end
  endtask

  // SWAP AND CAL SEQUENCE
  // Calibration: steps start at CAL's rise and at each dac change, and end at the next dac change
  // or CAL's fall; SWAP is low at the start, rises once inside the step and falls at its end.
  // SWAP rises halfway through each step; in the first step the SWAP-low part is longer by the
  // extra CAL blank (CAL_BLANK - STEP_BLANK cycles), so that both halves count equally long.
  // Settle: CAL rises on the settle_cycles-th rising edge after reset's release, and the search's
  // first count starts CAL_BLANK + SYNC_DELAY edges later.
  // Conversion: SWAP and the dac change with CAL's fall, so the CAL blank covers the first
  // window's step blank, and windows of `window` cycles tile time from STEP_BLANK + SYNC_DELAY
  // cycles before the end of the CAL blank (CAL's fall + CAL_BLANK - STEP_BLANK): the first count
  // starts as the CAL blank ends, SWAP rises half a window after each window's start and falls at
  // its end. cal_done rises with CAL's fall and stays high.
  task automatic judge_sequence();
    integer e, cal_rise, cal_fall, nrise, nfall, ndone_rise, ndone_fall, step, nbound;
    integer bound [0:STEPS];
    integer rise_at [0:STEPS-1];
    integer rises [0:STEPS-1];
    integer end_falls [0:STEPS-1];
    integer start, k, expect_at, expect_rise;
    cal_rise = -1;
    cal_fall = -1;
    nrise = 0;
    nfall = 0;
    ndone_rise = 0;
    ndone_fall = 0;
    for (e = 0; e < nevents && e < MAX_EVENTS; e++) begin
      if (ev_kind[e] == CAL_RISE) begin nrise++; if (cal_rise < 0) cal_rise = ev_cyc[e]; end
      if (ev_kind[e] == CAL_FALL) begin nfall++; if (cal_fall < 0) cal_fall = ev_cyc[e]; end
      if (ev_kind[e] == DONE_RISE) ndone_rise++;
      if (ev_kind[e] == DONE_FALL) ndone_fall++;
    end
    check(nrise == 1 && nfall == 1 && cal_rise < cal_fall,
          $sformatf("CAL rose %0d and fell %0d times, once each expected", nrise, nfall));
    check(ndone_rise == 1 && ndone_fall == 0,
          $sformatf("cal_done rose %0d and fell %0d times, once and never expected", ndone_rise, ndone_fall));
    for (e = 0; e < nevents && e < MAX_EVENTS; e++)
      if (ev_kind[e] == DONE_RISE)
        check(ev_cyc[e] == cal_fall,
              $sformatf("cal_done rises at cycle %0d, CAL falls at %0d", ev_cyc[e], cal_fall));
    if (cal_rise < 0 || cal_fall < 0)
      return;

    // settle
    check(cal_rise == settle_cycles - 1,
          $sformatf("CAL rises on rising edge %0d after reset's release, %0d expected",
                    cal_rise + 1, settle_cycles));
    check(first_count == cal_rise + CAL_BLANK + SYNC_DELAY,
          $sformatf("the first count starts on rising edge %0d after reset's release, %0d expected",
                    first_count + 1, cal_rise + CAL_BLANK + SYNC_DELAY + 1));

    // calibration steps
    nbound = 1;
    bound[0] = cal_rise;
    for (e = 0; e < nevents && e < MAX_EVENTS; e++)
      if (ev_kind[e] == DAC_CHANGE && ev_cyc[e] > cal_rise && ev_cyc[e] < cal_fall) begin
        if (nbound < STEPS) bound[nbound] = ev_cyc[e];
        nbound++;
      end
    check(nbound == STEPS, $sformatf("%0d search steps, %0d expected", nbound, STEPS));
    if (nbound != STEPS)
      return;
    bound[STEPS] = cal_fall;
    for (step = 0; step < STEPS; step++) begin
      rises[step] = 0;
      end_falls[step] = 0;
      rise_at[step] = -1;
    end
    for (e = 0; e < nevents && e < MAX_EVENTS; e++)
      if (ev_cyc[e] > cal_rise && ev_cyc[e] <= cal_fall)
        for (step = 0; step < STEPS; step++) begin
          if (ev_kind[e] == SWAP_RISE && ev_cyc[e] > bound[step] && ev_cyc[e] < bound[step + 1]) begin
            rises[step]++;
            rise_at[step] = ev_cyc[e];
          end
          if (ev_kind[e] == SWAP_FALL && ev_cyc[e] > bound[step] && ev_cyc[e] < bound[step + 1])
            check(0, $sformatf("search step %0d: SWAP falls at cycle %0d, inside the step", step, ev_cyc[e]));
          if (ev_kind[e] == SWAP_FALL && ev_cyc[e] == bound[step + 1])
            end_falls[step]++;
        end
    for (step = 0; step < STEPS; step++) begin
      check(rises[step] == 1 && end_falls[step] == 1,
            $sformatf("search step %0d (cycles %0d to %0d): SWAP rose %0d times and fell %0d times at its end, once each expected",
                      step, bound[step], bound[step + 1], rises[step], end_falls[step]));
      if (rise_at[step] >= 0)
        check((rise_at[step] - bound[step]) - (bound[step + 1] - rise_at[step])
              == (step == 0 ? CAL_BLANK - STEP_BLANK : 0),
              $sformatf("search step %0d (cycles %0d to %0d): SWAP rises at cycle %0d, not halfway",
                        step, bound[step], bound[step + 1], rise_at[step]));
    end

    // conversion windows
    start = cal_fall + (CAL_BLANK + SYNC_DELAY) - (STEP_BLANK + SYNC_DELAY);
    k = 0;
    for (e = 0; e < nevents && e < MAX_EVENTS; e++)
      if (ev_cyc[e] > cal_fall && (ev_kind[e] == SWAP_RISE || ev_kind[e] == SWAP_FALL)) begin
        expect_rise = (k % 2 == 0);
        expect_at = start + (k + 1) * (window / 2);
        check(ev_cyc[e] == expect_at && (ev_kind[e] == SWAP_RISE) == expect_rise,
              $sformatf("conversion: SWAP %s at cycle %0d, a %s expected at %0d",
                        ev_kind[e] == SWAP_RISE ? "rises" : "falls", ev_cyc[e],
                        expect_rise ? "rise" : "fall", expect_at));
        k++;
      end
    check(k >= 2 * windows,
          $sformatf("conversion: %0d SWAP changes, at least %0d expected", k, 2 * windows));

    // conversion counting intervals: each half counts its last window/2 - 6 cycles
    for (e = 0; e < nhalves && e < MAX_HALVES; e++)
      if (hv_cal[e] == 0 && hv_k0[e] > cal_fall) begin
        check(hv_k1[e] - hv_k0[e] == count_cycles,
              $sformatf("conversion half at cycles %0d to %0d counts %0d cycles, not %0d",
                        hv_k0[e], hv_k1[e], hv_k1[e] - hv_k0[e], count_cycles));
        check((hv_k1[e] - start) % (window / 2) == 0,
              $sformatf("conversion half counted to cycle %0d, not to the end of a half", hv_k1[e]));
      end
  endtask

  // RUN
  integer limit;

  initial begin
    if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("f_ib=%f", f_ib) ||
        !$value$plusargs("f_ip=%f", f_ip) || !$value$plusargs("f_ic=%f", f_ic) ||
        !$value$plusargs("gain_c=%f", gain_c) || !$value$plusargs("copy_ratio=%f", copy_ratio) ||
        !$value$plusargs("short=%d", short_sel) || !$value$plusargs("lambda=%d", lambda_pin) ||
        !$value$plusargs("windows=%d", windows) || !$value$plusargs("seed=%d", seed)) begin
      $display("ABORT a plusarg is missing: +case +f_ib +f_ip +f_ic +gain_c +copy_ratio +short +lambda +windows +seed");
      $finish;
    end
    if (!$value$plusargs("tau_ns=%f", tau_ns)) tau_ns = 1000.0;
    if (!$value$plusargs("dac_step=%f", dac_step)) dac_step = 0.0025;
    if (!(f_ib > 1e5 && f_ip > 1e5 && f_ic > 1e5 && f_ib < 2e7 && f_ip < 2e7 && f_ic < 2e7 &&
          gain_c > 0.5 && gain_c < 1.5 && copy_ratio > 0.5 && copy_ratio < 1.5 &&
          lambda_pin >= 0 && lambda_pin < 256 && windows > 0 && windows <= 32)) begin
      $display("ABORT case %s: a figure is out of range", case_name);
      $finish;
    end
    mode         = short_sel ? "short" : "long";
    window       = short_sel ? WINDOW_SHORT : WINDOW_LONG;
    half_cycles  = short_sel ? HALF_SHORT : HALF_LONG;
    count_cycles = window / 2 - (STEP_BLANK + SYNC_DELAY);
    settle_cycles = short_sel ? SETTLE_SHORT : SETTLE_LONG;
    short_window = short_sel[0];
    lambda       = lambda_pin[7:0];
    fc_from      = f_ic * gain_c;
    fc_to        = fc_from;
    fc_t0        = 0.0;
    // settle, CAL blank, six steps, CAL blank and the windows, with room to spare
    limit = settle_cycles + CAL_BLANK + SYNC_DELAY + STEPS * 2 * (half_cycles + STEP_BLANK + SYNC_DELAY)
            + CAL_BLANK + SYNC_DELAY + (windows + 1) * window + 100;
    if (limit + 10 > MAX_CYCLES) begin
      $display("ABORT case %s: %0d cycles are more than the bench's %0d", case_name, limit, MAX_CYCLES);
      $finish;
    end
    running = 1'b1;

    // Reset falls after time zero, because Icarus needs that edge to leave X.
    #200 rst_n = 1'b0;
    #2100 rst_n = 1'b1;   // released between clock edges, at 2.3 us; rising edge 0 is at 2.5 us
    cal_was  = cal;
    swap_was = swap;
    dac_was  = dac;
    done_was = cal_done;
    watching = 1'b1;

    wait (nvalid >= windows || cyc >= limit);
    @(negedge clk);
    check(nvalid >= windows,
          $sformatf("%0d valid pulses by cycle %0d, %0d expected", nvalid, cyc, windows));
    check(nvalid == nexpect,
          $sformatf("%0d windows ended and %0d valid pulses", nexpect, nvalid));
    check(cal_done === 1'b1, "cal_done is not high at the end");
    judge_sequence();
    judge_search();
    $display("case %s %s: dac %0d, frequency match %0d, %0d windows, last count_p %0d count_c %0d ratio %0d, worst chopped-sum difference %0d",
             case_name, mode, dac, frequency_match(), nvalid, count_p, count_c, ratio, worst_sum);
    if (failures > PRINTED_FAILURES)
      $display("FAIL %s %s: %0d more failures not printed", case_name, mode, failures - PRINTED_FAILURES);
    $display("END failures %0d checks %0d", failures, checks);
    $finish;
  end

endmodule
