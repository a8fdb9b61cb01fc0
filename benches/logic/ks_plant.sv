`timescale 1ps/1fs

module ks_plant (
  input  logic [3:0]  coarse,
  input  logic [7:0]  step_sel,
  input  logic [15:0] fine_th,
  input  logic        half,
  input  logic        slave_hold,
  input  logic        latch_open,
  input  logic        standby,
  output logic        ck_in,
  output logic        ck_div,
  output logic        pd_late
);

  logic [19:0] delay_fs [0:4351];

  real period_ps = 312.5;
  real offset_ps = 0.0;
  real divider_ps = 25.0;
  real retime_ps = 25.0;
  // The code reaches the line 290 ps after the ck_div edge, just past the input edge
  // that follows it at 3.2 GHz, so the first settled decision comes 1.09 ns after the
  // edge. That covers the slowest settling at ss_hot (1.06 ns) with a little to spare.
  real code_ps = 290.0;

  // A latch that closes within 50 ps of a code change, about the skew of the code
  // and control wires, can keep a mix of old and new bits.
  real latch_skew_ps = 50.0;

  // unsettled decisions are unknown, or a seeded coin where the bench expects them
  bit  random_unsettled = 1'b0;
  bit  inverted = 1'b0;
  // input cycle of the latch window, counted modulo four from the one in which ck_div rises
  int  window_cycle = 0;

  // faults for the self-test: a latch transparent throughout, or one cut off from slave_hold
  bit  transparent_slave = 1'b0;
  bit  hold_unconnected = 1'b0;

  longint cycles = 0;
  int     code_changes = 0;
  int     illegal_codes = 0;
  int     unsettled = 0;
  int     stops = 0;
  logic [28:0] applied = 29'd0;
  logic [28:0] slave_code = 29'd0;
  real    slave_ps;
  real    applied_at = -1.0e9;
  real    closed_at = -1.0e9;
  int     unsafe_closes = 0;
  int     window_moves = 0;
  int     windows_taken = 0;

  initial begin
    ck_in = 1'b0;
    ck_div = 1'b0;
    pd_late = 1'bx;
  end

  // code decode

  function automatic bit legal(input logic [28:0] code);
    logic [7:0]  select;
    logic [15:0] therm;
    select = code[24:17];
    therm = code[16:1];
    if ($isunknown(code) || $countones(select) != 1) return 1'b0;
    return (therm & (therm + 16'd1)) == 16'd0;
  endfunction

  function automatic int raw_index(input logic [28:0] code);
    int c, k, f, h;
    c = code[28:25];
    k = 0;
    for (int i = 0; i < 8; i++)
      if (code[17 + i]) k = i;
    f = $countones(code[16:1]);
    h = code[0];
    return ((c * 8 + k) * 17 + f) * 2 + h;
  endfunction

  function automatic real segment_ps(input logic [28:0] code);
    return delay_fs[raw_index(code)] / 1000.0;
  endfunction

  // segment of a raw code: coarse C, step tap k, loads f, half h
  function automatic real raw_ps(input int c, input int k, input int f, input int h);
    return delay_fs[((c * 8 + k) * 17 + f) * 2 + h] / 1000.0;
  endfunction

  // segment of a linear code position (C, x), x in half fine steps
  function automatic real code_ps_at(input int c, input int x);
    if (x >= 256) return raw_ps(c, 7, 16, 0);
    return raw_ps(c, x / 32, (x % 32) / 2, x % 2);
  endfunction

  function automatic real line_at(input int c, input int x);
    return 4.0 * code_ps_at(c, x) + offset_ps;
  endfunction

  // detector: the line's edge samples the input clock, high is late
  function automatic bit late_at(input int c, input int x);
    real phase;
    phase = line_at(c, x) / period_ps;
    return phase - $floor(phase) < 0.5;
  endfunction

  task automatic load(input string path);
    for (int i = 0; i < 4352; i++) delay_fs[i] = 20'hx;
    $readmemh(path, delay_fs);
    for (int i = 0; i < 4352; i++)
      if ($isunknown(delay_fs[i]) || delay_fs[i] == 20'd0) begin
        $display("FAIL plant: %s has no delay at raw code %0d", path, i);
        $finish;
      end
  endtask

  // code path into the segments, transport delay

  logic [28:0] code_out;
  assign code_out = {coarse, step_sel, fine_th, half};

  always @(code_out) begin
    if (!legal(code_out)) illegal_codes++;
    applied <= #(code_ps) code_out;
  end

  // slave code latch, its controls on the same wires as the code

  logic open_in = 1'b1;
  logic hold_in = 1'b0;
  logic window = 1'b0;
  logic latch_enable;

  always @(latch_open) open_in <= #(code_ps) latch_open;
  always @(slave_hold) hold_in <= #(code_ps) slave_hold && !hold_unconnected;

  assign latch_enable = open_in !== 1'b0 || (hold_in !== 1'b1 && window) || transparent_slave;

  always @(applied or latch_enable)
    if (latch_enable) slave_code = applied;

  always @(applied) begin
    code_changes++;
    if ($realtime - closed_at < latch_skew_ps) unsafe_closes++;
    if (window && !open_in && !hold_in) window_moves++;
    applied_at = $realtime;
  end

  always @(negedge latch_enable) begin
    closed_at = $realtime;
    if ($realtime - applied_at < latch_skew_ps) unsafe_closes++;
  end

  always @(slave_code) if (legal(slave_code)) slave_ps = segment_ps(slave_code);

  // Standby stops the line and the detector, whose output holds a level even if
  // its last decision was unsettled, because the logic reads it until standby has
  // passed its synchroniser. From the exit until the first new decision the held
  // level is not to be trusted.

  always @(standby) begin
    stops++;
    if (standby && $isunknown(pd_late)) pd_late = 1'($urandom);
    if (!standby) pd_late = 1'bx;
  end

  // input clock and the divide-by-four

  // The latch window is the high half of the fourth input cycle of each ck_div
  // cycle, which the divider marks as code-stable. It opens here at the input's
  // rising edge, earlier than the netlist's two units after the first master
  // segment, so a code still moving in that cycle is caught.
  initial begin
    wait (period_ps > 0.0);
    forever begin
      ck_in = 1'b1;
      cycles++;
      if (cycles % 4 == 1) ck_div <= #(divider_ps) 1'b1;
      if (cycles % 4 == 3) ck_div <= #(divider_ps) 1'b0;
      if (!standby) fork launch(); join_none
      if (cycles % 4 == window_cycle && !standby) begin
        window = 1'b1;
        if (!open_in && !hold_in) windows_taken++;
      end
      #(period_ps / 2.0);
      ck_in = 1'b0;
      window = 1'b0;
      #(period_ps / 2.0);
    end
  end

  // One input edge through the line. A code change or a stop while the edge is in
  // flight leaves its decision unsettled. The retiming flop takes the sample on the
  // line's falling edge, half a period after it rises.
  task automatic launch();
    int   changes, stops_at_launch;
    real  line, half_period;
    bit   settled;
    logic decision;
    changes = code_changes;
    stops_at_launch = stops;
    half_period = period_ps / 2.0;
    settled = legal(applied);
    line = settled ? 4.0 * segment_ps(applied) + offset_ps : period_ps;
    #(line);
    decision = ck_in ^ inverted;
    settled = settled && changes == code_changes;
    #(half_period + retime_ps);
    if (stops != stops_at_launch) return;
    if (!settled) begin
      unsettled++;
      decision = random_unsettled ? 1'($urandom) : 1'bx;
    end
    pd_late = decision;
  endtask

endmodule
