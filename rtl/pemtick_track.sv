// Frequency tracking and edge alignment from the converter's readings.
module pemtick_track (
  input  logic        ref_clk,
  input  logic        arm,
  input  logic        sign,        // divided edge late
  input  logic [5:0]  mag,         // Vernier thermometer, 4 ps a stage
  input  logic [10:0] init_fine,
  input  logic [8:0]  init_align,
  output logic [10:0] fine,        // higher code, faster ring
  output logic [8:0]  align,       // higher code, later refd
  output logic        skip,
  output logic        locked
);

  // sign, mag and arm have no synchroniser. The converter settles them well
  // before the falling ref edge that samples them.

  // CODE REGISTERS
  // While arm is low the outputs follow the init codes without waiting for a
  // clock edge, so the DACs see defined codes from the first instant.

  logic [10:0] fine_q;
  logic [8:0]  align_q;
  logic        skip_q;
  logic        locked_q;

  assign fine   = arm ? fine_q : init_fine;
  assign align  = arm ? align_q : init_align;
  assign skip   = arm & skip_q;
  assign locked = arm & locked_q;

  // READING

  logic [2:0] magnitude;

  always_comb begin
    magnitude = 3'd0;
    for (int i = 0; i < 6; i++)
      magnitude = magnitude + {2'd0, mag[i]};
  end

  logic zero_reading;
  logic large_reading;

  assign zero_reading  = magnitude == 3'd0;
  assign large_reading = magnitude >= 3'd4;

  // STEP SIZES

  logic [5:0] align_step;
  logic [4:0] fine_step;

  always_comb begin
    if (locked_q || zero_reading) begin
      align_step = 6'd1;
      fine_step  = 5'd1;
    end else begin
      align_step = {magnitude, 3'd0};
      fine_step  = {magnitude, 2'd0} + {2'd0, magnitude};
    end
  end

  // SATURATING CODE UPDATES

  logic [9:0]  align_up;
  logic [8:0]  align_down;
  logic [8:0]  align_next;
  logic [11:0] fine_up;
  logic [10:0] fine_down;
  logic [10:0] fine_next;

  assign align_up   = {1'b0, align_q} + {4'd0, align_step};
  assign align_down = align_q < {3'd0, align_step} ? 9'd0 : align_q - {3'd0, align_step};
  assign align_next = !sign ? align_down : align_up[9] ? 9'd511 : align_up[8:0];

  assign fine_up   = {1'b0, fine_q} + {7'd0, fine_step};
  assign fine_down = fine_q < {6'd0, fine_step} ? 11'd0 : fine_q - {6'd0, fine_step};
  assign fine_next = !sign ? fine_down : fine_up[11] ? 11'd2047 : fine_up[10:0];

  // STATE

  logic [2:0] cycle;
  logic       post_skip;           // this reading follows a skipped injection
  logic       drift_valid;
  logic       drift_sign;          // sign of the previous post-skip reading
  logic [1:0] zero_count;

  // Every register moves on the falling edge, where the converter's result
  // is taken, so each new code acts at the next rising edge.
  always_ff @(negedge ref_clk) begin
    if (!arm) begin
      fine_q      <= init_fine;
      align_q     <= init_align;
      skip_q      <= 1'b0;
      locked_q    <= 1'b0;
      cycle       <= 3'd0;
      post_skip   <= 1'b0;
      drift_valid <= 1'b0;
      drift_sign  <= 1'b0;
      zero_count  <= 2'd0;
    end else begin

      // skip cadence
      cycle     <= cycle + 3'd1;
      skip_q    <= cycle == 3'd7;
      post_skip <= skip_q;

      // alignment and frequency
      if (post_skip) begin
        if (drift_valid && drift_sign == sign)
          fine_q <= fine_next;
        drift_valid <= 1'b1;
        drift_sign  <= sign;
      end else begin
        align_q <= align_next;
      end

      // lock detect
      if (large_reading) begin
        locked_q   <= 1'b0;
        zero_count <= 2'd0;
      end else if (!zero_reading) begin
        zero_count <= 2'd0;
      end else if (zero_count == 2'd3) begin
        locked_q <= 1'b1;
      end else begin
        zero_count <= zero_count + 2'd1;
      end
    end
  end

endmodule
