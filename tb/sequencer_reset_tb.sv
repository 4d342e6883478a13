// sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 62.5;
  localparam int LAST = 128;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  int unknown_outputs = 0;
  int reset_failures = 0;

  // one instance a reset source, and one that is never reset
  // Every flop and input starts at X. The resets are asserted 1 ns later, as the supplies come
  // up, because a reset held from time 0 gives the flops no edge and leaves them at X.
  logic rst_pd;
  logic rst_n;
  logic [3:0] by_pdl, by_rst_n, unreset;

  anisig_logic pdl_source (
      .CLK(clk), .PD(rst_pd), .RST_N(1'b1),
      .CLAMP(by_pdl[3]), .READY(by_pdl[2]), .CLAMPL(by_pdl[1]), .READYL(by_pdl[0]));

  anisig_logic rst_n_source (
      .CLK(clk), .PD(1'b0), .RST_N(rst_n),
      .CLAMP(by_rst_n[3]), .READY(by_rst_n[2]), .CLAMPL(by_rst_n[1]), .READYL(by_rst_n[0]));

  anisig_logic no_reset (
      .CLK(clk), .PD(1'b0), .RST_N(1'b1),
      .CLAMP(unreset[3]), .READY(unreset[2]), .CLAMPL(unreset[1]), .READYL(unreset[0]));

  // count unknown outputs of one instance
  task automatic check_known(input logic [3:0] outputs, input string name, input string when);
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL at %0t: %s has an unknown output %s (CLAMP %b READY %b CLAMPL %b READYL %b)",
               $time, name, when, outputs[3], outputs[2], outputs[1], outputs[0]);
    end
  endtask

  // check the reset state: clamp asserted, READY low, at the pins and at the sequencer
  task automatic check_reset(input logic [3:0] outputs, input string name, input string when);
    check_known(outputs, name, when);
    if (outputs !== 4'b1010) begin
      reset_failures++;
      $display("FAIL at %0t: %s is not in reset %s (CLAMP %b READY %b CLAMPL %b READYL %b)",
               $time, name, when, outputs[3], outputs[2], outputs[1], outputs[0]);
    end
  endtask

  // assert both resets, check the outputs, release a quarter period after the next falling edge
  task automatic pulse_reset(input string when);
    rst_pd = 1'b1;
    rst_n = 1'b0;
    #1;
    check_reset(by_pdl, "PDL instance", when);
    check_reset(by_rst_n, "RST_N instance", when);
    @(negedge clk);
    #(PERIOD / 4);
    rst_pd = 1'b0;
    rst_n = 1'b1;
  endtask

  // check outputs at both CLK edges through a whole count
  task automatic follow_count(input string when);
    repeat (2 * (LAST + 4)) begin
      @(clk);
      #1;
      check_known(by_pdl, "PDL instance", when);
      check_known(by_rst_n, "RST_N instance", when);
    end
    if (by_pdl[2] !== 1'b1 || by_rst_n[2] !== 1'b1) begin
      reset_failures++;
      $display("FAIL at %0t: READY did not rise %s (PDL instance %b, RST_N instance %b)",
               $time, when, by_pdl[2], by_rst_n[2]);
    end
  endtask

  initial begin
    // reset asserted from power-up
    $display("reset test: reset asserted from power-up");
    #1;
    rst_pd = 1'b1;
    rst_n = 1'b0;
    #1;
    check_reset(by_pdl, "PDL instance", "at power-up");
    check_reset(by_rst_n, "RST_N instance", "at power-up");

    // an instance that is never reset must show its unknown flops
    if (!$isunknown(unreset)) begin
      reset_failures++;
      $display("FAIL at %0t: outputs are known without a reset (%b), so this test shows nothing",
               $time, unreset);
    end

    // hold reset over a few clocks
    repeat (4) @(posedge clk);
    #1;
    check_reset(by_pdl, "PDL instance", "after 4 clocks in reset");
    check_reset(by_rst_n, "RST_N instance", "after 4 clocks in reset");

    // release both in the low phase and follow the count
    $display("reset test: release and count");
    @(negedge clk);
    #(PERIOD / 4);
    rst_pd = 1'b0;
    rst_n = 1'b1;
    follow_count("after release");

    // reset after READY, then in the middle of a count
    $display("reset test: reset after READY and during a count");
    @(negedge clk);
    pulse_reset("after a reset after READY");
    repeat (LAST / 2) @(posedge clk);
    pulse_reset("after a reset at half count");
    follow_count("after a reset at half count");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

endmodule
