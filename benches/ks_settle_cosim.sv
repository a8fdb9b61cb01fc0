`timescale 1fs/1fs

// Settling run of the two-run form: the controller with a behavioural master
// line and divider in one Icarus run, since d_cosim loads one libvvp. The line
// reads the corner's plant memory, one segment in femtoseconds at raw code
// ((C*8 + k)*17 + f)*2 + h, and the divider counts input edges.

`ifndef KS_PRESET_L
`define KS_PRESET_L 200
`endif
`ifndef KS_PRESET_U
`define KS_PRESET_U 45
`endif
// raw index of the preset code
`ifndef KS_PRESET_INDEX
`define KS_PRESET_INDEX 0
`endif
`ifndef KS_PLANT_MEM
`define KS_PLANT_MEM "plant.mem"
`endif
// input edge to ck_line, less the bridges' latency, and input edge to ck_div
`ifndef KS_LINE_OFFSET_FS
`define KS_LINE_OFFSET_FS 0
`endif
`ifndef KS_DIVIDER_DELAY_FS
`define KS_DIVIDER_DELAY_FS 30000
`endif

module ks_settle_cosim (
  input  logic [1:0]  ctl_in,   // {ck_master, pd_late}
  output logic [15:0] ctl_out   // {ck_line, locked, lock_lost, held, L[11:0]}
);

  localparam logic [2:0] STATE_TRACK = 3'd5;

  logic        ck, pd_late;
  logic        ck_div, ck_line;
  logic        rst_n;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost;
  logic        slave_hold, latch_open;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;
  logic [19:0] plant [0:4351];
  logic [1:0]  count;
  logic [11:0] linear;
  logic        tracking;
  logic [2:0]  held_count;
  logic        held;
  int          step_index, loads, index;
  real         delay_fs;

  assign {ck, pd_late} = ctl_in;
  assign ctl_out = {ck_line, locked, lock_lost, held, linear};

  ks_ctrl #(
    .MODE_PRESET_RESET(1'b1),
    .PRESET_L_RESET(12'(`KS_PRESET_L)),
    .PRESET_U_RESET(7'(`KS_PRESET_U))
  ) ctrl (
    .ck_div, .rst_n, .standby(1'b0), .reg_addr(4'h7), .reg_wdata(16'h0), .reg_we(1'b0),
    .reg_rdata, .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th, .half, .pd_late
  );

  // the line holds the preset code until the loop tracks from it
  always @(posedge ck_div)
    if (reg_rdata[6:4] == STATE_TRACK) tracking <= 1'b1;

  initial begin
    $readmemh(`KS_PLANT_MEM, plant);
    for (int i = 0; i < 4352; i++)
      if ($isunknown(plant[i])) begin
        $display("ks_settle_cosim: plant memory %s is short or garbled at %0d", `KS_PLANT_MEM, i);
        $finish;
      end
    rst_n = 1'b1;
    ck_line = 1'b0;
    ck_div = 1'b0;
    count = 2'd0;
    tracking = 1'b0;
    held_count = 3'd0;
    #0 rst_n = 1'b0;
  end

  always @(posedge ck_div) rst_n <= 1'b1;

  // held: locked has stayed up through the window after the one in which it rose
  always @(posedge ck_div)
    if (!locked)                 held_count <= 3'd0;
    else if (held_count != 3'd5) held_count <= held_count + 3'd1;

  assign held = held_count == 3'd5;

  // divider
  always @(posedge ck) begin
    count <= count + 2'd1;
    if (count[0]) ck_div <= #(`KS_DIVIDER_DELAY_FS) !ck_div;
  end

  // line: the code at the input edge sets that edge's delay
  always @* begin
    step_index = 0;
    for (int k = 0; k < 8; k++)
      if (step_sel[k]) step_index = k;
    loads = 0;
    for (int i = 0; i < 16; i++)
      if (fine_th[i]) loads = loads + 1;
    if (tracking) begin
      index = ((int'(coarse) * 8 + step_index) * 17 + loads) * 2 + int'(half);
      linear = 12'(int'(coarse) * `KS_PRESET_U + 32 * step_index + 2 * loads + int'(half));
    end else begin
      index = `KS_PRESET_INDEX;
      linear = 12'(`KS_PRESET_L);
    end
  end

  // A zero marks a code outside a partial table. The line stops there, so the
  // bench's count of line edges fails the run.
  always @(ck) begin
    delay_fs = 4.0 * real'(plant[index]) + real'(`KS_LINE_OFFSET_FS);
    if (plant[index] == 20'd0)
      $display("ks_settle_cosim: code at index %0d lies outside the measured table; the line stops", index);
    else
      ck_line <= #(delay_fs) ck;
  end

endmodule
