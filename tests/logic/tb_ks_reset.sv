`timescale 1ps/1ps

module tb_ks_reset;

  logic        ck_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        standby = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  logic        reg_we = 1'b0;
  logic        pd_late = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost, slave_hold, latch_open;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;

  ks_ctrl dut (
    .ck_div, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th,
    .half, .pd_late
  );

  always #625 ck_div = !ck_div;

  int          passed = 0;
  int          failed = 0;
  int          unknown = 0;
  int          wrong_reset = 0;
  bit          checking = 1'b0;
  logic [49:0] outputs;
  logic [28:0] code;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic sample_outputs();
    outputs = {reg_rdata, locked, cal_fail, lock_lost, slave_hold, latch_open, coarse,
               step_sel, fine_th, half};
    if (checking && $isunknown(outputs)) unknown++;
  endtask

  // reset values of the status and code outputs
  task automatic check_reset_values();
    code = {coarse, step_sel, fine_th, half};
    if (code !== {4'h0, 8'h01, 16'h0000, 1'b0} || locked !== 1'b0 || cal_fail !== 1'b0
        || lock_lost !== 1'b0 || slave_hold !== 1'b0 || latch_open !== 1'b1)
      wrong_reset++;
  endtask

  always @(ck_div) sample_outputs();

  int state_cycles [8];

  always @(posedge ck_div) if (checking) state_cycles[dut.q.state]++;

  // standby and writes are rare so that the loop gets through its states
  task automatic random_inputs(input bit with_unknowns);
    if (($urandom % 300) == 0) standby = !standby;
    reg_addr = $urandom;
    reg_wdata = $urandom;
    reg_we = ($urandom % 64) == 0;
    pd_late = $urandom;
    if (with_unknowns) begin
      if ($urandom % 2) pd_late = 1'bx;
      if ($urandom % 2) reg_addr = 4'bx;
      if ($urandom % 2) reg_wdata = 16'bz;
      if ($urandom % 2) reg_we = 1'bx;
      if ($urandom % 2) standby = 1'bx;
    end else if ($isunknown(standby)) begin
      standby = 1'b0;
    end
  endtask

  int seed;
  int pulses;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    // asynchronous assertion, no clock edge needed
    #300;
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    sample_outputs();
    check_reset_values();

    // unknown and floating inputs while reset is held
    repeat (40) begin
      @(negedge ck_div);
      random_inputs(1'b1);
      #1 check_reset_values();
    end
    verdict("reset_hold", unknown == 0 && wrong_reset == 0,
            $sformatf("%0d unknown outputs, %0d wrong reset values with unknown inputs",
                      unknown, wrong_reset));

    // release and run on random inputs, with asynchronous reset pulses in between
    pulses = 0;
    for (int cycle = 0; cycle < 20000; cycle++) begin
      @(negedge ck_div);
      random_inputs(1'b0);
      if (cycle == 0) rst_n = 1'b1;
      if (cycle > 0 && ($urandom % 1500) == 0) begin
        #($urandom % 600);
        rst_n = 1'b0;
        #1 check_reset_values();
        pulses++;
        @(posedge ck_div);
        #($urandom % 600);
        rst_n = 1'b1;
      end
    end
    verdict("reset_random", unknown == 0 && wrong_reset == 0 && pulses > 0,
            $sformatf("%0d unknown outputs over 20000 random cycles, %0d reset pulses, %0d wrong reset values, cycles per state %0d/%0d/%0d/%0d/%0d/%0d/%0d/%0d",
                      unknown, pulses, wrong_reset, state_cycles[0], state_cycles[1],
                      state_cycles[2], state_cycles[3], state_cycles[4], state_cycles[5],
                      state_cycles[6], state_cycles[7]));
    $display("cases: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
