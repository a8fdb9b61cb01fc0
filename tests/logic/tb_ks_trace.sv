`timescale 1ps/1ps

module tb_ks_trace;

  logic        ck_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        standby = 1'b0;
  logic        pd_late = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, lock_lost, slave_hold, latch_open;
  logic [3:0]  coarse;
  logic [7:0]  step_sel;
  logic [15:0] fine_th;
  logic        half;

  ks_ctrl dut (
    .ck_div, .rst_n, .standby, .reg_addr(4'h7), .reg_wdata(16'h0), .reg_we(1'b0), .reg_rdata,
    .locked, .cal_fail, .lock_lost, .slave_hold, .latch_open, .coarse, .step_sel, .fine_th,
    .half, .pd_late
  );

  always #625 ck_div = !ck_div;

  string state_names [8] = '{"hold", "ramp", "search1", "search2", "load", "track", "research",
                             "refine"};
  string samples_path, trace_path, line;
  int    samples, trace, fields, late_bit, standby_bit, edge_count;

  initial begin
    if (!$value$plusargs("samples=%s", samples_path) || !$value$plusargs("trace=%s", trace_path)) begin
      $display("FAIL trace: +samples=FILE and +trace=FILE are needed");
      $finish;
    end
    samples = $fopen(samples_path, "r");
    trace = $fopen(trace_path, "w");
    if (samples == 0 || trace == 0) begin
      $display("FAIL trace: cannot open %s or %s", samples_path, trace_path);
      $finish;
    end

    // rst_n is released where the model's reset() ends, before its first edge
    repeat (2) @(posedge ck_div);
    @(negedge ck_div);
    rst_n = 1'b1;

    edge_count = 0;
    while (!$feof(samples)) begin
      if ($fgets(line, samples) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      standby_bit = 0;
      fields = $sscanf(line, "%d %d", late_bit, standby_bit);
      if (fields < 1 || late_bit > 1 || standby_bit > 1) begin
        $display("FAIL trace: unreadable sample line %0d: %s", edge_count, line);
        $finish;
      end
      pd_late = late_bit[0];
      standby = standby_bit[0];
      @(posedge ck_div);
      #1;
      $fwrite(trace, "%0d %0d %0d %0d %s %0d\n", edge_count, dut.c_q, dut.x_q, dut.u_q,
              state_names[dut.state], locked);
      edge_count++;
      @(negedge ck_div);
    end
    $fclose(trace);
    $display("trace: %0d edges", edge_count);
    $display("cases: 0 passed, 0 failed");
    $finish;
  end

endmodule
