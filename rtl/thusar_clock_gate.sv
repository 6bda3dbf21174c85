// Latch-based clock gate, the kit's sg13g2_lgcp_1 in synthesis.
`timescale 1ns/1ps

module thusar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gclk = clk && enable_latched;
`endif

endmodule
