// Lock and loss-of-lock decisions from the converter's readings.
module pemtick_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       clear,
  input  logic       reading_valid,
  input  logic [2:0] magnitude,      // stages set, 3 ps each
  output logic       locked
);

  localparam logic [2:0] LARGE = 3'd5;   // 15 ps

  logic [1:0] zero_count;
  logic       large_seen;            // previous reading was large

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zero_count <= '0;
      large_seen <= 1'b0;
      locked     <= 1'b0;
    end else if (run) begin
      if (clear) begin
        zero_count <= '0;
        large_seen <= 1'b0;
        locked     <= 1'b0;
      end else if (reading_valid) begin

        // acquire
        if (magnitude != 3'd0)
          zero_count <= '0;
        else if (zero_count == 2'd3)
          locked <= 1'b1;
        else
          zero_count <= zero_count + 2'd1;

        // one large reading can be a mismatch artefact, two are a loss
        large_seen <= magnitude >= LARGE;
        if (magnitude >= LARGE && large_seen)
          locked <= 1'b0;
      end
    end
  end

endmodule
