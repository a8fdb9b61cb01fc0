`timescale 1ps/1ps

// d_cosim maps the first node of an XSPICE vector to the most significant bit
// of a port, and a port must not be wider than 32 bits. The output ports fill
// one output vector in the order they are declared, so ctl_latch takes the two
// nodes after the 32 of ctl_out.

`ifndef KS_PRESET_L
`define KS_PRESET_L 200
`endif
`ifndef KS_PRESET_U
`define KS_PRESET_U 45
`endif
// segment code of the preset, {coarse, step_sel, fine_th, half} (default: L 200, U 45)
`ifndef KS_PRESET_CODE
`define KS_PRESET_CODE 29'h80207FE
`endif
// delay of the code outputs from the ck_div edge seen here, in ps
`ifndef KS_CODE_DELAY_PS
`define KS_CODE_DELAY_PS 0
`endif

module ks_loop_cosim (
  input  logic [1:0]  ctl_in,    // {ck_div, pd_late}
  output logic [31:0] ctl_out,   // {coarse, step_sel, fine_th, half, locked, lock_lost, held}; held is the stop flag
  output logic [1:0]  ctl_latch  // {latch_open, slave_hold}
);

  localparam logic [2:0] STATE_TRACK = 3'd5;

  logic        ck_div, pd_late;
  logic        rst_n;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost;
  // latch_open falls once tracking has started, and slave_hold stays low, as
  // tracking from a preset runs no refinement
  logic        slave_hold, latch_open;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;
  logic        tracking;
  logic [2:0]  held_count;
  logic        held;

  assign pd_late = ctl_in[0];

  logic [28:0] code, code_late;

  // the line holds the preset code from time 0 until the loop tracks from it
  assign code = tracking ? {coarse, step_sel, fine_th, half} : 29'(`KS_PRESET_CODE);

  // The code reaches the analog top as late as the SDC lets the routed logic
  // deliver it. The nonblocking delay passes every change, however close.
  initial code_late = 29'(`KS_PRESET_CODE);

  always @(code) code_late <= #(`KS_CODE_DELAY_PS) code;

  assign ctl_out = {code_late, locked, lock_lost, held};
  assign ctl_latch = {latch_open, slave_hold};

  // boots into tracking from the preset, with the register port reading STATUS
  ks_ctrl #(
    .MODE_PRESET_RESET(1'b1),
    .PRESET_L_RESET(12'(`KS_PRESET_L)),
    .PRESET_U_RESET(7'(`KS_PRESET_U))
  ) ctrl (
    .ck_div, .rst_n, .standby(1'b0), .reg_addr(4'h7), .reg_wdata(16'h0), .reg_we(1'b0),
    .reg_rdata, .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th, .half, .pd_late
  );

  // The #0 puts the reset edge after every process has reached its event
  // control, so the asynchronous reset defines the outputs at time 0.
  initial begin
    rst_n = 1'b1;
    tracking = 1'b0;
    #0 rst_n = 1'b0;
    $display("ks_loop_cosim: preset L=%0d U=%0d", `KS_PRESET_L, `KS_PRESET_U);
  end

  always @(posedge ck_div) rst_n <= 1'b1;

  always @(posedge ck_div)
    if (reg_rdata[6:4] == STATE_TRACK) tracking <= 1'b1;

  // The bench stops on held: locked has stayed up through the whole window after
  // the one in which it rose, so that window's decision kept it.
  initial held_count = 3'd0;

  always @(posedge ck_div)
    if (!locked)                 held_count <= 3'd0;
    else if (held_count != 3'd5) held_count <= held_count + 3'd1;

  assign held = held_count == 3'd5;

`ifdef KS_BOOT_TRACK
  // Reference run of the two-run form. The controller runs through the reset
  // synchroniser and the preset's load on a clock of its own at time 0, and takes
  // ck_div from the first edge in tracking, so its first window samples the run's
  // first three ck_div edges.
  logic boot_clock, booting;

  initial begin
    boot_clock = 1'b0;
    booting = 1'b1;
    #1;
    for (int edge_count = 0; edge_count < 64 && reg_rdata[6:4] != STATE_TRACK; edge_count++) begin
      #1 boot_clock = 1'b1;
      #1 boot_clock = 1'b0;
    end
    if (reg_rdata[6:4] != STATE_TRACK)
      $display("ks_loop_cosim: the controller did not reach tracking in 64 boot edges");
    booting = 1'b0;
  end

  assign ck_div = booting ? boot_clock : ctl_in[1];
`else
  assign ck_div = ctl_in[1];
`endif

endmodule
