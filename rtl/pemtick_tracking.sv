// Tracking integrator: align from injected readings, fine from the drift.
module pemtick_tracking
  import pemtick_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        load,          // held while the ring is held
  input  logic [10:0] load_fine,
  input  logic [8:0]  load_align,
  input  track_mode_t load_mode,
  input  logic        freeze,
  input  logic        active,        // ring released with injection in use
  input  logic        edge_seen,     // a divided edge came since the release
  input  logic        sign,
  input  logic [2:0]  magnitude,
  output logic [10:0] fine,
  output logic [8:0]  align,
  output logic        skip,
  output track_mode_t mode,
  output logic        reading_valid
);

  logic       first;                 // the reading after a release has no divided edge yet
  logic       post_skip;
  logic [2:0] cycle;
  logic [1:0] zero_count;
  logic       injected_valid;
  logic [4:0] injected_value;        // signed half stages
  logic       drift_valid;
  logic       drift_sign;

  assign reading_valid = !load && !first && active && edge_seen;

  // SIGNED READING
  // A zero reading still carries its sign, so it counts as half a stage.
  logic [4:0] half_stages;
  logic [4:0] value;
  logic [5:0] difference;
  logic       difference_negative;
  logic [5:0] difference_size;

  assign half_stages = {1'b0, magnitude, 1'b1};
  assign value       = sign ? half_stages : 5'd0 - half_stages;
  assign difference  = {value[4], value} - {injected_value[4], injected_value};
  assign difference_negative = difference[5];
  assign difference_size     = difference_negative ? 6'd0 - difference : difference;

  // ALIGN STEP
  // In acquisition align moves after the post-skip reading, from the
  // injected reading before it, so both readings of a pair see one refd.
  logic       deferred;
  logic       align_sign;
  logic [2:0] align_magnitude;
  logic [5:0] align_step;

  assign deferred        = mode == MODE_ACQUIRE;
  assign align_sign      = deferred ? !injected_value[4] : sign;
  assign align_magnitude = deferred ? 3'((injected_value[4] ? 5'd0 - injected_value : injected_value) >> 1)
                                    : magnitude;

  // One code at magnitudes 0 and 1 in every mode, because the zero reading can
  // be under 1 ps wide and a 3 ps step jumps it, so align never sees four zeros.
  always_comb begin
    if (align_magnitude <= 3'd1)
      align_step = 6'd1;
    else
      align_step = {1'b0, align_magnitude, 2'b00} + {2'b00, align_magnitude, 1'b0};   // 3 ps a stage
  end

  // SATURATING UPDATES
  logic [9:0]  align_up;
  logic [8:0]  align_next;
  logic [11:0] fine_up;
  logic [10:0] fine_step;
  logic        fine_step_up;
  logic [10:0] fine_next;

  assign align_up   = {1'b0, align} + {4'd0, align_step};
  assign align_next = align_sign ? (align_up[9] ? 9'd511 : align_up[8:0])
                           : (align < {3'd0, align_step} ? 9'd0 : align - {3'd0, align_step});

  always_comb begin
    if (mode == MODE_TRACK) begin
      fine_step    = 11'd1;
      fine_step_up = sign;
    end else begin
      // One code a half stage near zero, because the zero stage spans 6 ps
      // and two codes there kept a limit cycle of four codes going at N = 24.
      fine_step    = difference_size <= 6'd2 ? {5'd0, difference_size}
                                            : {4'd0, difference_size, 1'b0};  // two codes a half stage
      fine_step_up = !difference_negative;
    end
  end

  assign fine_up   = {1'b0, fine} + {1'b0, fine_step};
  assign fine_next = fine_step_up ? (fine_up[11] ? 11'd2047 : fine_up[10:0])
                                  : (fine < fine_step ? 11'd0 : fine - fine_step);

  // INTEGRATOR
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine           <= 11'd1024;
      align          <= 9'd256;
      skip           <= 1'b0;
      mode           <= MODE_ALIGN;
      first          <= 1'b1;
      post_skip      <= 1'b0;
      cycle          <= '0;
      zero_count     <= '0;
      injected_valid <= 1'b0;
      injected_value <= '0;
      drift_valid    <= 1'b0;
      drift_sign     <= 1'b0;
    end else if (run) begin
      if (load) begin
        fine           <= load_fine;
        align          <= load_align;
        mode           <= load_mode;
        skip           <= 1'b0;
        first          <= 1'b1;
        post_skip      <= 1'b0;
        cycle          <= '0;
        zero_count     <= '0;
        injected_valid <= 1'b0;
        drift_valid    <= 1'b0;
      end else if (!active) begin
        skip  <= 1'b0;
        first <= 1'b1;
      end else if (first) begin
        first <= 1'b0;
        skip  <= mode == MODE_ACQUIRE;

      // the ring is not running yet, so the converter still shows an old reading
      end else if (!edge_seen) begin
        injected_valid <= 1'b0;
        drift_valid    <= 1'b0;
      end else begin
        post_skip <= skip;

        // skip cadence
        case (mode)
          MODE_ACQUIRE: skip <= !skip;
          MODE_TRACK: begin
            cycle <= cycle + 3'd1;
            skip  <= cycle == 3'd6;
          end
          default: skip <= 1'b0;
        endcase

        // code updates
        if (freeze) begin
          injected_valid <= 1'b0;
          drift_valid    <= 1'b0;
        end else if (post_skip) begin
          if (mode == MODE_ACQUIRE) begin
            if (injected_valid) begin
              fine  <= fine_next;
              align <= align_next;
            end
            injected_valid <= 1'b0;
          end else if (drift_valid && drift_sign == sign) begin
            fine        <= fine_next;
            drift_valid <= 1'b0;
          end else begin
            drift_valid <= 1'b1;
            drift_sign  <= sign;
          end
        end else begin
          if (!deferred)
            align <= align_next;
          injected_valid <= 1'b1;
          injected_value <= value;
        end

        // mode after four zero readings
        if (magnitude != 3'd0) begin
          zero_count <= '0;
        end else if (zero_count == 2'd3 && mode != MODE_TRACK) begin
          zero_count     <= '0;
          injected_valid <= 1'b0;
          drift_valid    <= 1'b0;
          cycle          <= '0;
          if (mode == MODE_ALIGN) begin
            mode <= MODE_ACQUIRE;
            skip <= 1'b1;
          end else begin
            mode <= MODE_TRACK;
            skip <= 1'b0;
          end
        end else if (zero_count != 2'd3) begin
          zero_count <= zero_count + 2'd1;
        end
      end
    end
  end

endmodule
