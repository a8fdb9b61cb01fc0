`timescale 1ps/1ps
// The co-simulation wrapper under a detector that always reads late. With
// KS_BOOT_TRACK the controller tracks from the first ck_div edge, so L falls by
// one code at the fourth edge; without it, reset and the load of this preset
// (C 4) take eleven edges more. The held flag stays low in both, as locked never rises.
module tb_ks_boot;
  logic [31:0] ctl_out;
  logic        ck_div = 1'b0;
  logic        pd_late = 1'b1;
  int          edges = 0;
  int          moved_at = -1;
  int          failures = 0;
  logic [28:0] preset, moved;

  ks_loop_cosim dut (.ctl_in({ck_div, pd_late}), .ctl_out);

  always #625 ck_div = !ck_div;

  initial preset = 29'(`KS_PRESET_CODE);

  always @(negedge ck_div) begin
    edges++;
    if (moved_at < 0 && ctl_out[31:3] != preset) begin
      moved_at = edges;
      moved = ctl_out[31:3];
    end
    if ($isunknown(ctl_out)) begin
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
      $display("cases: 1, failures: %0d", failures);
      $finish;
    end
  end
endmodule
