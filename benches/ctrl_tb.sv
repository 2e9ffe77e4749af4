// pga_ctrl self-checking testbench
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int CODES = 64;
  localparam int OUTPUTS = 6;
  localparam int PASSES = 2;

  // Settle time before each sample
  localparam realtime SETTLE = 5ns;

  logic [4:0] gain;
  logic       pd;
  wire  [4:0] sel;
  wire        en;

  pga_ctrl dut (.gain(gain), .pd(pd), .sel(sel), .en(en));

  int checks = 0;
  int failures = 0;

  // Reference decode by two's complement
  // gain & -gain keeps the lowest set bit, and gain 0 falls back to tap 0.
  function automatic logic [5:0] expected(input logic [4:0] code, input logic down);
    logic [4:0] lowest;
    lowest = code & (~code + 5'd1);
    if (code == 5'd0) lowest = 5'b00001;
    if (down) return 6'b000000;
    return {1'b1, lowest};
  endfunction

  task automatic check(input int pass, input logic [5:0] code);
    logic [5:0] want;
    logic [5:0] got;
    want = expected(code[4:0], code[5]);
    got = {en, sel};
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      checks++;
      if (got[bit_index] !== want[bit_index]) begin
        failures++;
        if (bit_index == 5)
          $display("ctrl_tb: fail pass %0d gain %b pd %b output en expected %b got %b",
                   pass, code[4:0], code[5], want[bit_index], got[bit_index]);
        else
          $display("ctrl_tb: fail pass %0d gain %b pd %b output sel%0d expected %b got %b",
                   pass, code[4:0], code[5], bit_index, want[bit_index], got[bit_index]);
      end
    end
  endtask

  initial begin
    gain = 5'b00000;
    pd = 1'b1;
    #(SETTLE);

    // Step up, then down, so that a held state shows
    for (int pass = 1; pass <= PASSES; pass++) begin
      $display("ctrl_tb: pass %0d of %0d", pass, PASSES);
      for (int step = 0; step < CODES; step++) begin
        logic [5:0] code;
        code = (pass == 1) ? step[5:0] : 6'(CODES - 1 - step);
        {pd, gain} = code;
        #(SETTLE);
        check(pass, code);
      end
    end

    $display("ctrl_tb: result checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
