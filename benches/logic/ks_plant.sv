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

  // unsettled decisions are unknown, or a seeded coin where the bench expects them
  bit  random_unsettled = 1'b0;
  bit  inverted = 1'b0;
  bit  transparent_slave = 1'b0;

  longint cycles = 0;
  int     code_changes = 0;
  int     illegal_codes = 0;
  int     unsettled = 0;
  int     stops = 0;
  logic [28:0] applied = 29'd0;
  logic [28:0] slave_code = 29'd0;
  real    slave_ps;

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

  // slave code latch, shut while the slave is held outside acquisition
  always @(applied or slave_hold or latch_open) begin
    if (latch_open || !slave_hold || transparent_slave) slave_code = applied;
  end

  always @(applied) code_changes++;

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

  initial begin
    wait (period_ps > 0.0);
    forever begin
      ck_in = 1'b1;
      cycles++;
      if (cycles % 4 == 1) ck_div <= #(divider_ps) 1'b1;
      if (cycles % 4 == 3) ck_div <= #(divider_ps) 1'b0;
      if (!standby) fork launch(); join_none
      #(period_ps / 2.0);
      ck_in = 1'b0;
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
