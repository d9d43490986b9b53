// Start-up calibration of the real-number model by the control logic.
`timescale 1ns / 1ps

module tb_cal;

  localparam real PERIOD = 25.0;
  localparam int  TIMEOUT = 400;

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

  // CALIBRATION VECTORS AT THE FOUND TRIMS
  logic [3:0] probe_select = 4'd1;
  logic [3:0] probe_rs1 = 4'd8, probe_rc = 4'd8;
  logic [1:0] probe_cp = 2'd2;
  logic [9:0] probe_i_s, probe_i_sb, probe_q_s, probe_q_sb;
  logic       probe_bi0, probe_bi0b, probe_bq0, probe_bq0b;
  logic       probe_cmp_out, probe_cmp_valid;

  vmps_codes probe_codes (
    .phase_state (5'd0),
    .backoff     (1'b0),
    .select      (probe_select),
    .i_s         (probe_i_s),
    .i_sb        (probe_i_sb),
    .q_s         (probe_q_s),
    .q_sb        (probe_q_sb),
    .bi0         (probe_bi0),
    .bi0b        (probe_bi0b),
    .bq0         (probe_bq0),
    .bq0b        (probe_bq0b)
  );

  vmps_model probe (
    .i_s       (probe_i_s),
    .i_sb      (probe_i_sb),
    .q_s       (probe_q_s),
    .q_sb      (probe_q_sb),
    .bi0       (probe_bi0),
    .bi0b      (probe_bi0b),
    .bq0       (probe_bq0),
    .bq0b      (probe_bq0b),
    .rs1_t     (probe_rs1),
    .rc_t      (probe_rc),
    .cp_t      (probe_cp),
    .hold_a    (1'b0),
    .hold_b    (1'b0),
    .det_reset (1'b0),
    .det_en    (1'b0),
    .cmp_clk   (1'b0),
    .cmp_out   (probe_cmp_out),
    .cmp_valid (probe_cmp_valid)
  );

  // TRACE AND DECISIONS
  int         edges = 0;
  int         start_edge = -1;
  int         clocks = -1;   // clocks since the cal_start clock
  logic [3:0] traced_rs1, traced_rc;
  logic [1:0] traced_cp;
  int         traced_clock = -1;
  logic       second;
  logic       first_decision;
  string      state, step;

  // the sequencer's step, in the names of the decision lines
  function automatic string step_name(string state);
    if (state == "TONE") return "tone";
    if (state == "COARSE") return "coarse";
    if (state == "PHASE_FIRST" || state == "PHASE_SECOND") return "rs1";
    if (state == "GAIN_FIRST" || state == "GAIN_SECOND") return "rc";
    if (state == "PHASE_LIMIT") return "rs1_limit";
    if (state == "GAIN_LIMIT") return "rc_limit";
    return "unknown";
  endfunction

  // Signals read at the rising edge are the ones the logic samples there. A compare without
  // a decision is printed as such and repeated on the same holds.
  always @(posedge clk) begin
    edges++;
    clocks = start_edge < 0 ? -1 : edges - start_edge;
    if (cmp_clk) begin
      state = dut.u_cal.step.name();
      step = step_name(state);
      if (cmp_valid !== 1'b1) begin
        $display("undecided %0d %s", clocks, step);
      end else begin
        if (!second)
          first_decision = cmp_out;
        else
          $display("decision %0d %s %0d %0d", clocks, step, first_decision, cmp_out);
        second = !second;
      end
    end
  end

  task automatic trace();
    traced_rs1 = rs1_t;
    traced_rc = rc_t;
    traced_clock = clocks;
    $display("trace %0d %0d %0d", clocks, rs1_t, rc_t);
  endtask

  task automatic trace_coarse();
    traced_cp = cp_t;
    $display("coarse %0d %0d", clocks, cp_t);
  endtask

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic print_transfer(string label, real re, real im);
    if (!finite(re) || !finite(im)) $fatal(1, "%s: the model gives no number", label);
    $display("%s %.9e %.9e", label, re, im);
  endtask

  initial begin
    string state_line, table_name;

    // Reset after #0, once every flop waits on its edge, so that no X is left to the first clock.
    #0 rst_n = 1'b0;
    cal_start = 1'b0;
    phase_state = 5'd0;
    backoff = 1'b0;
    second = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    // the reset is released through two synchronising flops, then the power-up count runs
    repeat (4 + dut.POWER_UP_CLOCKS) @(negedge clk);

    // start
    cal_start = 1'b1;
    start_edge = edges + 1;
    @(negedge clk);
    cal_start = 1'b0;
    trace();
    trace_coarse();
    while (cal_done !== 1'b1 && cal_error !== 1'b1) begin
      @(negedge clk);
      if (rs1_t !== traced_rs1 || rc_t !== traced_rc) trace();
      if (cp_t !== traced_cp) trace_coarse();
      if (clocks >= TIMEOUT) begin
        $display("cal_timeout = 1");
        $fatal(1, "no cal_done or cal_error within %0d clocks", TIMEOUT);
      end
    end
    $display("cal_clocks = %0d", clocks);
    if (traced_clock != clocks) trace();
    $display("cal_done = %0d", cal_done);
    $display("cal_error = %0d", cal_error);
    $display("trim_rs1_code = %0d", rs1_t);
    $display("trim_rc_code = %0d", rc_t);
    $display("trim_cp_code = %0d", cp_t);

    // I-only and Q-only
    probe_rs1 = rs1_t;
    probe_rc = rc_t;
    probe_cp = cp_t;
    probe_select = 4'd1;
    #1 print_transfer("iq i", probe.out_re, probe.out_im);
    probe_select = 4'd2;
    #1 print_transfer("iq q", probe.out_re, probe.out_im);

    // phase states
    for (int table_index = 0; table_index < 2; table_index++)
      for (int state = 0; state < 32; state++) begin
        backoff = table_index;
        phase_state = state;
        @(negedge clk);
        table_name = table_index ? "backoff" : "max";
        state_line = $sformatf("state %s %0d", table_name, state);
        print_transfer(state_line, model.out_re, model.out_im);
      end

    if (model.faults != 0 || probe.faults != 0)
      $fatal(1, "model faults: %0d in the calibrated model, %0d in the probe", model.faults, probe.faults);
    $finish;
  end

endmodule
