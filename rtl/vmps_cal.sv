// Start-up calibration of the two QAF trims from swapped-order detector decisions.
module vmps_cal #(
  parameter int unsigned WAKE_CLOCKS      = 2,     // detector bias settles in two clocks
  parameter bit          PHASE_TRIM_RS1   = 1'b1,  // RS1 sets the I/Q angle, RC the I/Q gain
  parameter bit          PHASE_RAISE_ON_A = 1'b1,  // a higher phase code raises the angle: raise while I+Q is louder
  parameter bit          GAIN_RAISE_ON_A  = 1'b1   // a higher gain code lowers the I gain: raise while I is louder
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_out,      // 1: the code held on hold_a drove the larger tone
  output logic [2:0] code_select,  // next clock's code vector, for the code registers of vmps_ctrl
  output logic [3:0] rs1,
  output logic [3:0] rc,
  output logic       hold_a,
  output logic       hold_b,
  output logic       det_reset,
  output logic       det_en,
  output logic       cmp_clk,
  output logic       done,
  output logic       error
);

  localparam logic [2:0] SELECT_TABLE      = 3'd0;
  localparam logic [2:0] SELECT_I          = 3'd1;
  localparam logic [2:0] SELECT_Q          = 3'd2;
  localparam logic [2:0] SELECT_SUM        = 3'd3;
  localparam logic [2:0] SELECT_DIFFERENCE = 3'd4;
  localparam logic [2:0] SELECT_I_STEP     = 3'd5;
  localparam logic [2:0] SELECT_Q_STEP     = 3'd6;
  localparam logic [3:0] CENTRE            = 4'd8;
  localparam logic [3:0] LAST_SLOT         = 4'd9;

  typedef enum logic [3:0] {
    IDLE, WAKE, TONE_I, TONE_Q, PHASE_FIRST, GAIN_FIRST, PHASE_SECOND, GAIN_SECOND, GAIN_LIMIT,
    PHASE_THIRD, PHASE_LIMIT
  } step_t;

  // slots of a decision, one bit each
  localparam logic [9:0] HOLD_A_SLOTS  = 10'b00_0110_0011;
  localparam logic [9:0] HOLD_B_SLOTS  = 10'b01_1000_1100;
  localparam logic [9:0] FIRST_SLOTS   = 10'b00_1010_0101;  // first clock of a hold
  localparam logic [9:0] COMPARE_SLOTS = 10'b10_0001_0000;
  localparam logic [9:0] A_CODE_SLOTS  = 10'b11_1000_0011;

  step_t      step, step_d;
  logic [3:0] slot, slot_d;
  logic [3:0] phase_code, phase_code_d;
  logic [3:0] gain_code, gain_code_d;
  logic [3:0] search, search_d;       // first pass: codes kept so far
  logic [3:0] mask, mask_d;           // first pass: bit on trial
  logic [3:0] low, low_d;             // later passes: window
  logic [3:0] high, high_d;
  logic       first, first_d;         // decision of the first order
  logic       done_d, error_d;
  logic       beyond, beyond_d;       // a null lies outside its trim's codes
  logic [3:0] trial, trial_d;
  logic       a_louder, b_louder, tie, raise, lower;

  function automatic logic deciding(input step_t s);
    return s != IDLE && s != WAKE;
  endfunction

  function automatic logic phase_step(input step_t s);
    return s == PHASE_FIRST || s == PHASE_SECOND || s == PHASE_THIRD || s == PHASE_LIMIT;
  endfunction

  function automatic logic first_pass(input step_t s);
    return s == PHASE_FIRST || s == GAIN_FIRST;
  endfunction

  function automatic logic later_pass(input step_t s);
    return s == PHASE_SECOND || s == GAIN_SECOND || s == PHASE_THIRD;
  endfunction

  function automatic logic [3:0] below(input logic [3:0] code, input logic [3:0] span);
    return code < span ? 4'd0 : code - span;
  endfunction

  function automatic logic [3:0] above(input logic [3:0] code, input logic [3:0] span);
    return code > 4'd15 - span ? 4'd15 : code + span;
  endfunction

  function automatic logic [3:0] middle(input logic [3:0] a, input logic [3:0] b);
    return 4'((5'(a) + 5'(b) + 5'd1) >> 1);
  endfunction

  // SEQUENCE
  // Each decision holds A on hold_a and B on hold_b, compares, then holds them the other way
  // round and compares again, ten clocks in all. Two orders that agree are a tie: the level
  // difference is inside the comparator's offset, so the search ends its pass on the trial code.
  always_comb begin
    step_d       = step;
    slot_d       = slot;
    phase_code_d = phase_code;
    gain_code_d  = gain_code;
    search_d     = search;
    mask_d       = mask;
    low_d        = low;
    high_d       = high;
    first_d      = first;
    done_d       = done;
    error_d      = error;
    beyond_d     = beyond;

    a_louder = first & ~cmp_out;
    b_louder = ~first & cmp_out;
    tie      = ~a_louder & ~b_louder;
    raise    = (phase_step(step) ? PHASE_RAISE_ON_A : GAIN_RAISE_ON_A) ? a_louder : b_louder;
    lower    = (phase_step(step) ? PHASE_RAISE_ON_A : GAIN_RAISE_ON_A) ? b_louder : a_louder;
    trial    = first_pass(step)    ? (search | mask) :
               step == PHASE_LIMIT ? 4'd0 :
               step == GAIN_LIMIT  ? 4'd0 :
                                     middle(low, high);

    case (step)
      IDLE:
        if (start) begin
          step_d       = WAKE;
          slot_d       = '0;
          phase_code_d = CENTRE;
          gain_code_d  = CENTRE;
          done_d       = 1'b0;
          error_d      = 1'b0;
          beyond_d     = 1'b0;
        end

      WAKE:
        if (slot == 4'(WAKE_CLOCKS - 1)) begin
          step_d = TONE_I;
          slot_d = '0;
        end else begin
          slot_d = slot + 4'd1;
        end

      default: begin
        if (slot == 4'd4)
          first_d = cmp_out;
        slot_d = slot == LAST_SLOT ? 4'd0 : slot + 4'd1;

        if (slot == LAST_SLOT)
          case (step)
            // Each path must resolve one unit of 31 (0.58 dB) in both orders, which no
            // tone, a weak tone or a dead path cannot do.
            TONE_I, TONE_Q:
              if (!a_louder) begin
                step_d  = IDLE;
                error_d = 1'b1;
              end else if (step == TONE_I) begin
                step_d = TONE_Q;
              end else begin
                step_d   = PHASE_FIRST;
                search_d = '0;
                mask_d   = 4'd8;
              end

            PHASE_FIRST, GAIN_FIRST: begin
              if (raise || tie)
                search_d = trial;
              mask_d = mask >> 1;
              if (mask == 4'd1 || tie) begin
                if (step == PHASE_FIRST) begin
                  phase_code_d = search_d;
                  step_d       = GAIN_FIRST;
                  search_d     = '0;
                  mask_d       = 4'd8;
                end else begin
                  gain_code_d = search_d;
                  step_d      = PHASE_SECOND;
                  low_d       = below(phase_code, 4'd2);
                  high_d      = above(phase_code, 4'd2);
                end
              end
            end

            // Windows of two codes, then one code for the last phase pass, which takes up
            // the angle that the gain trim's second pass turns. A raise at code 15 puts the
            // null beyond the trim.
            PHASE_SECOND, GAIN_SECOND, PHASE_THIRD: begin
              if (tie) begin
                low_d  = trial;
                high_d = trial;
              end else if (raise) begin
                low_d = trial;
              end else begin
                high_d = trial - 4'd1;
              end
              if (step != PHASE_SECOND && trial == 4'd15 && raise)
                beyond_d = 1'b1;
              if (low_d == high_d)
                case (step)
                  PHASE_SECOND: begin
                    phase_code_d = low_d;
                    step_d       = GAIN_SECOND;
                    low_d        = below(gain_code, 4'd2);
                    high_d       = above(gain_code, 4'd2);
                  end
                  GAIN_SECOND: begin
                    gain_code_d = low_d;
                    if (low_d == 4'd0) begin
                      step_d = GAIN_LIMIT;
                    end else begin
                      step_d = PHASE_THIRD;
                      low_d  = below(phase_code, 4'd1);
                      high_d = above(phase_code, 4'd1);
                    end
                  end
                  default: begin
                    phase_code_d = low_d;
                    if (low_d == 4'd0) begin
                      step_d = PHASE_LIMIT;
                    end else begin
                      step_d  = IDLE;
                      error_d = beyond_d;
                      done_d  = !beyond_d;
                    end
                  end
                endcase
            end

            // A trim that ends at code 0 never decided there: the null may lie within its
            // first step, or beyond the trim's reach.
            GAIN_LIMIT: begin
              beyond_d = beyond || lower;
              step_d   = PHASE_THIRD;
              low_d    = below(phase_code, 4'd1);
              high_d   = above(phase_code, 4'd1);
            end

            PHASE_LIMIT: begin
              beyond_d = beyond || lower;
              step_d   = IDLE;
              error_d  = beyond_d;
              done_d   = !beyond_d;
            end

            default: ;
          endcase
      end
    endcase
  end

  // OUTPUTS OF THE NEXT CLOCK
  logic [3:0] phase_trim_d, gain_trim_d;
  logic       a_slot_d;

  always_comb begin
    trial_d = first_pass(step_d) ? (search_d | mask_d) :
              later_pass(step_d) ? middle(low_d, high_d) : 4'd0;
    phase_trim_d = phase_step(step_d) && step_d != PHASE_LIMIT ? trial_d : phase_code_d;
    gain_trim_d  = (step_d == GAIN_FIRST || step_d == GAIN_SECOND) ? trial_d : gain_code_d;

    a_slot_d = A_CODE_SLOTS[slot_d];
    if (!deciding(step_d))
      code_select = SELECT_TABLE;
    else case (step_d)
      TONE_I:  code_select = a_slot_d ? SELECT_I : SELECT_I_STEP;
      TONE_Q:  code_select = a_slot_d ? SELECT_Q : SELECT_Q_STEP;
      PHASE_FIRST, PHASE_SECOND, PHASE_THIRD, PHASE_LIMIT:
               code_select = a_slot_d ? SELECT_SUM : SELECT_DIFFERENCE;
      default: code_select = a_slot_d ? SELECT_I : SELECT_Q;
    endcase
  end

  // HOLD AND RESET EDGES
  // A hold opens with det_reset on a rising edge, the reset ends on the falling edge, and the
  // hold closes on the falling edge of its second clock. The held level tracks for one clock,
  // and no hold, reset, code or comparator edge ever coincides with a closing hold.
  logic hold_a_open, hold_b_open, hold_a_last, hold_b_last, first_clock;
  logic hold_a_cut, hold_b_cut, reset_cut;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step        <= IDLE;
      slot        <= '0;
      phase_code  <= CENTRE;
      gain_code   <= CENTRE;
      search      <= '0;
      mask        <= '0;
      low         <= '0;
      high        <= '0;
      first       <= 1'b0;
      done        <= 1'b0;
      error       <= 1'b0;
      beyond      <= 1'b0;
      rs1         <= CENTRE;
      rc          <= CENTRE;
      hold_a_open <= 1'b0;
      hold_b_open <= 1'b0;
      hold_a_last <= 1'b0;
      hold_b_last <= 1'b0;
      first_clock <= 1'b0;
      cmp_clk     <= 1'b0;
      det_en      <= 1'b0;
    end else begin
      step        <= step_d;
      slot        <= slot_d;
      phase_code  <= phase_code_d;
      gain_code   <= gain_code_d;
      search      <= search_d;
      mask        <= mask_d;
      low         <= low_d;
      high        <= high_d;
      first       <= first_d;
      done        <= done_d;
      error       <= error_d;
      beyond      <= beyond_d;
      rs1         <= PHASE_TRIM_RS1 ? phase_trim_d : gain_trim_d;
      rc          <= PHASE_TRIM_RS1 ? gain_trim_d : phase_trim_d;
      hold_a_open <= deciding(step_d) && HOLD_A_SLOTS[slot_d];
      hold_b_open <= deciding(step_d) && HOLD_B_SLOTS[slot_d];
      hold_a_last <= deciding(step_d) && HOLD_A_SLOTS[slot_d] && !FIRST_SLOTS[slot_d];
      hold_b_last <= deciding(step_d) && HOLD_B_SLOTS[slot_d] && !FIRST_SLOTS[slot_d];
      first_clock <= deciding(step_d) && FIRST_SLOTS[slot_d];
      cmp_clk     <= deciding(step_d) && COMPARE_SLOTS[slot_d];
      det_en      <= step_d != IDLE;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_a_cut <= 1'b0;
      hold_b_cut <= 1'b0;
      reset_cut  <= 1'b0;
    end else begin
      hold_a_cut <= hold_a_last;
      hold_b_cut <= hold_b_last;
      reset_cut  <= first_clock;
    end

  // each AND changes on one edge only: its posedge input rises or falls while the negedge one holds
  assign hold_a    = hold_a_open & ~hold_a_cut;
  assign hold_b    = hold_b_open & ~hold_b_cut;
  assign det_reset = first_clock & ~reset_cut;

endmodule
