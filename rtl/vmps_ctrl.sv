// Control of the phase shifter: phase-state codes, trims, coarse phase range and the start-up calibration.
module vmps_ctrl #(
  parameter int unsigned POWER_UP_CLOCKS = 64  // gm gate bias within 1 mV after a 100 ns supply ramp: 46 clocks at ss_cold
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic [4:0] phase_state,
  input  logic       backoff,
  input  logic       cmp_out,
  input  logic       cmp_valid,
  output logic [9:0] i_s,
  output logic [9:0] i_sb,
  output logic [9:0] q_s,
  output logic [9:0] q_sb,
  output logic       bi0,
  output logic       bi0b,
  output logic       bq0,
  output logic       bq0b,
  output logic [3:0] rs1_t,
  output logic [3:0] rc_t,
  output logic [1:0] cp_t,
  output logic       hold_a,
  output logic       hold_b,
  output logic       det_reset,
  output logic       det_en,
  output logic       cmp_clk,
  output logic       cal_done,
  output logic       cal_error
);

  logic [1:0]  reset_sync;
  logic        rst_n_sync;
  logic [2:0]  start_sync;
  logic [6:0]  power_up;
  logic        powered, pending;
  logic [3:0]  code_select;
  logic [43:0] codes_d, codes_reset;

  // RESET AND START
  // The reset is asserted at once and released on a clock edge. cal_start is synchronised,
  // and a calibration starts on its rising edge: a level held high through reset starts none.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n_sync = reset_sync[1];

  always_ff @(posedge clk or negedge rst_n_sync)
    if (!rst_n_sync)
      start_sync <= '1;
    else
      start_sync <= {start_sync[1:0], cal_start};

  // POWER-UP WAIT
  // The gm gates take their bias through 20 kohm behind 6 pF, so a start edge that comes
  // before the count has run out is kept and passed on when it has.
  always_ff @(posedge clk or negedge rst_n_sync)
    if (!rst_n_sync) begin
      power_up <= '0;
      pending  <= 1'b0;
    end else begin
      if (!powered)
        power_up <= power_up + 7'd1;
      if (start_sync[1] & ~start_sync[2] & !powered)
        pending <= 1'b1;
      else if (powered)
        pending <= 1'b0;
    end

  assign powered = power_up == 7'(POWER_UP_CLOCKS);

  vmps_cal u_cal (
    .clk         (clk),
    .rst_n       (rst_n_sync),
    .start       (powered & ((start_sync[1] & ~start_sync[2]) | pending)),
    .cmp_out     (cmp_out),
    .cmp_valid   (cmp_valid),
    .code_select (code_select),
    .rs1         (rs1_t),
    .rc          (rc_t),
    .cp          (cp_t),
    .hold_a      (hold_a),
    .hold_b      (hold_b),
    .det_reset   (det_reset),
    .det_en      (det_en),
    .cmp_clk     (cmp_clk),
    .done        (cal_done),
    .error       (cal_error)
  );

  // CODE REGISTERS
  // code_select leads the calibration's registered outputs by one clock, so the codes change
  // on the same edge as the holds. Reset leaves state 0 of the maximum-gain table.
  vmps_codes u_codes (
    .phase_state (phase_state),
    .backoff     (backoff),
    .select      (code_select),
    .i_s         (codes_d[9:0]),
    .i_sb        (codes_d[19:10]),
    .q_s         (codes_d[29:20]),
    .q_sb        (codes_d[39:30]),
    .bi0         (codes_d[40]),
    .bi0b        (codes_d[41]),
    .bq0         (codes_d[42]),
    .bq0b        (codes_d[43])
  );

  vmps_codes u_reset_codes (
    .phase_state (5'd0),
    .backoff     (1'b0),
    .select      (4'd0),
    .i_s         (codes_reset[9:0]),
    .i_sb        (codes_reset[19:10]),
    .q_s         (codes_reset[29:20]),
    .q_sb        (codes_reset[39:30]),
    .bi0         (codes_reset[40]),
    .bi0b        (codes_reset[41]),
    .bq0         (codes_reset[42]),
    .bq0b        (codes_reset[43])
  );

  always_ff @(posedge clk or negedge rst_n_sync)
    if (!rst_n_sync)
      {bq0b, bq0, bi0b, bi0, q_sb, q_s, i_sb, i_s} <= codes_reset;
    else
      {bq0b, bq0, bi0b, bi0, q_sb, q_s, i_sb, i_s} <= codes_d;

endmodule
