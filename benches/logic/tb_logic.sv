// Self-checking testbench of the control logic around the real-number model.
`timescale 1ns / 1ps

module tb_logic;

  localparam real PERIOD = 25.0;
  localparam int  TIMEOUT = 400;
  localparam int  CLOCK_LIMIT = 200;
  localparam int  MAX_DECISIONS = 19;   // tone, coarse 2, first passes 4 and 4, windows 3 and 3, limits 2

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_start;
  logic [4:0] phase_state;
  logic       backoff;
  logic       cmp_out, cmp_valid;

  logic [9:0] i_s, i_sb, q_s, q_sb;
  logic       bi0, bi0b, bq0, bq0b;
  logic [3:0] rs1_t, rc_t;
  logic [1:0] cp_t;
  logic       hold_a, hold_b, det_reset, det_en, cmp_clk;
  logic       cal_done, cal_error;

  always #(PERIOD / 2) clk = ~clk;

  vmps_ctrl dut (
    .clk, .rst_n, .cal_start, .phase_state, .backoff, .cmp_out, .cmp_valid,
    .i_s, .i_sb, .q_s, .q_sb, .bi0, .bi0b, .bq0, .bq0b, .rs1_t, .rc_t, .cp_t,
    .hold_a, .hold_b, .det_reset, .det_en, .cmp_clk, .cal_done, .cal_error
  );

  vmps_model model (
    .i_s, .i_sb, .q_s, .q_sb, .bi0, .bi0b, .bq0, .bq0b, .rs1_t, .rc_t, .cp_t,
    .hold_a, .hold_b, .det_reset, .det_en, .cmp_clk, .cmp_out, .cmp_valid
  );

  wire [43:0] codes = {bq0b, bq0, bi0b, bi0, q_sb, q_s, i_sb, i_s};
  wire [60:0] outputs = {codes, rs1_t, rc_t, cp_t, hold_a, hold_b, det_reset, det_en, cmp_clk,
                         cal_done, cal_error};

  // CHECKS
  string case_name;
  int    checks = 0;
  int    failures = 0;
  int    edges = 0;

  function automatic void check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("failure %s: %s", case_name, what);
    end
  endfunction

  always @(posedge clk) edges++;

  // CODES, WRITTEN OUT FROM THE UNIT COUNTS
  // Three LSB units, then seven MSB cells of four; a negative sign crosses every unit.
  function automatic logic [9:0] straight_units(int sign, int units);
    int         cells = units / 4 > 7 ? 7 : units / 4;
    int         singles = units - 4 * cells;
    logic [9:0] segments;
    for (int k = 0; k < 3; k++) segments[k] = k < singles;
    for (int k = 0; k < 7; k++) segments[3 + k] = k < cells;
    return sign < 0 ? ~segments : segments;
  endfunction

  function automatic logic [43:0] pattern(int i_sign, int i_b0, int i_units,
                                          int q_sign, int q_b0, int q_units);
    logic [9:0] i = straight_units(i_sign, i_units);
    logic [9:0] q = straight_units(q_sign, q_units);
    return {~1'(q_b0), 1'(q_b0), ~1'(i_b0), 1'(i_b0), ~q, q, ~i, i};
  endfunction

  logic [43:0] i_only, q_only, sum, difference, tone_strong, tone_weak;
  logic [43:0] obtuse_sum, obtuse_difference, acute_sum, acute_difference;
  logic [43:0] gain_above_i, gain_above_q, gain_below_i, gain_below_q;

  initial begin
    i_only = pattern(1, 1, 31, 1, 0, 16);
    q_only = pattern(1, 0, 16, 1, 1, 31);
    sum = pattern(1, 1, 27, 1, 1, 27);
    difference = pattern(1, 1, 27, -1, 1, 27);
    tone_strong = pattern(1, 1, 27, 1, 0, 16);
    tone_weak = pattern(1, 1, 26, 1, 0, 16);
    obtuse_sum = pattern(1, 1, 31, 1, 1, 29);
    obtuse_difference = pattern(1, 1, 31, -1, 1, 28);
    acute_sum = pattern(1, 1, 31, 1, 1, 28);
    acute_difference = pattern(1, 1, 31, -1, 1, 29);
    gain_above_i = pattern(1, 1, 31, 1, 1, 23);
    gain_above_q = pattern(1, 1, 24, 1, 1, 30);
    gain_below_i = pattern(1, 1, 30, 1, 1, 24);
    gain_below_q = pattern(1, 1, 23, 1, 1, 31);
  end

  function automatic string code_name(logic [43:0] value);
    if (value === i_only) return "I-only";
    if (value === q_only) return "Q-only";
    if (value === sum) return "sum";
    if (value === difference) return "difference";
    if (value === tone_strong) return "tone strong";
    if (value === tone_weak) return "tone weak";
    if (value === obtuse_sum) return "obtuse sum";
    if (value === obtuse_difference) return "obtuse difference";
    if (value === acute_sum) return "acute sum";
    if (value === acute_difference) return "acute difference";
    if (value === gain_above_i) return "gain above I";
    if (value === gain_above_q) return "gain above Q";
    if (value === gain_below_i) return "gain below I";
    if (value === gain_below_q) return "gain below Q";
    return $sformatf("%h", value);
  endfunction

  // the pairs of the sequence, A first
  function automatic bit known_pair(logic [43:0] a, logic [43:0] b);
    return (a === tone_strong && b === tone_weak) || (a === sum && b === difference)
           || (a === i_only && b === q_only) || (a === obtuse_sum && b === obtuse_difference)
           || (a === acute_difference && b === acute_sum) || (a === gain_above_i && b === gain_above_q)
           || (a === gain_below_q && b === gain_below_i);
  endfunction

  // TABLE FROM THE CSV
  logic [43:0] table_codes [0:1][0:31];
  bit          table_seen [0:1][0:31];
  int          table_code [0:1][0:31][0:5];   // sign, b0, units of I, then of Q

  task automatic read_table(string path);
    int    fd, count, state, fields[0:5];
    string line, name, gi, gq;
    int    index;
    fd = $fopen(path, "r");
    check(fd != 0, $sformatf("cannot open %s", path));
    if (fd == 0) return;
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line.substr(0, 5) == "table,") continue;
      for (int k = 0; k < line.len(); k++) if (line[k] == ",") line[k] = " ";
      count = $sscanf(line, "%s %d %d %d %d %d %d %d %s %s", name, state, fields[0], fields[1],
                      fields[2], fields[3], fields[4], fields[5], gi, gq);
      index = name == "backoff";
      check(count == 10 && (name == "max" || name == "backoff") && state >= 0 && state < 32,
            $sformatf("unreadable table line '%s'", line));
      if (count != 10 || state < 0 || state > 31) continue;
      table_codes[index][state] = pattern(fields[0], fields[1], fields[2], fields[3], fields[4], fields[5]);
      for (int k = 0; k < 6; k++) table_code[index][state][k] = fields[k];
      table_seen[index][state] = 1;
    end
    $fclose(fd);
    for (int t = 0; t < 2; t++)
      for (int s = 0; s < 32; s++)
        check(table_seen[t][s], $sformatf("table %0d state %0d missing from %s", t, s, path));
  endtask

  // DECISIONS
  // Every decision holds one calibration code on each capacitor for two clocks, then the
  // same two codes the other way round. A compare read with cmp_valid low is repeated on the
  // same holds, once.
  logic [43:0] held_a, held_b, first_a, first_b;
  logic [9:0]  decision_trims;
  bit          held_a_set, held_b_set, second, repeating, ended;
  int          decisions = 0;
  int          compares = 0;
  int          misses = 0;
  int          limit_decisions = 0;
  logic [43:0] seen_sum, seen_difference;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held_a_set = 0;
      held_b_set = 0;
      second = 0;
      repeating = 0;
      ended = 0;
    end else begin
      if ((hold_a || hold_b || cmp_clk) && !held_a_set && !held_b_set && !second)
        decision_trims = {rs1_t, rc_t, cp_t};
      if (hold_a || hold_b || cmp_clk)
        check({rs1_t, rc_t, cp_t} === decision_trims,
              $sformatf("decision %0d: trims change from %0d/%0d/%0d to %0d/%0d/%0d within the decision",
                        decisions, decision_trims[9:6], decision_trims[5:2], decision_trims[1:0],
                        rs1_t, rc_t, cp_t));
      if (repeating && (hold_a || hold_b))
        check(0, "a hold between a compare without decision and its repeat");
      if (hold_a) begin
        if (held_a_set) check(codes === held_a, "codes change within a hold_a");
        held_a = codes;
        held_a_set = 1;
      end
      if (hold_b) begin
        if (held_b_set) check(codes === held_b, "codes change within a hold_b");
        held_b = codes;
        held_b_set = 1;
      end
      if (hold_a && hold_b) check(0, "hold_a and hold_b together");
      if (cmp_clk) begin
        compares++;
        check(held_a_set && held_b_set, "compare without both holds");
        check(!ended, "a compare after a compare and its repeat found no decision");
        if (cmp_valid !== 1'b1) begin
          misses++;
          ended = repeating;
          repeating = 1;
        end else if (!second) begin
          repeating = 0;
          first_a = held_a;
          first_b = held_b;
          check(known_pair(held_a, held_b),
                $sformatf("decision %0d compares %s against %s", decisions, code_name(held_a),
                          code_name(held_b)));
          if (held_a === sum) begin
            seen_sum = held_a;
            seen_difference = held_b;
          end
          if (held_a === obtuse_sum || held_a === acute_difference || held_a === gain_above_i
              || held_a === gain_below_q)
            limit_decisions++;
        end else begin
          repeating = 0;
          check(held_a === first_b && held_b === first_a,
                $sformatf("decision %0d: second order holds %s and %s, not %s and %s", decisions,
                          code_name(held_a), code_name(held_b), code_name(first_b), code_name(first_a)));
          decisions++;
        end
        if (cmp_valid === 1'b1) begin
          second = !second;
          held_a_set = 0;
          held_b_set = 0;
        end
      end
    end

  // SEQUENCES
  task automatic reset_and_check();
    int unknown;
    logic [60:0] ever_unknown = '0;

    // Reset after #0, once every flop waits on its edge; no line is set before, so an
    // output that reset misses stays X.
    #0 rst_n = 1'b0;
    cal_start = 1'b0;
    phase_state = 5'd3;
    backoff = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) begin
      #1;
      for (int k = 0; k < 61; k++)
        if (outputs[k] === 1'bx || outputs[k] === 1'bz) ever_unknown[k] = 1'b1;
      @(negedge clk);
    end
    unknown = 0;
    for (int k = 0; k < 61; k++) unknown += ever_unknown[k];
    $display("reset_unknowns = %0d", unknown);
    check_idle("after reset", 8, 8, 2);
    early_start();
  endtask

  // A cal_start soon after reset waits for the power-up count, and is then honoured. A
  // second reset follows, and the case starts once its count has run out.
  task automatic early_start();
    int waited;
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    waited = 2;
    while (det_en !== 1'b1 && waited < dut.POWER_UP_CLOCKS + 10) begin
      @(negedge clk);
      waited++;
    end
    check(det_en === 1'b1, "a cal_start during the power-up count was lost");
    // five clocks have passed since the release, two of them in the synchronising flops
    check(waited + 5 >= dut.POWER_UP_CLOCKS + 2,
          $sformatf("the detector was enabled %0d clocks after reset, inside the power-up count of %0d",
                    waited + 5, dut.POWER_UP_CLOCKS));
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_power_up();
    check_idle("after the power-up count", 8, 8, 2);
  endtask

  task automatic wait_power_up();
    repeat (dut.POWER_UP_CLOCKS + 4) @(negedge clk);
  endtask

  function automatic void check_idle(string when, int rs1, int rc, int coarse);
    check(codes === table_codes[backoff][phase_state],
          $sformatf("%s: codes %s, not those of state %0d", when, code_name(codes), phase_state));
    check(rs1_t === 4'(rs1) && rc_t === 4'(rc) && cp_t === 2'(coarse),
          $sformatf("%s: trims %0d/%0d and coarse code %0d, expected %0d/%0d and %0d", when, rs1_t,
                    rc_t, cp_t, rs1, rc, coarse));
    check({hold_a, hold_b, det_reset, det_en, cmp_clk} === 5'b0,
          $sformatf("%s: hold_a, hold_b, det_reset, det_en, cmp_clk = %b", when,
                    {hold_a, hold_b, det_reset, det_en, cmp_clk}));
  endfunction

  // Returns the clocks from the cal_start clock to the clock where cal_done or cal_error
  // rises, or -1 on a time-out.
  bit ever_done;
  always @(posedge clk) if (cal_done === 1'b1) ever_done = 1;

  task automatic calibrate(output int clocks);
    int start_edge;
    @(negedge clk);
    cal_start = 1'b1;
    start_edge = edges + 1;
    ever_done = 0;
    compares = 0;
    misses = 0;
    ended = 0;
    @(negedge clk);
    cal_start = 1'b0;
    clocks = -1;
    while (clocks < 0 && edges - start_edge < TIMEOUT) begin
      if (cal_done === 1'b1 || cal_error === 1'b1)
        clocks = edges - start_edge;
      else
        @(negedge clk);
    end
    check(clocks >= 0, $sformatf("no cal_done or cal_error within %0d clocks", TIMEOUT));
    $display("case %s: cal_clocks %0d, cal_done %b, cal_error %b, trims %0d/%0d, coarse code %0d, %0d compares, %0d without decision",
             case_name, clocks, cal_done, cal_error, rs1_t, rc_t, cp_t, compares, misses);
  endtask

  // Ends with cal_error, and cal_done never rises on the way.
  task automatic check_error(output int clocks);
    calibrate(clocks);
    repeat (3) @(negedge clk);
    check(cal_error === 1'b1 && cal_done === 1'b0 && !ever_done,
          $sformatf("cal_done %b (ever %0d), cal_error %b, expected 0 and 1", cal_done, ever_done,
                    cal_error));
  endtask

  function automatic void check_near(string trim, int code, real null_code);
    check(code - null_code <= 1.0 && null_code - code <= 1.0,
          $sformatf("%s ends at %0d, more than one code from the null at %.2f", trim, code, null_code));
  endfunction

  task automatic check_converged(real rs1_null, real rc_null, int coarse);
    int clocks;
    int rs1, rc;
    calibrate(clocks);
    rs1 = rs1_t;
    rc = rc_t;
    check(cal_done === 1'b1 && cal_error === 1'b0,
          $sformatf("cal_done %b, cal_error %b, expected 1 and 0", cal_done, cal_error));
    check(clocks >= 0 && clocks <= CLOCK_LIMIT,
          $sformatf("calibration took %0d clocks, limit %0d", clocks, CLOCK_LIMIT));
    check(cp_t === 2'(coarse), $sformatf("coarse code %0d, expected %0d", cp_t, coarse));
    check_near("RS1", rs1, rs1_null);
    check_near("RC", rc, rc_null);
    @(negedge clk);
    check_idle("after the calibration", rs1, rc, coarse);
  endtask

  // CASES
  task automatic perfect_case(real rs1_null, real rc_null, int coarse);
    check_converged(rs1_null, rc_null, coarse);
    check(decisions <= MAX_DECISIONS,
          $sformatf("%0d decisions, more than the %0d of the tone check, all passes and both limits",
                    decisions, MAX_DECISIONS));
  endtask

  // Both trims at an end code with the null beyond it, inside the rows' limits.
  task automatic beyond_case(real rs1_null, real rc_null, int coarse);
    check_converged(rs1_null, rc_null, coarse);
    check(limit_decisions == 2, $sformatf("%0d limit decisions, expected one on each trim", limit_decisions));
    check(decisions <= MAX_DECISIONS, $sformatf("%0d decisions, more than %0d", decisions, MAX_DECISIONS));
  endtask

  // A window that wraps past a limit would show a trial beyond code 8 on the other side.
  int highest_rs1 = 0, lowest_rc = 15;
  always @(posedge clk) if (det_en === 1'b1 && rs1_t !== 4'bx && rc_t !== 4'bx) begin
    if (rs1_t > highest_rs1) highest_rs1 = rs1_t;
    if (rc_t < lowest_rc) lowest_rc = rc_t;
  end

  task automatic limits_case(int coarse);
    int clocks;
    highest_rs1 = 0;
    lowest_rc = 15;
    check_error(clocks);
    check(highest_rs1 <= 8, $sformatf("RS1 tried code %0d with its null below code 0", highest_rs1));
    check(lowest_rc >= 8, $sformatf("RC tried code %0d with its null above code 15", lowest_rc));
    check(rs1_t === 4'd0, $sformatf("RS1 ends at %0d, expected its limit 0", rs1_t));
    check(rc_t === 4'd15, $sformatf("RC ends at %0d, expected its limit 15", rc_t));
    check(cp_t === 2'(coarse), $sformatf("coarse code %0d, expected %0d", cp_t, coarse));
  endtask

  task automatic gain_limit_case(real rs1_null, int coarse);
    int clocks;
    check_error(clocks);
    check_near("RS1", rs1_t, rs1_null);
    check(rc_t === 4'd15, $sformatf("RC ends at %0d, expected its limit 15", rc_t));
    check(cp_t === 2'(coarse), $sformatf("coarse code %0d, expected %0d", cp_t, coarse));
  endtask

  task automatic no_tone_case();
    int clocks;
    model.tone_v = 0.0;
    check_error(clocks);
    check(rs1_t === 4'd8 && rc_t === 4'd8 && cp_t === 2'd2,
          $sformatf("trims %0d/%0d and coarse code %0d, expected 8/8 and 2", rs1_t, rc_t, cp_t));
  endtask

  // The tone check's first compare and its repeat find no decision, and nothing follows.
  task automatic no_decision_case();
    int clocks;
    check_error(clocks);
    check(compares == 2 && misses == 2,
          $sformatf("%0d compares, %0d without decision, expected 2 and 2", compares, misses));
    check(decisions == 0, $sformatf("%0d decisions read from a comparator that never decides", decisions));
    check(rs1_t === 4'd8 && rc_t === 4'd8 && cp_t === 2'd2,
          $sformatf("trims %0d/%0d and coarse code %0d, expected 8/8 and 2", rs1_t, rc_t, cp_t));
  endtask

  // The tone check decides in both orders; a near-null compare later decides in one only.
  task automatic one_order_case();
    int clocks;
    check_error(clocks);
    check(decisions >= 1, "the tone check did not pass");
    check(misses >= 2, $sformatf("%0d compares without decision, expected a miss and its repeat", misses));
  endtask

  // +G and -G: wherever a path's code appears in the tables with both signs, the straight
  // segments of one must be the crossed segments of the other on the outputs.
  task automatic sign_case(real rs1_null, real rc_null, int coarse);
    logic [43:0] seen [0:1][0:31];
    int          pairs = 0;
    int          a, b;
    logic [19:0] path_a, path_b;

    for (int t = 0; t < 2; t++)
      for (int s = 0; s < 32; s++) begin
        backoff = t;
        phase_state = s;
        @(negedge clk);
        seen[t][s] = codes;
      end
    for (int first = 0; first < 64; first++)
      for (int other = 0; other < 64; other++)
        for (int path = 0; path < 2; path++) begin
          a = 3 * path;
          if (table_code[first / 32][first % 32][a] != 1
              || table_code[other / 32][other % 32][a] != -1
              || table_code[first / 32][first % 32][a + 1] != table_code[other / 32][other % 32][a + 1]
              || table_code[first / 32][first % 32][a + 2] != table_code[other / 32][other % 32][a + 2])
            continue;
          pairs++;
          path_a = path ? seen[first / 32][first % 32][39:20] : seen[first / 32][first % 32][19:0];
          path_b = path ? seen[other / 32][other % 32][39:20] : seen[other / 32][other % 32][19:0];
          check(path_a[9:0] === path_b[19:10] && path_a[19:10] === path_b[9:0],
                $sformatf("%s path: state %0d of table %0d and state %0d of table %0d carry +G and -G on different units",
                          path ? "Q" : "I", first % 32, first / 32, other % 32, other / 32));
        end
    check(pairs > 0, "no code appears with both signs");
    $display("case %s: %0d pairs of +G and -G", case_name, pairs);
    backoff = 1'b0;
    phase_state = 5'd3;
    @(negedge clk);

    // the phase step's I+Q and I-Q
    check_converged(rs1_null, rc_null, coarse);
    check((^{seen_sum, seen_difference}) !== 1'bx, "no phase decision seen");
    check(seen_sum[29:20] === seen_difference[39:30] && seen_sum[39:30] === seen_difference[29:20]
          && seen_sum[19:0] === seen_difference[19:0] && seen_sum[43:40] === seen_difference[43:40],
          "the sum and difference codes do not use the same units");
  endtask

  task automatic table_case();
    for (int t = 0; t < 2; t++)
      for (int s = 0; s < 32; s++) begin
        backoff = t;
        phase_state = s;
        @(negedge clk);
        check(codes === table_codes[t][s],
              $sformatf("table %0d state %0d: codes %h, expected %h", t, s, codes, table_codes[t][s]));
      end
  endtask

  task automatic reset_case(real rs1_null, real rc_null, int coarse);
    phase_state = 5'd5;
    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;

    // inside the second phase decision, between clock edges
    repeat (30) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1;
    // the code registers reset to state 0 of the maximum-gain table, and phase_state is also a
    // table code, so either is a reset value; a calibration code is not
    check(codes === table_codes[0][0] || codes === table_codes[0][5],
          $sformatf("in reset: codes %s, not those of state 0 or 5", code_name(codes)));
    check(rs1_t === 4'd8 && rc_t === 4'd8 && cp_t === 2'd2,
          $sformatf("in reset: trims %0d/%0d and coarse code %0d, expected 8/8 and 2", rs1_t, rc_t, cp_t));
    check({hold_a, hold_b, det_reset, det_en, cmp_clk, cal_done, cal_error} === 7'b0,
          $sformatf("in reset: hold_a, hold_b, det_reset, det_en, cmp_clk, cal_done, cal_error = %b",
                    {hold_a, hold_b, det_reset, det_en, cmp_clk, cal_done, cal_error}));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    // the reset is released through two synchronising flops, then phase_state is loaded
    repeat (4) @(negedge clk);
    check_idle("after the second reset", 8, 8, 2);
    wait_power_up();
    check_converged(rs1_null, rc_null, coarse);
  endtask

  initial begin
    real   rs1_null, rc_null;
    int    coarse;
    string codes_path;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    if (!$value$plusargs("rs1_null=%f", rs1_null)) $fatal(1, "no +rs1_null=CODE");
    if (!$value$plusargs("rc_null=%f", rc_null)) $fatal(1, "no +rc_null=CODE");
    if (!$value$plusargs("coarse=%d", coarse)) $fatal(1, "no +coarse=CODE");
    read_table(codes_path);

    reset_and_check();

    if (case_name == "perfect" || case_name == "trip") perfect_case(rs1_null, rc_null, coarse);
    else if (case_name == "limits") limits_case(coarse);
    else if (case_name == "no_tone") no_tone_case();
    else if (case_name == "sign") sign_case(rs1_null, rc_null, coarse);
    else if (case_name == "table") table_case();
    else if (case_name == "reset") reset_case(rs1_null, rc_null, coarse);
    else if (case_name == "beyond_low" || case_name == "beyond_high") beyond_case(rs1_null, rc_null, coarse);
    else if (case_name == "gain_limit") gain_limit_case(rs1_null, coarse);
    else if (case_name == "no_decision") no_decision_case();
    else if (case_name == "one_order") one_order_case();
    else $fatal(1, "unknown case %s", case_name);

    check(model.faults == 0, $sformatf("%0d model faults", model.faults));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
