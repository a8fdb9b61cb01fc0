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

  // a register left without its enable must not have been due to change
  int enable_errors = 0;

  always @(posedge ck_div)
    if (rst_n && dut.rst_sync_n) begin
      if (!dut.step_edge
          && {dut.d.c, dut.d.x, dut.d.u, dut.d.seen_low, dut.d.wide, dut.d.c1, dut.d.x1, dut.d.x2,
              dut.d.sar_mask, dut.d.sar_result, dut.d.load_c, dut.d.load_rem, dut.d.history,
              dut.d.history_count, dut.d.run_up, dut.d.run_count}
             != {dut.q.c, dut.q.x, dut.q.u, dut.q.seen_low, dut.q.wide, dut.q.c1, dut.q.x1,
                 dut.q.x2, dut.q.sar_mask, dut.q.sar_result, dut.q.load_c, dut.q.load_rem,
                 dut.q.history, dut.q.history_count, dut.q.run_up, dut.q.run_count})
        enable_errors++;
      if (!dut.enable_base && {dut.d.base_c, dut.d.base_x} != {dut.q.base_c, dut.q.base_x})
        enable_errors++;
      if (!dut.enable_next
          && {dut.d.next_late, dut.d.next_early} != {dut.q.next_late, dut.q.next_early})
        enable_errors++;
      if (!dut.enable_refine
          && {dut.d.refine_step, dut.d.sample_count, dut.d.late_count, dut.d.u_refined,
              dut.d.refine_ok}
             != {dut.q.refine_step, dut.q.sample_count, dut.q.late_count, dut.q.u_refined,
                 dut.q.refine_ok})
        enable_errors++;
    end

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
      $fwrite(trace, "%0d %0d %0d %0d %s %0d\n", edge_count, dut.q.c, dut.q.x, dut.q.u,
              state_names[dut.q.state], locked);
      edge_count++;
      @(negedge ck_div);
    end
    $fclose(trace);
    $display("trace: %0d edges", edge_count);
    if (enable_errors == 0)
      $display("PASS enables: no register held while its next value differed, %0d edges",
               edge_count);
    else
      $display("FAIL enables: %0d edges held a register whose next value differed",
               enable_errors);
    $display("cases: %0d passed, %0d failed", enable_errors == 0, enable_errors != 0);
    $finish;
  end

endmodule
