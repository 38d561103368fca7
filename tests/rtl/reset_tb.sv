`timescale 1ps/1ps

// Unknown outputs after reset, through the d_cosim wrapper, with the product
// straps and with the preset straps.
module reset_tb;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n   = 1'b0;

  always #5000 ref_clk = !ref_clk;

  // divided clock 300 ps behind the reference, as in lock
  initial begin
    #300;
    forever #5000 div_clk = !div_clk;
  end

  logic [49:0] product_out;
  logic [49:0] preset_out;

  // bus idle: no write, address 0, data 0
  pemtick_ctrl_cosim product (
    .din  ({16'd0, 4'd0, 1'b0, 9'd256, 11'd1024, 6'd32, 2'd3, 1'b0, 6'd0, 1'b0, rst_n, div_clk, ref_clk}),
    .dout (product_out)
  );

  pemtick_ctrl_cosim preset (
    .din  ({16'd0, 4'd0, 1'b0, 9'd300, 11'd983, 6'd21, 2'd3, 1'b1, 6'd0, 1'b0, rst_n, div_clk, ref_clk}),
    .dout (preset_out)
  );

  int unknown;
  int ref_edges = 0;

  always @(posedge ref_clk)
    ref_edges++;

  initial begin
    #100000;
    rst_n = 1'b1;
    #200000;

    // a run whose clock never ran cannot judge reset
    if (ref_edges < 25)
      $fatal(1, "reference clock did not run");

    unknown = 0;
    for (int i = 0; i < 50; i++) begin
      if (product_out[i] === 1'bx || product_out[i] === 1'bz)
        unknown++;
      if (preset_out[i] === 1'bx || preset_out[i] === 1'bz)
        unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
