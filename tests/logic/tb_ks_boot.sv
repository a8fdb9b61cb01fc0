`timescale 1ps/1ps
// The co-simulation wrapper under a detector that always reads late. With
// KS_BOOT_TRACK the controller tracks from the first ck_div edge, so L falls by
// one code at the fourth edge; without it, reset and the load of this preset
// (C 4) take eleven edges more. The held flag stays low in both, as locked never rises.
// latch_open is high from reset and falls before the first move, once tracking has
// started; with the boot the controller tracks from the first edge, so it is low
// throughout. slave_hold stays low in both.
module tb_ks_boot;
  logic [31:0] ctl_out;
  logic [1:0]  ctl_latch;
  logic        ck_div = 1'b0;
  logic        pd_late = 1'b1;
  int          edges = 0;
  int          moved_at = -1;
  int          failures = 0;
  int          open_at_start = -1;
  int          open_fell_at = -1;
  int          reopened = 0;
  int          held_edges = 0;
  logic [33:0] outputs;
  logic [28:0] preset, moved;

  ks_loop_cosim dut (.ctl_in({ck_div, pd_late}), .ctl_out, .ctl_latch);

  always #625 ck_div = !ck_div;

  initial preset = 29'(`KS_PRESET_CODE);

  always @(negedge ck_div) begin
    edges++;
    if (moved_at < 0 && ctl_out[31:3] != preset) begin
      moved_at = edges;
      moved = ctl_out[31:3];
    end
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
    if (ctl_out[0]) begin
      $display("FAIL the held flag rose at edge %0d", edges);
      failures++;
    end
    if (edges == 30) begin
      if (moved_at == `KS_FIRST_MOVE && moved == 29'(`KS_DOWN_CODE))
        $display("PASS the first move came at edge %0d, one code down", moved_at);
      else begin
        $display("FAIL first move at edge %0d to %h, expected at edge %0d to %h", moved_at, moved,
                 `KS_FIRST_MOVE, 29'(`KS_DOWN_CODE));
        failures++;
      end
`ifdef KS_BOOT_TRACK
      if (open_at_start == 0 && open_fell_at == 1 && reopened == 0 && held_edges == 0)
        $display("PASS latch_open and slave_hold stayed low from the first edge");
`else
      if (open_at_start == 1 && open_fell_at > 1 && open_fell_at < moved_at && reopened == 0 && held_edges == 0)
        $display("PASS latch_open fell at edge %0d, before the first move at edge %0d, and slave_hold stayed low", open_fell_at, moved_at);
`endif
      else begin
        $display("FAIL latch_open %0d at the first edge, fell at edge %0d and rose again on %0d edges, first move at edge %0d, slave_hold high on %0d edges",
                 open_at_start, open_fell_at, reopened, moved_at, held_edges);
        failures++;
      end
      $display("cases: 2, failures: %0d", failures);
      $finish;
    end
  end
endmodule
