// The control logic for ngspice's Verilator bridge, in buses of at most 32 bits.
`timescale 1ps/1ps

// ngspice's Verilator shim sets and reads a port's bits with int shifts, so a
// bit above 31 is lost. This wrapper splits the cosim buses in halves, and the
// bench takes the port order from the headers that vlnggen writes.
module pemtick_ctrl_spice (
  input  logic [29:0] din_high,   // din[59:30]
  input  logic [29:0] din_low,    // din[29:0]
  output logic [24:0] dout_high,  // dout[49:25]
  output logic [24:0] dout_low    // dout[24:0]
);

  logic [49:0] dout;

  pemtick_ctrl_cosim cosim (
    .din  ({din_high, din_low}),
    .dout (dout)
  );

  assign dout_high = dout[49:25];
  assign dout_low  = dout[24:0];

endmodule
