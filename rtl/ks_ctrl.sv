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

  // samples per refinement decision, a whole number of 100 MHz ripple periods
  // at 1.6 and 3.2 GHz
  localparam logic [5:0] REFINE_SAMPLES = 6'd32;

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
    therm = f[4] ? 16'hFFFF : (16'd1 << f[3:0]) - 16'd1;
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
  logic        mode_write;

  assign mode_write = reg_we && (reg_addr == ADDR_MODE);

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      mode_preset    <= MODE_PRESET_RESET;
      mode_reacquire <= 1'b0;
      preset_l       <= PRESET_L_RESET;
      preset_u       <= PRESET_U_RESET;
    end else if (reg_we) begin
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

  // loop state

  logic [2:0]  state, state_d;
  logic [3:0]  c_q, c_d;
  logic [8:0]  x_q, x_d;
  logic [6:0]  u_q, u_d;
  logic        phase_q, phase_d;
  logic        seen_low_q, seen_low_d;
  logic        wide_q, wide_d;
  logic [4:0]  c1_q, c1_d;
  logic [7:0]  x1_q, x1_d;
  logic [7:0]  x2_q, x2_d;
  logic [7:0]  sar_mask_q, sar_mask_d;
  logic [7:0]  sar_result_q, sar_result_d;
  logic [3:0]  load_c_q, load_c_d;
  logic [11:0] load_rem_q, load_rem_d;
  logic [3:0]  base_c_q, base_c_d;
  logic [8:0]  base_x_q, base_x_d;
  logic [13:0] next_late_q, next_late_d;
  logic [13:0] next_early_q, next_early_d;
  logic [1:0]  window_q, window_d;
  logic [1:0]  tally_q, tally_d;
  logic [3:0]  history_q, history_d;
  logic [2:0]  history_count_q, history_count_d;
  logic        run_up_q, run_up_d;
  logic [4:0]  run_count_q, run_count_d;
  logic        restart_q, restart_d;
  logic        tracked_q, tracked_d;
  logic        calibrated_q, calibrated_d;
  logic        refined_q, refined_d;
  logic        refine_fail_q, refine_fail_d;
  logic [2:0]  refine_step_q, refine_step_d;
  logic [5:0]  sample_count_q, sample_count_d;
  logic [4:0]  late_count_q, late_count_d;
  logic [6:0]  u_refined_q, u_refined_d;
  logic        refine_ok_q, refine_ok_d;
  logic        locked_d, lock_lost_d, cal_fail_d;

  // marks the edges whose pd_late sample is used; probed by the testbench
  /* verilator lint_off UNUSEDSIGNAL */
  logic        sample_take;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        start_full, start_track, start_load;
  logic [3:0]  start_load_c;
  logic [11:0] start_load_rem;
  logic [7:0]  sar_next, sar_trial, sar_full;
  logic        average_late;
  logic [7:0]  average_next, average_trial;
  logic [13:0] move;
  logic [1:0]  votes;
  logic        vote_late;
  logic [7:0]  x2_minus_x1;
  logic [2:0]  ups;
  logic [3:0]  refine_c1, refine_c2;
  logic [8:0]  refine_x_start;
  logic [7:0]  refine_mask_start;
  logic [8:0]  return_x;

  // always @* because Icarus warns about every constant select inside always_comb
  always @* begin
    state_d         = state;
    c_d             = c_q;
    x_d             = x_q;
    u_d             = u_q;
    phase_d         = phase_q;
    seen_low_d      = seen_low_q;
    wide_d          = wide_q;
    c1_d            = c1_q;
    x1_d            = x1_q;
    x2_d            = x2_q;
    sar_mask_d      = sar_mask_q;
    sar_result_d    = sar_result_q;
    load_c_d        = load_c_q;
    load_rem_d      = load_rem_q;
    base_c_d        = base_c_q;
    base_x_d        = base_x_q;
    next_late_d     = next_late_q;
    next_early_d    = next_early_q;
    window_d        = window_q;
    tally_d         = tally_q;
    history_d       = history_q;
    history_count_d = history_count_q;
    run_up_d        = run_up_q;
    run_count_d     = run_count_q;
    restart_d       = restart_q;
    tracked_d       = tracked_q;
    calibrated_d    = calibrated_q;
    refined_d       = refined_q;
    refine_fail_d   = refine_fail_q;
    refine_step_d   = refine_step_q;
    sample_count_d  = sample_count_q;
    late_count_d    = late_count_q;
    u_refined_d     = u_refined_q;
    refine_ok_d     = refine_ok_q;
    locked_d        = locked;
    lock_lost_d     = lock_lost;
    cal_fail_d      = cal_fail;

    sample_take    = 1'b0;
    start_full     = 1'b0;
    start_track    = 1'b0;
    start_load     = 1'b0;
    start_load_c   = 4'd0;
    start_load_rem = 12'd0;

    // successive approximation: a trial that reads early stays in the result
    sar_next    = late ? sar_result_q : (sar_result_q | sar_mask_q);
    sar_trial   = sar_next | (sar_mask_q >> 1);
    sar_full    = (state == S_RESEARCH) ? 8'h1F : (wide_q ? 8'hFF : 8'h7F);
    x2_minus_x1 = x2_q - x1_q;

    // refinement decision: more than half of the samples late, a tie reads early
    average_late  = late_count_q >= 5'd17 || (late_count_q == 5'd16 && late);
    average_next  = average_late ? sar_result_q : (sar_result_q | sar_mask_q);
    average_trial = average_next | (sar_mask_q >> 1);

    refine_c1         = wide_q ? 4'd15 : 4'(c1_q - 5'd1);
    refine_c2         = wide_q ? 4'd14 : 4'(c1_q - 5'd2);
    refine_x_start    = wide_q ? 9'h080 : 9'h040;
    refine_mask_start = wide_q ? 8'h80 : 8'h40;
    return_x          = base_x_q - {2'b00, u_refined_q};

    move      = 14'd0;
    votes     = 2'd0;
    vote_late = 1'b0;
    ups       = 3'd0;

    if (standby_sync || mode_write) begin
      state_d = S_HOLD;
      locked_d = 1'b0;
      phase_d = 1'b0;
      if (mode_write) restart_d = 1'b1;
      // an interrupted refinement leaves the master off the lock code
      if (state == S_REFINE) begin
        c_d = base_c_q;
        x_d = base_x_q;
      end
    end else begin
      case (state)
        // restart: preset load, full acquisition or re-search around L
        S_HOLD: begin
          restart_d = 1'b0;
          lock_lost_d = 1'b0;
          if (mode_preset) begin
            u_d = (preset_u == 7'd0) ? U_RESET : preset_u;
            calibrated_d = 1'b0;
            cal_fail_d = 1'b0;
            refined_d = 1'b0;
            refine_fail_d = 1'b0;
            start_load = 1'b1;
            start_load_c = 4'd0;
            start_load_rem = preset_l;
          end else if (restart_q || mode_reacquire || !calibrated_q || !tracked_q
                       || u_q <= 7'd16) begin
            start_full = 1'b1;
          end else begin
            // the first trial is L itself, so the code stays
            base_c_d = c_q;
            base_x_d = x_q;
            sar_mask_d = 8'h10;
            sar_result_d = 8'h00;
            state_d = S_RESEARCH;
          end
        end

        S_RAMP: begin
          phase_d = !phase_q;
          if (phase_q) begin
            sample_take = 1'b1;
            if (late && seen_low_q) begin
              c1_d = {1'b0, c_q};
              wide_d = 1'b0;
              c_d = c_q - 4'd1;
              x_d = 9'h040;
              sar_mask_d = 8'h40;
              sar_result_d = 8'h00;
              state_d = S_SEARCH1;
            end else if (c_q == 4'd15) begin
              // no edge below the top: search the whole of x at C = 15
              c1_d = 5'd16;
              wide_d = 1'b1;
              x_d = 9'h080;
              sar_mask_d = 8'h80;
              sar_result_d = 8'h00;
              state_d = S_SEARCH1;
            end else begin
              c_d = c_q + 4'd1;
              if (!late) seen_low_d = 1'b1;
            end
          end
        end

        // x1 at C1 - 1
        S_SEARCH1: begin
          phase_d = !phase_q;
          if (phase_q) begin
            sample_take = 1'b1;
            if (!sar_mask_q[0]) begin
              sar_result_d = sar_next;
              sar_mask_d = sar_mask_q >> 1;
              x_d = {1'b0, sar_trial};
            end else begin
              x1_d = sar_next;
              if (sar_next == sar_full || (!wide_q && c1_q < 5'd2)) begin
                cal_fail_d = 1'b1;
                start_load = 1'b1;
                start_load_c = c_q;
                start_load_rem = {4'd0, sar_next};
              end else begin
                c_d = c_q - 4'd1;
                x_d = wide_q ? 9'h080 : 9'h040;
                sar_mask_d = wide_q ? 8'h80 : 8'h40;
                sar_result_d = 8'h00;
                state_d = S_SEARCH2;
              end
            end
          end
        end

        // x2 at C1 - 2, U = x2 - x1
        S_SEARCH2: begin
          phase_d = !phase_q;
          if (phase_q) begin
            sample_take = 1'b1;
            if (!sar_mask_q[0]) begin
              sar_result_d = sar_next;
              sar_mask_d = sar_mask_q >> 1;
              x_d = {1'b0, sar_trial};
            end else begin
              x2_d = sar_next;
              state_d = S_LOAD;
              load_c_d = c_q + 4'd1;
              load_rem_d = {4'd0, x1_q};
              phase_d = 1'b0;
            end
          end
        end

        // U from the two edges first where a calibration ends here, then L to
        // (C, x) by repeated subtraction
        S_LOAD: begin
          if (!phase_q) begin
            phase_d = 1'b1;
            if (x2_q != sar_full && x2_q > x1_q && !x2_minus_x1[7]) begin
              u_d = x2_minus_x1[6:0];
              calibrated_d = 1'b1;
            end else begin
              cal_fail_d = 1'b1;
            end
          end else if (load_c_q != 4'd15 && load_rem_q >= {5'd0, u_q}) begin
            load_c_d = load_c_q + 4'd1;
            load_rem_d = load_rem_q - {5'd0, u_q};
          end else begin
            c_d = load_c_q;
            x_d = (load_rem_q > {3'd0, X_TOP}) ? X_TOP : load_rem_q[8:0];
            start_track = 1'b1;
          end
        end

        S_TRACK: begin
          // The code moves on the edge that closes a window, so the sample read on
          // the next edge was taken under the old code: it is dropped and the
          // three samples taken under the window's own code decide by majority,
          // so a tie cannot occur.
          case (window_q)
            2'd0: begin
              window_d = 2'd1;
              next_late_d = code_down(c_q, x_q, u_q);
              next_early_d = code_up(c_q, x_q, u_q);
              if (locked && calibrated_q && !refined_q) begin
                state_d = S_REFINE;
                refine_step_d = R_ENTER;
                base_c_d = c_q;
                base_x_d = x_q;
              end
            end
            2'd1: begin
              sample_take = 1'b1;
              tally_d = {1'b0, late};
              window_d = 2'd2;
            end
            2'd2: begin
              sample_take = 1'b1;
              tally_d = tally_q + {1'b0, late};
              window_d = 2'd3;
            end
            default: begin
              sample_take = 1'b1;
              votes = tally_q + {1'b0, late};
              vote_late = votes >= 2'd2;
              window_d = 2'd0;
              move = vote_late ? next_late_q : next_early_q;
              if (!move[13]) {c_d, x_d} = move[12:0];

              history_d = {history_q[2:0], !vote_late};
              if (history_count_q != 3'd4) history_count_d = history_count_q + 3'd1;
              if (run_count_q != 5'd0 && run_up_q == !vote_late)
                run_count_d = (run_count_q == 5'd16) ? 5'd16 : run_count_q + 5'd1;
              else
                run_count_d = 5'd1;
              run_up_d = !vote_late;

              ups = {2'd0, history_d[0]} + {2'd0, history_d[1]}
                  + {2'd0, history_d[2]} + {2'd0, history_d[3]};
              if (move[13] || run_count_d == 5'd16) begin
                lock_lost_d = 1'b1;
                locked_d = 1'b0;
              end else if (history_count_d == 3'd4 && ups == 3'd2) begin
                locked_d = 1'b1;
              end
            end
          endcase
        end

        // five decisions over L - 32 .. L + 30 in steps of two codes; the two
        // possible next trials are prepared on the cycle between decisions
        S_RESEARCH: begin
          phase_d = !phase_q;
          if (!phase_q) begin
            next_late_d = {1'b0, code_offset(base_c_q, base_x_q, u_q,
                                             sar_result_q[4:0] | sar_mask_q[5:1])};
            next_early_d = {1'b0, code_offset(base_c_q, base_x_q, u_q,
                                              sar_result_q[4:0] | sar_mask_q[4:0]
                                              | sar_mask_q[5:1])};
          end else begin
            sample_take = 1'b1;
            {c_d, x_d} = late ? next_late_q[12:0] : next_early_q[12:0];
            if (!sar_mask_q[0]) begin
              sar_result_d = sar_next;
              sar_mask_d = sar_mask_q >> 1;
            end else if (sar_next[4:0] == 5'd0 || sar_next[4:0] == 5'd31) begin
              start_full = 1'b1;
            end else begin
              start_track = 1'b1;
            end
          end
        end

        // U again from both edges, each decision taken over REFINE_SAMPLES samples,
        // while the slave keeps the lock code
        S_REFINE: begin
          case (refine_step_q)
            R_ENTER: begin
              c_d = refine_c1;
              x_d = refine_x_start;
              sar_mask_d = refine_mask_start;
              sar_result_d = 8'h00;
              sample_count_d = 6'd0;
              late_count_d = 5'd0;
              refine_step_d = R_EDGE1;
            end
            R_EDGE1, R_EDGE2: begin
              if (sample_count_q == 6'd0) begin
                sample_count_d = 6'd1;
              end else if (sample_count_q != REFINE_SAMPLES) begin
                sample_take = 1'b1;
                sample_count_d = sample_count_q + 6'd1;
                late_count_d = late_count_q + {4'd0, late};
              end else begin
                sample_take = 1'b1;
                sample_count_d = 6'd0;
                late_count_d = 5'd0;
                if (!sar_mask_q[0]) begin
                  sar_result_d = average_next;
                  sar_mask_d = sar_mask_q >> 1;
                  x_d = {1'b0, average_trial};
                end else if (refine_step_q == R_EDGE1) begin
                  x1_d = average_next;
                  c_d = refine_c2;
                  x_d = refine_x_start;
                  sar_mask_d = refine_mask_start;
                  sar_result_d = 8'h00;
                  refine_step_d = R_EDGE2;
                end else begin
                  x2_d = average_next;
                  c_d = base_c_q;
                  x_d = base_x_q;
                  refine_step_d = R_CHECK;
                end
              end
            end
            R_CHECK: begin
              u_refined_d = x2_minus_x1[6:0];
              refine_ok_d = x1_q != sar_full && x2_q != sar_full && x2_q > x1_q
                            && !x2_minus_x1[7];
              refine_step_d = R_UPDATE;
            end
            R_UPDATE: begin
              refined_d = 1'b1;
              refine_fail_d = !refine_ok_q;
              if (refine_ok_q) begin
                u_d = u_refined_q;
                if (base_c_q != 4'd15 && base_x_q >= {2'b00, u_refined_q}) begin
                  base_c_d = base_c_q + 4'd1;
                  base_x_d = (base_c_q != 4'd14 && return_x >= {2'b00, u_refined_q})
                             ? {2'b00, u_refined_q} - 9'd1 : return_x;
                end
              end
              refine_step_d = R_RETURN;
            end
            R_RETURN: begin
              c_d = base_c_q;
              x_d = base_x_q;
              refine_step_d = R_RELEASE;
            end
            default: begin
              state_d = S_TRACK;
              window_d = 2'd0;
              tally_d = 2'd0;
            end
          endcase
        end

        default: state_d = S_HOLD;
      endcase
    end

    if (start_full) begin
      state_d = S_RAMP;
      c_d = 4'd0;
      x_d = 9'd0;
      u_d = U_RESET;
      phase_d = 1'b0;
      seen_low_d = 1'b0;
      c1_d = 5'd0;
      x1_d = 8'd0;
      x2_d = 8'd0;
      calibrated_d = 1'b0;
      cal_fail_d = 1'b0;
      refined_d = 1'b0;
      refine_fail_d = 1'b0;
    end

    if (start_load) begin
      state_d = S_LOAD;
      load_c_d = start_load_c;
      load_rem_d = start_load_rem;
      phase_d = 1'b1;
    end

    if (start_track) begin
      state_d = S_TRACK;
      window_d = 2'd0;
      tally_d = 2'd0;
      history_d = 4'd0;
      history_count_d = 3'd0;
      run_count_d = 5'd0;
      locked_d = 1'b0;
    end

    if (state_d == S_TRACK)
      tracked_d = 1'b1;
    else if (state_d != S_HOLD && state_d != S_REFINE)
      tracked_d = 1'b0;
  end

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state           <= S_HOLD;
      c_q             <= 4'd0;
      x_q             <= 9'd0;
      u_q             <= U_RESET;
      phase_q         <= 1'b0;
      seen_low_q      <= 1'b0;
      wide_q          <= 1'b0;
      c1_q            <= 5'd0;
      x1_q            <= 8'd0;
      x2_q            <= 8'd0;
      sar_mask_q      <= 8'd0;
      sar_result_q    <= 8'd0;
      load_c_q        <= 4'd0;
      load_rem_q      <= 12'd0;
      base_c_q        <= 4'd0;
      base_x_q        <= 9'd0;
      next_late_q     <= 14'd0;
      next_early_q    <= 14'd0;
      window_q        <= 2'd0;
      tally_q         <= 2'd0;
      history_q       <= 4'd0;
      history_count_q <= 3'd0;
      run_up_q        <= 1'b0;
      run_count_q     <= 5'd0;
      restart_q       <= 1'b1;
      tracked_q       <= 1'b0;
      calibrated_q    <= 1'b0;
      refined_q       <= 1'b0;
      refine_fail_q   <= 1'b0;
      refine_step_q   <= R_ENTER;
      sample_count_q  <= 6'd0;
      late_count_q    <= 5'd0;
      u_refined_q     <= 7'd0;
      refine_ok_q     <= 1'b0;
      locked          <= 1'b0;
      lock_lost       <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin
      state           <= state_d;
      c_q             <= c_d;
      x_q             <= x_d;
      u_q             <= u_d;
      phase_q         <= phase_d;
      seen_low_q      <= seen_low_d;
      wide_q          <= wide_d;
      c1_q            <= c1_d;
      x1_q            <= x1_d;
      x2_q            <= x2_d;
      sar_mask_q      <= sar_mask_d;
      sar_result_q    <= sar_result_d;
      load_c_q        <= load_c_d;
      load_rem_q      <= load_rem_d;
      base_c_q        <= base_c_d;
      base_x_q        <= base_x_d;
      next_late_q     <= next_late_d;
      next_early_q    <= next_early_d;
      window_q        <= window_d;
      tally_q         <= tally_d;
      history_q       <= history_d;
      history_count_q <= history_count_d;
      run_up_q        <= run_up_d;
      run_count_q     <= run_count_d;
      restart_q       <= restart_d;
      tracked_q       <= tracked_d;
      calibrated_q    <= calibrated_d;
      refined_q       <= refined_d;
      refine_fail_q   <= refine_fail_d;
      refine_step_q   <= refine_step_d;
      sample_count_q  <= sample_count_d;
      late_count_q    <= late_count_d;
      u_refined_q     <= u_refined_d;
      refine_ok_q     <= refine_ok_d;
      locked          <= locked_d;
      lock_lost       <= lock_lost_d;
      cal_fail        <= cal_fail_d;
    end

  // slave latch controls and segment code, registered from the next state so
  // every bit comes from a flop

  logic code_load;

  assign code_load = {c_d, x_d} != {c_q, x_q};

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      slave_hold <= 1'b0;
      latch_open <= 1'b1;
    end else begin
      slave_hold <= state_d == S_REFINE;
      latch_open <= state_d != S_TRACK && state_d != S_REFINE;
    end

  always_ff @(posedge ck_div or negedge rst_sync_n)
    if (!rst_sync_n)    {coarse, step_sel, fine_th, half} <= segment_code(4'd0, 9'd0);
    else if (code_load) {coarse, step_sel, fine_th, half} <= segment_code(c_d, x_d);

  // read-back

  always_comb begin
    case (reg_addr)
      ADDR_MODE:     reg_rdata = {14'd0, mode_reacquire, mode_preset};
      ADDR_PRESET_L: reg_rdata = {4'd0, preset_l};
      ADDR_PRESET_U: reg_rdata = {9'd0, preset_u};
      ADDR_COARSE:   reg_rdata = {12'd0, c_q};
      ADDR_X:        reg_rdata = {7'd0, x_q};
      ADDR_U:        reg_rdata = {9'd0, u_q};
      ADDR_STATUS:   reg_rdata = {5'd0, latch_open, refine_fail_q, refined_q, slave_hold,
                                  standby_sync, state, calibrated_q, lock_lost, cal_fail,
                                  locked};
      ADDR_C1:       reg_rdata = {11'd0, c1_q};
      ADDR_X1:       reg_rdata = {8'd0, x1_q};
      ADDR_X2:       reg_rdata = {8'd0, x2_q};
      default:       reg_rdata = 16'd0;
    endcase
  end

endmodule
