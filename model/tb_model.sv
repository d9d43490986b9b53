// Known-answer runs of the real-number model, read by tests/test_model.py.
`timescale 1ns / 1ps

module tb_model;

  logic [9:0] i_s, i_sb, q_s, q_sb;
  logic       bi0, bi0b, bq0, bq0b;
  logic [3:0] rs1_t, rc_t;
  logic [1:0] cp_t;
  logic       hold_a, hold_b, det_reset, det_en, cmp_clk;
  logic       cmp_out, cmp_valid;

  vmps_model model (.*);

  int rs1 = 8, rc = 8, cp = 2;

  // Three LSB units, then seven MSB cells of four.
  task automatic set_codes(int i_sign, int i_b0, int i_units, int q_sign, int q_b0, int q_units);
    logic [9:0] i, q;
    for (int k = 0; k < 3; k++) begin
      i[k] = k < i_units % 4;
      q[k] = k < q_units % 4;
    end
    for (int k = 0; k < 7; k++) begin
      i[3 + k] = k < i_units / 4;
      q[3 + k] = k < q_units / 4;
    end
    i_s = i_sign < 0 ? ~i : i;
    q_s = q_sign < 0 ? ~q : q;
    i_sb = ~i_s;
    q_sb = ~q_s;
    {bi0, bi0b, bq0, bq0b} = {1'(i_b0), ~1'(i_b0), 1'(q_b0), ~1'(q_b0)};
    #1;
  endtask

  task automatic print_transfer(string name);
    $display("out %s %.12e %.12e", name, model.out_re, model.out_im);
    $display("sum %s %.12e %.12e", name, model.sum_re, model.sum_im);
  endtask

  // Levels are read after #0, once the model has seen the change of the same time step.
  initial begin
    void'($value$plusargs("rs1=%d", rs1));
    void'($value$plusargs("rc=%d", rc));
    void'($value$plusargs("cp=%d", cp));
    {hold_a, hold_b, det_reset, det_en, cmp_clk} = '0;
    rs1_t = rs1;
    rc_t = rc;
    cp_t = cp;

    // TRANSFERS
    set_codes(1, 1, 31, 1, 0, 16);
    print_transfer("i_only");
    set_codes(1, 0, 16, 1, 1, 31);
    print_transfer("q_only");
    set_codes(1, 1, 27, -1, 1, 27);
    print_transfer("difference");
    set_codes(-1, 0, 21, 1, 1, 29);
    print_transfer("state_9");

    // DETECTOR AND COMPARATOR
    // I-only on hold_a, quiet on hold_b, each with a half-clock reset and one clock of tracking
    det_en = 1'b1;
    #100;
    set_codes(1, 1, 31, 1, 0, 16);
    {hold_a, det_reset} = 2'b11;
    #12.5 det_reset = 1'b0;
    #25 hold_a = 1'b0;
    #0 $display("va_held = %.12e", model.va);
    set_codes(1, 0, 16, 1, 0, 16);
    {hold_b, det_reset} = 2'b11;
    #12.5 det_reset = 1'b0;
    #25 hold_b = 1'b0;
    #0 $display("va_later = %.12e", model.va);
    $display("vb_held = %.12e", model.vb);

    // a decision, read before and after its decision time, then with the clock low
    #10 cmp_clk = 1'b1;
    #1 $display("cmp_valid_early = %b", cmp_valid);
    #(model.resolve_time[0] * 1e9) $display("cmp_out_louder_on_a = %b", cmp_out);
    $display("cmp_valid_decided = %b", cmp_valid);
    cmp_clk = 1'b0;
    #1 $display("cmp_valid_clock_low = %b", cmp_valid);
    $display("cmp_out_clock_low = %b", cmp_out);

    // I-only on hold_b this time, with the clock falling before the decision time ends
    set_codes(1, 1, 31, 1, 0, 16);
    {hold_b, det_reset} = 2'b11;
    #12.5 det_reset = 1'b0;
    #25 hold_b = 1'b0;
    #10 cmp_clk = 1'b1;
    #(model.resolve_time[0] * 1e9 / 2) cmp_clk = 1'b0;
    #(model.resolve_time[0] * 1e9) $display("cmp_valid_cut = %b", cmp_valid);
    $display("cmp_out_cut = %b", cmp_out);
    cmp_clk = 1'b1;
    #(model.resolve_time[0] * 1e9 + 1) $display("cmp_out_louder_on_b = %b", cmp_out);
    $display("cmp_valid_louder_on_b = %b", cmp_valid);
    cmp_clk = 1'b0;
    $display("faults_valid = %0d", model.faults);

    // INVALID CONTROL
    i_s[3] = i_sb[3];
    #1 print_transfer("invalid_segment");
    $display("faults_segment = %0d", model.faults);
    set_codes(1, 1, 31, 1, 0, 16);
    bq0 = 1'bx;
    #1 print_transfer("unknown_b0");
    $display("faults_unknown = %0d", model.faults);
    set_codes(1, 1, 31, 1, 0, 16);
    det_en = 1'b0;
    #10 hold_a = 1'b1;
    #20 hold_a = 1'b0;
    #1 $display("va_unpowered = %.12e", model.va);
    cmp_clk = 1'b1;
    #1 $display("cmp_out_unpowered = %b", cmp_out);
    $display("faults_unpowered = %0d", model.faults);
    $finish;
  end

endmodule
