// Real-number model of the phase shifter, its trims, detector and comparator.
`timescale 1ns / 1ps

module vmps_model (
  input  logic [9:0] i_s,
  input  logic [9:0] i_sb,
  input  logic [9:0] q_s,
  input  logic [9:0] q_sb,
  input  logic       bi0,
  input  logic       bi0b,
  input  logic       bq0,
  input  logic       bq0b,
  input  logic [3:0] rs1_t,
  input  logic [3:0] rc_t,
  input  logic [1:0] cp_t,
  input  logic       hold_a,
  input  logic       hold_b,
  input  logic       det_reset,
  input  logic       det_en,
  input  logic       cmp_clk,
  output logic       cmp_out,
  output logic       cmp_valid
);

  // BENCH VARIABLES
  real    tone_v = 0.2828;  // open-circuit differential amplitude of the 50 ohm source (V)
  real    out_re, out_im;   // source to rfout_p - rfout_n
  real    sum_re, sum_im;   // source to out_p - out_n
  real    va, vb;           // held levels (V)
  integer faults = 0;

  real nan;
  localparam int I = 0, Q = 1;
  localparam int MAX_POINTS = 512;
  localparam int MAX_LEVELS = 16;

  // PARAMETERS
  real rs1_db [0:1][0:15], rs1_deg [0:1][0:15];   // qaf_rs1, RC at 8
  real rc_db [0:1][0:15], rc_deg [0:1][0:15];     // qaf_rc, RS1 at 8
  real corner_db [0:1][0:1][0:1], corner_deg [0:1][0:1][0:1];
  real coarse_db [0:1][0:3], coarse_deg [0:1][0:3];   // qaf_cp, over code 2; 0 where absent
  real seg_re [0:1][0:9], seg_im [0:1][0:9];
  real b0_re [0:1], b0_im [0:1];
  real buf_re, buf_im;
  real det_amp [0:1][0:MAX_POINTS-1], det_level [0:1][0:MAX_POINTS-1];
  int  det_points [0:1];
  real det_reset_level, det_tau, det_droop;
  real cmp_trip, cmp_noise;
  real resolve_level [0:MAX_LEVELS-1], resolve_difference [0:MAX_LEVELS-1], resolve_time [0:MAX_LEVELS-1];
  int  resolve_points = 0;
  int  seed = 1;
  bit  loaded = 0;

  // PARAMETER FILE
  string params_file;
  int    line_number;
  string words [0:15];
  int    word_count;
  string kind;                    // first word of the record
  bit    seen_rs1 [0:15], seen_rc [0:15], seen_corner [0:1][0:1], seen_coarse [0:3];
  bit    seen_seg [0:1][0:9], seen_b0 [0:1];
  bit    seen_buf, seen_det_reset, seen_det_tau, seen_det_droop, seen_cmp_trip, seen_cmp_noise;

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;   // space, tab, line feed, return
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [sign] digits [. digits] [e [sign] digits]
  function automatic bit is_number(string text);
    int  k = 0;
    int  digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      digits = 0;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  function automatic real number(int index);
    string text = words[index];
    if (!is_number(text)) $fatal(1, "%s:%0d: garbled number '%s'", params_file, line_number, text);
    return text.atoreal();
  endfunction

  function automatic int code(int index, int low, int high);
    string text = words[index];
    int    value;
    if (text.len() == 0) $fatal(1, "%s:%0d: empty code", params_file, line_number);
    for (int k = 0; k < text.len(); k++)
      if (!is_digit(text[k])) $fatal(1, "%s:%0d: garbled code '%s'", params_file, line_number, text);
    value = text.atoi();
    if (value < low || value > high)
      $fatal(1, "%s:%0d: code %0d outside %0d..%0d", params_file, line_number, value, low, high);
    return value;
  endfunction

  function automatic void expect_fields(int count);
    if (word_count != count)
      $fatal(1, "%s:%0d: %s takes %0d fields, found %0d", params_file, line_number, kind,
             count - 1, word_count - 1);
  endfunction

  function automatic void split(string line);
    int start = -1;
    word_count = 0;
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || line[k] == "#" || is_space(line[k])) begin
        if (start >= 0) begin
          if (word_count == 16)
            $fatal(1, "%s:%0d: too many fields", params_file, line_number);
          words[word_count] = line.substr(start, k - 1);
          word_count++;
          start = -1;
        end
        if (k < line.len() && line[k] == "#") break;
      end else if (start < 0) begin
        start = k;
      end
    end
  endfunction

  function automatic real db_of(real re, real im);
    return 20.0 * $log10($sqrt(re * re + im * im));
  endfunction

  function automatic real deg_of(real re, real im);
    return $atan2(im, re) * 180.0 / 3.141592653589793;
  endfunction

  function automatic real wrap_deg(real angle);
    while (angle > 180.0) angle -= 360.0;
    while (angle <= -180.0) angle += 360.0;
    return angle;
  endfunction

  function automatic void read_record();
    int node, first, second;
    if (kind == "qaf_rs1" || kind == "qaf_rc") begin
      expect_fields(6);
      first = code(1, 0, 15);
      if (kind == "qaf_rs1") begin
        if (seen_rs1[first]) $fatal(1, "%s:%0d: qaf_rs1 %0d twice", params_file, line_number, first);
        seen_rs1[first] = 1;
        rs1_db[I][first] = db_of(number(2), number(3));
        rs1_deg[I][first] = deg_of(number(2), number(3));
        rs1_db[Q][first] = db_of(number(4), number(5));
        rs1_deg[Q][first] = deg_of(number(4), number(5));
      end else begin
        if (seen_rc[first]) $fatal(1, "%s:%0d: qaf_rc %0d twice", params_file, line_number, first);
        seen_rc[first] = 1;
        rc_db[I][first] = db_of(number(2), number(3));
        rc_deg[I][first] = deg_of(number(2), number(3));
        rc_db[Q][first] = db_of(number(4), number(5));
        rc_deg[Q][first] = deg_of(number(4), number(5));
      end
    end else if (kind == "qaf_corner") begin
      expect_fields(7);
      first = code(1, 0, 15);
      second = code(2, 0, 15);
      if ((first != 0 && first != 15) || (second != 0 && second != 15))
        $fatal(1, "%s:%0d: qaf_corner takes codes 0 and 15 only", params_file, line_number);
      if (seen_corner[first / 15][second / 15])
        $fatal(1, "%s:%0d: qaf_corner %0d %0d twice", params_file, line_number, first, second);
      seen_corner[first / 15][second / 15] = 1;
      corner_db[I][first / 15][second / 15] = db_of(number(3), number(4));
      corner_deg[I][first / 15][second / 15] = deg_of(number(3), number(4));
      corner_db[Q][first / 15][second / 15] = db_of(number(5), number(6));
      corner_deg[Q][first / 15][second / 15] = deg_of(number(5), number(6));
    end else if (kind == "qaf_cp") begin
      expect_fields(6);
      first = code(1, 0, 3);
      if (seen_coarse[first]) $fatal(1, "%s:%0d: qaf_cp %0d twice", params_file, line_number, first);
      seen_coarse[first] = 1;
      coarse_db[I][first] = db_of(number(2), number(3));
      coarse_deg[I][first] = deg_of(number(2), number(3));
      coarse_db[Q][first] = db_of(number(4), number(5));
      coarse_deg[Q][first] = deg_of(number(4), number(5));
    end else if (kind == "seg_i" || kind == "seg_q") begin
      expect_fields(4);
      node = kind == "seg_i" ? I : Q;
      first = code(1, 0, 9);
      if (seen_seg[node][first])
        $fatal(1, "%s:%0d: %s %0d twice", params_file, line_number, kind, first);
      seen_seg[node][first] = 1;
      seg_re[node][first] = number(2);
      seg_im[node][first] = number(3);
    end else if (kind == "b0_i" || kind == "b0_q") begin
      expect_fields(3);
      node = kind == "b0_i" ? I : Q;
      if (seen_b0[node]) $fatal(1, "%s:%0d: %s twice", params_file, line_number, kind);
      seen_b0[node] = 1;
      b0_re[node] = number(1);
      b0_im[node] = number(2);
    end else if (kind == "buf") begin
      expect_fields(3);
      if (seen_buf) $fatal(1, "%s:%0d: buf twice", params_file, line_number);
      seen_buf = 1;
      buf_re = number(1);
      buf_im = number(2);
    end else if (kind == "det_a" || kind == "det_b") begin
      expect_fields(3);
      node = kind == "det_a" ? 0 : 1;
      first = det_points[node];
      if (first == MAX_POINTS) $fatal(1, "%s:%0d: more than %0d %s points", params_file, line_number,
                                      MAX_POINTS, kind);
      det_amp[node][first] = number(1);
      det_level[node][first] = number(2);
      if (first == 0 && det_amp[node][0] != 0.0)
        $fatal(1, "%s:%0d: %s must start at amplitude 0", params_file, line_number, kind);
      if (first > 0 && det_amp[node][first] <= det_amp[node][first - 1])
        $fatal(1, "%s:%0d: %s amplitudes must rise", params_file, line_number, kind);
      det_points[node] = first + 1;
    end else if (kind == "det_reset") begin
      expect_fields(2);
      if (seen_det_reset) $fatal(1, "%s:%0d: det_reset twice", params_file, line_number);
      seen_det_reset = 1;
      det_reset_level = number(1);
    end else if (kind == "det_tau") begin
      expect_fields(2);
      if (seen_det_tau) $fatal(1, "%s:%0d: det_tau twice", params_file, line_number);
      seen_det_tau = 1;
      det_tau = number(1);
      if (det_tau <= 0.0) $fatal(1, "%s:%0d: det_tau must be positive", params_file, line_number);
    end else if (kind == "det_droop") begin
      expect_fields(2);
      if (seen_det_droop) $fatal(1, "%s:%0d: det_droop twice", params_file, line_number);
      seen_det_droop = 1;
      det_droop = number(1);
    end else if (kind == "cmp_trip") begin
      expect_fields(2);
      if (seen_cmp_trip) $fatal(1, "%s:%0d: cmp_trip twice", params_file, line_number);
      seen_cmp_trip = 1;
      cmp_trip = number(1);
    end else if (kind == "cmp_noise") begin
      expect_fields(2);
      if (seen_cmp_noise) $fatal(1, "%s:%0d: cmp_noise twice", params_file, line_number);
      seen_cmp_noise = 1;
      cmp_noise = number(1);
      if (cmp_noise < 0.0) $fatal(1, "%s:%0d: cmp_noise must not be negative", params_file, line_number);
    end else if (kind == "cmp_resolve") begin
      expect_fields(4);
      first = resolve_points;
      if (first == MAX_LEVELS) $fatal(1, "%s:%0d: more than %0d cmp_resolve levels", params_file,
                                      line_number, MAX_LEVELS);
      resolve_level[first] = number(1);
      resolve_difference[first] = number(2);
      resolve_time[first] = number(3);
      if (first > 0 && resolve_level[first] <= resolve_level[first - 1])
        $fatal(1, "%s:%0d: cmp_resolve levels must rise", params_file, line_number);
      if (resolve_difference[first] < 0.0 || resolve_time[first] <= 0.0)
        $fatal(1, "%s:%0d: cmp_resolve takes a difference of 0 or more and a positive time",
               params_file, line_number);
      resolve_points = first + 1;
    end else begin
      $fatal(1, "%s:%0d: unknown record '%s'", params_file, line_number, kind);
    end
  endfunction

  function automatic void require(bit seen, string what);
    if (!seen) $fatal(1, "%s: no %s", params_file, what);
  endfunction

  // one line without its line feed; found is 0 once the file is at its end
  task automatic read_line(input int fd, output string line, output bit found);
    byte c;
    line = "";
    while ($fscanf(fd, "%c", c) == 1) begin
      if (c == 8'd10) begin
        found = 1;
        return;
      end
      line = {line, string'(c)};
    end
    found = line.len() > 0;
  endtask

  task automatic load_params();
    int    fd;
    string line;
    bit    found;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "vmps_model: no +params=FILE");
    void'($value$plusargs("seed=%d", seed));
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "vmps_model: cannot open %s", params_file);
    line_number = 0;
    read_line(fd, line, found);
    while (found) begin
      line_number++;
      split(line);
      if (word_count > 0) begin
        kind = words[0];
        read_record();
      end
      read_line(fd, line, found);
    end
    $fclose(fd);

    for (int k = 0; k < 16; k++) begin
      require(seen_rs1[k], $sformatf("qaf_rs1 %0d", k));
      require(seen_rc[k], $sformatf("qaf_rc %0d", k));
    end
    for (int k = 0; k < 4; k++)
      require(seen_corner[k / 2][k % 2], $sformatf("qaf_corner %0d %0d", 15 * (k / 2), 15 * (k % 2)));
    for (int k = 0; k < 10; k++) begin
      require(seen_seg[I][k], $sformatf("seg_i %0d", k));
      require(seen_seg[Q][k], $sformatf("seg_q %0d", k));
    end
    require(seen_b0[I], "b0_i");
    require(seen_b0[Q], "b0_q");
    require(seen_buf, "buf");
    require(det_points[0] >= 2, "det_a table of two points or more");
    require(det_points[1] >= 2, "det_b table of two points or more");
    require(seen_det_reset, "det_reset");
    require(seen_det_tau, "det_tau");
    require(seen_det_droop, "det_droop");
    require(seen_cmp_trip, "cmp_trip");
    require(seen_cmp_noise, "cmp_noise");
    require(resolve_points >= 1, "cmp_resolve");

    // corners over the product of the tables
    for (int node = 0; node < 2; node++)
      for (int r = 0; r < 2; r++)
        for (int c = 0; c < 2; c++) begin
          corner_db[node][r][c] -= rs1_db[node][15 * r] + rc_db[node][15 * c] - rc_db[node][8];
          corner_deg[node][r][c] = wrap_deg(corner_deg[node][r][c] - rs1_deg[node][15 * r]
                                            - rc_deg[node][15 * c] + rc_deg[node][8]);
        end
  endtask

  // QAF
  // I or Q node over its value at 8/8, from the trim tables of the whole-shifter .ac session.
  // The RS1 and RC tables multiply, and the corners' log ratio is interpolated bilinearly in
  // each quadrant, so that it vanishes on the rows through code 8 where the tables hold.
  function automatic real interaction(int node, int rs1, int rc, bit phase);
    int  r = rs1 > 8;
    int  c = rc > 8;
    real fr = r ? (rs1 - 8) / 7.0 : (8 - rs1) / 8.0;
    real fc = c ? (rc - 8) / 7.0 : (8 - rc) / 8.0;
    return fr * fc * (phase ? corner_deg[node][r][c] : corner_db[node][r][c]);
  endfunction

  function automatic real trim_db(int node, int rs1, int rc);
    return rs1_db[node][rs1] - rs1_db[node][8] + rc_db[node][rc] - rc_db[node][8]
           + interaction(node, rs1, rc, 0);
  endfunction

  function automatic real trim_deg(int node, int rs1, int rc);
    return wrap_deg(rs1_deg[node][rs1] - rs1_deg[node][8] + rc_deg[node][rc] - rc_deg[node][8])
           + interaction(node, rs1, rc, 1);
  endfunction

  // STEERING AND SUM
  // Every segment and b0 line against its complement, and no X or Z. The reduction XOR
  // stands in for $isunknown, which reads all-ones vectors of some widths as unknown in Icarus.
  function automatic bit codes_valid();
    return (^{i_s, i_sb, q_s, q_sb, bi0, bi0b, bq0, bq0b, rs1_t, rc_t, cp_t}) !== 1'bx
           && (i_s ^ i_sb) == 10'h3ff && (q_s ^ q_sb) == 10'h3ff && (bi0 ^ bi0b) && (bq0 ^ bq0b);
  endfunction

  task automatic path(input int node, input logic [9:0] straight, input logic b0,
                      output real re, output real im);
    real steer_re = 0.0, steer_im = 0.0;
    real gain, angle, x, y;

    // segment weights at b0 = 1 and trims 8/8, whole-shifter session
    for (int k = 0; k < 10; k++) begin
      steer_re += straight[k] ? seg_re[node][k] : -seg_re[node][k];
      steer_im += straight[k] ? seg_im[node][k] : -seg_im[node][k];
    end

    // b0 ratio, whole-shifter session
    if (!b0) begin
      x = steer_re * b0_re[node] - steer_im * b0_im[node];
      y = steer_re * b0_im[node] + steer_im * b0_re[node];
      steer_re = x;
      steer_im = y;
    end

    // trims, then the coarse range
    gain = $pow(10.0, (trim_db(node, rs1_t, rc_t) + coarse_db[node][cp_t]) / 20.0);
    angle = (trim_deg(node, rs1_t, rc_t) + coarse_deg[node][cp_t]) * 3.141592653589793 / 180.0;
    re = gain * (steer_re * $cos(angle) - steer_im * $sin(angle));
    im = gain * (steer_re * $sin(angle) + steer_im * $cos(angle));
  endtask

  // DETECTOR
  // Held level against the amplitude a side at out_p/out_n, from the detector deck, linear
  // between points and along the last segment beyond them.
  function automatic real held_level(int side, real amplitude);
    int k = 1;
    if (amplitude != amplitude) return nan;
    while (k < det_points[side] - 1 && amplitude > det_amp[side][k]) k++;
    return det_level[side][k - 1] + (det_level[side][k] - det_level[side][k - 1])
           * (amplitude - det_amp[side][k - 1]) / (det_amp[side][k] - det_amp[side][k - 1]);
  endfunction

  localparam int HOLDING = 0, RESETTING = 1, TRACKING = 2, FAULTED = 3;
  int  mode [0:1] = '{HOLDING, HOLDING};
  real level [0:1];
  real since [0:1] = '{0.0, 0.0};
  real target [0:1];

  // settling and droop, detector deck
  function automatic real level_at(int side, real t);
    int  state = mode[side];
    real elapsed = t - since[side];
    if (state == RESETTING) return det_reset_level;
    if (state == TRACKING) return target[side] + (level[side] - target[side]) * $exp(-elapsed / det_tau);
    if (state == HOLDING) return level[side] + det_droop * elapsed;
    return nan;
  endfunction

  function automatic int next_mode(logic hold);
    if ((^{hold, det_reset, det_en}) === 1'bx) return FAULTED;
    if (!hold) return HOLDING;
    if (!det_en) return FAULTED;
    return det_reset ? RESETTING : TRACKING;
  endfunction

  // A change of zero width leaves the level alone, because registered lines that switch
  // together still arrive one after another within a time step.
  function automatic void update_side(int side, logic hold, real amplitude);
    real t = $realtime * 1e-9;
    if (t > since[side]) level[side] = level_at(side, t);
    since[side] = t;
    mode[side] = next_mode(hold);
    if (mode[side] == RESETTING) level[side] = det_reset_level;
    target[side] = held_level(side, amplitude);
  endfunction

  // EVALUATION
  task automatic evaluate();
    real i_re, i_im, q_re, q_im, amplitude;
    if (codes_valid()) begin
      path(I, i_s, bi0, i_re, i_im);
      path(Q, q_s, bq0, q_re, q_im);
      sum_re = i_re + q_re;
      sum_im = i_im + q_im;
      out_re = sum_re * buf_re - sum_im * buf_im;   // buffer ratio, whole-shifter session
      out_im = sum_re * buf_im + sum_im * buf_re;
    end else begin
      sum_re = nan;
      sum_im = nan;
      out_re = nan;
      out_im = nan;
    end
    amplitude = tone_v / 2.0 * $sqrt(sum_re * sum_re + sum_im * sum_im);
    update_side(0, hold_a, amplitude);
    update_side(1, hold_b, amplitude);
    va = level_at(0, $realtime * 1e-9);
    vb = level_at(1, $realtime * 1e-9);
  endtask

  initial begin
    nan = $bitstoreal(64'h7FF8000000000000);
    level = '{nan, nan};   // the capacitors power up at an unknown level
    load_params();
    loaded = 1;
    evaluate();
  end

  always @(i_s, i_sb, q_s, q_sb, bi0, bi0b, bq0, bq0b, rs1_t, rc_t, cp_t,
           hold_a, hold_b, det_reset, det_en, tone_v)
    if (loaded) evaluate();

  // levels for the benches between events
  always #1 if (loaded) begin
    va = level_at(0, $realtime * 1e-9);
    vb = level_at(1, $realtime * 1e-9);
  end

  // FAULTS
  // Checked 1 ps after each change, once every line of the time step has arrived.
  always @(i_s, i_sb, q_s, q_sb, bi0, bi0b, bq0, bq0b, rs1_t, rc_t, cp_t,
           hold_a, hold_b, det_reset, det_en) begin
    #0.001;
    if (!codes_valid() || next_mode(hold_a) == FAULTED || next_mode(hold_b) == FAULTED)
      faults += 1;
  end

  // COMPARATOR
  // StrongARM with its SR latch. The trip point comes from the comparator deck's bisection,
  // and the input noise is an estimate from its .noise run, drawn once a decision. The latch
  // fires only where the difference past the trip point reaches the smallest one that decides
  // at that held level, and only if its decision time ends while cmp_clk is still high.
  // Otherwise cmp_valid stays low and cmp_out keeps its last state.
  function automatic real resolve_at(real held, bit time_column);
    int  k = 1;
    real low, high;
    if (resolve_points == 1 || held <= resolve_level[0])
      return time_column ? resolve_time[0] : resolve_difference[0];
    if (held >= resolve_level[resolve_points - 1])
      return time_column ? resolve_time[resolve_points - 1] : resolve_difference[resolve_points - 1];
    while (held > resolve_level[k]) k++;
    low = time_column ? resolve_time[k - 1] : resolve_difference[k - 1];
    high = time_column ? resolve_time[k] : resolve_difference[k];
    return low + (high - low) * (held - resolve_level[k - 1]) / (resolve_level[k] - resolve_level[k - 1]);
  endfunction

  int  compares = 0;
  real decision_delay;
  bit  decision;

  initial cmp_valid = 1'b0;

  always @(posedge cmp_clk) begin
    real difference, noise, held, past_trip;
    int  this_compare;
    compares++;
    this_compare = compares;
    difference = level_at(1, $realtime * 1e-9) - level_at(0, $realtime * 1e-9);
    held = (level_at(0, $realtime * 1e-9) + level_at(1, $realtime * 1e-9)) / 2.0;
    noise = cmp_noise * $dist_normal(seed, 0, 1000000) * 1e-6;
    if (cmp_clk !== 1'b1 || difference != difference) begin
      cmp_out <= 1'bx;
      cmp_valid <= 1'bx;
      faults += 1;
    end else begin
      past_trip = difference - cmp_trip - noise;
      if ((past_trip < 0.0 ? -past_trip : past_trip) >= resolve_at(held, 0)) begin
        decision = past_trip > 0.0;
        decision_delay = resolve_at(held, 1) * 1e9;
        fork
          begin
            #(decision_delay);
            if (cmp_clk === 1'b1 && compares == this_compare) begin
              cmp_out = decision;
              cmp_valid = 1'b1;
            end
          end
        join_none
      end
    end
  end

  always @(negedge cmp_clk) cmp_valid = 1'b0;

endmodule
