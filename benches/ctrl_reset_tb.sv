// pga_ctrl reset testbench
`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam realtime SETTLE = 5ns;

  logic [4:0] gain;
  logic       pd;
  wire  [4:0] sel;
  wire        en;

  pga_ctrl dut (.gain(gain), .pd(pd), .sel(sel), .en(en));

  int outputs = 0;
  int unknown = 0;

  task automatic count(input string phase);
    logic [5:0] got;
    got = {en, sel};
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      outputs++;
      if ($isunknown(got[bit_index])) begin
        unknown++;
        if (bit_index == 5)
          $display("ctrl_reset_tb: unknown phase %s output en value %b", phase, got[bit_index]);
        else
          $display("ctrl_reset_tb: unknown phase %s output sel%0d value %b", phase, bit_index, got[bit_index]);
      end
    end
    $display("ctrl_reset_tb: phase %s gain %b pd %b sel %b en %b", phase, gain, pd, sel, en);
  endtask

  initial begin
    // Hold pd at its reset value while the gain register is still unknown
    gain = 5'bxxxxx;
    pd = 1'b1;
    #(SETTLE);
    count("reset");

    // Write a gain, then release pd
    gain = 5'b00100;
    #(SETTLE);
    count("written");
    pd = 1'b0;
    #(SETTLE);
    count("released");

    $display("ctrl_reset_tb: result outputs %0d unknown %0d", outputs, unknown);
    $finish;
  end

endmodule
