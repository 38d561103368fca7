// Control logic on one input and one output bus for d_cosim.
`timescale 1ps/1ps

// BIT ORDER
//   din[0]       ref_clk
//   din[1]       div_clk
//   din[2]       rst_n
//   din[3]       sign
//   din[9:4]     mag[5:0]
//   din[10]      test_preset
//   din[12:11]   test_ratio[1:0]
//   din[18:13]   test_band[5:0]
//   din[29:19]   test_fine[10:0]
//   din[38:30]   test_align[8:0]
//   din[39]      reg_write
//   din[43:40]   reg_addr[3:0]
//   din[59:44]   reg_wdata[15:0]
//   dout[5:0]    band[5:0]
//   dout[16:6]   fine[10:0]
//   dout[25:17]  align[8:0]
//   dout[27:26]  mod[1:0]
//   dout[28]     arm
//   dout[29]     skip
//   dout[30]     inj_en
//   dout[31]     gate_en
//   dout[32]     analog_en
//   dout[33]     locked
//   dout[49:34]  reg_rdata[15:0]
// d_cosim maps the first node of a bus to its most significant bit, so a
// deck lists din from din[59] down to din[0] and dout from dout[49] down.

module pemtick_ctrl_cosim (
  input  logic [59:0] din,
  output logic [49:0] dout
);

  // An adc_bridge drives X while its input lies between in_low and in_high,
  // and 1 -> X -> 0 would clock the logic twice, so both clocks keep their
  // last defined level.
  /* verilator lint_off PROCASSINIT */
  /* verilator lint_off LATCH */
  logic ref_level = 1'b0;
  logic div_level = 1'b0;

  always @(din[0])
    if (din[0] === 1'b1)
      ref_level = 1'b1;
    else if (din[0] === 1'b0)
      ref_level = 1'b0;

  always @(din[1])
    if (din[1] === 1'b1)
      div_level = 1'b1;
    else if (din[1] === 1'b0)
      div_level = 1'b0;
  /* verilator lint_on LATCH */
  /* verilator lint_on PROCASSINIT */

  logic [5:0]  band;
  logic [10:0] fine;
  logic [8:0]  align;
  logic [1:0]  mod;
  logic        arm;
  logic        skip;
  logic        inj_en;
  logic        gate_en;
  logic        analog_en;
  logic        locked;
  logic [15:0] reg_rdata;

  pemtick_ctrl ctrl (
    .ref_clk     (ref_level),
    .div_clk     (div_level),
    .rst_n       (din[2]),
    .reg_write   (din[39]),
    .reg_addr    (din[43:40]),
    .reg_wdata   (din[59:44]),
    .reg_rdata   (reg_rdata),
    .sign        (din[3]),
    .mag         (din[9:4]),
    .test_preset (din[10]),
    .test_ratio  (din[12:11]),
    .test_band   (din[18:13]),
    .test_fine   (din[29:19]),
    .test_align  (din[38:30]),
    .band        (band),
    .fine        (fine),
    .align       (align),
    .mod         (mod),
    .arm         (arm),
    .skip        (skip),
    .inj_en      (inj_en),
    .gate_en     (gate_en),
    .analog_en   (analog_en),
    .locked      (locked)
  );

  assign dout = {reg_rdata, locked, analog_en, gate_en, inj_en, skip, arm, mod, align, fine, band};

endmodule
