// Sequential a * b / c, rounded down and saturated, for the code arithmetic.
module pemtick_muldiv (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        start,
  input  logic [21:0] a,           // a, b and c held by the caller until done
  input  logic [15:0] b,
  input  logic [21:0] c,
  output logic        busy,
  output logic        done,        // one cycle, result valid from then on
  output logic [21:0] result
);

  // The product is built one bit of b a cycle, then shifted out at the top
  // while quotient bits enter at the bottom of the same register. Nothing
  // wider than one adder sits between two flip-flops, which keeps the
  // slow-corner paths short.
  logic [37:0] work;
  logic [21:0] remainder;
  logic [5:0]  count;
  logic        multiplying;
  logic [22:0] trial;
  logic [3:0]  bit_index;

  assign trial     = {remainder, work[37]};
  assign bit_index = 4'(count - 6'd1);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      work        <= '0;
      remainder   <= '0;
      count       <= '0;
      multiplying <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else if (run) begin
      done <= 1'b0;
      if (start && !busy) begin
        work        <= '0;
        remainder   <= '0;
        count       <= 6'd16;
        multiplying <= 1'b1;
        busy        <= 1'b1;
      end else if (busy && multiplying) begin
        work  <= {work[36:0], 1'b0} + (b[bit_index] ? {16'd0, a} : 38'd0);
        count <= count - 6'd1;
        if (count == 6'd1) begin
          count       <= 6'd38;
          multiplying <= 1'b0;
        end
      end else if (busy) begin
        if (trial >= {1'b0, c}) begin
          remainder <= 22'(trial - {1'b0, c});
          work      <= {work[36:0], 1'b1};
        end else begin
          remainder <= trial[21:0];
          work      <= {work[36:0], 1'b0};
        end
        count <= count - 6'd1;
        if (count == 6'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // SATURATION
  assign result = |work[37:22] ? 22'h3fffff : work[21:0];

endmodule
