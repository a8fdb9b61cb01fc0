`timescale 1ps/1ps

module ks_ctrl #(
  // reset values of MODE[0], PRESET_L and PRESET_U, so a PHY can boot into a stored code
  parameter logic        MODE_PRESET_RESET = 1'b0,
  parameter logic [11:0] PRESET_L_RESET    = 12'd0,
  parameter logic [6:0]  PRESET_U_RESET    = 7'd48
) (
  input  logic        ck_div,
  input  logic        rst_n,
  input  logic        standby,
  input  logic [3:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        cal_fail,
  output logic        lock_lost,
  output logic        slave_hold,
  output logic        latch_open,
  output logic [3:0]  coarse,
  output logic [7:0]  step_sel,
  output logic [15:0] fine_th,
  output logic        half,
  input  logic        pd_late
);

  localparam logic [6:0] U_RESET = 7'd48;
  localparam logic [8:0] X_TOP   = 9'd256;

  localparam logic [3:0] ADDR_MODE     = 4'h0;
  localparam logic [3:0] ADDR_PRESET_L = 4'h1;
  localparam logic [3:0] ADDR_PRESET_U = 4'h2;
  localparam logic [3:0] ADDR_COARSE   = 4'h4;
  localparam logic [3:0] ADDR_X        = 4'h5;
  localparam logic [3:0] ADDR_U        = 4'h6;
  localparam logic [3:0] ADDR_STATUS   = 4'h7;
  localparam logic [3:0] ADDR_C1       = 4'h8;
  localparam logic [3:0] ADDR_X1       = 4'h9;
  localparam logic [3:0] ADDR_X2       = 4'hA;

  localparam logic [2:0] S_HOLD     = 3'd0;
  localparam logic [2:0] S_RAMP     = 3'd1;
  localparam logic [2:0] S_SEARCH1  = 3'd2;
  localparam logic [2:0] S_SEARCH2  = 3'd3;
  localparam logic [2:0] S_LOAD     = 3'd4;
  localparam logic [2:0] S_TRACK    = 3'd5;
  localparam logic [2:0] S_RESEARCH = 3'd6;
  localparam logic [2:0] S_REFINE   = 3'd7;

  localparam logic [2:0] R_ENTER   = 3'd0;
  localparam logic [2:0] R_EDGE1   = 3'd1;
  localparam logic [2:0] R_EDGE2   = 3'd2;
  localparam logic [2:0] R_CHECK   = 3'd3;
  localparam logic [2:0] R_UPDATE  = 3'd4;
  localparam logic [2:0] R_RETURN  = 3'd5;
  localparam logic [2:0] R_RELEASE = 3'd6;

  // Samples per refinement decision. At 1.6, 2.0, 2.4, 2.8 and 3.2 GHz the ck_div
  // edges fall on only four to eight phases of a 100 MHz ripple, so a count that
  // is not a whole number of ripple periods biases each edge differently. 840 is
  // the least common multiple of 4 to 8.
  localparam logic [9:0] REFINE_SAMPLES = 10'd840;
  localparam logic [9:0] REFINE_HALF    = 10'd420;

  // code arithmetic on (C, x), L = C*U + x

  // returns {limit, c, x}
  function automatic logic [13:0] code_up(input logic [3:0] c, input logic [8:0] x,
                                          input logic [6:0] u);
    if (c == 4'd15)
      code_up = (x >= X_TOP) ? {1'b1, c, x} : {1'b0, c, x + 9'd1};
    else if (x + 9'd1 >= {2'b00, u})
      code_up = {1'b0, c + 4'd1, 9'd0};
    else
      code_up = {1'b0, c, x + 9'd1};
  endfunction

  function automatic logic [13:0] code_down(input logic [3:0] c, input logic [8:0] x,
                                            input logic [6:0] u);
    if (x != 9'd0)
      code_down = {1'b0, c, x - 9'd1};
    else if (c != 4'd0)
      code_down = {1'b0, c - 4'd1, {2'b00, u} - 9'd1};
    else
      code_down = {1'b1, c, x};
  endfunction

  // code at L + 2*offset - 32 for U > 16, clamped at both ends of the line
  function automatic logic [12:0] code_offset(input logic [3:0] c, input logic [8:0] x,
                                              input logic [6:0] u, input logic [4:0] offset);
    logic signed [11:0] sum, u1, u2;
    sum = $signed({3'd0, x}) + $signed({6'd0, offset, 1'b0}) - 12'sd32;
    u1  = $signed({5'd0, u});
    u2  = $signed({4'd0, u, 1'b0});
    if (sum < 0) begin
      if (sum + u1 >= 0)
        code_offset = (c >= 4'd1) ? {c - 4'd1, 9'(sum + u1)} : {4'd0, 9'd0};
      else
        code_offset = (c >= 4'd2) ? {c - 4'd2, 9'(sum + u2)} : {4'd0, 9'd0};
    end else if (c == 4'd15)
      code_offset = (sum > $signed({3'd0, X_TOP})) ? {c, X_TOP} : {c, 9'(sum)};
    else if (sum < u1)
      code_offset = {c, 9'(sum)};
    else if (c == 4'd14 || sum < u2)
      code_offset = {c + 4'd1, 9'(sum - u1)};
    else
      code_offset = {c + 4'd2, 9'(sum - u2)};
  endfunction

  // segment code {coarse, step_sel, fine_th, half}; x = 256 is s = 7, f = 16
  function automatic logic [28:0] segment_code(input logic [3:0] c, input logic [8:0] x);
    logic [2:0]  s;
    logic [4:0]  f;
    logic        h;
    logic [15:0] therm;
    if (x[8]) begin
      s = 3'd7;
      f = 5'd16;
      h = 1'b0;
    end else begin
      s = x[7:5];
      f = {1'b0, x[4:1]};
      h = x[0];
    end
    for (int i = 0; i < 16; i++)
      therm[i] = f > 5'(i);
    segment_code = {c, 8'd1 << s, therm, h};
  endfunction

  // reset release

  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge ck_div or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // synchronisers
  // The second pd_late flop is clocked on the falling edge, so a sample taken at
  // one rising edge is used at the next one. A decision two cycles after a code
  // change therefore reads a sample taken one full cycle after the change.

  logic late_meta, late;
  logic [1:0] standby_pipe;
  logic       standby_sync;

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) late_meta <= 1'b0;
    else             late_meta <= pd_late;

  always_ff @(negedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) late <= 1'b0;
    else             late <= late_meta;

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) standby_pipe <= 2'b11;
    else             standby_pipe <= {standby_pipe[0], standby};

  assign standby_sync = standby_pipe[1];

  // register block

  logic        mode_preset, mode_reacquire;
  logic [11:0] preset_l;
  logic [6:0]  preset_u;
  logic        mode_write, preset_write, restart_edge;

  // Only a write with MODE[0] set restarts the loop. reacquire waits for the next
  // restart, normally a standby exit, and clears there, so a write made before a
  // rate change is not used up at the old rate.
  assign mode_write   = reg_we && (reg_addr == ADDR_MODE);
  assign preset_write = mode_write && reg_wdata[0];

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode_preset    <= MODE_PRESET_RESET;
      mode_reacquire <= 1'b0;
      preset_l       <= PRESET_L_RESET;
      preset_u       <= PRESET_U_RESET;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          ADDR_MODE: begin
            mode_preset    <= reg_wdata[0];
            mode_reacquire <= reg_wdata[1];
          end
          ADDR_PRESET_L: preset_l <= reg_wdata[11:0];
          ADDR_PRESET_U: preset_u <= reg_wdata[6:0];
          default: ;
        endcase
      end
      if (restart_edge && !mode_write) mode_reacquire <= 1'b0;
    end

  // loop state

  typedef struct packed {
    logic [2:0]  state;
    logic [3:0]  c;
    logic [8:0]  x;
    logic [6:0]  u;
    logic        phase;
    logic        seen_low;
    logic        wide;
    logic [4:0]  c1;
    logic [7:0]  x1;
    logic [7:0]  x2;
    logic [7:0]  sar_mask;
    logic [7:0]  sar_result;
    logic [3:0]  load_c;
    logic [11:0] load_rem;
    logic [3:0]  base_c;
    logic [8:0]  base_x;
    logic [13:0] next_late;
    logic [13:0] next_early;
    logic [1:0]  window;
    logic [1:0]  tally;
    logic [3:0]  history;
    logic [2:0]  history_count;
    logic        run_up;
    logic [4:0]  run_count;
    logic        tracked;
    logic        calibrated;
    logic        refined;
    logic        refine_fail;
    logic [2:0]  refine_step;
    logic [9:0]  sample_count;
    logic [9:0]  late_count;
    logic [6:0]  u_refined;
    logic        refine_ok;
    logic        locked;
    logic        lock_lost;
    logic        cal_fail;
  } loop_t;

  typedef struct packed {
    loop_t d;
    logic  sample_take;
  } step_t;

  function automatic loop_t loop_reset();
    loop_reset = '0;
    loop_reset.state = S_HOLD;
    loop_reset.u = U_RESET;
    loop_reset.refine_step = R_ENTER;
  endfunction

  // next state for one value of the synchronised detector bit
  function automatic step_t step(input loop_t q, input logic late_value,
                                 input logic standby_now, input logic preset_written,
                                 input logic use_preset, input logic reacquire,
                                 input logic [11:0] preset_code, input logic [6:0] preset_radix);
    loop_t       d;
    step_t       result;
    logic        start_full, start_track;
    logic [7:0]  sar_next, sar_trial, sar_full;
    logic        average_late;
    logic [7:0]  average_next, average_trial;
    logic [13:0] move;
    logic [1:0]  votes;
    logic        vote_late;
    logic [7:0]  x2_minus_x1;
    logic [2:0]  ups;
    logic        refine_wide;
    logic [3:0]  refine_c1, refine_c2;
    logic        refine_low;
    logic [8:0]  refine_x_start;
    logic [7:0]  refine_mask_start;
    logic [8:0]  return_x;

    d = q;

    result.sample_take = 1'b0;
    start_full         = 1'b0;
    start_track        = 1'b0;

    // successive approximation: a trial that reads early stays in the result
    sar_next    = late_value ? q.sar_result : (q.sar_result | q.sar_mask);
    sar_trial   = sar_next | (q.sar_mask >> 1);
    refine_wide = q.base_c == 4'd15;
    if (q.state == S_RESEARCH)
      sar_full = 8'h1F;
    else if (q.state == S_REFINE ? refine_wide : q.wide)
      sar_full = 8'hFF;
    else
      sar_full = 8'h7F;
    x2_minus_x1 = q.x2 - q.x1;

    // refinement decision: more than half of the samples late, a tie reads early
    average_late  = q.late_count > REFINE_HALF
                    || (q.late_count == REFINE_HALF && late_value);
    average_next  = average_late ? q.sar_result : (q.sar_result | q.sar_mask);
    average_trial = average_next | (q.sar_mask >> 1);

    // The edges are taken at the lock code's coarse code and the one below, and one
    // lower only where x sits within two fine steps of the carry. The lower pair's
    // span crosses two step carries for most x, and U then reads high wherever
    // sixteen loads exceed a step.
    refine_c1         = (refine_wide || q.base_x[8:2] != 7'd0 || q.base_c == 4'd1) ? q.base_c : q.base_c - 4'd1;
    refine_c2         = refine_c1 - 4'd1;
    // at C = 1 the pair is (1, 0) whatever x, and at C = 0 no pair lies below
    refine_low        = q.base_c == 4'd0;
    refine_x_start    = refine_wide ? 9'h080 : 9'h040;
    refine_mask_start = refine_wide ? 8'h80 : 8'h40;
    return_x          = q.base_x - {2'b00, q.u_refined};

    move      = 14'd0;
    votes     = 2'd0;
    vote_late = 1'b0;
    ups       = 3'd0;

    if (standby_now || preset_written) begin
      d.state = S_HOLD;
      d.locked = 1'b0;
      d.phase = 1'b0;
      // an interrupted refinement leaves the master off the lock code
      if (q.state == S_REFINE) begin
        d.c = q.base_c;
        d.x = q.base_x;
      end
    end else begin
      case (q.state)
        // restart: preset load, full acquisition or re-search around L
        S_HOLD: begin
          d.lock_lost = 1'b0;
          if (use_preset) begin
            d.u = (preset_radix == 7'd0) ? U_RESET : preset_radix;
            d.calibrated = 1'b0;
            d.cal_fail = 1'b0;
            d.refined = 1'b0;
            d.refine_fail = 1'b0;
            d.state = S_LOAD;
            d.load_c = 4'd0;
            d.load_rem = preset_code;
            d.phase = 1'b1;
          end else if (reacquire || !q.calibrated || !q.tracked || q.u <= 7'd16) begin
            start_full = 1'b1;
          end else begin
            // the first trial is L itself, so the code stays
            d.base_c = q.c;
            d.base_x = q.x;
            d.sar_mask = 8'h10;
            d.sar_result = 8'h00;
            d.state = S_RESEARCH;
          end
        end

        S_RAMP: begin
          d.phase = !q.phase;
          if (q.phase) begin
            result.sample_take = 1'b1;
            if (late_value && q.seen_low) begin
              d.c1 = {1'b0, q.c};
              d.wide = 1'b0;
              d.c = q.c - 4'd1;
              d.x = 9'h040;
              d.sar_mask = 8'h40;
              d.sar_result = 8'h00;
              d.state = S_SEARCH1;
            end else if (q.c == 4'd15) begin
              // no edge below the top: search the whole of x at C = 15
              d.c1 = 5'd16;
              d.wide = 1'b1;
              d.x = 9'h080;
              d.sar_mask = 8'h80;
              d.sar_result = 8'h00;
              d.state = S_SEARCH1;
            end else begin
              d.c = q.c + 4'd1;
              if (!late_value) d.seen_low = 1'b1;
            end
          end
        end

        // x1 at C1 - 1
        S_SEARCH1: begin
          d.phase = !q.phase;
          if (q.phase) begin
            result.sample_take = 1'b1;
            if (!q.sar_mask[0]) begin
              d.sar_result = sar_next;
              d.sar_mask = q.sar_mask >> 1;
              d.x = {1'b0, sar_trial};
            end else begin
              d.x1 = sar_next;
              if (sar_next == sar_full || (!q.wide && q.c1 < 5'd2)) begin
                // tracking starts where the search ended, with U left at 48
                d.cal_fail = 1'b1;
                d.x = {1'b0, sar_next};
                start_track = 1'b1;
              end else begin
                d.c = q.c - 4'd1;
                d.x = q.wide ? 9'h080 : 9'h040;
                d.sar_mask = q.wide ? 8'h80 : 8'h40;
                d.sar_result = 8'h00;
                d.state = S_SEARCH2;
              end
            end
          end
        end

        // x2 at C1 - 2, U = x2 - x1
        S_SEARCH2: begin
          d.phase = !q.phase;
          if (q.phase) begin
            result.sample_take = 1'b1;
            if (!q.sar_mask[0]) begin
              d.sar_result = sar_next;
              d.sar_mask = q.sar_mask >> 1;
              d.x = {1'b0, sar_trial};
            end else begin
              d.x2 = sar_next;
              d.state = S_LOAD;
              d.load_c = q.c + 4'd1;
              d.load_rem = {4'd0, q.x1};
              d.phase = 1'b0;
            end
          end
        end

        // U = x2 - x1 on the first cycle after a calibration, then (C, x) of L
        // by repeated subtraction; a failed calibration tracks from (C1 - 1, x1)
        S_LOAD: begin
          if (!q.phase) begin
            d.phase = 1'b1;
            if (q.x2 != sar_full && q.x2 > q.x1 && !x2_minus_x1[7]) begin
              d.u = x2_minus_x1[6:0];
              d.calibrated = 1'b1;
            end else begin
              d.cal_fail = 1'b1;
              d.c = q.load_c;
              d.x = q.load_rem[8:0];
              start_track = 1'b1;
            end
          end else if (q.load_c != 4'd15 && q.load_rem >= {5'd0, q.u}) begin
            d.load_c = q.load_c + 4'd1;
            d.load_rem = q.load_rem - {5'd0, q.u};
          end else begin
            d.c = q.load_c;
            d.x = (q.load_rem > {3'd0, X_TOP}) ? X_TOP : q.load_rem[8:0];
            start_track = 1'b1;
          end
        end

        S_TRACK: begin
          // The code moves on the edge that closes a window, so the sample read on
          // the next edge was taken under the old code: it is dropped and the
          // three samples taken under the window's own code decide by majority,
          // so a tie cannot occur.
          case (q.window)
            2'd0: begin
              d.window = 2'd1;
              d.next_late = code_down(q.c, q.x, q.u);
              d.next_early = code_up(q.c, q.x, q.u);
              if (q.locked && q.calibrated && !q.refined) begin
                d.state = S_REFINE;
                d.refine_step = R_ENTER;
                d.base_c = q.c;
                d.base_x = q.x;
              end
            end
            2'd1: begin
              result.sample_take = 1'b1;
              d.tally = {1'b0, late_value};
              d.window = 2'd2;
            end
            2'd2: begin
              result.sample_take = 1'b1;
              d.tally = q.tally + {1'b0, late_value};
              d.window = 2'd3;
            end
            default: begin
              result.sample_take = 1'b1;
              votes = q.tally + {1'b0, late_value};
              vote_late = votes >= 2'd2;
              d.window = 2'd0;
              move = vote_late ? q.next_late : q.next_early;
              if (!move[13]) {d.c, d.x} = move[12:0];

              d.history = {q.history[2:0], !vote_late};
              if (q.history_count != 3'd4) d.history_count = q.history_count + 3'd1;
              if (q.run_count != 5'd0 && q.run_up == !vote_late)
                d.run_count = (q.run_count == 5'd16) ? 5'd16 : q.run_count + 5'd1;
              else
                d.run_count = 5'd1;
              d.run_up = !vote_late;

              ups = {2'd0, d.history[0]} + {2'd0, d.history[1]}
                  + {2'd0, d.history[2]} + {2'd0, d.history[3]};
              if (move[13] || d.run_count == 5'd16) begin
                d.lock_lost = 1'b1;
                d.locked = 1'b0;
              end else if (d.history_count == 3'd4 && ups == 3'd2) begin
                d.locked = 1'b1;
              end
            end
          endcase
        end

        // five decisions over L - 32 .. L + 30 in steps of two codes; the two
        // possible next trials are prepared on the cycle between decisions
        S_RESEARCH: begin
          d.phase = !q.phase;
          if (!q.phase) begin
            d.next_late = {1'b0, code_offset(q.base_c, q.base_x, q.u,
                                             q.sar_result[4:0] | q.sar_mask[5:1])};
            d.next_early = {1'b0, code_offset(q.base_c, q.base_x, q.u,
                                              q.sar_result[4:0] | q.sar_mask[4:0]
                                              | q.sar_mask[5:1])};
          end else begin
            result.sample_take = 1'b1;
            {d.c, d.x} = late_value ? q.next_late[12:0] : q.next_early[12:0];
            if (!q.sar_mask[0]) begin
              d.sar_result = sar_next;
              d.sar_mask = q.sar_mask >> 1;
            end else if (sar_next[4:0] == 5'd0 || sar_next[4:0] == 5'd31) begin
              start_full = 1'b1;
            end else begin
              start_track = 1'b1;
            end
          end
        end

        // U again from two edges next to the lock code, each decision taken over
        // REFINE_SAMPLES samples, while the slave keeps the lock code
        S_REFINE: begin
          case (q.refine_step)
            R_ENTER: begin
              if (refine_low) begin
                d.refine_ok = 1'b0;
                d.refine_step = R_UPDATE;
              end else begin
                d.c = refine_c1;
                d.x = refine_x_start;
                d.sar_mask = refine_mask_start;
                d.sar_result = 8'h00;
                d.sample_count = 10'd0;
                d.late_count = 10'd0;
                d.refine_step = R_EDGE1;
              end
            end
            R_EDGE1, R_EDGE2: begin
              if (q.sample_count == 10'd0) begin
                d.sample_count = 10'd1;
              end else if (q.sample_count != REFINE_SAMPLES) begin
                result.sample_take = 1'b1;
                d.sample_count = q.sample_count + 10'd1;
                d.late_count = q.late_count + {9'd0, late_value};
              end else begin
                result.sample_take = 1'b1;
                d.sample_count = 10'd0;
                d.late_count = 10'd0;
                if (!q.sar_mask[0]) begin
                  d.sar_result = average_next;
                  d.sar_mask = q.sar_mask >> 1;
                  d.x = {1'b0, average_trial};
                end else if (q.refine_step == R_EDGE1) begin
                  d.x1 = average_next;
                  d.c = refine_c2;
                  d.x = refine_x_start;
                  d.sar_mask = refine_mask_start;
                  d.sar_result = 8'h00;
                  d.refine_step = R_EDGE2;
                end else begin
                  d.x2 = average_next;
                  d.c = q.base_c;
                  d.x = q.base_x;
                  d.refine_step = R_CHECK;
                end
              end
            end
            R_CHECK: begin
              d.u_refined = x2_minus_x1[6:0];
              d.refine_ok = q.x1 != sar_full && q.x2 != sar_full && q.x2 > q.x1
                            && !x2_minus_x1[7];
              d.refine_step = R_UPDATE;
            end
            R_UPDATE: begin
              d.refined = 1'b1;
              d.refine_fail = !q.refine_ok;
              if (q.refine_ok) begin
                d.u = q.u_refined;
                if (q.base_c != 4'd15 && q.base_x >= {2'b00, q.u_refined}) begin
                  d.base_c = q.base_c + 4'd1;
                  d.base_x = (q.base_c != 4'd14 && return_x >= {2'b00, q.u_refined})
                             ? {2'b00, q.u_refined} - 9'd1 : return_x;
                end
              end
              d.refine_step = R_RETURN;
            end
            R_RETURN: begin
              d.c = q.base_c;
              d.x = q.base_x;
              d.refine_step = R_RELEASE;
            end
            default: begin
              d.state = S_TRACK;
              d.window = 2'd0;
              d.tally = 2'd0;
            end
          endcase
        end

        default: d.state = S_HOLD;
      endcase
    end

    if (start_full) begin
      d.state = S_RAMP;
      d.c = 4'd0;
      d.x = 9'd0;
      d.u = U_RESET;
      d.phase = 1'b0;
      d.seen_low = 1'b0;
      d.c1 = 5'd0;
      d.x1 = 8'd0;
      d.x2 = 8'd0;
      d.calibrated = 1'b0;
      d.cal_fail = 1'b0;
      d.refined = 1'b0;
      d.refine_fail = 1'b0;
    end

    if (start_track) begin
      d.state = S_TRACK;
      d.window = 2'd0;
      d.tally = 2'd0;
      d.history = 4'd0;
      d.history_count = 3'd0;
      d.run_count = 5'd0;
      d.locked = 1'b0;
    end

    if (d.state == S_TRACK)
      d.tracked = 1'b1;
    else if (d.state != S_HOLD && d.state != S_REFINE)
      d.tracked = 1'b0;

    result.d = d;
    step = result;
  endfunction

  // The second synchroniser flop leaves pd_late only half a cycle before the
  // next rising edge. The next state is therefore worked out for both values of
  // the bit, and the bit only picks one of them in ks_ctrl_pick, whose hierarchy
  // is kept so that synthesis cannot merge the pick back into the logic.

  localparam int PICK_WIDTH = $bits(loop_t) + 29 + 2;

  loop_t q;
  step_t if_late, if_early;
  loop_t d;
  /* verilator lint_off UNUSEDSIGNAL */
  logic  sample_take;
  /* verilator lint_on UNUSEDSIGNAL */
  logic  slave_hold_d, latch_open_d;
  logic [28:0] code_d;

  assign if_late  = step(q, 1'b1, standby_sync, preset_write, mode_preset, mode_reacquire,
                         preset_l, preset_u);
  assign if_early = step(q, 1'b0, standby_sync, preset_write, mode_preset, mode_reacquire,
                         preset_l, preset_u);

  // the hold state takes its restart decision on this edge
  assign restart_edge = q.state == S_HOLD && !standby_sync && !preset_write;

  // latch_open falls one cycle after tracking starts, because the code moves on
  // the edge that starts it and the latch must not close on a changing code
  logic tracking_now;
  assign tracking_now = q.state == S_TRACK || q.state == S_REFINE;

  logic [PICK_WIDTH-1:0] pick_if_late, pick_if_early;

  assign pick_if_late  = {if_late.d, segment_code(if_late.d.c, if_late.d.x),
                          if_late.d.state == S_REFINE,
                          !tracking_now || (if_late.d.state != S_TRACK
                                            && if_late.d.state != S_REFINE)};
  assign pick_if_early = {if_early.d, segment_code(if_early.d.c, if_early.d.x),
                          if_early.d.state == S_REFINE,
                          !tracking_now || (if_early.d.state != S_TRACK
                                            && if_early.d.state != S_REFINE)};

  ks_ctrl_pick #(.WIDTH(PICK_WIDTH)) pick (
    .pick_late(late),
    .if_late(pick_if_late),
    .if_early(pick_if_early),
    .picked({d, code_d, slave_hold_d, latch_open_d})
  );

  // marks the edges whose pd_late sample is used; probed by the testbench
  assign sample_take = late ? if_late.sample_take : if_early.sample_take;

  // register enables, from the state alone so that they never wait for pd_late

  logic step_edge, enable_base, enable_next, enable_refine;

  assign step_edge = standby_sync || preset_write || q.state == S_HOLD || q.state == S_LOAD
                     || (q.phase && (q.state == S_RAMP || q.state == S_SEARCH1
                                     || q.state == S_SEARCH2 || q.state == S_RESEARCH))
                     || (q.state == S_TRACK && q.window == 2'd3)
                     || (q.state == S_REFINE && ((q.refine_step != R_EDGE1
                                                  && q.refine_step != R_EDGE2)
                                                 || q.sample_count == REFINE_SAMPLES));
  assign enable_base   = step_edge || (q.state == S_TRACK && q.window == 2'd0);
  assign enable_next   = (q.state == S_TRACK && q.window == 2'd0)
                         || (q.state == S_RESEARCH && !q.phase);
  assign enable_refine = q.state == S_REFINE || (q.state == S_TRACK && q.window == 2'd0);

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      q <= loop_reset();
    end else begin
      q.state       <= d.state;
      q.phase       <= d.phase;
      q.window      <= d.window;
      q.tally       <= d.tally;
      q.tracked     <= d.tracked;
      q.calibrated  <= d.calibrated;
      q.refined     <= d.refined;
      q.refine_fail <= d.refine_fail;
      q.locked      <= d.locked;
      q.lock_lost   <= d.lock_lost;
      q.cal_fail    <= d.cal_fail;

      if (step_edge) begin
        q.c             <= d.c;
        q.x             <= d.x;
        q.u             <= d.u;
        q.seen_low      <= d.seen_low;
        q.wide          <= d.wide;
        q.c1            <= d.c1;
        q.x1            <= d.x1;
        q.x2            <= d.x2;
        q.sar_mask      <= d.sar_mask;
        q.sar_result    <= d.sar_result;
        q.load_c        <= d.load_c;
        q.load_rem      <= d.load_rem;
        q.history       <= d.history;
        q.history_count <= d.history_count;
        q.run_up        <= d.run_up;
        q.run_count     <= d.run_count;
      end

      if (enable_base) begin
        q.base_c <= d.base_c;
        q.base_x <= d.base_x;
      end

      if (enable_next) begin
        q.next_late  <= d.next_late;
        q.next_early <= d.next_early;
      end

      if (enable_refine) begin
        q.refine_step  <= d.refine_step;
        q.sample_count <= d.sample_count;
        q.late_count   <= d.late_count;
        q.u_refined    <= d.u_refined;
        q.refine_ok    <= d.refine_ok;
      end
    end

  assign locked    = q.locked;
  assign lock_lost = q.lock_lost;
  assign cal_fail  = q.cal_fail;

  // slave latch controls and segment code, registered from the next state so
  // every bit comes from a flop

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      slave_hold <= 1'b0;
      latch_open <= 1'b1;
    end else begin
      slave_hold <= slave_hold_d;
      latch_open <= latch_open_d;
    end

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n)    {coarse, step_sel, fine_th, half} <= segment_code(4'd0, 9'd0);
    else if (step_edge) {coarse, step_sel, fine_th, half} <= code_d;

  // read-back, always @* because Icarus warns about every constant select inside always_comb

  always @* begin
    case (reg_addr)
      ADDR_MODE:     reg_rdata = {14'd0, mode_reacquire, mode_preset};
      ADDR_PRESET_L: reg_rdata = {4'd0, preset_l};
      ADDR_PRESET_U: reg_rdata = {9'd0, preset_u};
      ADDR_COARSE:   reg_rdata = {12'd0, q.c};
      ADDR_X:        reg_rdata = {7'd0, q.x};
      ADDR_U:        reg_rdata = {9'd0, q.u};
      ADDR_STATUS:   reg_rdata = {4'd0, latch_open, q.refine_fail, q.refined, slave_hold,
                                  standby_sync, q.state, q.calibrated, q.lock_lost, q.cal_fail,
                                  q.locked};
      ADDR_C1:       reg_rdata = {11'd0, q.c1};
      ADDR_X1:       reg_rdata = {8'd0, q.x1};
      ADDR_X2:       reg_rdata = {8'd0, q.x2};
      default:       reg_rdata = 16'd0;
    endcase
  end

endmodule

/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module ks_ctrl_pick #(
  parameter int WIDTH = 1
) (
  input  logic             pick_late,
  input  logic [WIDTH-1:0] if_late,
  input  logic [WIDTH-1:0] if_early,
  output logic [WIDTH-1:0] picked
);

  assign picked = pick_late ? if_late : if_early;

endmodule
/* verilator lint_on DECLFILENAME */
