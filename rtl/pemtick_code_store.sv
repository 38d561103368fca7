// Code store for the four ratios, the common drift value and the code solver.
module pemtick_code_store
  import pemtick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,

  // calibration results
  input  logic        store,
  input  logic        mark_failed,
  input  logic [1:0]  store_ratio,
  input  logic [5:0]  store_band,
  input  logic [10:0] store_fine,
  input  logic [8:0]  store_align,
  input  logic        drift_reset,

  // drift from the live codes of the ratio in use, while in lock
  input  logic        drift_enable,
  input  logic [1:0]  live_ratio,
  input  logic [5:0]  live_band,
  input  logic [10:0] live_fine,

  // codes for a band step at the same tail current
  input  logic        solve_start,
  input  logic [1:0]  solve_offset,  // 1 steps the band up, 3 down, 0 only off a rail
  input  logic [5:0]  solve_band,
  input  logic [10:0] solve_fine,
  output logic        solve_done,
  output logic        solve_ok,
  output logic [5:0]  result_band,
  output logic [10:0] result_fine,

  // contents
  output logic [5:0]  stored_band  [4],
  output logic [10:0] stored_fine  [4],
  output logic [8:0]  stored_align [4],
  output logic [3:0]  valid,
  output logic [3:0]  failed,
  output logic [15:0] drift,         // live over stored tail current, Q1.15
  output logic [5:0]  ready_band   [4],
  output logic [10:0] ready_fine   [4],
  output logic [3:0]  ready_ok,      // stored codes with the drift lie inside the DACs
  output logic [3:0]  ready_valid
);

  // SOLVER STATE
  // Between requests the solver refreshes the codes of every ratio with the
  // present drift, so a wake-up or a ratio change waits for no arithmetic.
  typedef enum logic [2:0] {
    SOLVER_IDLE, SOLVER_SCALE, SOLVER_DIVIDE, SOLVER_CHECK,
    SOLVER_DRIFT_LIVE, SOLVER_DRIFT_RATIO
  } solver_t;

  solver_t     state;
  logic        background;           // refreshing ready codes, not serving a request
  logic [1:0]  refresh_ratio;
  logic [21:0] current;              // target tail current, (16 + band) * (11776 + fine)
  logic [6:0]  band_work;            // one bit wider to see the DAC limits
  logic [1:0]  iterations;
  logic        pending;              // muldiv started, result not yet taken
  logic        request;              // solve request waiting for the refresh to end
  logic        drift_fresh;          // drift taken in this round of refreshes
  logic [1:0]  drift_ratio;          // ratio of the live codes in the drift division
  logic        stale;                // the ratio or the drift changed during its refresh
  logic        fresh;                // a refresh result still holds at its end

  // STORE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int r = 0; r < 4; r++) begin
        stored_band[r]  <= 6'd32;
        stored_fine[r]  <= 11'd1024;
        stored_align[r] <= 9'd256;
      end
      valid  <= '0;
      failed <= '0;
    end else if (run) begin
      if (store) begin
        stored_band[store_ratio]  <= store_band;
        stored_fine[store_ratio]  <= store_fine;
        stored_align[store_ratio] <= store_align;
        valid[store_ratio]        <= 1'b1;
      end
      if (mark_failed)
        failed[store_ratio] <= 1'b1;
    end
  end

  // TAIL CURRENT
  logic [5:0]  product_band;
  logic [10:0] product_fine;
  logic [21:0] product;

  always_comb begin
    case (state)
      SOLVER_DRIFT_LIVE:  begin product_band = live_band;                  product_fine = live_fine; end
      SOLVER_DRIFT_RATIO: begin product_band = stored_band[drift_ratio];   product_fine = stored_fine[drift_ratio]; end
      SOLVER_SCALE:       begin product_band = stored_band[refresh_ratio]; product_fine = stored_fine[refresh_ratio]; end
      default:            begin product_band = solve_band;                 product_fine = solve_fine; end
    endcase
    product = 22'(BAND_OFFSET + product_band) * 22'(FINE_OFFSET + product_fine);
  end

  // MULTIPLY AND DIVIDE
  logic        muldiv_start;
  logic [21:0] muldiv_a;
  logic [15:0] muldiv_b;
  logic [21:0] muldiv_c;
  logic        muldiv_busy;
  logic        muldiv_done;
  logic [21:0] muldiv_result;

  always_comb begin
    muldiv_a = current;
    muldiv_b = 16'd1;
    muldiv_c = 22'(BAND_OFFSET) + {15'd0, band_work};
    case (state)
      SOLVER_SCALE: begin
        muldiv_a = product;
        muldiv_b = drift;
        muldiv_c = 22'(DRIFT_ONE);
      end
      SOLVER_DRIFT_RATIO: begin
        muldiv_b = 16'(DRIFT_ONE);
        muldiv_c = product;
      end
      default: ;
    endcase
  end

  assign muldiv_start = !pending && !muldiv_busy && (state == SOLVER_SCALE || state == SOLVER_DIVIDE
                                                     || state == SOLVER_DRIFT_RATIO);

  pemtick_muldiv muldiv (
    .clk    (clk),
    .rst_n  (rst_n),
    .run    (run),
    .start  (muldiv_start),
    .a      (muldiv_a),
    .b      (muldiv_b),
    .c      (muldiv_c),
    .busy   (muldiv_busy),
    .done   (muldiv_done),
    .result (muldiv_result)
  );

  // FINE CODE AT THE WORKING BAND
  logic [22:0] fine_full;            // signed
  logic        fine_low;
  logic        fine_high;
  logic [10:0] fine_clamped;

  assign fine_full    = {1'b0, muldiv_result} - 23'(FINE_OFFSET);
  assign fine_low     = fine_full[22] || fine_full <= 23'(RAIL_MARGIN);
  assign fine_high    = !fine_full[22] && fine_full >= 23'(FINE_MAX - RAIL_MARGIN);
  assign fine_clamped = fine_full[22] ? 11'd0 : |fine_full[21:11] ? 11'd2047 : fine_full[10:0];

  assign fresh = !stale && !drift_reset && !(store && store_ratio == refresh_ratio);

  // SOLVER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SOLVER_IDLE;
      background    <= 1'b0;
      refresh_ratio <= '0;
      drift_ratio   <= '0;
      current       <= '0;
      band_work     <= '0;
      iterations    <= '0;
      pending       <= 1'b0;
      solve_done    <= 1'b0;
      solve_ok      <= 1'b0;
      result_band   <= 6'd32;
      result_fine   <= 11'd1024;
      drift         <= 16'(DRIFT_ONE);
      ready_ok      <= '0;
      ready_valid   <= '0;
      request       <= 1'b0;
      drift_fresh   <= 1'b0;
      stale         <= 1'b0;
      for (int r = 0; r < 4; r++) begin
        ready_band[r] <= 6'd32;
        ready_fine[r] <= 11'd1024;
      end
    end else if (run) begin
      solve_done <= 1'b0;
      if (muldiv_start)
        pending <= 1'b1;
      if (solve_start)
        request <= 1'b1;
      if (store) begin
        ready_valid[store_ratio] <= 1'b0;
        if (background && store_ratio == refresh_ratio)
          stale <= 1'b1;
      end
      // A drift of 1.0 solves every stored code to itself, so the stored
      // codes are ready at once instead of a round later. A code near a rail
      // is left to the solver, which steps its band.
      if (drift_reset) begin
        drift <= 16'(DRIFT_ONE);
        stale <= background;
        for (int r = 0; r < 4; r++) begin
          ready_band[r]  <= stored_band[r];
          ready_fine[r]  <= stored_fine[r];
          ready_ok[r]    <= 1'b1;
          ready_valid[r] <= valid[r] && stored_fine[r] > 11'(RAIL_MARGIN)
                            && stored_fine[r] < 11'(FINE_MAX - RAIL_MARGIN);
        end
      end

      case (state)

        // a request waits for the refresh in progress
        SOLVER_IDLE: begin
          pending <= 1'b0;
          stale   <= 1'b0;
          if (solve_start || request) begin
            request    <= 1'b0;
            background <= 1'b0;
            current    <= product;
            iterations <= '0;
            case (solve_offset)
              2'd1:    band_work <= {1'b0, solve_band} + 7'd1;
              2'd3:    band_work <= {1'b0, solve_band} - 7'd1;
              default: band_work <= {1'b0, solve_band};
            endcase
            state <= SOLVER_DIVIDE;
          end else if (refresh_ratio == 2'd0 && drift_enable && !drift_fresh) begin
            background <= 1'b1;
            state      <= SOLVER_DRIFT_LIVE;
          end else if (valid[refresh_ratio]) begin
            background <= 1'b1;
            iterations <= '0;
            band_work  <= {1'b0, stored_band[refresh_ratio]};
            state      <= SOLVER_SCALE;
          end else begin
            refresh_ratio <= refresh_ratio + 2'd1;
            drift_fresh   <= drift_fresh && refresh_ratio != 2'd3;
          end
        end

        SOLVER_SCALE:
          if (muldiv_done) begin
            current <= muldiv_result;
            pending <= 1'b0;
            state   <= SOLVER_DIVIDE;
          end

        // a band beyond the DAC ends the search unsolved
        SOLVER_DIVIDE:
          if (band_work > 7'd63) begin
            if (background) begin
              if (fresh) begin
                ready_ok[refresh_ratio]    <= 1'b0;
                ready_valid[refresh_ratio] <= 1'b1;
              end
              refresh_ratio <= refresh_ratio + 2'd1;
              drift_fresh   <= drift_fresh && refresh_ratio != 2'd3;
            end else begin
              solve_ok   <= 1'b0;
              solve_done <= 1'b1;
            end
            state <= SOLVER_IDLE;
          end else if (muldiv_done) begin
            pending <= 1'b0;
            state   <= SOLVER_CHECK;
          end

        SOLVER_CHECK:
          if (fine_low && band_work != 7'd0 && iterations != 2'd3) begin
            band_work  <= band_work - 7'd1;
            iterations <= iterations + 2'd1;
            state      <= SOLVER_DIVIDE;
          end else if (fine_high && band_work != 7'd63 && iterations != 2'd3) begin
            band_work  <= band_work + 7'd1;
            iterations <= iterations + 2'd1;
            state      <= SOLVER_DIVIDE;
          end else begin
            if (background) begin
              if (fresh) begin
                ready_band[refresh_ratio]  <= band_work[5:0];
                ready_fine[refresh_ratio]  <= fine_clamped;
                ready_ok[refresh_ratio]    <= !fine_low && !fine_high;
                ready_valid[refresh_ratio] <= 1'b1;
              end
              refresh_ratio <= refresh_ratio + 2'd1;
              drift_fresh   <= drift_fresh && refresh_ratio != 2'd3;
            end else begin
              result_band <= band_work[5:0];
              result_fine <= fine_clamped;
              solve_ok    <= !fine_low && !fine_high;
              solve_done  <= 1'b1;
            end
            state <= SOLVER_IDLE;
          end

        // The division takes 54 cycles and a ratio change can start inside it,
        // so the divisor stays on the ratio whose live codes were taken.
        SOLVER_DRIFT_LIVE: begin
          current     <= product;
          drift_ratio <= live_ratio;
          state       <= SOLVER_DRIFT_RATIO;
        end

        SOLVER_DRIFT_RATIO:
          if (muldiv_done) begin
            if (!drift_reset)
              drift <= |muldiv_result[21:16] ? 16'hffff : muldiv_result[15:0];
            pending     <= 1'b0;
            drift_fresh <= 1'b1;
            state       <= SOLVER_IDLE;
          end

        default: state <= SOLVER_IDLE;
      endcase
    end
  end

endmodule
