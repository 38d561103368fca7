// Wake-up detector and standby clock gate, the part of the controller clocked in standby.
module pemtick_wake (
  input  logic clk,                  // free-running reference
  input  logic rst_n,
  input  logic asleep_request,       // sequencer has closed the gate and dropped the tails
  input  logic standby,
  input  logic enable,
  output logic run,                  // register enable of every other flip-flop
  output logic gated_clk             // held high in standby
);

  // The flag changes on the rising edge, while the clock is high, so the OR
  // below can neither cut a high phase nor make an extra edge. No latch is
  // used, so synthesis and the flow see an ordinary gate on the clock.
  logic asleep;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      asleep <= 1'b0;
    else if (asleep)
      asleep <= standby && enable;
    else
      asleep <= asleep_request && standby && enable;

  assign run       = !asleep;
  assign gated_clk = clk || asleep;

endmodule
