`timescale 1ps/1ps

module ks_line_model (
  input  logic [3:0]  coarse,
  input  logic [7:0]  step_sel,
  input  logic [15:0] fine_th,
  input  logic        half,
  output logic        pd_late
);

  // segment table in ps
  real t_min_ps  = 40.0;
  real unit_ps   = 12.0;
  real step_ps   = 8.5;
  real fine_ps   = 0.53;
  real half_ps   = 0.265;

  // pd_late is unknown from a code change until the settled sample is retimed
  real settle_ps = 1000.0;
  real period_ps = 312.5;
  bit  alias_half = 1'b0;

  // supply ripple on the whole line, ps peak and its phase in turns at time 0
  real ripple_ps = 0.0;
  real ripple_period_ps = 10000.0;
  real ripple_phase = 0.0;

  int  code_gen = 0;
  int  settled_gen = -1;
  real t_code = 0.0;
  int  bad_code = 0;
  int  env_rev = 0;

  function automatic real segment_delay(input logic [3:0] c, input logic [7:0] sel,
                                        input logic [15:0] th, input logic h);
    real d;
    int  ones;
    d = t_min_ps;
    for (int i = 0; i < 4; i++)
      if (c[i]) d = d + unit_ps * (1 << i);
    for (int i = 0; i < 8; i++)
      if (sel[i]) d = d + step_ps * i;
    ones = 0;
    for (int i = 0; i < 16; i++)
      if (th[i]) ones++;
    d = d + fine_ps * ones;
    if (h) d = d + half_ps;
    return d;
  endfunction

  function automatic bit code_legal(input logic [7:0] sel, input logic [15:0] th);
    int ones;
    ones = 0;
    for (int i = 0; i < 8; i++)
      if (sel[i]) ones++;
    if (ones != 1) return 1'b0;
    for (int i = 1; i < 16; i++)
      if (th[i] && !th[i - 1]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit late_for(input real line);
    real phase;
    if (!alias_half) return line > period_ps;
    // with aliasing the detector also reads late below half a period
    phase = line - period_ps * $floor(line / period_ps);
    return phase < period_ps / 2.0;
  endfunction

  // segment delay of the code now applied, worked out once per code change
  real applied_ps = 0.0;

  function automatic real line_delay();
    return 4.0 * applied_ps
           + ripple_ps * $sin(6.283185307 * ($realtime / ripple_period_ps + ripple_phase));
  endfunction

  task automatic set_period(input real t);
    period_ps = t;
    env_rev++;
  endtask

  task automatic settle(input int gen);
    #(settle_ps);
    if (gen == code_gen) begin
      pd_late = late_for(line_delay());
      settled_gen = gen;
    end
  endtask

  logic [28:0] code;

  always @(coarse or step_sel or fine_th or half) begin
    code_gen++;
    t_code = $realtime;
    pd_late = 1'bx;
    code = {coarse, step_sel, fine_th, half};
    applied_ps = segment_delay(coarse, step_sel, fine_th, half);
    if (!$isunknown(code) && !code_legal(step_sel, fine_th))
      bad_code++;
    fork
      settle(code_gen);
    join_none
  end

  // under ripple the detector takes a new decision every input cycle
  always begin
    wait (ripple_ps != 0.0);
    #(period_ps);
    if (ripple_ps != 0.0 && settled_gen == code_gen) pd_late = late_for(line_delay());
  end

  // a new period leaves the old sample in place until the new one has settled
  always @(env_rev)
    fork
      settle(code_gen);
    join_none

endmodule
