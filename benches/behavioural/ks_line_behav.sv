`timescale 1fs/1fs

// Behavioural master line for the first closed loop in ngspice: four segments
// of a linear table, a transport delay on both edges. Bench only.

module ks_line_behav #(
  parameter real TMIN_PS = 40.0,
  parameter real UNIT_PS = 12.0,
  parameter real STEP_PS = 8.5,
  parameter real FINE_PS = 0.53
) (
  input  logic        ck,
  input  logic [28:0] code,      // {coarse, step_sel, fine_th, half}
  output logic        line_out   // ck_line
);

  real delay_fs;

  always @* begin
    delay_fs = TMIN_PS;
    for (int i = 0; i < 4; i++)
      if (code[25 + i]) delay_fs = delay_fs + UNIT_PS * (1 << i);
    for (int k = 0; k < 8; k++)
      if (code[17 + k]) delay_fs = delay_fs + STEP_PS * k;
    for (int i = 0; i < 16; i++)
      if (code[1 + i]) delay_fs = delay_fs + FINE_PS;
    if (code[0]) delay_fs = delay_fs + FINE_PS / 2.0;
    delay_fs = 4.0 * delay_fs * 1000.0;
  end

  initial line_out = 1'b0;

  always @(ck)
    line_out <= #(delay_fs) ck;

endmodule

// controller and behavioural line in one Icarus run, since d_cosim loads one libvvp
module ks_loop_behav (
  input  logic [2:0] loop_in,    // {ck_div, pd_late, ck}
  output logic [2:0] loop_out    // {ck_line, locked, lock_lost}
);

  logic        ck_div, pd_late, ck, ck_line;
  logic        rst_n, locked, cal_fail, lock_lost;
  logic [15:0] reg_rdata;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;

  assign {ck_div, pd_late, ck} = loop_in;
  assign loop_out = {ck_line, locked, lock_lost};

  ks_ctrl #(
    .MODE_PRESET_RESET(1'b1),
    .PRESET_L_RESET(12'(`KS_PRESET_L)),
    .PRESET_U_RESET(7'(`KS_PRESET_U))
  ) ctrl (
    .ck_div, .rst_n, .standby(1'b0), .reg_addr(4'h7), .reg_wdata(16'h0), .reg_we(1'b0),
    .reg_rdata, .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th, .half, .pd_late
  );

  ks_line_behav line (.ck, .code({coarse, step_sel, fine_th, half}), .line_out(ck_line));

  initial begin
    rst_n = 1'b1;
    #0 rst_n = 1'b0;
  end

  always @(posedge ck_div) rst_n <= 1'b1;

endmodule
