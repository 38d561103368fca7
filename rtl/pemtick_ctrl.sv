// Control logic of pemtick: calibration, tracking, lock, standby and recovery.
module pemtick_ctrl
  import pemtick_pkg::*;
(
  input  logic        ref_clk,      // 100 MHz reference
  input  logic        div_clk,      // divided clock from tspc_counter
  input  logic        rst_n,        // asserted asynchronously, released synchronously
  input  logic        reg_write,    // register bus, synchronous to ref_clk
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        sign,         // divided edge late, taken on the falling ref_clk edge
  input  logic [5:0]  mag,          // thermometer magnitude, 3 ps a stage
  input  logic        test_preset,  // strap, low in the product
  input  logic [1:0]  test_ratio,
  input  logic [5:0]  test_band,
  input  logic [10:0] test_fine,
  input  logic [8:0]  test_align,
  output logic [5:0]  band,
  output logic [10:0] fine,         // higher code, faster ring
  output logic [8:0]  align,        // higher code, later refd
  output logic [1:0]  mod,          // N = 4 * (5 + mod)
  output logic        arm,          // low holds the ring and resets the dividers
  output logic        skip,         // drop the next injection
  output logic        inj_en,
  output logic        gate_en,      // already ANDed with the lost-reference detector
  output logic        analog_en,    // tails on, low in standby
  output logic        locked
);

  // RESET
  // Asserted at once, released on the falling edge that the logic uses.
  logic [1:0] reset_meta;
  logic       reset_n;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      reset_meta <= '0;
    else
      reset_meta <= {reset_meta[0], 1'b1};

  assign reset_n = reset_meta[1];

  // READING
  logic [2:0] magnitude;

  always_comb begin
    magnitude = 3'd0;
    for (int i = 0; i < 6; i++)
      magnitude = magnitude + {2'd0, mag[i]};
  end

  // DIVIDED EDGE SINCE THE RELEASE
  // The flag is read on the falling reference edge like sign and mag, whose
  // timing it shares, because a synchronizer would cost the first reading.
  logic seq_arm;
  logic divider_release_n;
  logic edge_seen;

  assign divider_release_n = reset_n && seq_arm;

  always_ff @(posedge div_clk or negedge divider_release_n)
    if (!divider_release_n)
      edge_seen <= 1'b0;
    else
      edge_seen <= 1'b1;

  // INTERNAL NETS
  logic        run;
  logic        gated_clk;            // held high in standby
  logic        enable;
  logic        standby;
  logic [1:0]  ratio_request;
  logic        override_enable;
  logic [5:0]  override_band;
  logic [10:0] override_fine;
  logic [8:0]  override_align;

  seq_state_t  state;
  logic        strap_load;
  logic [1:0]  seq_ratio;
  logic [5:0]  seq_band;
  logic        seq_analog_en;
  logic        gate_request;
  logic        inj_request;
  logic        detector_clear;
  logic        calibrating;
  logic        asleep_request;

  logic        miss;
  logic        lost;
  logic        miss_sync;
  logic        lost_sync;

  logic        search_start;
  logic        search_fine_only;
  logic        searching;
  logic        search_done;
  logic        search_failed;
  logic        search_fault;
  logic [5:0]  search_band;
  logic [10:0] search_fine;

  logic        track_load;
  logic [10:0] load_fine;
  logic [8:0]  load_align;
  track_mode_t load_mode;
  logic        seq_freeze;
  logic        lock_clear;
  logic [10:0] track_fine;
  logic [8:0]  track_align;
  logic        track_skip;
  track_mode_t mode;
  logic        reading_valid;
  logic        lock;

  logic        store;
  logic        mark_failed;
  logic        drift_reset;
  logic        drift_enable;
  logic        solve_start;
  logic [1:0]  solve_offset;
  logic [5:0]  solve_band;
  logic [10:0] solve_fine;
  logic        solve_done;
  logic        solve_ok;
  logic [5:0]  result_band;
  logic [10:0] result_fine;
  logic [5:0]  stored_band  [4];
  logic [10:0] stored_fine  [4];
  logic [8:0]  stored_align [4];
  logic [3:0]  valid;
  logic [3:0]  failed;
  logic [15:0] drift;
  logic [5:0]  ready_band   [4];
  logic [10:0] ready_fine   [4];
  logic [3:0]  ready_ok;
  logic [3:0]  ready_valid;

  // FUNCTIONS
  pemtick_wake wake (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .asleep_request (asleep_request),
    .standby        (standby),
    .enable         (enable),
    .run            (run),
    .gated_clk      (gated_clk)
  );

  pemtick_registers registers (
    .clk             (ref_clk),
    .gated_clk       (gated_clk),
    .rst_n           (reset_n),
    .strap_load      (strap_load),
    .test_ratio      (test_ratio),
    .reg_write       (reg_write),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .status          ({state, valid, failed, search_fault, miss_sync, lost_sync, locked}),
    .drift           (drift),
    .live            ({override_enable, calibrating, analog_en, arm, inj_request, gate_request,
                       mode, seq_band, seq_ratio}),
    .stored_band     (stored_band),
    .stored_fine     (stored_fine),
    .stored_align    (stored_align),
    .enable          (enable),
    .standby         (standby),
    .ratio           (ratio_request),
    .override_enable (override_enable),
    .override_band   (override_band),
    .override_fine   (override_fine),
    .override_align  (override_align)
  );

  pemtick_sequencer sequencer (
    .clk            (gated_clk),
    .rst_n          (reset_n),
    .run            (run),
    .test_preset    (test_preset),
    .test_ratio     (test_ratio),
    .test_band      (test_band),
    .test_fine      (test_fine),
    .test_align     (test_align),
    .enable         (enable),
    .standby        (standby),
    .ratio_request  (ratio_request),
    .locked         (lock),
    .mode           (mode),
    .live_fine      (track_fine),
    .live_align     (track_align),
    .reading_valid  (reading_valid),
    .sign           (sign),
    .magnitude      (magnitude),
    .miss           (miss_sync),
    .lost           (lost_sync),
    .search_done    (search_done),
    .search_failed  (search_failed),
    .search_band    (search_band),
    .search_fine    (search_fine),
    .search_start   (search_start),
    .search_fine_only (search_fine_only),
    .searching      (searching),
    .solve_done     (solve_done),
    .solve_ok       (solve_ok),
    .result_band    (result_band),
    .result_fine    (result_fine),
    .stored_align   (stored_align),
    .valid          (valid),
    .failed         (failed),
    .ready_band     (ready_band),
    .ready_fine     (ready_fine),
    .ready_ok       (ready_ok),
    .ready_valid    (ready_valid),
    .store          (store),
    .mark_failed    (mark_failed),
    .drift_reset    (drift_reset),
    .drift_enable   (drift_enable),
    .solve_start    (solve_start),
    .solve_offset   (solve_offset),
    .solve_band     (solve_band),
    .solve_fine     (solve_fine),
    .track_load     (track_load),
    .load_fine      (load_fine),
    .load_align     (load_align),
    .load_mode      (load_mode),
    .freeze         (seq_freeze),
    .lock_clear     (lock_clear),
    .state          (state),
    .strap_load     (strap_load),
    .ratio          (seq_ratio),
    .band           (seq_band),
    .arm            (seq_arm),
    .analog_en      (seq_analog_en),
    .gate_request   (gate_request),
    .inj_request    (inj_request),
    .detector_clear (detector_clear),
    .calibrating    (calibrating),
    .asleep_request (asleep_request)
  );

  pemtick_band_search band_search (
    .ref_clk    (gated_clk),
    .div_clk    (div_clk),
    .rst_n      (reset_n),
    .run        (run),
    .start      (search_start),
    .fine_only  (search_fine_only),
    .start_band (seq_band),
    .done       (search_done),
    .failed     (search_failed),
    .fault      (search_fault),
    .band       (search_band),
    .fine       (search_fine)
  );

  pemtick_tracking tracking (
    .clk           (gated_clk),
    .rst_n         (reset_n),
    .run           (run),
    .load          (track_load),
    .load_fine     (load_fine),
    .load_align    (load_align),
    .load_mode     (load_mode),
    .freeze        (seq_freeze || override_enable),
    .active        (seq_arm && inj_request),
    .edge_seen     (edge_seen),
    .sign          (sign),
    .magnitude     (magnitude),
    .fine          (track_fine),
    .align         (track_align),
    .skip          (track_skip),
    .mode          (mode),
    .reading_valid (reading_valid)
  );

  pemtick_lock_detect lock_detect (
    .clk           (gated_clk),
    .rst_n         (reset_n),
    .run           (run),
    .clear         (lock_clear),
    .reading_valid (reading_valid),
    .magnitude     (magnitude),
    .locked        (lock)
  );

  pemtick_lost_reference lost_reference (
    .clk       (gated_clk),
    .div_clk   (div_clk),
    .rst_n     (reset_n),
    .run       (run),
    .clear     (detector_clear),
    .miss      (miss),
    .lost      (lost),
    .miss_sync (miss_sync),
    .lost_sync (lost_sync)
  );

  pemtick_code_store code_store (
    .clk          (gated_clk),
    .rst_n        (reset_n),
    .run          (run),
    .store        (store),
    .mark_failed  (mark_failed),
    .store_ratio  (seq_ratio),
    .store_band   (seq_band),
    .store_fine   (track_fine),
    .store_align  (track_align),
    .drift_reset  (drift_reset),
    .drift_enable (drift_enable),
    .live_ratio   (seq_ratio),
    .live_band    (seq_band),
    .live_fine    (track_fine),
    .solve_start  (solve_start),
    .solve_offset (solve_offset),
    .solve_band   (solve_band),
    .solve_fine   (solve_fine),
    .solve_done   (solve_done),
    .solve_ok     (solve_ok),
    .result_band  (result_band),
    .result_fine  (result_fine),
    .stored_band  (stored_band),
    .stored_fine  (stored_fine),
    .stored_align (stored_align),
    .valid        (valid),
    .failed       (failed),
    .drift        (drift),
    .ready_band   (ready_band),
    .ready_fine   (ready_fine),
    .ready_ok     (ready_ok),
    .ready_valid  (ready_valid)
  );

  // OUTPUTS
  // The strap codes drive the DACs from the first instant of reset. The
  // detector's flags can close the gate and stop injection, never open them.
  logic strap_phase;

  assign strap_phase = !reset_n || strap_load;

  always_comb begin
    if (strap_phase) begin
      band  = test_band;
      fine  = test_fine;
      align = test_align;
    end else if (override_enable) begin
      band  = override_band;
      fine  = override_fine;
      align = override_align;
    end else begin
      band  = searching ? search_band : seq_band;
      fine  = searching ? search_fine : track_fine;
      align = track_align;
    end
  end

  assign mod       = strap_phase ? test_ratio : seq_ratio;
  assign arm       = strap_phase ? test_preset : seq_arm;
  assign analog_en = strap_phase ? test_preset : seq_analog_en;
  assign inj_en    = (strap_phase ? test_preset : inj_request) && !miss;
  assign gate_en   = gate_request && !miss && !lost;
  assign skip      = track_skip && inj_request;
  assign locked    = lock && inj_request && seq_arm;

endmodule
