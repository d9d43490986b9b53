// Start-up calibration of the coarse phase range and the two QAF trims from swapped-order detector decisions.
module vmps_cal #(
  parameter int unsigned WAKE_CLOCKS      = 2,     // detector bias settles in two clocks
  parameter bit          PHASE_TRIM_RS1   = 1'b1,  // RS1 sets the I/Q angle, RC the I/Q gain
  parameter bit          PHASE_RAISE_ON_A = 1'b1,  // a higher phase code raises the angle: raise while I+Q is louder
  parameter bit          GAIN_RAISE_ON_A  = 1'b1,  // a higher gain code lowers the I gain: raise while I is louder
  parameter logic [3:0]  COARSE_PHASE     = 4'd4   // phase trim code during the coarse pass
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_out,      // 1: the code held on hold_a drove the larger tone
  input  logic       cmp_valid,    // 1: the latch decided while cmp_clk was high
  output logic [3:0] code_select,  // next clock's code vector, for the code registers of vmps_ctrl
  output logic [3:0] rs1,
  output logic [3:0] rc,
  output logic [1:0] cp,           // coarse phase range, a higher code raises the angle
  output logic       hold_a,
  output logic       hold_b,
  output logic       det_reset,
  output logic       det_en,
  output logic       cmp_clk,
  output logic       done,
  output logic       error
);

  // CODE VECTORS OF VMPS_CODES
  localparam logic [3:0] SELECT_TABLE             = 4'd0;
  localparam logic [3:0] SELECT_I                 = 4'd1;
  localparam logic [3:0] SELECT_Q                 = 4'd2;
  localparam logic [3:0] SELECT_SUM               = 4'd3;
  localparam logic [3:0] SELECT_DIFFERENCE        = 4'd4;
  localparam logic [3:0] SELECT_TONE_STRONG       = 4'd5;
  localparam logic [3:0] SELECT_TONE_WEAK         = 4'd6;
  localparam logic [3:0] SELECT_OBTUSE_SUM        = 4'd7;
  localparam logic [3:0] SELECT_OBTUSE_DIFFERENCE = 4'd8;
  localparam logic [3:0] SELECT_ACUTE_SUM         = 4'd9;
  localparam logic [3:0] SELECT_ACUTE_DIFFERENCE  = 4'd10;
  localparam logic [3:0] SELECT_GAIN_ABOVE_I      = 4'd11;
  localparam logic [3:0] SELECT_GAIN_ABOVE_Q      = 4'd12;
  localparam logic [3:0] SELECT_GAIN_BELOW_I      = 4'd13;
  localparam logic [3:0] SELECT_GAIN_BELOW_Q      = 4'd14;

  localparam logic [3:0] CENTRE        = 4'd8;
  localparam logic [1:0] COARSE_CENTRE = 2'd2;

  typedef enum logic [3:0] {
    IDLE, WAKE, TONE, COARSE, PHASE_FIRST, GAIN_FIRST, PHASE_SECOND, GAIN_SECOND, PHASE_LIMIT, GAIN_LIMIT
  } step_t;

  // SLOTS OF A DECISION, ONE BIT EACH
  // Slots 0 to 9 hold and compare in both orders. Slots 10 and 11 repeat the first compare
  // on the same held levels, 12 and 13 the second.
  localparam logic [13:0] HOLD_A_SLOTS  = 14'b00_0000_0110_0011;
  localparam logic [13:0] HOLD_B_SLOTS  = 14'b00_0001_1000_1100;
  localparam logic [13:0] FIRST_SLOTS   = 14'b00_0000_1010_0101;  // first clock of a hold
  localparam logic [13:0] COMPARE_SLOTS = 14'b10_1010_0001_0000;
  localparam logic [13:0] A_CODE_SLOTS  = 14'b11_0011_1000_0011;

  localparam logic [3:0] FIRST_COMPARE  = 4'd4;
  localparam logic [3:0] SECOND_COMPARE = 4'd9;
  localparam logic [3:0] FIRST_REPEAT   = 4'd10;
  localparam logic [3:0] SECOND_REPEAT  = 4'd12;

  step_t      step, step_d;
  logic [3:0] slot, slot_d;
  logic [1:0] coarse_code, coarse_code_d;
  logic [3:0] phase_code, phase_code_d;
  logic [3:0] gain_code, gain_code_d;
  logic [3:0] search, search_d;       // first passes: codes kept so far
  logic [3:0] mask, mask_d;           // first passes: bit on trial
  logic [3:0] low, low_d;             // second passes: window
  logic [3:0] high, high_d;
  logic       first, first_d;         // decision of the first order
  logic       done_d, error_d;
  logic [3:0] trial, trial_d;
  logic       decided, compare_end, order_end, decision_end, missing;
  logic       a_louder, b_louder, tie, raise;

  function automatic logic deciding(input step_t s);
    return s != IDLE && s != WAKE;
  endfunction

  function automatic logic phase_step(input step_t s);
    return s == PHASE_FIRST || s == PHASE_SECOND;
  endfunction

  function automatic logic gain_step(input step_t s);
    return s == GAIN_FIRST || s == GAIN_SECOND;
  endfunction

  function automatic logic binary_pass(input step_t s);
    return s == COARSE || s == PHASE_FIRST || s == GAIN_FIRST;
  endfunction

  function automatic logic end_code(input logic [3:0] code);
    return code == 4'd0 || code == 4'd15;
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
  // difference is inside the comparator's offset, so the search ends its pass on the trial
  // code. A compare that leaves cmp_valid low is repeated once, two clocks later; a second
  // miss ends the calibration with error, because a latch that did not fire holds a stale
  // state that would read as a decision.
  always_comb begin
    step_d        = step;
    slot_d        = slot;
    coarse_code_d = coarse_code;
    phase_code_d  = phase_code;
    gain_code_d   = gain_code;
    search_d      = search;
    mask_d        = mask;
    low_d         = low;
    high_d        = high;
    first_d       = first;
    done_d        = done;
    error_d       = error;

    decided      = cmp_valid;
    compare_end  = COMPARE_SLOTS[slot];
    order_end    = slot == FIRST_COMPARE || slot == FIRST_REPEAT + 4'd1;
    decision_end = (slot == SECOND_COMPARE || slot == SECOND_REPEAT + 4'd1) && decided;
    missing      = compare_end && !decided;

    a_louder = first & ~cmp_out;
    b_louder = ~first & cmp_out;
    tie      = ~a_louder & ~b_louder;
    raise    = step == COARSE        ? a_louder :
               (phase_step(step) ? PHASE_RAISE_ON_A : GAIN_RAISE_ON_A) ? a_louder : b_louder;
    trial    = binary_pass(step) ? (search | mask) : middle(low, high);

    case (step)
      IDLE:
        if (start) begin
          step_d        = WAKE;
          slot_d        = '0;
          coarse_code_d = COARSE_CENTRE;
          phase_code_d  = CENTRE;
          gain_code_d   = CENTRE;
          done_d        = 1'b0;
          error_d       = 1'b0;
        end

      WAKE:
        if (slot == 4'(WAKE_CLOCKS - 1)) begin
          step_d = TONE;
          slot_d = '0;
        end else begin
          slot_d = slot + 4'd1;
        end

      default: begin
        if (order_end && decided)
          first_d = cmp_out;

        if (missing && slot == FIRST_COMPARE)
          slot_d = FIRST_REPEAT;
        else if (missing && slot == SECOND_COMPARE)
          slot_d = SECOND_REPEAT;
        else if (order_end)
          slot_d = FIRST_COMPARE + 4'd1;
        else if (compare_end)
          slot_d = '0;
        else
          slot_d = slot + 4'd1;

        if (missing && slot > SECOND_COMPARE) begin
          step_d  = IDLE;
          error_d = 1'b1;
        end

        if (decision_end)
          case (step)
            // Both orders must name the strong tone vector, at the weakest drive that the
            // search compares and so at its highest held level.
            TONE:
              if (!a_louder) begin
                step_d  = IDLE;
                error_d = 1'b1;
              end else begin
                step_d   = COARSE;
                search_d = '0;
                mask_d   = 4'd2;
              end

            COARSE, PHASE_FIRST, GAIN_FIRST: begin
              if (raise || tie)
                search_d = trial;
              mask_d = mask >> 1;
              if (mask == 4'd1 || tie)
                case (step)
                  COARSE: begin
                    coarse_code_d = 2'(search_d);
                    step_d        = PHASE_FIRST;
                    search_d      = '0;
                    mask_d        = 4'd8;
                  end
                  PHASE_FIRST: begin
                    phase_code_d = search_d;
                    step_d       = GAIN_FIRST;
                    search_d     = '0;
                    mask_d       = 4'd8;
                  end
                  default: begin
                    gain_code_d = search_d;
                    step_d      = PHASE_SECOND;
                    low_d       = below(phase_code, 4'd3);
                    high_d      = above(phase_code, 4'd3);
                  end
                endcase
            end

            // Windows of three codes either side, which cost no more decisions than two: the
            // phase trim takes up what the gain trim's first pass turned, then the gain trim
            // what the phase trim's second pass turned.
            PHASE_SECOND, GAIN_SECOND: begin
              if (tie) begin
                low_d  = trial;
                high_d = trial;
              end else if (raise) begin
                low_d = trial;
              end else begin
                high_d = trial - 4'd1;
              end
              if (low_d == high_d) begin
                if (step == PHASE_SECOND) begin
                  phase_code_d = low_d;
                  step_d       = GAIN_SECOND;
                  low_d        = below(gain_code, 4'd3);
                  high_d       = above(gain_code, 4'd3);
                end else begin
                  gain_code_d = low_d;
                  if (end_code(phase_code)) begin
                    step_d = PHASE_LIMIT;
                  end else if (end_code(gain_code_d)) begin
                    step_d = GAIN_LIMIT;
                  end else begin
                    step_d = IDLE;
                    done_d = 1'b1;
                  end
                end
              end
            end

            // A trim that ends at code 0 or 15 may leave its null beyond reach. One more
            // decision at the found codes compares a pair that balances just inside the
            // calibration row's limit on ideal paths, and only the vector on the passing
            // side may win.
            PHASE_LIMIT:
              if (!a_louder) begin
                step_d  = IDLE;
                error_d = 1'b1;
              end else if (end_code(gain_code)) begin
                step_d = GAIN_LIMIT;
              end else begin
                step_d = IDLE;
                done_d = 1'b1;
              end

            GAIN_LIMIT: begin
              step_d  = IDLE;
              done_d  = a_louder;
              error_d = !a_louder;
            end

            default: ;
          endcase
      end
    endcase
  end

  // OUTPUTS OF THE NEXT CLOCK
  logic [3:0] phase_trim_d, gain_trim_d;
  logic [1:0] coarse_trim_d;
  logic       a_slot_d, angle_above_d, q_louder_d;

  always_comb begin
    trial_d = binary_pass(step_d) ? (search_d | mask_d) : middle(low_d, high_d);
    phase_trim_d  = phase_step(step_d) ? trial_d : step_d == COARSE ? COARSE_PHASE : phase_code_d;
    gain_trim_d   = gain_step(step_d) ? trial_d : gain_code_d;
    coarse_trim_d = step_d == COARSE ? 2'(trial_d) : coarse_code_d;

    // which side of its null a trim at an end code leaves
    angle_above_d = (phase_code_d == 4'd0) == PHASE_RAISE_ON_A;
    q_louder_d    = (gain_code_d == 4'd0) == GAIN_RAISE_ON_A;

    a_slot_d = A_CODE_SLOTS[slot_d];
    if (!deciding(step_d))
      code_select = SELECT_TABLE;
    else case (step_d)
      TONE:
        code_select = a_slot_d ? SELECT_TONE_STRONG : SELECT_TONE_WEAK;
      COARSE, PHASE_FIRST, PHASE_SECOND:
        code_select = a_slot_d ? SELECT_SUM : SELECT_DIFFERENCE;
      PHASE_LIMIT:
        if (angle_above_d)
          code_select = a_slot_d ? SELECT_OBTUSE_SUM : SELECT_OBTUSE_DIFFERENCE;
        else
          code_select = a_slot_d ? SELECT_ACUTE_DIFFERENCE : SELECT_ACUTE_SUM;
      GAIN_LIMIT:
        if (q_louder_d)
          code_select = a_slot_d ? SELECT_GAIN_ABOVE_I : SELECT_GAIN_ABOVE_Q;
        else
          code_select = a_slot_d ? SELECT_GAIN_BELOW_Q : SELECT_GAIN_BELOW_I;
      default:
        code_select = a_slot_d ? SELECT_I : SELECT_Q;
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
      coarse_code <= COARSE_CENTRE;
      phase_code  <= CENTRE;
      gain_code   <= CENTRE;
      search      <= '0;
      mask        <= '0;
      low         <= '0;
      high        <= '0;
      first       <= 1'b0;
      done        <= 1'b0;
      error       <= 1'b0;
      rs1         <= CENTRE;
      rc          <= CENTRE;
      cp          <= COARSE_CENTRE;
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
      coarse_code <= coarse_code_d;
      phase_code  <= phase_code_d;
      gain_code   <= gain_code_d;
      search      <= search_d;
      mask        <= mask_d;
      low         <= low_d;
      high        <= high_d;
      first       <= first_d;
      done        <= done_d;
      error       <= error_d;
      rs1         <= PHASE_TRIM_RS1 ? phase_trim_d : gain_trim_d;
      rc          <= PHASE_TRIM_RS1 ? gain_trim_d : phase_trim_d;
      cp          <= coarse_trim_d;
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
