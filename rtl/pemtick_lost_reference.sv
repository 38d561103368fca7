// Lost-reference detector on the divided clock, with its reference toggle.
module pemtick_lost_reference (
  input  logic clk,                  // reference, stopped high in standby
  input  logic div_clk,
  input  logic rst_n,
  input  logic run,
  input  logic clear,                // held by the sequencer outside injected operation
  output logic miss,                 // a divided period saw no reference edge, sticky
  output logic lost,                 // four periods in a row, sticky
  output logic miss_sync,            // both flags on the falling reference edge
  output logic lost_sync
);

  // REFERENCE TOGGLE
  // Clocked on the rising edge, so it changes about half a period away from
  // the falling divided edge that samples it in lock.
  logic toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      toggle <= 1'b0;
    else if (run)
      toggle <= !toggle;

  // DIVIDED-CLOCK DETECTOR
  // The clear is a register output of the reference domain, so the reset
  // built from it has no glitch. It only falls after arm has risen and
  // before the first divided edge.
  logic detector_rst_n;
  logic primed;
  logic previous;
  logic [1:0] missed;

  assign detector_rst_n = rst_n && !clear;

  always_ff @(negedge div_clk or negedge detector_rst_n) begin
    if (!detector_rst_n) begin
      primed   <= 1'b0;
      previous <= 1'b0;
      missed   <= '0;
      miss     <= 1'b0;
      lost     <= 1'b0;
    end else begin
      primed   <= 1'b1;
      previous <= toggle;
      if (primed && toggle == previous) begin
        miss <= 1'b1;
        if (missed == 2'd3)
          lost <= 1'b1;
        else
          missed <= missed + 2'd1;
      end else begin
        missed <= '0;
      end
    end
  end

  // SYNCHRONISERS
  logic [1:0] miss_meta;
  logic [1:0] lost_meta;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      miss_meta <= '0;
      lost_meta <= '0;
    end else if (run) begin
      miss_meta <= {miss_meta[0], miss};
      lost_meta <= {lost_meta[0], lost};
    end
  end

  assign miss_sync = miss_meta[1];
  assign lost_sync = lost_meta[1];

endmodule
