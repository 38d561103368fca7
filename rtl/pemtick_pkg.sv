// Register map, sequencer states and shared constants of pemtick_ctrl.
package pemtick_pkg;

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_CONTROL        = 4'h0;
  localparam logic [3:0] ADDR_STATUS         = 4'h1;
  localparam logic [3:0] ADDR_DRIFT          = 4'h2;
  localparam logic [3:0] ADDR_LIVE           = 4'h3;
  localparam logic [3:0] ADDR_OVERRIDE_BAND  = 4'h4;
  localparam logic [3:0] ADDR_OVERRIDE_FINE  = 4'h5;
  localparam logic [3:0] ADDR_OVERRIDE_ALIGN = 4'h6;
  localparam logic [3:0] ADDR_STORE_BASE     = 4'h8;   // 8 + 2 * ratio: align and band, 9 + 2 * ratio: fine

  // CONTROL FIELDS
  localparam int CONTROL_ENABLE  = 0;
  localparam int CONTROL_STANDBY = 1;
  localparam int CONTROL_RATIO   = 2;                  // two bits

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    SEQ_IDLE        = 4'd0,
    SEQ_POWER_UP    = 4'd1,
    SEQ_CAL_SELECT  = 4'd2,
    SEQ_CAL_SEARCH  = 4'd3,
    SEQ_SOLVE       = 4'd4,
    SEQ_RESTART     = 4'd5,
    SEQ_ACQUIRE     = 4'd6,
    SEQ_CAL_SETTLE  = 4'd7,
    SEQ_CAL_STORE   = 4'd8,
    SEQ_RUN         = 4'd9,
    SEQ_LOCK_LOST   = 4'd10,
    SEQ_STANDBY     = 4'd11,
    SEQ_WAKE        = 4'd12,
    SEQ_HALT        = 4'd13,
    SEQ_STRAP       = 4'd14
  } seq_state_t;

  // INTEGRATOR MODES
  typedef enum logic [1:0] {
    MODE_ALIGN   = 2'd0,                               // align only, fine held, no skips
    MODE_ACQUIRE = 2'd1,                               // a skip every second cycle
    MODE_TRACK   = 2'd2                                // a skip in eight
  } track_mode_t;

  // CODE ARITHMETIC
  // The tail current is (16 + band) band units times (11776 + fine) / 12800.
  localparam int BAND_OFFSET = 16;
  localparam int FINE_OFFSET = 11776;
  localparam int FINE_MID    = 1024;
  localparam int FINE_MAX    = 2047;
  localparam int RAIL_MARGIN = 20;                     // 1% of the fine range
  localparam int DRIFT_ONE   = 32768;                  // drift value 1.0, Q1.15

  // TIMING, IN REFERENCE CYCLES
  localparam int POWER_UP_CYCLES = 64;
  // The wake-up wait and the restart hold that follows it (five cycles with the
  // selection) cover the tail wake-up of 256 ns at tt with a quarter to spare.
  localparam int WAKE_CYCLES     = 27;
  localparam int HOLD_CYCLES     = 4;
  localparam int SETTLE_CYCLES   = 256;
  localparam int LOSS_CYCLES     = 4;
  localparam int ACQUIRE_CYCLES  = 4096;               // longest acquisition before a retry
  localparam int PROBE_READINGS  = 12;                 // full-scale readings before a frequency probe
  localparam int PROBE_FIRST_STEP = 32;                // fine codes, about the converter's range

endpackage
