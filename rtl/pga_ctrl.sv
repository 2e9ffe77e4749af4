// Gain select decoder
`timescale 1ns / 1ps

module pga_ctrl (
  input  logic [4:0] gain,
  input  logic       pd,
  output logic [4:0] sel,
  output logic       en
);

  logic [4:0] lowest;

  // Keep the lowest set bit, gain 1 when none is set
  always_comb begin
    lowest = 5'b00001;
    for (int k = 4; k >= 0; k--)
      if (gain[k]) lowest = 5'b00001 << k;
  end

  // Open every tap in power-down
  assign sel = pd ? 5'b00000 : lowest;
  assign en  = ~pd;

endmodule
