// anisig logic around the sequencer
`timescale 1ns / 1ps

module anisig_logic (
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    output logic CLAMP,
    output logic READY,
    output logic CLAMPL,
    output logic READYL
);

  logic gated_clk;

  // clock gate: no clock in power-down or after READY
  assign gated_clk = CLK | PD | READYL;

  // PDL stands for PD here, because VDDL is not modelled and is up at once
  sequencer core (
      .CLK(gated_clk),
      .RST_N(RST_N),
      .PDL(PD),
      .CLAMP(CLAMPL),
      .READY(READYL)
  );

  // always-on outputs, held by PDL (PD here)
  assign CLAMP = CLAMPL | PD;
  assign READY = READYL & ~PD;

endmodule
