// wake logic testbench
`timescale 1ns / 1ps

module anisig_wake_tb;

  localparam real PERIOD = 62.5;
  localparam int RELEASE = 64;
  localparam int LAST = 128;

  logic clk = 1'b0;
  logic pdi = 1'b1;
  logic pdl = 1'b1;
  logic rst_n = 1'b1;
  logic [1:0] lines;
  wire clampl = lines[1];
  wire readyl = lines[0];

  int failures = 0;
  int edges = 0;
  int clamp_edge = -1;
  int ready_edge = -1;

  anisig_wake dut (
      .pins({clk, pdi, pdl, rst_n}),
      .lines(lines)
  );

  always #(PERIOD / 2) clk = ~clk;

  // count CLK edges from PD's fall
  always @(posedge clk) if (!pdi) edges++;
  always @(negedge clampl) if (!pdi) clamp_edge = edges;
  always @(posedge readyl) if (!pdi) ready_edge = edges;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  initial begin
    // power-down with the reset held by PDL
    #(8.75 * PERIOD);
    check(clampl === 1'b1 && readyl === 1'b0, "power-down outputs");

    // PD falls in a low phase, PDL follows as VDDL comes up
    $display("anisig_wake_tb: PD falls at %0t", $time);
    pdi = 1'b0;
    #5 pdl = 1'b0;
    #((LAST + 8) * PERIOD);
    check(clamp_edge == RELEASE, $sformatf("CLAMPL falls at edge %0d, expected %0d", clamp_edge, RELEASE));
    check(ready_edge == LAST, $sformatf("READYL rises at edge %0d, expected %0d", ready_edge, LAST));
    check(clampl === 1'b0 && readyl === 1'b1, "outputs after READY");
    $display("anisig_wake_tb: CLAMPL at edge %0d, READYL at edge %0d", clamp_edge, ready_edge);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
