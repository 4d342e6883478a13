// anisig wake logic on the kit's cells
`timescale 1ns / 1ps

// The gate-level sequencer and the top's clock gate, for the wake bench's cosimulation.
// d_cosim maps a vector's most significant bit first, so pins[3] is the first input node.
module anisig_wake (
    input  logic [3:0] pins,
    output logic [1:0] lines
);

  wire clk = pins[3];
  wire pdi = pins[2];
  wire pdl = pins[1];
  wire rst_n = pins[0];
  wire gclk, clampl, readyl;

  // clock gate: no clock in power-down or after READY
  sg13g2_or3_1 clock_gate (
      .X(gclk),
      .A(clk),
      .B(pdi),
      .C(readyl)
  );

  sequencer sequencer (
      .CLK(gclk),
      .RST_N(rst_n),
      .PDL(pdl),
      .CLAMP(clampl),
      .READY(readyl)
  );

  assign lines = {clampl, readyl};

endmodule
