`timescale 1ps/1ps
// The co-simulation wrapper's stop flag: with KS_STOP_AT_MOVE it must stay low
// while the code holds the preset and rise one ck_div edge after the first move;
// without it, it is the held-lock flag, which a detector that always reads late
// never raises. latch_open must be high from reset and fall before the first
// move, once tracking has started, and slave_hold must stay low.
module tb_ks_stop_flag;
  logic [31:0] ctl_out;
  logic [1:0]  ctl_latch;
  logic        ck_div = 1'b0;
  logic        pd_late = 1'b1;
  int          edges = 0;
  int          moved_at = -1;
  int          flag_at = -1;
  int          failures = 0;
  int          open_at_start = -1;
  int          open_fell_at = -1;
  int          reopened = 0;
  int          held_edges = 0;
  logic [28:0] preset;
  logic [33:0] outputs;

  ks_loop_cosim dut (.ctl_in({ck_div, pd_late}), .ctl_out, .ctl_latch);

  always #625 ck_div = !ck_div;

  initial preset = 29'(`KS_PRESET_CODE);

  always @(negedge ck_div) begin
    edges++;
    if (moved_at < 0 && ctl_out[31:3] != preset) moved_at = edges;
    if (flag_at < 0 && ctl_out[0]) flag_at = edges;
    if (edges == 1) open_at_start = ctl_latch[1];
    if (open_fell_at < 0 && ctl_latch[1] === 1'b0) open_fell_at = edges;
    else if (open_fell_at >= 0 && ctl_latch[1] !== 1'b0) reopened++;
    if (ctl_latch[0] !== 1'b0) held_edges++;
    // copied first, as $isunknown on a bare concatenation gives false hits in Icarus
    outputs = {ctl_out, ctl_latch};
    if ($isunknown(outputs)) begin
      $display("FAIL unknown output after edge %0d", edges);
      failures++;
    end
    if (edges == 40) begin
`ifdef KS_STOP_AT_MOVE
      if (moved_at > 0 && flag_at == moved_at + 1)
        $display("PASS the stop flag rose one edge after the first move (edge %0d, move at %0d)", flag_at, moved_at);
      else begin
        $display("FAIL stop flag at edge %0d, first move at edge %0d", flag_at, moved_at);
        failures++;
      end
`else
      if (moved_at > 0 && flag_at < 0)
        $display("PASS the held flag stayed low while the code walked down from edge %0d", moved_at);
      else begin
        $display("FAIL held flag at edge %0d, first move at edge %0d", flag_at, moved_at);
        failures++;
      end
`endif
      if (open_at_start == 1 && open_fell_at > 1 && open_fell_at < moved_at && reopened == 0
          && held_edges == 0)
        $display("PASS latch_open fell at edge %0d, before the first move at edge %0d, and slave_hold stayed low", open_fell_at, moved_at);
      else begin
        $display("FAIL latch_open %0d after reset, fell at edge %0d and rose again on %0d edges, first move at edge %0d, slave_hold high on %0d edges",
                 open_at_start, open_fell_at, reopened, moved_at, held_edges);
        failures++;
      end
      $display("cases: 2, failures: %0d", failures);
      $finish;
    end
  end
endmodule
