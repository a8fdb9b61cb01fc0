`timescale 1ps/1ps

module tb_ks_loop;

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

  localparam logic [2:0] S_RAMP     = 3'd1;
  localparam logic [2:0] S_SEARCH1  = 3'd2;
  localparam logic [2:0] S_SEARCH2  = 3'd3;
  localparam logic [2:0] S_TRACK    = 3'd5;
  localparam logic [2:0] S_RESEARCH = 3'd6;
  localparam logic [2:0] S_REFINE   = 3'd7;

  logic        ck_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        standby = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost, slave_hold, latch_open;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;
  logic        pd_late;

  real ck_half_ps = 625.0;

  ks_ctrl dut (
    .ck_div, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th,
    .half, .pd_late
  );

  ks_line_model plant (
    .coarse, .step_sel, .fine_th, .half, .pd_late
  );

  always #(ck_half_ps) ck_div = !ck_div;

  // bookkeeping

  int  passed = 0;
  int  failed = 0;
  int  x_errors = 0;
  int  decode_errors = 0;
  int  r2_checks = 0;
  int  r2_track_checks = 0;
  int  r2_errors = 0;
  int  windows = 0;
  bit  seen_ramp = 1'b0;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // independent model of the code: L to (C, x), x to (s, f, h), and the line delay

  function automatic real code_delay(input int c, input int x);
    int s, f, h;
    if (x >= 256) begin
      s = 7; f = 16; h = 0;
    end else begin
      s = x / 32; f = (x % 32) / 2; h = x % 2;
    end
    return 4.0 * (plant.t_min_ps + plant.unit_ps * c + plant.step_ps * s
                  + plant.fine_ps * f + plant.half_ps * h);
  endfunction

  function automatic real l_delay(input int l, input int u);
    int c;
    c = l / u;
    if (c > 15) c = 15;
    return code_delay(c, l - c * u);
  endfunction

  function automatic bit late_at(input int c, input int x);
    return plant.late_for(code_delay(c, x));
  endfunction

  // unknown outputs and decode check on both clock edges once reset has been applied

  bit          checking = 1'b0;
  logic [49:0] outputs;
  logic [41:0] decoded = 'x;

  // the outputs are copied first: $isunknown on the bare concatenation gave false hits
  always @(ck_div) begin
    if (checking) begin
      outputs = {reg_rdata, locked, cal_fail, lock_lost, slave_hold, latch_open, coarse,
                 step_sel, fine_th, half};
      if ($isunknown(outputs))
        x_errors++;
      // the decode is checked wherever the code or (C, x) has changed
      if (!$isunknown(outputs[28:0]) && ck_div
          && {outputs[28:0], dut.q.c, dut.q.x} !== decoded) begin
        decoded = {outputs[28:0], dut.q.c, dut.q.x};
        if ($abs(plant.segment_delay(coarse, step_sel, fine_th, half) * 4.0
                 - code_delay(dut.q.c, dut.q.x)) > 1.0e-6)
          decode_errors++;
      end
    end
  end

  // R2: the sample used at a rising edge was taken by the first synchroniser flop
  // at the rising edge before; it must come from the code now applied, settled.
  // The second flop is checked to load that sample on the falling edge.

  int   tag_meta_gen, tag_late_gen;
  real  tag_meta_time, tag_late_time;
  logic tag_meta_value, tag_late_value;
  bit   tag_meta_valid, tag_late_valid;

  always @(posedge ck_div) begin
    if (checking && dut.sample_take) begin
      r2_checks++;
      if (dut.q.state == S_TRACK) r2_track_checks++;
      if (tag_late_gen != plant.code_gen || tag_late_time - plant.t_code < plant.settle_ps)
        r2_errors++;
    end
    if (dut.q.state == S_TRACK && dut.q.window == 2'd3) windows++;
    if (dut.q.state == S_RAMP) seen_ramp = 1'b1;
    tag_meta_gen = plant.code_gen;
    tag_meta_time = $realtime;
    tag_meta_value = pd_late;
    tag_meta_valid = dut.rst_sync_n;
  end

  always @(negedge ck_div) begin
    tag_late_gen = tag_meta_gen;
    tag_late_time = tag_meta_time;
    tag_late_value = tag_meta_value;
    tag_late_valid = tag_meta_valid;
    #1;
    if (checking && tag_late_valid && dut.late !== tag_late_value) r2_errors++;
  end

  // Every code change that a refinement makes must fall inside slave_hold, high
  // before and after the edge. A standby exit restores the lock code as the lines
  // stop, so a change into the hold state is not counted. latch_open is low from
  // the second edge of tracking on, so it never falls on the edge that moves the code.

  function automatic bit tracking_state(input logic [2:0] state);
    return state == S_TRACK || state == S_REFINE;
  endfunction

  int          hold_errors = 0;
  int          hold_cycles = 0;
  int          hold_rises = 0;
  logic [28:0] slave_code;
  logic [28:0] code_before;
  logic        hold_before;
  logic [2:0]  state_before;

  always @(posedge ck_div) begin
    code_before = {coarse, step_sel, fine_th, half};
    hold_before = slave_hold;
    state_before = dut.q.state;
    #1;
    if (checking) begin
      if ({coarse, step_sel, fine_th, half} != code_before && dut.q.state != 3'd0
          && (state_before == S_REFINE || dut.q.state == S_REFINE)
          && !(hold_before && slave_hold))
        hold_errors++;
      if (slave_hold) hold_cycles++;
      if (slave_hold && !hold_before) hold_rises++;
      if (!slave_hold) slave_code = {coarse, step_sel, fine_th, half};
      if (latch_open != (!tracking_state(dut.q.state) || !tracking_state(state_before)))
        hold_errors++;
    end
  end

  // register port, driven on the falling edge

  task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ck_div);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ck_div);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ck_div);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic set_period(input real t);
    plant.set_period(t);
    ck_half_ps = 2.0 * t;
  endtask

  task automatic reset_loop(input bit hold_standby);
    checking = 1'b0;
    standby = hold_standby;
    rst_n = 1'b0;
    repeat (4) @(posedge ck_div);
    checking = 1'b1;
    @(negedge ck_div);
    rst_n = 1'b1;
    repeat (3) @(posedge ck_div);
  endtask

  task automatic wait_locked(input int max_cycles, output bit ok, output int cycles);
    ok = 1'b0;
    for (cycles = 0; cycles < max_cycles; cycles++) begin
      @(posedge ck_div);
      if (locked) begin
        ok = 1'b1;
        break;
      end
    end
  endtask

  // locked must stay up for the given number of windows with no lock_lost
  task automatic hold_lock(input int count, output bit ok);
    int start;
    ok = 1'b1;
    start = windows;
    while (windows - start < count) begin
      @(posedge ck_div);
      if (!locked || lock_lost) ok = 1'b0;
    end
  endtask

  // L = C*U + x from the three registers
  task automatic read_l(output logic [15:0] l);
    logic [15:0] c, x, u;
    reg_read(ADDR_COARSE, c);
    reg_read(ADDR_X, x);
    reg_read(ADDR_U, u);
    l = c * u + x;
  endtask

  task automatic final_code(output bit ok, output string detail);
    logic [15:0] l_reg, u_reg;
    int  l, u;
    real below, above;
    read_l(l_reg);
    reg_read(ADDR_U, u_reg);
    l = l_reg;
    u = u_reg;
    below = l_delay(l - 1, u);
    above = l_delay(l + 1, u);
    ok = below <= plant.period_ps && plant.period_ps <= above;
    $sformat(detail, "L=%0d U=%0d line %.3f ps for T %.3f ps", l, u, l_delay(l, u),
             plant.period_ps);
  endtask

  // expected acquisition from the model: first coarse code past the edge and
  // the last early half-fine code of each search
  task automatic expected_acq(output int c1, output int x1, output int x2, output bit fail);
    bit low;
    low = 1'b0;
    c1 = 16;
    for (int c = 0; c < 16; c++) begin
      if (late_at(c, 0) && low) begin
        c1 = c;
        break;
      end
      if (!late_at(c, 0)) low = 1'b1;
    end
    x1 = (c1 == 16) ? 255 : 127;
    for (int x = 0; x < ((c1 == 16) ? 256 : 128); x++)
      if (late_at((c1 == 16) ? 15 : c1 - 1, x)) begin
        x1 = x - 1;
        break;
      end
    x2 = (c1 == 16) ? 255 : 127;
    if (c1 >= 2)
      for (int x = 0; x < ((c1 == 16) ? 256 : 128); x++)
        if (late_at((c1 == 16) ? 14 : c1 - 2, x)) begin
          x2 = x - 1;
          break;
        end
    fail = (c1 < 2) || x1 == ((c1 == 16) ? 255 : 127) || x2 <= 0 || x2 <= x1
           || x2 == ((c1 == 16) ? 255 : 127) || x2 - x1 > 127;
  endtask

  task automatic check_clean(input string name);
    string d;
    $sformat(d, "%0d unknown outputs, %0d decode errors, %0d illegal codes, %0d of %0d samples stale, %0d hold or latch errors",
             x_errors, decode_errors, plant.bad_code, r2_errors, r2_checks, hold_errors);
    verdict({name, "_clean"}, x_errors == 0 && decode_errors == 0 && plant.bad_code == 0
            && r2_errors == 0 && hold_errors == 0, d);
  endtask

  // cases

  task automatic case_preset();
    int   best_l, cycles;
    real  err, best_err;
    bit   ok, held, near;
    string d;
    set_period(312.5);
    best_l = 0;
    best_err = 1.0e9;
    for (int l = 0; l <= 15 * 45 + 256; l++) begin
      err = l_delay(l, 45) - 316.5;
      if (err < 0) err = -err;
      if (err < best_err) begin
        best_err = err;
        best_l = l;
      end
    end
    reset_loop(1'b1);
    reg_write(ADDR_PRESET_L, best_l);
    reg_write(ADDR_PRESET_U, 16'd45);
    reg_write(ADDR_MODE, 16'h0001);
    @(negedge ck_div);
    standby = 1'b0;
    wait_locked(2000, ok, cycles);
    hold_lock(16, held);
    final_code(near, d);
    verdict("preset_lock", ok && held && near && !lock_lost && !seen_ramp,
            $sformatf("preset L=%0d (%.3f ps), locked after %0d cycles, held=%0d, %s",
                      best_l, l_delay(best_l, 45), cycles, held, d));
    verdict("r2_track", r2_track_checks >= 48 && r2_errors == 0,
            $sformatf("%0d tracking samples checked, %0d stale", r2_track_checks, r2_errors));
    check_clean("preset");
  endtask

  task automatic case_acquire(input string name, input real period, input bit alias_half);
    int   c1, x1, x2, cycles;
    bit   fail, ok, held, near;
    logic [15:0] r_c1, r_x1, r_x2, r_u, r_status, refined_x1, refined_x2, refined_u;
    string d;
    set_period(period);
    plant.alias_half = alias_half;
    expected_acq(c1, x1, x2, fail);
    reset_loop(1'b0);
    wait_locked(4000, ok, cycles);
    // the calibration's edges, read before refinement overwrites them
    reg_read(ADDR_C1, r_c1);
    reg_read(ADDR_X1, r_x1);
    reg_read(ADDR_X2, r_x2);
    reg_read(ADDR_U, r_u);
    hold_lock(16, held);
    final_code(near, d);
    reg_read(ADDR_X1, refined_x1);
    reg_read(ADDR_X2, refined_x2);
    reg_read(ADDR_U, refined_u);
    reg_read(ADDR_STATUS, r_status);
    verdict(name, ok && held && near && !fail && !cal_fail && r_status[3]
            && r_c1 == c1 && r_x1 == x1 && r_x2 == x2 && r_u == x2 - x1
            && r_status[9] && !r_status[10] && refined_u == refined_x2 - refined_x1
            && refined_u + 1 >= r_u && refined_u <= r_u + 1,
            $sformatf("C1=%0d (model %0d) x1=%0d (%0d) x2=%0d (%0d) U=%0d, refined x1=%0d x2=%0d U=%0d, cal_fail=%0d, locked after %0d cycles, held=%0d, %s",
                      r_c1, c1, r_x1, x1, r_x2, x2, r_u, refined_x1, refined_x2, refined_u,
                      cal_fail, cycles, held, d));
    check_clean(name);
  endtask

  // the edge lies between x = 0 and x = 1 at C1 - 1, so x1 = 0 is a valid result
  task automatic case_x1_zero();
    int c1, x1, x2;
    bit fail;
    set_period(304.5);
    expected_acq(c1, x1, x2, fail);
    verdict("x1_zero_plant", c1 == 4 && x1 == 0 && !fail,
            $sformatf("model C1=%0d x1=%0d x2=%0d for T 304.5 ps", c1, x1, x2));
    case_acquire("acq_x1_zero", 304.5, 1'b0);
  endtask

  task automatic case_cal_fail();
    int   cycles;
    bit   ok;
    logic [15:0] r_u, r_status;
    set_period(312.5);
    plant.step_ps = 1.0;
    reset_loop(1'b0);
    ok = 1'b0;
    for (cycles = 0; cycles < 4000 && !ok; cycles++) begin
      @(posedge ck_div);
      ok = cal_fail && dut.q.state == S_TRACK;
    end
    repeat (200) @(posedge ck_div);
    reg_read(ADDR_U, r_u);
    reg_read(ADDR_STATUS, r_status);
    verdict("cal_fail", ok && cal_fail && r_u == 48 && !r_status[3] && r_status[6:4] == S_TRACK,
            $sformatf("cal_fail=%0d U=%0d calibrated=%0d state=%0d after %0d cycles",
                      cal_fail, r_u, r_status[3], r_status[6:4], cycles));
    check_clean("cal_fail");
  endtask

  task automatic case_standby(input string name, input real new_period, input bit reacquire,
                              input bit expect_full, input int budget = 4000);
    int   cycles, c1, x1, x2;
    bit   ok, held, near, fail, saw_research, saw_ramp;
    logic [15:0] l_before, r_c1;
    string d;
    set_period(312.5);
    reset_loop(1'b0);
    wait_locked(4000, ok, cycles);
    if (reacquire) begin
      // the write only arms the next standby exit
      reg_write(ADDR_MODE, 16'h0002);
      repeat (8) @(posedge ck_div);
      if (!locked || !tracking_state(dut.q.state) || !dut.mode_reacquire) ok = 1'b0;
    end
    hold_lock(8, held);
    read_l(l_before);
    @(negedge ck_div);
    standby = 1'b1;
    repeat (40) @(posedge ck_div);
    if (locked) ok = 1'b0;
    set_period(new_period);
    repeat (20) @(posedge ck_div);
    expected_acq(c1, x1, x2, fail);
    @(negedge ck_div);
    standby = 1'b0;
    saw_research = 1'b0;
    saw_ramp = 1'b0;
    for (cycles = 0; cycles < 4000; cycles++) begin
      @(posedge ck_div);
      if (dut.q.state == S_RESEARCH) saw_research = 1'b1;
      if (dut.q.state == S_RAMP) saw_ramp = 1'b1;
      if (locked) break;
    end
    hold_lock(16, held);
    final_code(near, d);
    reg_read(ADDR_C1, r_c1);
    if (dut.mode_reacquire) ok = 1'b0;
    verdict(name, ok && locked && held && near && saw_research == !reacquire
            && saw_ramp == expect_full
            && (!expect_full || r_c1 == c1) && cycles <= budget,
            $sformatf("L before %0d, re-search=%0d full=%0d, relocked after %0d cycles (at most %0d), %s",
                      l_before, saw_research, saw_ramp, cycles, budget, d));
    check_clean(name);
  endtask


  // U refined under the specified supply ripple, at four ripple phases and at
  // two rates whose ck_div edges see eight and six ripple phases
  task automatic case_refine();
    int   c1, x1, x2, cycles, u_quiet, worst, worst_shot, shot, error, cost;
    bit   fail, ok, all_ok, held, near;
    logic [15:0] r_u, r_status;
    string d, runs;
    worst = 0;
    worst_shot = 0;
    all_ok = 1'b1;
    runs = "";
    for (int run = 0; run < 8; run++) begin
      plant.ripple_ps = 0.0;
      set_period(run < 4 ? 312.5 : 1250.0 / 3.0);
      expected_acq(c1, x1, x2, fail);
      u_quiet = x2 - x1;
      all_ok = all_ok && !fail;
      plant.ripple_ps = 6.6;
      plant.ripple_phase = 0.25 * (run % 4);
      hold_cycles = 0;
      hold_rises = 0;
      reset_loop(1'b0);
      wait_locked(4000, ok, cycles);
      // U as the one-shot calibration left it, read as the refinement starts
      while (!slave_hold && ok) @(posedge ck_div);
      reg_read(ADDR_U, r_u);
      shot = r_u;
      while (slave_hold) @(posedge ck_div);
      cost = hold_cycles;
      hold_lock(4, held);
      reg_read(ADDR_U, r_u);
      reg_read(ADDR_STATUS, r_status);
      error = (r_u > u_quiet) ? r_u - u_quiet : u_quiet - r_u;
      if (error > worst) worst = error;
      error = (shot > u_quiet) ? shot - u_quiet : u_quiet - shot;
      if (error > worst_shot) worst_shot = error;
      all_ok = all_ok && ok && held && hold_rises == 1 && r_status[9] && !r_status[10]
               && !r_status[8] && locked;
      runs = {runs, $sformatf(" T %.1f ps phase %0d: quiet U=%0d one-shot U=%0d refined U=%0d hold %0d cycles;",
                              plant.period_ps, run % 4, u_quiet, shot, r_u, cost)};
    end
    plant.ripple_ps = 0.0;
    verdict("refine_ripple", all_ok && worst <= 2,
            $sformatf("worst refined error %0d codes, worst one-shot error %0d codes,%s",
                      worst, worst_shot, runs));
    check_clean("refine");
  endtask

  // a rate change in standby, with and without the reacquire bit
  task automatic case_rate_change(input string name, input bit reacquire);
    int   cycles;
    bit   ok, held, saw_research, saw_ramp;
    real  line;
    logic [15:0] l;
    set_period(625.0);
    plant.alias_half = 1'b1;
    reset_loop(1'b0);
    wait_locked(4000, ok, cycles);
    hold_lock(8, held);
    @(negedge ck_div);
    standby = 1'b1;
    repeat (10) @(posedge ck_div);
    set_period(312.5);
    if (reacquire) reg_write(ADDR_MODE, 16'h0002);
    repeat (10) @(posedge ck_div);
    @(negedge ck_div);
    standby = 1'b0;
    saw_research = 1'b0;
    saw_ramp = 1'b0;
    for (cycles = 0; cycles < 4000; cycles++) begin
      @(posedge ck_div);
      if (dut.q.state == S_RESEARCH) saw_research = 1'b1;
      if (dut.q.state == S_RAMP) saw_ramp = 1'b1;
      if (locked) break;
    end
    hold_lock(8, held);
    read_l(l);
    line = plant.line_delay();
    // without reacquire the re-search finds the crossing at two periods, as
    // documented; with it the loop locks at one period
    verdict(name, ok && held && locked
            && (reacquire ? (saw_ramp && !saw_research && line < 1.1 * 312.5)
                          : (saw_research && !saw_ramp && line > 1.9 * 312.5)),
            $sformatf("reacquire=%0d re-search=%0d full=%0d, locked with the line at %.1f ps for T 312.5 ps",
                      reacquire, saw_research, saw_ramp, line));
    check_clean(name);
  endtask

  // standby in the middle of a search or of the calibration search, after an
  // earlier lock had set calibrated; the exit must run full acquisition
  task automatic case_standby_acquiring(input string name, input logic [2:0] where);
    int   cycles, c1, x1, x2;
    bit   ok, held, near, fail, saw_research, saw_ramp, was_calibrated;
    logic [15:0] r_status, r_c1;
    string d;
    set_period(312.5);
    expected_acq(c1, x1, x2, fail);
    reset_loop(1'b0);
    wait_locked(4000, ok, cycles);
    hold_lock(4, held);
    reg_read(ADDR_STATUS, r_status);
    was_calibrated = r_status[3];
    // a short standby with reacquire set starts full acquisition
    reg_write(ADDR_MODE, 16'h0002);
    @(negedge ck_div);
    standby = 1'b1;
    repeat (4) @(posedge ck_div);
    @(negedge ck_div);
    standby = 1'b0;
    while (dut.q.state != where) @(posedge ck_div);
    repeat (5) @(posedge ck_div);
    @(negedge ck_div);
    standby = 1'b1;
    repeat (20) @(posedge ck_div);
    reg_read(ADDR_STATUS, r_status);
    @(negedge ck_div);
    standby = 1'b0;
    saw_research = 1'b0;
    saw_ramp = 1'b0;
    for (cycles = 0; cycles < 4000; cycles++) begin
      @(posedge ck_div);
      if (dut.q.state == S_RESEARCH) saw_research = 1'b1;
      if (dut.q.state == S_RAMP) saw_ramp = 1'b1;
      if (locked) break;
    end
    hold_lock(8, held);
    final_code(near, d);
    reg_read(ADDR_C1, r_c1);
    verdict(name, ok && was_calibrated && !r_status[3] && saw_ramp && !saw_research && held
            && near && r_c1 == c1,
            $sformatf("calibrated before %0d, in standby %0d, re-search=%0d full=%0d, relocked after %0d cycles, C1=%0d (%0d), %s",
                      was_calibrated, r_status[3], saw_research, saw_ramp, cycles, r_c1, c1, d));
    check_clean(name);
  endtask

  // C1 = 1 leaves no coarse code for calibration: cal_fail, U kept, no wrap to C = 15
  task automatic case_c1_one();
    int   cycles, c1, x1, x2, top;
    bit   fail, ok, held, near;
    logic [15:0] r_c1, r_u, r_status;
    string d;
    // a slow segment puts the 3.2 GHz edge between C = 0 and C = 1
    plant.t_min_ps = 72.0;
    set_period(312.5);
    expected_acq(c1, x1, x2, fail);
    reset_loop(1'b0);
    top = 0;
    hold_rises = 0;
    ok = 1'b0;
    for (cycles = 0; cycles < 4000 && !ok; cycles++) begin
      @(posedge ck_div);
      if (dut.q.c > top) top = dut.q.c;
      ok = locked;
    end
    hold_lock(8, held);
    final_code(near, d);
    reg_read(ADDR_C1, r_c1);
    reg_read(ADDR_U, r_u);
    reg_read(ADDR_STATUS, r_status);
    verdict("c1_one", c1 == 1 && fail && ok && held && near && cal_fail && r_c1 == 1
            && r_u == 48 && !r_status[3] && top <= 1 && hold_rises == 0,
            $sformatf("model C1=%0d, C1=%0d cal_fail=%0d U=%0d calibrated=%0d, highest C %0d, refinements %0d, locked after %0d cycles, %s",
                      c1, r_c1, cal_fail, r_u, r_status[3], top, hold_rises, cycles, d));
    check_clean("c1_one");
  endtask

  task automatic case_slew();
    int   cycles;
    bit   ok, lost, relocked;
    string d;
    set_period(312.5);
    reset_loop(1'b0);
    wait_locked(4000, ok, cycles);
    // the step comes once refinement has handed the code back to tracking
    hold_lock(4, ok);
    set_period(352.5);
    lost = 1'b0;
    relocked = 1'b0;
    for (cycles = 0; cycles < 4000; cycles++) begin
      @(posedge ck_div);
      if (lock_lost) lost = 1'b1;
      if (lost && locked) begin
        relocked = 1'b1;
        break;
      end
    end
    final_code(ok, d);
    verdict("lock_lost_slew", lost && relocked && ok && lock_lost,
            $sformatf("lock_lost=%0d, relocked=%0d after %0d cycles, %s", lost, relocked,
                      cycles, d));
    check_clean("slew");
  endtask

  task automatic case_limit();
    int   lmax;
    bit   top_ok, bottom_ok;
    logic [15:0] l;
    lmax = 15 * 45 + 256;
    set_period(1300.0);
    reset_loop(1'b1);
    reg_write(ADDR_PRESET_L, lmax - 6);
    reg_write(ADDR_PRESET_U, 16'd45);
    reg_write(ADDR_MODE, 16'h0001);
    @(negedge ck_div);
    standby = 1'b0;
    repeat (200) @(posedge ck_div);
    read_l(l);
    top_ok = lock_lost && !locked && l == lmax && coarse == 4'hF && step_sel == 8'h80
             && fine_th == 16'hFFFF && !half;
    verdict("limit_top", top_ok, $sformatf("L=%0d (max %0d) lock_lost=%0d code %h/%h/%h/%b",
                                           l, lmax, lock_lost, coarse, step_sel, fine_th, half));
    // a slow line is late even at the minimum code
    plant.t_min_ps = 90.0;
    set_period(312.5);
    reset_loop(1'b1);
    reg_write(ADDR_PRESET_L, 16'd5);
    reg_write(ADDR_PRESET_U, 16'd45);
    reg_write(ADDR_MODE, 16'h0001);
    @(negedge ck_div);
    standby = 1'b0;
    repeat (200) @(posedge ck_div);
    read_l(l);
    bottom_ok = lock_lost && !locked && l == 0 && coarse == 4'h0 && step_sel == 8'h01
                && fine_th == 16'h0000 && !half;
    verdict("limit_bottom", bottom_ok, $sformatf("L=%0d lock_lost=%0d", l, lock_lost));
    check_clean("limit");
  endtask

  task automatic case_registers();
    logic [15:0] v, l, c, x, u;
    bit ok;
    string d;
    ok = 1'b1;
    d = "";
    set_period(312.5);
    reset_loop(1'b1);
    reg_read(ADDR_PRESET_U, v);
    if (v != 16'd48) ok = 1'b0;
    reg_read(ADDR_U, v);
    if (v != 16'd48) ok = 1'b0;
    reg_read(ADDR_COARSE, v);
    if (v != 16'd0) ok = 1'b0;
    reg_read(ADDR_X, v);
    if (v != 16'd0) ok = 1'b0;
    // the L read-back was dropped, so its address reads 0
    reg_read(4'h3, v);
    if (v != 16'd0) ok = 1'b0;
    reg_write(ADDR_PRESET_L, 16'hFFFF);
    reg_read(ADDR_PRESET_L, v);
    if (v != 16'h0FFF) ok = 1'b0;
    reg_write(ADDR_PRESET_U, 16'hFFFF);
    reg_read(ADDR_PRESET_U, v);
    if (v != 16'h007F) ok = 1'b0;
    reg_write(ADDR_MODE, 16'hFFFF);
    reg_read(ADDR_MODE, v);
    if (v != 16'h0003) ok = 1'b0;
    reg_read(4'hF, v);
    if (v != 16'h0000) ok = 1'b0;
    reg_read(ADDR_STATUS, v);
    if (v[7] != 1'b1) ok = 1'b0;
    // a preset of 1000 with U = 60 loads as C = 15, x = 100
    reg_write(ADDR_PRESET_L, 16'd1000);
    reg_write(ADDR_PRESET_U, 16'd60);
    reg_write(ADDR_MODE, 16'h0001);
    @(negedge ck_div);
    standby = 1'b0;
    // the split of L runs one subtraction a cycle, up to fifteen
    repeat (24) @(posedge ck_div);
    standby = 1'b1;
    repeat (4) @(posedge ck_div);
    read_l(l);
    reg_read(ADDR_COARSE, c);
    reg_read(ADDR_X, x);
    reg_read(ADDR_U, u);
    if (u != 16'd60 || c != 16'd15 || l != c * u + x || l < 995 || l > 1005) ok = 1'b0;
    $sformat(d, "after preset 1000/60: L=%0d C=%0d x=%0d U=%0d", l, c, x, u);
    verdict("registers", ok, d);
    check_clean("registers");
  endtask

  string which;

  initial begin
    if (!$value$plusargs("case=%s", which)) which = "preset";
    if ($test$plusargs("slow_settle")) plant.settle_ps = 1060.0;
    if (which == "preset")             case_preset();
    else if (which == "acq_3g2")       case_acquire("acq_3g2", 312.5, 1'b0);
    else if (which == "acq_1g6")       case_acquire("acq_1g6", 625.0, 1'b0);
    else if (which == "acq_1g6_alias") case_acquire("acq_1g6_alias", 625.0, 1'b1);
    else if (which == "cal_fail")      case_cal_fail();
    else if (which == "acq_fallback")  case_acquire("acq_fallback", 900.0, 1'b0);
    else if (which == "acq_x1_zero")   case_x1_zero();
    else if (which == "standby_near")  case_standby("standby_near", 313.5, 1'b0, 1'b0);
    else if (which == "standby_far")   case_standby("standby_far", 400.0, 1'b0, 1'b1);
    else if (which == "standby_reacquire")
      case_standby("standby_reacquire", 312.5, 1'b1, 1'b1);
    else if (which == "drift_up")
      case_standby("drift_up", 312.5 + 8 * 4 * plant.fine_ps, 1'b0, 1'b0, 40);
    else if (which == "drift_down")
      case_standby("drift_down", 312.5 - 8 * 4 * plant.fine_ps, 1'b0, 1'b0, 40);
    else if (which == "drift_outside")
      case_standby("drift_outside", 312.5 + 20 * 4 * plant.fine_ps, 1'b0, 1'b1);
    else if (which == "refine")        case_refine();
    else if (which == "rate_change")   case_rate_change("rate_change", 1'b0);
    else if (which == "rate_change_reacquire")
      case_rate_change("rate_change_reacquire", 1'b1);
    else if (which == "standby_search")
      case_standby_acquiring("standby_search", S_SEARCH1);
    else if (which == "standby_calibration")
      case_standby_acquiring("standby_calibration", S_SEARCH2);
    else if (which == "c1_one")        case_c1_one();
    else if (which == "acq_c15")       case_acquire("acq_c15", 860.0, 1'b0);
    else if (which == "slew")          case_slew();
    else if (which == "limit")         case_limit();
    else if (which == "registers")     case_registers();
    else                               verdict(which, 1'b0, "unknown case");
    $display("cases: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #600_000_000;
    verdict(which, 1'b0, "timeout");
    $finish;
  end

endmodule
