// Tracking logic on one input and one output bus for d_cosim.
`timescale 1ps/1ps

// BIT ORDER
//   din[0]      ref
//   din[1]      sign
//   din[7:2]    mag[5:0]
//   din[8]      arm
//   din[19:9]   init_fine[10:0]
//   din[28:20]  init_align[8:0]
//   din[29]     spare, ignored
//   dout[10:0]  fine[10:0]
//   dout[19:11] align[8:0]
//   dout[20]    skip
//   dout[21]    locked
// d_cosim maps the first node of a bus to its most significant bit, so the
// deck lists din from din[29] down to din[0] and dout from dout[21] down.

module pemtick_track_cosim (
  input  logic [29:0] din,
  output logic [21:0] dout
);

  logic [10:0] fine;
  logic [8:0]  align;
  logic        skip;
  logic        locked;

  // An adc_bridge drives X while its input lies between in_low and in_high,
  // and 1 -> X -> 0 would clock the core twice, so ref keeps its last level.
  /* verilator lint_off PROCASSINIT */
  /* verilator lint_off LATCH */
  logic ref_level = 1'b0;

  always @(din[0])
    if (din[0] === 1'b1)
      ref_level = 1'b1;
    else if (din[0] === 1'b0)
      ref_level = 1'b0;
  /* verilator lint_on LATCH */
  /* verilator lint_on PROCASSINIT */

  pemtick_track track (
    .ref_clk    (ref_level),
    .sign       (din[1]),
    .mag        (din[7:2]),
    .arm        (din[8]),
    .init_fine  (din[19:9]),
    .init_align (din[28:20]),
    .fine       (fine),
    .align      (align),
    .skip       (skip),
    .locked     (locked)
  );

  assign dout = {locked, skip, align, fine};

  /* verilator lint_off UNUSEDSIGNAL */
  logic spare;
  assign spare = din[29];
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
