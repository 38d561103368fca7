// Sequencer: start-up calibration, restarts, ratio changes, standby and recovery.
module pemtick_sequencer
  import pemtick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,

  // straps and control
  input  logic        test_preset,
  input  logic [1:0]  test_ratio,
  input  logic [5:0]  test_band,
  input  logic [10:0] test_fine,
  input  logic [8:0]  test_align,
  input  logic        enable,
  input  logic        standby,
  input  logic [1:0]  ratio_request,

  // loop
  input  logic        locked,
  input  track_mode_t mode,
  input  logic [10:0] live_fine,
  input  logic [8:0]  live_align,
  input  logic        reading_valid,
  input  logic        sign,
  input  logic [2:0]  magnitude,
  input  logic        miss,
  input  logic        lost,

  // band search
  input  logic        search_done,
  input  logic        search_failed,
  input  logic [5:0]  search_band,
  input  logic [10:0] search_fine,
  output logic        search_start,
  output logic        search_fine_only,  // counted fine search at the present band
  output logic        searching,

  // code store
  input  logic        solve_done,
  input  logic        solve_ok,
  input  logic [5:0]  result_band,
  input  logic [10:0] result_fine,
  input  logic [8:0]  stored_align [4],
  input  logic [3:0]  valid,
  input  logic [3:0]  failed,
  input  logic [5:0]  ready_band   [4],
  input  logic [10:0] ready_fine   [4],
  input  logic [3:0]  ready_ok,
  input  logic [3:0]  ready_valid,
  output logic        store,
  output logic        mark_failed,
  output logic        drift_reset,
  output logic        drift_enable,
  output logic        solve_start,
  output logic [1:0]  solve_offset,
  output logic [5:0]  solve_band,
  output logic [10:0] solve_fine,

  // integrator
  output logic        track_load,
  output logic [10:0] load_fine,
  output logic [8:0]  load_align,
  output track_mode_t load_mode,
  output logic        freeze,
  output logic        lock_clear,

  // analog and state
  output seq_state_t  state,
  output logic        strap_load,
  output logic [1:0]  ratio,         // ratio in use, drives mod
  output logic [5:0]  band,
  output logic        arm,
  output logic        analog_en,
  output logic        gate_request,
  output logic        inj_request,
  output logic        detector_clear,
  output logic        calibrating,
  output logic        asleep_request
);

  logic [11:0] timer;
  logic [10:0] target_fine;
  logic [8:0]  target_align;
  track_mode_t target_mode;
  logic [10:0] good_fine;            // codes of the last reading in lock
  logic [8:0]  good_align;
  logic        band_stepped;         // calibration band step done
  logic [1:0]  attempts;             // acquisitions in a row that found no lock
  logic        searched_again;       // fine counted again since the last lock
  logic        solve_issued;
  logic        search_issued;
  logic        finish_calibration;
  logic [3:0]  saturated_count;      // successive full-scale readings of one sign
  logic        saturated_sign;
  logic [9:0]  probe_step;           // fine step of the last probe, 0 before the first
  logic        probe_up;
  logic        probe_allowed;        // the restart follows a drift that tracking could not see

  // NEXT RATIO TO CALIBRATE
  logic       need_calibration;
  logic [1:0] next_calibration;

  always_comb begin
    need_calibration = 1'b0;
    next_calibration = 2'd0;
    for (int r = 3; r >= 0; r--)
      if (!valid[r] && !failed[r]) begin
        need_calibration = 1'b1;
        next_calibration = 2'(r);
      end
  end

  // RULES ON THE LIVE CODES
  logic        near_rail;
  logic [10:0] fine_offset;          // distance from mid-range
  logic [17:0] offset_scaled;
  logic        beyond_half_band;

  assign near_rail     = live_fine <= 11'(RAIL_MARGIN) || live_fine >= 11'(FINE_MAX - RAIL_MARGIN);
  assign fine_offset   = live_fine >= 11'(FINE_MID) ? live_fine - 11'(FINE_MID) : 11'(FINE_MID) - live_fine;

  // A band step moves the tail current by 1 / (16 + band), that is
  // (11776 + fine) / (16 + band) fine codes.
  assign offset_scaled    = {fine_offset, 1'b0} * {11'd0, 7'(BAND_OFFSET + band)};
  assign beyond_half_band = offset_scaled > 18'(FINE_OFFSET) + {7'd0, live_fine};

  logic large_reading;
  logic first_cycles;                // a start near a rail gets a few readings first

  assign large_reading = magnitude >= 3'd5;
  assign first_cycles  = timer < 12'd16;

  // FREQUENCY PROBE
  // A drift beyond the converter's range gives full-scale readings of one
  // sign whatever the fine code, so acquisition cannot size a step. After
  // PROBE_READINGS of them the ring restarts with fine moved in that
  // direction, the step doubling while the sign holds and halving when it
  // turns. Align keeps the code it had at the restart. The count is long
  // enough for align to walk through a 100 ps null move first. Probes follow
  // only a wake-up, a ratio change, a lost reference or a band step. A loss of
  // lock while running restarts from codes that tracked the ring until then,
  // so a jump that acquisition cannot follow there is counted again instead.
  logic        probe_due;
  logic [9:0]  probe_next;
  logic [11:0] probe_raised;
  logic [10:0] probe_fine;
  logic        probe_rail;

  assign probe_due = probe_allowed && saturated_count == 4'(PROBE_READINGS) && mode != MODE_ALIGN;

  always_comb begin
    if (probe_step == '0)
      probe_next = 10'(PROBE_FIRST_STEP);
    else if (saturated_sign != probe_up)
      probe_next = probe_step > 10'(PROBE_FIRST_STEP / 2) ? probe_step >> 1 : probe_step;
    else
      probe_next = probe_step[9] ? probe_step : probe_step << 1;
  end

  assign probe_raised = {1'b0, live_fine} + {2'b00, probe_next};
  always_comb begin
    if (saturated_sign) begin
      probe_rail = probe_raised >= 12'(FINE_MAX - RAIL_MARGIN);
      probe_fine = probe_rail ? 11'(FINE_MAX) : probe_raised[10:0];
    end else begin
      probe_rail = live_fine <= {1'b0, probe_next} + 11'(RAIL_MARGIN);
      probe_fine = probe_rail ? 11'd0 : live_fine - {1'b0, probe_next};
    end
  end

  // DERIVED CONTROLS
  assign strap_load   = state == SEQ_STRAP;
  assign searching    = state == SEQ_CAL_SEARCH;
  assign track_load   = state == SEQ_STRAP || state == SEQ_RESTART;
  assign load_fine    = state == SEQ_STRAP ? test_fine : target_fine;
  assign load_align   = state == SEQ_STRAP ? test_align : target_align;
  always_comb
    if (state == SEQ_STRAP)
      load_mode = MODE_TRACK;
    else
      load_mode = target_mode;

  assign lock_clear   = track_load;
  assign freeze       = state == SEQ_LOCK_LOST || lost || miss;
  assign solve_start  = state == SEQ_SOLVE && !solve_issued;
  assign search_start = state == SEQ_CAL_SEARCH && !search_issued;
  assign drift_enable = state == SEQ_RUN && locked && !freeze;
  assign asleep_request = state == SEQ_STANDBY && timer >= 12'd3;

  // SEQUENCER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= SEQ_STRAP;
      timer          <= '0;
      ratio          <= 2'd0;
      band           <= 6'd32;
      arm            <= 1'b0;
      analog_en      <= 1'b0;
      gate_request   <= 1'b0;
      inj_request    <= 1'b0;
      detector_clear <= 1'b1;
      calibrating    <= 1'b0;
      target_fine    <= 11'd1024;
      target_align   <= 9'd256;
      target_mode    <= MODE_ACQUIRE;
      good_fine      <= 11'd1024;
      good_align     <= 9'd256;
      band_stepped   <= 1'b0;
      attempts       <= '0;
      searched_again <= 1'b0;
      search_fine_only <= 1'b0;
      solve_issued   <= 1'b0;
      search_issued  <= 1'b0;
      finish_calibration <= 1'b0;
      saturated_count <= '0;
      saturated_sign <= 1'b0;
      probe_step     <= '0;
      probe_up       <= 1'b0;
      probe_allowed  <= 1'b0;
      store          <= 1'b0;
      mark_failed    <= 1'b0;
      drift_reset    <= 1'b0;
      solve_offset   <= 2'd0;
      solve_band     <= 6'd32;
      solve_fine     <= 11'd1024;
    end else if (run) begin
      store       <= 1'b0;
      mark_failed <= 1'b0;
      drift_reset <= 1'b0;
      timer       <= timer + 12'd1;
      if (solve_start)
        solve_issued <= 1'b1;
      if (search_start)
        search_issued <= 1'b1;

      // full-scale readings since the restart
      if (state != SEQ_ACQUIRE) begin
        saturated_count <= '0;
      end else if (reading_valid) begin
        saturated_sign <= sign;
        if (magnitude != 3'd6)
          saturated_count <= '0;
        else if (saturated_count != '0 && sign != saturated_sign)
          saturated_count <= 4'd1;
        else if (saturated_count != 4'(PROBE_READINGS))
          saturated_count <= saturated_count + 4'd1;
      end

      // last good codes
      if (locked && reading_valid && !large_reading && !freeze
          && (state == SEQ_RUN || state == SEQ_CAL_SETTLE)) begin
        good_fine  <= live_fine;
        good_align <= live_align;
      end

      case (state)

        // strap codes, and a preset start straight into tracking
        SEQ_STRAP: begin
          ratio        <= test_ratio;
          band         <= test_band;
          target_fine  <= test_fine;
          target_align <= test_align;
          good_fine    <= test_fine;
          good_align   <= test_align;
          if (test_preset) begin
            store          <= 1'b1;
            arm            <= 1'b1;
            analog_en      <= 1'b1;
            inj_request    <= 1'b1;
            detector_clear <= 1'b0;
            timer          <= '0;
            state          <= SEQ_ACQUIRE;
          end else begin
            state <= SEQ_IDLE;
          end
        end

        SEQ_IDLE: begin
          analog_en      <= 1'b0;
          arm            <= 1'b0;
          gate_request   <= 1'b0;
          inj_request    <= 1'b0;
          detector_clear <= 1'b1;
          timer          <= '0;
          if (enable && !standby) begin
            analog_en <= 1'b1;
            state     <= SEQ_POWER_UP;
          end
        end

        // bias settles
        SEQ_POWER_UP:
          if (timer == 12'(POWER_UP_CYCLES - 1))
            state <= SEQ_CAL_SELECT;

        // calibrate what is missing, otherwise solve the requested ratio
        SEQ_CAL_SELECT: begin
          arm            <= 1'b0;
          gate_request   <= 1'b0;
          inj_request    <= 1'b0;
          detector_clear <= 1'b1;
          timer          <= '0;
          solve_issued   <= 1'b0;
          search_issued  <= 1'b0;

          // decide once arm is low and the store holds the last result
          if (arm || store || mark_failed) begin
            state <= SEQ_CAL_SELECT;
          end else if (!enable) begin
            state <= SEQ_IDLE;
          end else if (standby) begin
            state <= SEQ_STANDBY;
          end else if (need_calibration) begin
            ratio        <= next_calibration;
            calibrating  <= 1'b1;
            band_stepped <= 1'b0;
            search_fine_only <= 1'b0;
            finish_calibration <= 1'b1;
            state        <= SEQ_CAL_SEARCH;
          end else begin
            calibrating <= 1'b0;
            if (finish_calibration)
              drift_reset <= 1'b1;
            finish_calibration <= 1'b0;
            ratio <= ratio_request;
            if (failed[ratio_request]) begin
              state <= SEQ_HALT;
            end else if (!ready_valid[ratio_request]) begin
              state <= SEQ_CAL_SELECT;
            end else if (!ready_ok[ratio_request]) begin
              mark_failed <= 1'b1;
              state       <= SEQ_HALT;
            end else begin
              band         <= ready_band[ratio_request];
              target_fine  <= ready_fine[ratio_request];
              target_align <= stored_align[ratio_request];
              target_mode  <= MODE_ACQUIRE;
              probe_step   <= '0;
              probe_allowed <= 1'b1;
              state        <= SEQ_RESTART;
            end
          end
        end

        // ring free-running with injection off, modulus already set
        // a fine search alone keeps the align and the mode already set
        SEQ_CAL_SEARCH: begin
          arm <= 1'b1;
          if (search_done) begin
            if (search_failed) begin
              mark_failed <= 1'b1;
              if (calibrating)
                state <= SEQ_CAL_SELECT;
              else
                state <= SEQ_HALT;
            end else begin
              band        <= search_band;
              target_fine <= search_fine;
              if (!search_fine_only) begin
                target_align <= 9'd256;
                target_mode  <= MODE_ALIGN;
              end
              timer <= '0;
              state <= SEQ_RESTART;
            end
          end
        end

        SEQ_SOLVE:
          if (solve_done) begin
            solve_issued <= 1'b0;
            timer        <= '0;
            if (solve_ok) begin
              band          <= result_band;
              target_fine   <= result_fine;
              probe_allowed <= 1'b1;
              state         <= SEQ_RESTART;
            end else begin
              mark_failed <= 1'b1;
              if (calibrating)
                state <= SEQ_CAL_SELECT;
              else
                state <= SEQ_HALT;
            end
          end

        // the common restart, which also releases the freeze and the detector
        SEQ_RESTART: begin
          arm            <= 1'b0;
          gate_request   <= 1'b0;
          inj_request    <= 1'b1;
          detector_clear <= 1'b1;
          if (timer == 12'(HOLD_CYCLES - 1)) begin
            arm            <= 1'b1;
            detector_clear <= 1'b0;
            timer          <= '0;
            state          <= SEQ_ACQUIRE;
          end
        end

        // after four acquisitions without lock the fine code is counted again
        // at the present band, and after four more the ratio is failed
        // a failed acquisition with fine near a rail steps the band instead,
        // and the solver fails the ratio when fine stays at the rail
        SEQ_ACQUIRE:
          if (miss || lost || timer == 12'(ACQUIRE_CYCLES - 1)) begin
            timer    <= '0;
            attempts <= attempts + 2'd1;
            if (near_rail) begin
              attempts     <= attempts;
              solve_band   <= band;
              solve_fine   <= live_fine;
              solve_offset <= 2'd0;
              target_align <= live_align;
              target_mode  <= MODE_ACQUIRE;
              state        <= SEQ_SOLVE;
            end else if (attempts != 2'd3) begin
              state <= SEQ_RESTART;
            end else if (!searched_again) begin
              searched_again   <= 1'b1;
              search_fine_only <= 1'b1;
              search_issued    <= 1'b0;
              inj_request      <= 1'b0;
              detector_clear   <= 1'b1;
              target_align     <= live_align;
              target_mode      <= MODE_ACQUIRE;
              state            <= SEQ_CAL_SEARCH;
            end else begin
              mark_failed <= 1'b1;
              arm         <= 1'b0;
              inj_request <= 1'b0;
              if (calibrating)
                state <= SEQ_CAL_SELECT;
              else
                state <= SEQ_HALT;
            end
          end else if (probe_due) begin
            timer        <= '0;
            probe_step   <= probe_next;
            probe_up     <= saturated_sign;
            target_mode  <= MODE_ACQUIRE;
            if (probe_rail) begin
              solve_band   <= band;
              solve_fine   <= probe_fine;
              solve_offset <= 2'd0;
              state        <= SEQ_SOLVE;
            end else begin
              target_fine <= probe_fine;
              state       <= SEQ_RESTART;
            end
          end else if (near_rail && mode != MODE_ALIGN && !first_cycles) begin
            solve_band   <= band;
            solve_fine   <= live_fine;
            solve_offset <= 2'd0;
            if (saturated_count == '0)
              target_align <= live_align;
            target_mode  <= MODE_ACQUIRE;
            state        <= SEQ_SOLVE;
          end else if (locked && mode == MODE_TRACK) begin
            timer          <= '0;
            attempts       <= '0;
            searched_again <= 1'b0;
            probe_step     <= '0;
            probe_allowed  <= 1'b0;
            if (calibrating) begin
              state <= SEQ_CAL_SETTLE;
            end else begin
              gate_request <= 1'b1;
              state        <= SEQ_RUN;
            end
          end

        // tracking settles, then the band is stepped once if fine sits far from mid
        SEQ_CAL_SETTLE:
          if (miss || lost || !locked || near_rail) begin
            gate_request <= 1'b0;
            timer        <= '0;
            state        <= SEQ_LOCK_LOST;
          end else if (timer == 12'(SETTLE_CYCLES - 1)) begin
            timer <= '0;
            if (!band_stepped && beyond_half_band && (live_fine > 11'(FINE_MID) ? band != 6'd63 : band != 6'd0)) begin
              band_stepped     <= 1'b1;
              band             <= live_fine > 11'(FINE_MID) ? band + 6'd1 : band - 6'd1;
              search_fine_only <= 1'b1;
              search_issued    <= 1'b0;
              inj_request      <= 1'b0;
              detector_clear   <= 1'b1;
              target_align     <= live_align;
              target_mode      <= MODE_ACQUIRE;
              state            <= SEQ_CAL_SEARCH;
            end else begin
              state <= SEQ_CAL_STORE;
            end
          end

        SEQ_CAL_STORE: begin
          store <= 1'b1;
          state <= SEQ_CAL_SELECT;
        end

        SEQ_RUN: begin
          if (!enable) begin
            gate_request <= 1'b0;
            state        <= SEQ_IDLE;
          end else if (standby) begin
            gate_request <= 1'b0;
            timer        <= '0;
            state        <= SEQ_STANDBY;
          end else if (miss || lost || !locked) begin
            gate_request <= 1'b0;
            timer        <= '0;
            state        <= SEQ_LOCK_LOST;
          end else if (near_rail && mode == MODE_TRACK) begin
            gate_request <= 1'b0;
            solve_band   <= band;
            solve_fine   <= live_fine;
            solve_offset <= 2'd0;
            target_align <= live_align;
            target_mode  <= MODE_ACQUIRE;
            state        <= SEQ_SOLVE;
          end else if (ratio_request != ratio && !failed[ratio_request]) begin
            gate_request <= 1'b0;
            state        <= SEQ_CAL_SELECT;
          end
        end

        // gate closed and codes frozen; lock has four cycles to return
        SEQ_LOCK_LOST: begin
          gate_request <= 1'b0;
          if (near_rail && !miss && !lost) begin
            solve_band   <= band;
            solve_fine   <= live_fine;
            solve_offset <= 2'd0;
            target_align <= live_align;
            target_mode  <= MODE_ACQUIRE;
            state        <= SEQ_SOLVE;
          end else if (locked && !miss && !lost) begin
            timer <= '0;
            if (!calibrating)
              gate_request <= 1'b1;
            if (calibrating)
              state <= SEQ_CAL_SETTLE;
            else
              state <= SEQ_RUN;
          end else if (miss || lost || timer == 12'(LOSS_CYCLES - 1)) begin
            target_fine   <= good_fine;
            target_align  <= good_align;
            target_mode   <= MODE_ACQUIRE;
            probe_step    <= '0;
            probe_allowed <= miss || lost;
            timer         <= '0;
            state         <= SEQ_RESTART;
          end
        end

        // gate first, then the tails
        SEQ_STANDBY: begin
          gate_request <= 1'b0;
          if (timer == 12'd2) begin
            inj_request    <= 1'b0;
            arm            <= 1'b0;
            analog_en      <= 1'b0;
            detector_clear <= 1'b1;
          end
          if (timer >= 12'd3) begin
            timer <= timer;
            if (!enable) begin
              state <= SEQ_IDLE;
            end else if (!standby) begin
              analog_en <= 1'b1;
              timer     <= '0;
              state     <= SEQ_WAKE;
            end
          end
        end

        // tails and replica settle before the restart
        SEQ_WAKE:
          if (timer == 12'(WAKE_CYCLES - 1))
            state <= SEQ_CAL_SELECT;

        // a failed ratio is never enabled
        SEQ_HALT: begin
          arm          <= 1'b0;
          gate_request <= 1'b0;
          inj_request  <= 1'b0;
          if (!enable)
            state <= SEQ_IDLE;
          else if (standby)
            state <= SEQ_STANDBY;
          else if (!failed[ratio_request])
            state <= SEQ_CAL_SELECT;
        end

        default: state <= SEQ_IDLE;
      endcase
    end
  end

endmodule
