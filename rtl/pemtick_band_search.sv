// Counted band and fine search with injection off.
module pemtick_band_search (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        start,
  input  logic        fine_only,     // skip the band search and count fine at start_band
  input  logic [5:0]  start_band,
  output logic        done,          // one cycle
  output logic        failed,        // band at a DAC limit or fine at a rail
  output logic        fault,         // a count fell as the band rose
  output logic [5:0]  band,
  output logic [10:0] fine
);

  localparam logic [12:0] BAND_TARGET   = 13'd256;    // divided edges in 256 reference cycles
  localparam logic [12:0] FINE_TARGET   = 13'd1024;   // and in 1024
  localparam logic [4:0]  SETTLE_CYCLES = 5'd16;
  localparam logic [3:0]  DRAIN_CYCLES  = 4'd8;

  // DIVIDED-CLOCK COUNTER
  // Enable and clear cross on two flip-flops each. The count is read only
  // after the enable has been low for eight reference cycles, when it stands still.
  logic        count_enable;
  logic        count_clear;
  logic [1:0]  enable_meta;
  logic [1:0]  clear_meta;
  logic [12:0] count;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= '0;
      clear_meta  <= '0;
      count       <= '0;
    end else begin
      enable_meta <= {enable_meta[0], count_enable};
      clear_meta  <= {clear_meta[0], count_clear};
      if (clear_meta[1])
        count <= '0;
      else if (enable_meta[1] && count != 13'h1fff)
        count <= count + 13'd1;
    end
  end

  // SEARCH STATE
  typedef enum logic [2:0] {
    PHASE_IDLE, PHASE_SETTLE, PHASE_COUNT, PHASE_DRAIN, PHASE_EVALUATE
  } phase_t;

  typedef enum logic [1:0] {
    STAGE_BAND, STAGE_BAND_ZERO, STAGE_FINE
  } stage_t;

  phase_t      phase;
  stage_t      stage;
  logic [10:0] timer;
  logic [5:0]  low;
  logic [5:0]  high;
  logic        have_low;
  logic [12:0] count_low;
  logic [12:0] count_high;
  logic [3:0]  bit_index;

  logic        checking;             // the band above a slow probe is counted
  logic [5:0]  probe_band;
  logic [12:0] count_probe;

  logic [12:0] target;
  logic [10:0] window;
  logic        slow;
  logic        counting_fault;
  logic [5:0]  middle;
  logic [5:0]  low_next;
  logic [5:0]  high_next;
  logic        have_low_next;
  logic [12:0] count_low_next;
  logic [12:0] count_high_next;
  logic        pick_high;         // the band above lies nearer the target
  logic [10:0] fine_bit;

  assign target = stage == STAGE_FINE ? FINE_TARGET : BAND_TARGET;
  assign window = stage == STAGE_FINE ? 11'd1023 : 11'd255;
  // A divider that drops pulses above its rating makes the count fall as the
  // band rises, so a slow probe is trusted only when the band above it counts
  // no less. Otherwise the search would walk up to the top band.
  logic        check_next;
  logic [5:0]  probe;
  logic [12:0] probe_count;

  assign check_next  = stage == STAGE_BAND && !checking && count < target && band != 6'd63;
  assign probe       = checking ? probe_band : band;
  assign probe_count = checking ? count_probe : count;

  assign counting_fault = stage == STAGE_BAND
                       && (checking ? count < count_probe : have_low && band > low && count < count_low);
  assign slow     = probe_count < target && !counting_fault;
  assign fine_bit = 11'd1 << bit_index;

  // NEXT SEARCH INTERVAL

  always_comb begin
    if (slow) begin
      low_next        = probe;
      high_next       = high;
      have_low_next   = 1'b1;
      count_low_next  = probe_count;
      count_high_next = count_high;
    end else begin
      low_next        = low;
      high_next       = probe - 6'd1;
      have_low_next   = have_low;
      count_low_next  = count_low;
      count_high_next = probe_count;
    end
    if (stage == STAGE_BAND_ZERO)
      count_low_next = count;
    middle     = 6'(({1'b0, low_next} + {1'b0, high_next} + 7'd1) >> 1);
    pick_high  = count_high_next >= target
              && count_high_next - target < target - count_low_next;
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= PHASE_IDLE;
      stage        <= STAGE_BAND;
      timer        <= '0;
      band         <= 6'd32;
      fine         <= 11'd1024;
      low          <= '0;
      high         <= 6'd63;
      have_low     <= 1'b0;
      count_low    <= '0;
      count_high   <= '0;
      bit_index    <= 4'd10;
      checking     <= 1'b0;
      probe_band   <= '0;
      count_probe  <= '0;
      count_enable <= 1'b0;
      count_clear  <= 1'b0;
      done         <= 1'b0;
      failed       <= 1'b0;
      fault        <= 1'b0;
    end else if (run) begin
      done <= 1'b0;
      case (phase)
        PHASE_IDLE:
          if (start) begin
            phase       <= PHASE_SETTLE;
            if (fine_only)
              stage <= STAGE_FINE;
            else
              stage <= STAGE_BAND;
            timer       <= '0;
            band        <= fine_only ? start_band : 6'd32;
            fine        <= 11'd1024;
            low         <= '0;
            high        <= 6'd63;
            have_low    <= 1'b0;
            bit_index   <= 4'd10;
            checking    <= 1'b0;
            failed      <= 1'b0;
            fault       <= 1'b0;
            count_clear <= 1'b1;
          end

        // ring settles on the new code while the counter clears
        PHASE_SETTLE:
          if (timer[4:0] == SETTLE_CYCLES - 5'd1) begin
            phase        <= PHASE_COUNT;
            timer        <= '0;
            count_clear  <= 1'b0;
            count_enable <= 1'b1;
          end else begin
            timer <= timer + 11'd1;
          end

        PHASE_COUNT:
          if (timer == window) begin
            phase        <= PHASE_DRAIN;
            timer        <= '0;
            count_enable <= 1'b0;
          end else begin
            timer <= timer + 11'd1;
          end

        PHASE_DRAIN:
          if (timer[3:0] == DRAIN_CYCLES - 4'd1) begin
            phase <= PHASE_EVALUATE;
            timer <= '0;
          end else begin
            timer <= timer + 11'd1;
          end

        default: begin
          phase       <= PHASE_SETTLE;
          count_clear <= 1'b1;
          if (counting_fault)
            fault <= 1'b1;
          case (stage)

            // binary search for the highest band that counts slow
            STAGE_BAND: if (check_next && !counting_fault) begin
              checking    <= 1'b1;
              probe_band  <= band;
              count_probe <= count;
              band        <= band + 6'd1;
            end else begin
              checking   <= 1'b0;
              low        <= low_next;
              high       <= high_next;
              have_low   <= have_low_next;
              count_low  <= count_low_next;
              count_high <= count_high_next;
              if (low_next != high_next) begin
                band <= middle;
              end else if (low_next == 6'd63) begin
                phase  <= PHASE_IDLE;
                failed <= 1'b1;
                done   <= 1'b1;
              end else if (!have_low_next) begin
                stage <= STAGE_BAND_ZERO;
                band  <= 6'd0;
              end else begin
                stage <= STAGE_FINE;
                band  <= pick_high ? low_next + 6'd1 : low_next;
              end
            end

            // band zero is probed only when every probe counted fast
            STAGE_BAND_ZERO:
              if (!slow) begin
                phase  <= PHASE_IDLE;
                failed <= 1'b1;
                done   <= 1'b1;
              end else begin
                stage <= STAGE_FINE;
                band  <= pick_high ? 6'd1 : 6'd0;
              end

            // successive approximation of the fine code over 1024 cycles
            default: begin
              if (!slow)
                fine <= fine & ~fine_bit;
              if (bit_index == 4'd0) begin
                phase <= PHASE_IDLE;
                done  <= 1'b1;
                if ((slow && fine == 11'd2047) || (!slow && (fine & ~fine_bit) == 11'd0))
                  failed <= 1'b1;
              end else begin
                bit_index <= bit_index - 4'd1;
                fine      <= (slow ? fine : fine & ~fine_bit) | (fine_bit >> 1);
              end
            end
          endcase
        end
      endcase
    end
  end

endmodule
