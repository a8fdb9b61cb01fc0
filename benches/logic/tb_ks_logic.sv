`timescale 1ps/1fs

module tb_ks_logic;

  localparam logic [3:0] ADDR_MODE = 4'h0;
  localparam logic [3:0] ADDR_U      = 4'h6;
  localparam logic [3:0] ADDR_STATUS = 4'h7;
  localparam int         U_RESET     = 48;
  localparam int         S_TRACK     = 5;
  localparam int         S_RESEARCH  = 6;
  localparam int         S_REFINE    = 7;

  localparam int LOCK_CYCLES   = 384;
  localparam int RELOCK_CYCLES = 160;

  // ck_div cycles
  localparam int REFINE_START_CYCLES = 8;
  localparam int CASE_CYCLES         = 60000;

  logic        rst_n = 1'b0;
  logic        standby = 1'b0;
  logic [3:0]  reg_addr = ADDR_U;
  logic [15:0] reg_wdata = 16'h0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;
  logic        slave_hold, latch_open;
  logic        ck_in, ck_div;
  logic        pd_plant;
  logic        pd_replay = 1'b0;
  bit          replay = 1'b0;
  logic        pd_late;

  assign pd_late = replay ? pd_replay : pd_plant;

  ks_ctrl dut (
    .ck_div, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th,
    .half, .pd_late
  );

  // fault for the self-test: latch_open registered from the next state alone, so
  // that it falls on the edge that moves the code
  bit   open_with_code = 1'b0;
  logic open_from_state = 1'b1;
  logic plant_open;

  always @(posedge ck_div or negedge rst_n)
    if (!rst_n) open_from_state <= 1'b1;
    else        open_from_state <= dut.d.state != S_TRACK && dut.d.state != S_REFINE;

  assign plant_open = open_with_code ? open_from_state : latch_open;

  ks_plant plant (
    .coarse, .step_sel, .fine_th, .half, .slave_hold, .latch_open(plant_open), .standby, .ck_in,
    .ck_div, .pd_late(pd_plant)
  );

  string name;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input string what, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %s %s: %s", ok ? "PASS" : "FAIL", name, what, detail);
  endtask

  // code on the ports

  function automatic int port_x();
    int k;
    k = 0;
    for (int i = 0; i < 8; i++)
      if (step_sel[i]) k = i;
    return 32 * k + 2 * $countones(fine_th) + half;
  endfunction

  function automatic int u_now();
    return (reg_addr == ADDR_U && !$isunknown(reg_rdata)) ? int'(reg_rdata) : -1;
  endfunction

  // line of a linear code as the logic maps it
  function automatic real line_of(input int l, input int u);
    int c, x;
    if (l < 0) l = 0;
    c = l / u;
    if (c > 15) c = 15;
    x = l - c * u;
    if (x > 256) x = 256;
    return plant.line_at(c, x);
  endfunction

  // The code sits on a crossing of the given multiple of the period, with a
  // neighbour on the other side. Neighbours are taken both ways because a fold
  // in the curve puts a crossing below a code as well as above it.
  function automatic bit at_crossing(input int l, input int u, input int periods);
    real target, below, here, above;
    target = periods * plant.period_ps;
    below = line_of(l - 1, u) - target;
    here = line_of(l, u) - target;
    above = line_of(l + 1, u) - target;
    return (below <= 0.0) != (here <= 0.0) || (here <= 0.0) != (above <= 0.0);
  endfunction

  function automatic bit brackets(input int c, input int x, input int u, input int periods);
    return at_crossing(c * u + x, u, periods);
  endfunction

  // unknown outputs

  bit          watching = 1'b0;
  int          unknowns = 0;
  logic [49:0] outputs;

  always @(reg_rdata or locked or cal_fail or lock_lost or coarse or step_sel or fine_th
           or half or slave_hold or latch_open or ck_div) begin
    // copied first, because $isunknown on a bare concatenation gives false hits in Icarus
    outputs = {reg_rdata, locked, cal_fail, lock_lost, slave_hold, latch_open, coarse, step_sel,
               fine_th, half};
    if (watching && $isunknown(outputs)) unknowns++;
  end

  // acquisition seen on the ports
  // phase: 0 ramp, 1 first search, 2 calibration search, 3 after acquisition or cal_fail
  int phase = 3;
  int ramp_top = 0;
  int seen_c1 = -1;
  int search_c = -1;
  int acquisitions = 0;
  int top_coarse_after = 0;
  int last_c = 0, last_x = 0;
  logic [28:0] port_code;

  // The code is copied before $isunknown for the same reason as the outputs above.
  // A false hit here skips the edge on which a failed search starts tracking.
  always @(posedge ck_div) begin
    #1;
    port_code = {coarse, step_sel, fine_th, half};
    if (rst_n && !$isunknown(port_code)) begin
      if (coarse == 4'd0 && port_x() == 0 && !(last_c == 0 && last_x == 0 && phase == 0)) begin
        phase = 0;
        ramp_top = 0;
        acquisitions++;
      end else if (phase == 0 && port_x() == 0) begin
        if (coarse > ramp_top) ramp_top = coarse;
      end else if (phase == 0) begin
        phase = 1;
        search_c = coarse;
        seen_c1 = (coarse == ramp_top) ? 16 : ramp_top;
        top_coarse_after = coarse;
      end else if (phase == 1 && coarse == search_c - 1) begin
        phase = 2;
      end else if ((phase == 1 || phase == 2) && cal_fail === 1'b1) begin
        phase = 3;
      end else if (phase == 2 && coarse >= search_c) begin
        phase = 3;
      end
      if (phase != 0 && coarse > top_coarse_after) top_coarse_after = coarse;
      last_c = coarse;
      last_x = port_x();
    end
  end

  // The slave latch must be transparent in reset, acquisition, re-search and
  // standby, from the edge on which the synchronised standby takes effect, and
  // held exactly while refinement runs.
  int latch_shut = 0;
  int hold_wrong = 0;
  int standby_edges = 0;

  always @(posedge ck_div) begin
    standby_edges = standby ? standby_edges + 1 : 0;
    #2;
    if (watching && (!rst_n || phase == 0 || phase == 1 || phase == 2 || standby_edges >= 3
                     || dut.q.state == S_RESEARCH) && latch_open !== 1'b1)
      latch_shut++;
    if (watching && rst_n && slave_hold !== (dut.q.state == S_REFINE))
      hold_wrong++;
  end

  // the slave's code must bracket the edge while locked

  int  slave_misses = 0;
  real strobe_error_ps = 0.0;
  int  lock_periods = 1;
  bit  strobe_checking = 1'b1;

  always @(posedge ck_div) begin
    #2;
    if ((locked === 1'b1 || slave_hold === 1'b1) && rst_n && strobe_checking) begin
      real error;
      error = plant.slave_ps - lock_periods * plant.period_ps / 4.0
              + plant.offset_ps / 4.0;
      if ($abs(error) > $abs(strobe_error_ps)) strobe_error_ps = error;
      if (!slave_within()) slave_misses++;
    end
  end

  // U as last read on the port, for the edges on which a register write holds the address
  int last_u = -1;

  function automatic bit slave_within();
    int  u, c, x;
    u = u_now();
    if (u > 0) last_u = u;
    else if (reg_we === 1'b1) u = last_u;
    if (u <= 0) return 1'b0;
    c = plant.slave_code[28:25];
    x = 0;
    for (int i = 0; i < 8; i++)
      if (plant.slave_code[17 + i]) x = 32 * i;
    x = x + 2 * $countones(plant.slave_code[16:1]) + plant.slave_code[0];
    return brackets(c, x, u, lock_periods);
  endfunction

  // expected acquisition on the plant: the ramp's C1, both searches and U

  int  expect_c1, expect_x1, expect_x2, expect_u;
  bit  expect_fail;
  bit  refined_now = 1'b0;

  // successive approximation: a trial that reads early stays in the result
  function automatic int search_result(input int c, input int top);
    int result;
    result = 0;
    for (int mask = (top + 1) / 2; mask > 0; mask = mask / 2)
      if (!plant.late_at(c, result | mask)) result = result | mask;
    return result;
  endfunction

  task automatic expect_acquisition();
    bit low, wide;
    int top;
    low = 1'b0;
    expect_c1 = 16;
    for (int c = 0; c < 16; c++) begin
      if (plant.late_at(c, 0) && low) begin
        expect_c1 = c;
        break;
      end
      if (!plant.late_at(c, 0)) low = 1'b1;
    end
    wide = expect_c1 == 16;
    top = wide ? 255 : 127;
    expect_x1 = search_result(wide ? 15 : expect_c1 - 1, top);
    expect_x2 = (wide || expect_c1 >= 2) ? search_result(wide ? 14 : expect_c1 - 2, top) : 0;
    expect_u = expect_x2 - expect_x1;
    expect_fail = (!wide && expect_c1 < 2) || expect_x1 == top || expect_x2 == 0
                  || expect_x2 == top || expect_u <= 0 || expect_u >= 128;
    if (expect_fail) expect_u = U_RESET;
    refined_now = 1'b0;
  endtask

  // expected refinement from the lock code: the edges at its coarse code and the
  // one below, or one lower where x is within two fine steps of the carry

  int  refine_c1, refine_x1, refine_x2, expect_refined_u;
  bit  expect_refine_fail;

  task automatic expect_refinement(input int c, input int x);
    bit wide;
    int top;
    wide = c == 15;
    top = wide ? 255 : 127;
    refine_c1 = (wide || x >= 4 || c == 1) ? c : c - 1;
    refine_x1 = refine_c1 >= 1 ? search_result(refine_c1, top) : 0;
    refine_x2 = refine_c1 >= 1 ? search_result(refine_c1 - 1, top) : 0;
    expect_refined_u = refine_x2 - refine_x1;
    expect_refine_fail = refine_c1 < 1 || refine_x1 == top || refine_x2 == top
                         || expect_refined_u <= 0 || expect_refined_u >= 128;
  endtask

  // stimulus helpers

  task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ck_div);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ck_div);
    reg_we = 1'b0;
    reg_addr = ADDR_U;
  endtask

  // registers are read between edges, so every check at a rising edge still sees U
  task automatic read_register(input logic [3:0] addr, output logic [15:0] value);
    @(negedge ck_div);
    reg_addr = addr;
    #1;
    value = reg_rdata;
    reg_addr = ADDR_U;
    #1;
  endtask

  task automatic read_status(output logic [15:0] status);
    read_register(ADDR_STATUS, status);
  endtask

  task automatic release_reset();
    @(negedge ck_div);
    rst_n = 1'b1;
    watching = 1'b1;
  endtask

  task automatic wait_locked(input int limit_cycles, output bit ok, output longint cycles);
    longint start;
    start = plant.cycles;
    ok = 1'b0;
    while (plant.cycles - start <= limit_cycles + 64) begin
      @(posedge ck_div);
      #1;
      if (locked === 1'b1) begin
        ok = 1'b1;
        break;
      end
    end
    cycles = plant.cycles - start;
  endtask

  // Refinement is due once after every full acquisition that calibrated. The master
  // code leaves the lock code while the slave holds it, so the bench waits for the
  // end before it disturbs the loop.
  int refined_acquisition = 0;
  int refinements = 0;
  // a refinement takes 11,779 ck_div cycles, 13,461 at C = 15
  int refine_limit = 15000;

  task automatic finish_refinement();
    bit          started, slave_moved, returned;
    int          waited, cycles, unlocked, moves, first_move, lock_c, lock_x, u_before, u;
    int          previous_c, previous_x;
    logic [28:0] slave_start;
    logic [15:0] status_start, status_end;
    string       what;
    if (acquisitions == refined_acquisition || cal_fail !== 1'b0) return;
    refinements++;
    what = "refinement";
    if (refinements > 1) what = $sformatf("refinement%0d", refinements);
    lock_c = coarse;
    lock_x = port_x();
    u_before = u_now();
    expect_refinement(lock_c, lock_x);

    waited = 0;
    while (slave_hold !== 1'b1 && waited < REFINE_START_CYCLES) begin
      @(posedge ck_div);
      #1;
      waited++;
    end
    started = slave_hold === 1'b1 && coarse == lock_c && port_x() == lock_x;
    slave_start = plant.slave_code;
    read_status(status_start);

    cycles = 0;
    unlocked = 0;
    moves = 0;
    first_move = 0;
    slave_moved = 1'b0;
    previous_c = lock_c;
    previous_x = lock_x;
    returned = 1'b0;
    while (started && cycles < refine_limit) begin
      @(posedge ck_div);
      #1;
      cycles++;
      if (slave_hold !== 1'b1) begin
        returned = coarse == previous_c && port_x() == previous_x;
        break;
      end
      if (locked !== 1'b1 || lock_lost !== 1'b0 || latch_open !== 1'b0) unlocked++;
      if (plant.slave_code !== slave_start) slave_moved = 1'b1;
      if (coarse != previous_c || port_x() != previous_x) begin
        if (moves == 0) first_move = cycles;
        moves++;
      end
      previous_c = coarse;
      previous_x = port_x();
    end
    if (slave_hold === 1'b0) refined_acquisition = acquisitions;
    read_status(status_end);
    u = u_now();

    refined_now = !expect_refine_fail;
    check(what, started && slave_hold === 1'b0 && unlocked == 0 && !slave_moved && returned
          && first_move == 1 && status_start[6:4] == S_REFINE && status_start[8]
          && !status_start[9] && !status_start[11] && status_end[6:4] == S_TRACK
          && !status_end[8] && status_end[9] && status_end[10] == expect_refine_fail
          && !status_end[11] && status_end[0]
          && (expect_refine_fail ? u == u_before
              : u >= expect_refined_u - 1 && u <= expect_refined_u + 1)
          && brackets(coarse, port_x(), u, lock_periods),
          $sformatf("slave_hold rose %0d cycles after lock and fell %0d cycles later (limit %0d), first move on cycle %0d, %0d moves, %0d cycles unlocked or with the latch open, slave %0s, STATUS %h then %h; edges at C=%0d and %0d, plant x1=%0d x2=%0d U=%0d%0s, U %0d to %0d, lock code C=%0d x=%0d, code after C=%0d x=%0d",
                    waited, cycles, refine_limit, first_move, moves, unlocked,
                    slave_moved ? "moved" : "held", status_start, status_end, refine_c1,
                    refine_c1 - 1, refine_x1, refine_x2, expect_refined_u,
                    expect_refine_fail ? " (refinement cannot succeed)" : "", u_before, u,
                    lock_c, lock_x, coarse, port_x()));
  endtask

  // after lock: refinement must end, and the lock must stay
  bit lost_allowed = 1'b0;

  task automatic hold_lock(input int windows, output bit ok, output string detail);
    int lost, u;
    finish_refinement();
    lost = 0;
    repeat (4 * windows) begin
      @(posedge ck_div);
      #1;
      if ((lock_lost !== 1'b0 && !lost_allowed) || locked !== 1'b1 || latch_open !== 1'b0
          || slave_hold !== 1'b0 || !brackets(coarse, port_x(), u_now(), lock_periods))
        lost++;
    end
    u = u_now();
    ok = lost == 0;
    $sformat(detail, "%0d of %0d cycles unlocked, lost, held, with the latch open or off the edge, lock_lost=%b, C=%0d x=%0d U=%0d line %.2f ps for %0d x %.3f ps",
             lost, 4 * windows, lock_lost, coarse, port_x(), u,
             line_of(coarse * u + port_x(), u), lock_periods, plant.period_ps);
  endtask

  bit must_calibrate = 1'b0;

  task automatic check_acquisition(input string what);
    int u, u_expected;
    string refined;
    u = u_now();
    u_expected = refined_now ? expect_refined_u : expect_u;
    refined = "";
    if (refined_now)
      refined = $sformatf(", refined x1=%0d x2=%0d U=%0d", refine_x1, refine_x2, expect_refined_u);
    if (must_calibrate)
      check({what, "_calibrates"}, !expect_fail && cal_fail === 1'b0,
            $sformatf("cal_fail=%b, plant C1=%0d x1=%0d x2=%0d", cal_fail, expect_c1, expect_x1,
                      expect_x2));
    check({what, "_c1"}, seen_c1 == expect_c1,
          $sformatf("ramp stopped at C1=%0d, plant %0d (16 for no edge)", seen_c1, expect_c1));
    if (expect_fail)
      check({what, "_cal"}, cal_fail === 1'b1 && u == U_RESET,
            $sformatf("cal_fail=%b U=%0d, plant x1=%0d x2=%0d, calibration cannot succeed",
                      cal_fail, u, expect_x1, expect_x2));
    else
      check({what, "_cal"}, cal_fail === 1'b0 && u >= u_expected - 1 && u <= u_expected + 1,
            $sformatf("cal_fail=%b U=%0d, plant x1=%0d x2=%0d U=%0d%0s (within one code)",
                      cal_fail, u, expect_x1, expect_x2, expect_u, refined));
  endtask

  // lock from reset

  task automatic case_lock();
    bit ok, held;
    longint cycles;
    string detail;
    expect_acquisition();
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    check("lock", ok && cycles <= LOCK_CYCLES,
          $sformatf("locked %0d input cycles after reset release (limit %0d) at T %.3f ps, offset %.1f ps",
                    cycles, LOCK_CYCLES, plant.period_ps, plant.offset_ps));
    check_acquisition("acquisition");
    hold_lock(16, held, detail);
    check("hold", held, detail);
    check_acquisition("after_hold");
  endtask

  // the line is shorter than half a period at C = 0, so the ramp must pass the half-period crossing
  task automatic case_half_period();
    int crossing;
    crossing = -1;
    for (int c = 1; c < 16 && crossing < 0; c++)
      if (!plant.late_at(c, 0)) crossing = c;
    check("high_start", plant.late_at(0, 0) && crossing > 0,
          $sformatf("line %.2f ps at C = 0 against T/2 %.3f ps, first early code C=%0d",
                    plant.line_at(0, 0), plant.period_ps / 2.0, crossing));
    case_lock();
    check("skip", seen_c1 > crossing,
          $sformatf("C1=%0d above the half-period crossing at C=%0d", seen_c1, crossing));
  endtask

  // the edge between x = 0 and x = 1 at C1 - 1
  task automatic case_x1_zero();
    real period;
    period = 0.0;
    for (int c = 1; c < 15 && period == 0.0; c++) begin
      plant.period_ps = (plant.line_at(c, 0) + plant.line_at(c, 1)) / 2.0;
      if (plant.period_ps >= 312.5 && plant.period_ps <= 625.0) begin
        expect_acquisition();
        if (expect_c1 == c + 1 && expect_x1 == 0 && !expect_fail) period = plant.period_ps;
      end
    end
    check("edge", period > 0.0, $sformatf("T %.3f ps puts the edge at x1 = 0, C1=%0d", period,
                                          expect_c1));
    plant.period_ps = period > 0.0 ? period : 312.5;
    case_lock();
  endtask

  // calibration fails: cal_fail, U at its reset value, no wrap, tracking goes on
  task automatic case_cal_fail();
    bit ok;
    longint cycles, start;
    int flag_c, flag_x, first_c, first_x;
    expect_acquisition();
    check("plant", expect_fail, $sformatf("plant C1=%0d x1=%0d x2=%0d", expect_c1, expect_x1,
                                          expect_x2));
    release_reset();
    start = plant.cycles;
    ok = 1'b0;
    while (!ok && plant.cycles - start < 4 * LOCK_CYCLES) begin
      @(posedge ck_div);
      #1;
      ok = cal_fail === 1'b1;
    end
    cycles = plant.cycles - start;
    flag_c = coarse;
    flag_x = port_x();
    check("flag", ok && cycles <= LOCK_CYCLES,
          $sformatf("cal_fail after %0d input cycles", cycles));
    repeat (32) @(posedge ck_div);
    #1;
    first_c = coarse;
    first_x = port_x();
    repeat (400) @(posedge ck_div);
    #1;
    check_acquisition("acquisition");
    check("no_wrap", top_coarse_after <= (expect_c1 == 16 ? 15 : expect_c1),
          $sformatf("highest coarse code since the ramp ended C=%0d, C1=%0d", top_coarse_after,
                    expect_c1));
    check("tracking", brackets(coarse, port_x(), U_RESET, 1) && lock_lost === 1'b0,
          $sformatf("C=%0d x=%0d line %.2f ps for T %.3f ps, locked=%b lock_lost=%b; the search ended at C=%0d x=%0d (line %.2f ps) and 32 ck_div cycles later the code was C=%0d x=%0d (line %.2f ps)",
                    coarse, port_x(), line_of(coarse * U_RESET + port_x(), U_RESET),
                    plant.period_ps, locked, lock_lost, flag_c, flag_x,
                    plant.line_at(flag_c, flag_x), first_c, first_x,
                    plant.line_at(first_c, first_x)));
  endtask

  // standby with the line drifting by a number of fine steps (two codes a fine step)
  task automatic case_standby_drift(input int fine_steps);
    bit ok, held;
    longint cycles;
    string detail;
    expect_acquisition();
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    hold_lock(8, held, detail);
    drift_exit(fine_steps, "");
  endtask

  // A standby spell in which the line drifts, then the exit. Within the re-search
  // window the loop must relock without a full acquisition.
  task automatic drift_exit(input int fine_steps, input string prefix);
    bit ok, held, within_window;
    longint cycles, start;
    int u, l_before, l_after, low, high, acquisitions_before;
    string detail;
    u = u_now();
    l_before = coarse * u + port_x();
    @(negedge ck_div);
    standby = 1'b1;
    repeat (8) @(posedge ck_div);
    check({prefix, "standby"}, locked === 1'b0, $sformatf("locked=%b in standby", locked));
    plant.offset_ps = plant.offset_ps - (line_of(l_before + 2 * fine_steps, u) - line_of(l_before, u));
    repeat (32) @(posedge ck_div);
    acquisitions_before = acquisitions;
    low = l_before;
    high = l_before;
    @(negedge ck_div);
    standby = 1'b0;
    start = plant.cycles;
    ok = 1'b0;
    while (!ok && plant.cycles - start <= LOCK_CYCLES + 64) begin
      @(posedge ck_div);
      #1;
      if (coarse * u + port_x() < low) low = coarse * u + port_x();
      if (coarse * u + port_x() > high) high = coarse * u + port_x();
      ok = locked === 1'b1;
    end
    cycles = plant.cycles - start;
    within_window = fine_steps <= 16 && fine_steps >= -16;
    if (within_window)
      check({prefix, "relock"}, ok && cycles <= RELOCK_CYCLES && acquisitions == acquisitions_before,
            $sformatf("drift of %0d fine steps: relocked %0d input cycles after standby (limit %0d), L %0d..%0d around %0d, full acquisitions %0d",
                      fine_steps, cycles, RELOCK_CYCLES, low, high, l_before,
                      acquisitions - acquisitions_before));
    else
      check({prefix, "reacquire"}, ok && cycles <= LOCK_CYCLES && acquisitions == acquisitions_before + 1,
            $sformatf("drift of %0d fine steps: full acquisition %0d, locked %0d input cycles after standby (limit %0d)",
                      fine_steps, acquisitions - acquisitions_before, cycles, LOCK_CYCLES));
    hold_lock(16, held, detail);
    l_after = coarse * u_now() + port_x();
    check({prefix, "hold"}, held, detail);
    if (within_window)
      check({prefix, "moved"}, l_after - l_before >= 2 * fine_steps - 2 && l_after - l_before <= 2 * fine_steps + 2,
            $sformatf("L from %0d to %0d, %0d codes for %0d expected", l_before, l_after,
                      l_after - l_before, 2 * fine_steps));
  endtask

  // A rate change in standby, with reacquire written before standby, in it, or
  // not at all, and optionally a second standby exit with a drift after the lock
  // at the new rate, which the re-search must take.
  task automatic case_rate_change(input real new_period, input string reacquire,
                                  input int second_drift);
    bit ok, held, armed;
    longint cycles;
    int acquisitions_before, lock_c, lock_x, u;
    logic [15:0] mode;
    string detail;
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    hold_lock(8, held, detail);
    check("first_lock", ok && held, detail);
    if (reacquire == "before") begin
      acquisitions_before = acquisitions;
      reg_write(ADDR_MODE, 16'h0002);
      hold_lock(8, held, detail);
      read_register(ADDR_MODE, mode);
      armed = held && acquisitions == acquisitions_before && mode == 16'h0002;
      check("armed", armed,
            $sformatf("after the MODE write: MODE %h, full acquisitions %0d, %s", mode,
                      acquisitions - acquisitions_before, detail));
    end
    @(negedge ck_div);
    standby = 1'b1;
    repeat (8) @(posedge ck_div);
    if (reacquire == "") lock_periods = $rtoi(plant.period_ps / new_period + 0.5);
    plant.period_ps = new_period;
    if (reacquire == "during") reg_write(ADDR_MODE, 16'h0002);
    repeat (32) @(posedge ck_div);
    expect_acquisition();
    acquisitions_before = acquisitions;
    @(negedge ck_div);
    standby = 1'b0;
    wait_locked(LOCK_CYCLES, ok, cycles);
    if (reacquire != "") begin
      lock_c = coarse;
      lock_x = port_x();
      u = u_now();
      check("reacquire", ok && cycles <= LOCK_CYCLES && acquisitions == acquisitions_before + 1,
            $sformatf("full acquisitions %0d, locked %0d input cycles after standby (limit %0d)",
                      acquisitions - acquisitions_before, cycles, LOCK_CYCLES));
      check("one_period", ok && brackets(lock_c, lock_x, u, 1) && !brackets(lock_c, lock_x, u, 2),
            $sformatf("locked at C=%0d x=%0d U=%0d, line %.2f ps for T %.3f ps (%.3f periods)",
                      lock_c, lock_x, u, line_of(lock_c * u + lock_x, u), plant.period_ps,
                      line_of(lock_c * u + lock_x, u) / plant.period_ps));
      read_register(ADDR_MODE, mode);
      check("cleared", mode == 16'h0000, $sformatf("MODE %h after the exit", mode));
      check_acquisition("acquisition");
      lock_periods = 1;
    end else begin
      // Without reacquire the re-search stays near the old line, a whole number of new
      // periods. Its first decisions read the detector before a line of two periods has
      // settled, so a tracking walk that raises lock_lost is allowed on the way.
      lost_allowed = 1'b1;
      check("relock", ok && acquisitions == acquisitions_before,
            $sformatf("re-search only (full acquisitions %0d), locked after %0d input cycles at %0d periods",
                      acquisitions - acquisitions_before, cycles, lock_periods));
    end
    hold_lock(16, held, detail);
    check("hold", held, detail);
    if (second_drift != 0) drift_exit(second_drift, "second_");
  endtask

  // standby while searching (phase 1) or calibrating (phase 2): the exit runs full acquisition
  task automatic case_standby_acquiring(input int during);
    bit ok, held;
    longint cycles;
    int acquisitions_before;
    string detail;
    expect_acquisition();
    release_reset();
    wait (phase == during);
    repeat (4) @(posedge ck_div);
    check("entered", phase == during, $sformatf("standby in phase %0d", phase));
    @(negedge ck_div);
    standby = 1'b1;
    repeat (40) @(posedge ck_div);
    acquisitions_before = acquisitions;
    @(negedge ck_div);
    standby = 1'b0;
    wait_locked(LOCK_CYCLES, ok, cycles);
    check("reacquire", ok && cycles <= LOCK_CYCLES && acquisitions == acquisitions_before + 1,
          $sformatf("full acquisitions %0d after standby, locked %0d input cycles after it (limit %0d)",
                    acquisitions - acquisitions_before, cycles, LOCK_CYCLES));
    check_acquisition("acquisition");
    hold_lock(16, held, detail);
    check("hold", held, detail);
  endtask

  // Standby partway through refinement puts the master back on the lock code. The
  // exit re-searches around it and refines again from the new lock.
  task automatic case_standby_refine();
    bit ok, held, started, away, restored;
    longint cycles;
    int lock_c, lock_x, away_c, away_x, acquisitions_before;
    logic [15:0] status;
    string detail;
    expect_acquisition();
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    lock_c = coarse;
    lock_x = port_x();
    repeat (REFINE_START_CYCLES) @(posedge ck_div);
    #1;
    started = slave_hold === 1'b1;
    repeat (4000) @(posedge ck_div);
    #1;
    away_c = coarse;
    away_x = port_x();
    away = away_c != lock_c || away_x != lock_x;
    @(negedge ck_div);
    standby = 1'b1;
    repeat (8) @(posedge ck_div);
    #1;
    read_status(status);
    restored = coarse == lock_c && port_x() == lock_x;
    check("interrupted", started && away && restored && slave_hold === 1'b0
          && latch_open === 1'b1 && locked === 1'b0 && status[6:4] == 0 && !status[9],
          $sformatf("refinement %0s, C=%0d x=%0d before standby and C=%0d x=%0d in it against the lock code C=%0d x=%0d, slave_hold=%b latch_open=%b locked=%b, STATUS %h",
                    started ? "started" : "did not start", away_c, away_x, coarse, port_x(),
                    lock_c, lock_x, slave_hold, latch_open, locked, status));
    repeat (32) @(posedge ck_div);
    acquisitions_before = acquisitions;
    @(negedge ck_div);
    standby = 1'b0;
    wait_locked(LOCK_CYCLES, ok, cycles);
    check("relock", ok && cycles <= RELOCK_CYCLES && acquisitions == acquisitions_before,
          $sformatf("relocked %0d input cycles after standby (limit %0d), full acquisitions %0d",
                    cycles, RELOCK_CYCLES, acquisitions - acquisitions_before));
    hold_lock(16, held, detail);
    check("hold", held, detail);
    check_acquisition("acquisition");
  endtask

  // a period step too large to follow: sixteen moves one way raise lock_lost
  task automatic case_lock_lost(input real step_ps);
    bit ok, held, lost;
    longint cycles;
    int u, moves, l, l_last;
    string detail;
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    hold_lock(8, held, detail);
    u = u_now();
    l_last = coarse * u + port_x();
    // locked stays up while the loop slews, until lock_lost, so the strobe is off the edge then
    strobe_checking = 1'b0;
    plant.period_ps = plant.period_ps + step_ps;
    moves = 0;
    lost = 1'b0;
    repeat (400) begin
      @(posedge ck_div);
      #1;
      l = coarse * u + port_x();
      if (l != l_last) moves++;
      l_last = l;
      if (lock_lost === 1'b1) begin
        lost = 1'b1;
        break;
      end
    end
    check("lock_lost", lost && locked === 1'b0 && moves >= 15 && moves <= 16,
          $sformatf("lock_lost=%b locked=%b after %0d moves one way", lock_lost, locked, moves));
    repeat (600) @(posedge ck_div);
    #1;
    check("tracking", brackets(coarse, port_x(), u_now(), 1),
          $sformatf("C=%0d x=%0d line %.2f ps for T %.3f ps", coarse, port_x(),
                    line_of(coarse * u_now() + port_x(), u_now()), plant.period_ps));
  endtask

  // reset pulled in mid-run, off the clock edges
  task automatic case_reset_midrun();
    bit ok, held, reset_values;
    longint cycles;
    string detail;
    expect_acquisition();
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    hold_lock(8, held, detail);
    @(posedge ck_div);
    #337;
    rst_n = 1'b0;
    #1;
    reset_values = {coarse, step_sel, fine_th, half} === {4'h0, 8'h01, 16'h0000, 1'b0}
                   && locked === 1'b0 && cal_fail === 1'b0 && lock_lost === 1'b0;
    check("reset_values", reset_values,
          $sformatf("1 ps after reset: code %h/%h/%h/%b locked=%b cal_fail=%b lock_lost=%b",
                    coarse, step_sel, fine_th, half, locked, cal_fail, lock_lost));
    repeat (3) @(posedge ck_div);
    release_reset();
    wait_locked(LOCK_CYCLES, ok, cycles);
    check("relock", ok && cycles <= LOCK_CYCLES,
          $sformatf("locked %0d input cycles after the second release (limit %0d)", cycles,
                    LOCK_CYCLES));
    check_acquisition("acquisition");
    hold_lock(16, held, detail);
    check("hold", held, detail);
  endtask

  // replay of a sample file, with a trace to compare with the model's Controller

  // module level, because Icarus crashes on a queue inside an automatic task
  logic samples [$];
  logic standby_samples [$];

  // Each line holds a pd_late bit and an optional standby bit, and lines that
  // begin with # are comments, as the model's trace reads them.
  task automatic case_replay(input string path);
    int    handle, count, bad, fields, late_bit, standby_bit;
    string line;
    handle = $fopen(path, "r");
    bad = 0;
    if (handle != 0) begin
      while ($fgets(line, handle) > 0) begin
        if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
        standby_bit = 0;
        fields = $sscanf(line, "%d %d", late_bit, standby_bit);
        if (fields < 1 || late_bit < 0 || late_bit > 1 || standby_bit < 0 || standby_bit > 1)
          bad++;
        else begin
          samples.push_back(late_bit[0]);
          standby_samples.push_back(standby_bit[0]);
        end
      end
      $fclose(handle);
    end
    count = samples.size();
    check("samples", handle != 0 && bad == 0 && count > 0,
          $sformatf("%0d samples and %0d unreadable lines in %s", count, bad, path));
    if (count == 0) return;
    replay = 1'b1;
    pd_replay = samples[0];
    standby = standby_samples[0];
    release_reset();
    for (int edge_index = 0; edge_index < count; edge_index++) begin
      @(posedge ck_div);
      #1;
      $display("trace %0d %0d %0d %0d %0d", edge_index, coarse, port_x(), u_now(), locked);
      if (edge_index + 1 < count) begin
        pd_replay = samples[edge_index + 1];
        standby = standby_samples[edge_index + 1];
      end
    end
  endtask

  // a closed-loop run whose first-flop samples become a replay file
  task automatic case_record(input string path, input int edges);
    int handle;
    handle = $fopen(path, "w");
    release_reset();
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      @(posedge ck_div);
      $fdisplay(handle, "%0d %0d", pd_late === 1'b1, standby);
      #1;
    end
    $fclose(handle);
  endtask

  // common checks of every case

  task automatic check_clean();
    check("clean", unknowns == 0 && plant.illegal_codes == 0,
          $sformatf("%0d unknown outputs after reset release, %0d illegal codes, %0d unsettled decisions",
                    unknowns, plant.illegal_codes, plant.unsettled));
    if (!replay) begin
      check("latch", latch_shut == 0 && hold_wrong == 0 && plant.unsafe_closes == 0
            && plant.window_moves == 0,
            $sformatf("%0d ck_div cycles of reset, acquisition, re-search or standby with latch_open low, %0d with slave_hold off the refinement, %0d latch closes within %.0f ps of a code change, %0d code changes inside a tracking window, %0d tracking windows taken",
                      latch_shut, hold_wrong, plant.unsafe_closes, plant.latch_skew_ps,
                      plant.window_moves, plant.windows_taken));
      check("strobe", slave_misses == 0,
            $sformatf("%0d locked or held cycles with the slave off the edge, worst strobe error %.2f ps",
                      slave_misses, strobe_error_ps));
    end
  endtask

  string scenario, mem, path;
  real   value;
  int    count;

  initial begin
    if (!$value$plusargs("name=%s", name)) name = "unnamed";
    if (!$value$plusargs("case=%s", scenario)) scenario = "";
    if (!$value$plusargs("mem=%s", mem)) mem = "";
    if (mem != "") plant.load(mem);
    if ($value$plusargs("period=%f", value)) plant.period_ps = value;
    if ($value$plusargs("offset=%f", value)) plant.offset_ps = value;
    if ($value$plusargs("code_delay=%f", value)) plant.code_ps = value;
    if ($test$plusargs("random_unsettled")) plant.random_unsettled = 1'b1;
    if ($test$plusargs("inverted_detector")) plant.inverted = 1'b1;
    if ($test$plusargs("transparent_slave")) plant.transparent_slave = 1'b1;
    if ($test$plusargs("hold_unconnected")) plant.hold_unconnected = 1'b1;
    if ($test$plusargs("open_with_code")) open_with_code = 1'b1;
    if ($value$plusargs("window_cycle=%d", count)) plant.window_cycle = count;
    if ($value$plusargs("refine_limit=%d", count)) refine_limit = count;
    if ($test$plusargs("must_calibrate")) must_calibrate = 1'b1;
    if ($value$plusargs("seed=%d", count)) void'($urandom(count));

    repeat (4) @(posedge ck_div);

    if (scenario == "lock")                      case_lock();
    else if (scenario == "half_period")          case_half_period();
    else if (scenario == "x1_zero")              case_x1_zero();
    else if (scenario == "cal_fail")             case_cal_fail();
    else if (scenario == "standby_drift" && $value$plusargs("drift=%d", count))
      case_standby_drift(count);
    else if (scenario == "rate_change" && $value$plusargs("new_period=%f", value)) begin
      if (!$value$plusargs("reacquire=%s", path)) path = "";
      if (!$value$plusargs("second_drift=%d", count)) count = 0;
      if (path == "" || path == "before" || path == "during") case_rate_change(value, path, count);
      else check("scenario", 1'b0, {"no reacquire timing '", path, "'"});
    end
    else if (scenario == "standby_search")       case_standby_acquiring(1);
    else if (scenario == "standby_calibration")  case_standby_acquiring(2);
    else if (scenario == "standby_refine")       case_standby_refine();
    else if (scenario == "lock_lost" && $value$plusargs("step=%f", value))
      case_lock_lost(value);
    else if (scenario == "reset_midrun")         case_reset_midrun();
    else if (scenario == "replay" && $value$plusargs("samples=%s", path)) case_replay(path);
    else if (scenario == "record" && $value$plusargs("samples=%s", path)
             && $value$plusargs("edges=%d", count)) case_record(path, count);
    else check("scenario", 1'b0, {"no scenario '", scenario, "' with its options"});

    check_clean();
    $display("done %s: %0d checks, %0d failed", name, checks, failures);
    $finish;
  end

  // a case that hangs is cut off here and never reaches its done line
  initial begin
    repeat (CASE_CYCLES) @(posedge ck_div);
    $display("FAIL %s timeout: the case ran past %0d ck_div cycles", name, CASE_CYCLES);
    $finish;
  end

endmodule
