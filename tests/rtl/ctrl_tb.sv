`timescale 1ps/1ps

// Behavioural ring, divider and converter around one pemtick_ctrl. Times in
// ps. The ring runs at hz_per_unit * (16 + band) * (11776 + fine) / 12800.
module ring_model (
  input  logic        ref_clk,
  input  logic        arm,
  input  logic        analog_en,
  input  logic        inj_en,
  input  logic        skip,
  input  logic [5:0]  band,
  input  logic [10:0] fine,
  input  logic [8:0]  align,
  input  logic [1:0]  mod,
  output logic        div_clk,
  output logic        sign,
  output logic [5:0]  mag
);

  real hz_per_unit    = 86.5e6;
  real null_ps        = 200.0;     // divided edge at the injection null, after the ref edge
  real insertion_ps   = 60.0;      // refd = ref + insertion + 0.5 ps * align
  real pull           = 0.5;       // share of the error removed by one pulse
  real counter_max_hz = 100.0e9;   // ring rate above which the chain drops pulses
  real release_ps     = 0.0;       // first divided edge error after a release
  real fine_scale     = 1.0;       // fine DAC gain against the law the logic assumes
  real ref_period_ps  = 10000.0;

  real    next_edge;
  real    last_edge;
  real    shift_after;
  real    fall_time;
  real    last_ref;
  bit     running = 1'b0;
  bit     waiting_release = 1'b0;
  int     injections = 0;

  function automatic real ring_hz();
    return hz_per_unit * (16.0 + band) * (12800.0 + (fine - 1024.0) * fine_scale) / 12800.0;
  endfunction

  // the chain counts fewer edges the further the ring runs above its rating
  function automatic real div_period_ps();
    real counted;
    counted = ring_hz();
    if (counted > counter_max_hz)
      counted = 2.0 * counter_max_hz - counted;
    if (counted < 0.1 * counter_max_hz && counted < ring_hz())
      counted = 0.1 * counter_max_hz;
    return 4.0 * (5 + mod) * 1.0e12 / counted;
  endfunction

  initial begin
    div_clk   = 1'b0;
    sign      = 1'b0;
    mag       = 6'd0;
    next_edge = 1.0e18;
    last_edge = -1.0e18;
    shift_after = 0.0;
    fall_time = 1.0e18;
    last_ref  = 0.0;
  end

  // hold and release
  always @(arm or analog_en) begin
    if (!arm || !analog_en) begin
      running = 1'b0;
      waiting_release = 1'b0;
      next_edge = 1.0e18;
    end else if (!running) begin
      waiting_release = 1'b1;
    end
  end

  // injection at each rising reference edge
  always @(posedge ref_clk) begin
    real x;
    real delta;
    bit  pending;
    last_ref = $realtime;
    if (waiting_release) begin
      waiting_release = 1'b0;
      running     = 1'b1;
      shift_after = 0.0;
      next_edge   = $realtime + div_period_ps() + null_ps + release_ps;
    end else if (running && inj_en && !skip) begin
      pending = next_edge - $realtime < ref_period_ps / 2.0;
      x = pending ? next_edge - $realtime : last_edge - $realtime;
      if (x - null_ps < 600.0 && x - null_ps > -600.0) begin
        delta = -pull * (x - null_ps);
        injections++;
        if (pending)
          shift_after = shift_after + delta;
        else
          next_edge = next_edge + delta;
      end
    end
  end

  // divided edges, polled every nanosecond at most
  always begin
    real wait_ps;
    if (running && $realtime >= next_edge - 0.5) begin
      div_clk   = 1'b1;
      last_edge = next_edge;
      fall_time = next_edge + div_period_ps() / 2.0;
      next_edge = next_edge + div_period_ps() + shift_after;
      shift_after = 0.0;
      convert(last_edge);
    end
    if (div_clk && $realtime >= fall_time - 0.5)
      div_clk = 1'b0;
    wait_ps = 1000.0;
    if (running && next_edge - $realtime < wait_ps)
      wait_ps = next_edge - $realtime;
    if (div_clk && fall_time - $realtime < wait_ps)
      wait_ps = fall_time - $realtime;
    if (wait_ps < 1.0)
      wait_ps = 1.0;
    #(wait_ps);
  end

  // converter, valid 500 ps after the divided edge
  task automatic convert(input real edge_time);
    real d;
    real error;
    int  stages;
    d = edge_time - last_ref;
    if (d > ref_period_ps / 2.0)
      d = d - ref_period_ps;
    error = d - (insertion_ps + 0.5 * align);
    stages = $rtoi((error < 0.0 ? -error : error) / 3.0);
    if (stages > 6)
      stages = 6;
    fork
      begin
        #500;
        sign = error > 0.0;
        mag  = 6'((1 << stages) - 1);
      end
    join_none
  endtask

endmodule


// Reference with gaps: gap_edges rising edges are left out, and the edges
// after the gap come shift_ps later.
module ref_source (
  output logic ref_clk
);
  int  gap_edges = 0;
  real shift_ps  = 0.0;
  bit  gap_active = 1'b0;

  initial begin
    ref_clk = 1'b0;
    forever begin
      #5000 ref_clk = 1'b0;
      if (gap_edges > 0) begin
        gap_active = 1'b1;
        #(10000.0 * gap_edges + 5000.0 + shift_ps);
        gap_edges  = 0;
        shift_ps   = 0.0;
        gap_active = 1'b0;
      end else begin
        #5000;
      end
      ref_clk = 1'b1;
    end
  end
endmodule


module ctrl_tb;
  import pemtick_pkg::*;

  // MAIN DEVICE, PRODUCT STRAPS
  logic        ref_clk;
  logic        div_clk;
  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        sign;
  logic [5:0]  mag;
  logic [5:0]  band;
  logic [10:0] fine;
  logic [8:0]  align;
  logic [1:0]  mod;
  logic        arm, skip, inj_en, gate_en, analog_en, locked;

  ref_source source (.ref_clk(ref_clk));

  pemtick_ctrl dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .sign(sign), .mag(mag),
    .test_preset(1'b0), .test_ratio(2'd3), .test_band(6'd45), .test_fine(11'd777), .test_align(9'd123),
    .band(band), .fine(fine), .align(align), .mod(mod), .arm(arm), .skip(skip),
    .inj_en(inj_en), .gate_en(gate_en), .analog_en(analog_en), .locked(locked)
  );

  ring_model ring (
    .ref_clk(ref_clk), .arm(arm), .analog_en(analog_en), .inj_en(inj_en), .skip(skip),
    .band(band), .fine(fine), .align(align), .mod(mod),
    .div_clk(div_clk), .sign(sign), .mag(mag)
  );

  // d_cosim wrapper on the main device's inputs, bus order as a deck sees it
  logic [49:0] cosim_out;
  int          cosim_cycles = 0;
  int          cosim_mismatches = 0;

  pemtick_ctrl_cosim cosim (
    .din  ({reg_wdata, reg_addr, reg_write, 9'd123, 11'd777, 6'd45, 2'd3, 1'b0, mag, sign, rst_n, div_clk, ref_clk}),
    .dout (cosim_out)
  );

  always @(negedge ref_clk) begin
    #1;
    cosim_cycles++;
    if (cosim_out !== {reg_rdata, locked, analog_en, gate_en, inj_en, skip, arm, mod, align, fine, band})
      cosim_mismatches++;
  end

  // SECOND DEVICE, A RING TOO SLOW FOR N = 32 AND A CHAIN THAT DROPS PULSES
  logic        slow_div;
  logic        slow_sign;
  logic [5:0]  slow_mag;
  logic [5:0]  slow_band;
  logic [10:0] slow_fine;
  logic [8:0]  slow_align;
  logic [1:0]  slow_mod;
  logic        slow_arm, slow_skip, slow_inj, slow_gate, slow_analog, slow_locked;
  logic        slow_write = 1'b0;
  logic [3:0]  slow_addr = 4'd0;
  logic [15:0] slow_wdata = 16'd0;
  logic [15:0] slow_rdata;

  pemtick_ctrl slow_dut (
    .ref_clk(ref_clk), .div_clk(slow_div), .rst_n(rst_n),
    .reg_write(slow_write), .reg_addr(slow_addr), .reg_wdata(slow_wdata), .reg_rdata(slow_rdata),
    .sign(slow_sign), .mag(slow_mag),
    .test_preset(1'b0), .test_ratio(2'd3), .test_band(6'd32), .test_fine(11'd1024), .test_align(9'd256),
    .band(slow_band), .fine(slow_fine), .align(slow_align), .mod(slow_mod), .arm(slow_arm),
    .skip(slow_skip), .inj_en(slow_inj), .gate_en(slow_gate), .analog_en(slow_analog),
    .locked(slow_locked)
  );

  ring_model slow_ring (
    .ref_clk(ref_clk), .arm(slow_arm), .analog_en(slow_analog), .inj_en(slow_inj), .skip(slow_skip),
    .band(slow_band), .fine(slow_fine), .align(slow_align), .mod(slow_mod),
    .div_clk(slow_div), .sign(slow_sign), .mag(slow_mag)
  );

  // THIRD DEVICE, PRESET STRAPS AT THE CODES OF N = 32
  logic        preset_div;
  logic        preset_sign;
  logic [5:0]  preset_mag;
  logic [5:0]  preset_band;
  logic [10:0] preset_fine;
  logic [8:0]  preset_align;
  logic [1:0]  preset_mod;
  logic        preset_arm, preset_skip, preset_inj, preset_gate, preset_analog, preset_locked;
  logic [15:0] preset_rdata;

  pemtick_ctrl preset_dut (
    .ref_clk(ref_clk), .div_clk(preset_div), .rst_n(rst_n),
    .reg_write(1'b0), .reg_addr(4'd0), .reg_wdata(16'd0), .reg_rdata(preset_rdata),
    .sign(preset_sign), .mag(preset_mag),
    .test_preset(1'b1), .test_ratio(2'd3), .test_band(6'd21), .test_fine(11'd1022), .test_align(9'd280),
    .band(preset_band), .fine(preset_fine), .align(preset_align), .mod(preset_mod), .arm(preset_arm),
    .skip(preset_skip), .inj_en(preset_inj), .gate_en(preset_gate), .analog_en(preset_analog),
    .locked(preset_locked)
  );

  ring_model preset_ring (
    .ref_clk(ref_clk), .arm(preset_arm), .analog_en(preset_analog), .inj_en(preset_inj),
    .skip(preset_skip), .band(preset_band), .fine(preset_fine), .align(preset_align),
    .mod(preset_mod), .div_clk(preset_div), .sign(preset_sign), .mag(preset_mag)
  );

  // FOURTH DEVICE, N = 20 AT THE TOP BAND AND NO OTHER RATIO IN RANGE
  logic        edge_div;
  logic        edge_sign;
  logic [5:0]  edge_mag;
  logic [5:0]  edge_band;
  logic [10:0] edge_fine;
  logic [8:0]  edge_align;
  logic [1:0]  edge_mod;
  logic        edge_arm, edge_skip, edge_inj, edge_gate, edge_analog, edge_locked;
  logic [15:0] edge_rdata;

  pemtick_ctrl edge_dut (
    .ref_clk(ref_clk), .div_clk(edge_div), .rst_n(rst_n),
    .reg_write(1'b0), .reg_addr(4'd1), .reg_wdata(16'd0), .reg_rdata(edge_rdata),
    .sign(edge_sign), .mag(edge_mag),
    .test_preset(1'b0), .test_ratio(2'd0), .test_band(6'd32), .test_fine(11'd1024), .test_align(9'd256),
    .band(edge_band), .fine(edge_fine), .align(edge_align), .mod(edge_mod), .arm(edge_arm),
    .skip(edge_skip), .inj_en(edge_inj), .gate_en(edge_gate), .analog_en(edge_analog),
    .locked(edge_locked)
  );

  ring_model edge_ring (
    .ref_clk(ref_clk), .arm(edge_arm), .analog_en(edge_analog), .inj_en(edge_inj), .skip(edge_skip),
    .band(edge_band), .fine(edge_fine), .align(edge_align), .mod(edge_mod),
    .div_clk(edge_div), .sign(edge_sign), .mag(edge_mag)
  );

  // FIFTH DEVICE, FINE DAC AT HALF ITS GAIN, TARGETS NEAR HALF A BAND
  logic        scaled_div;
  logic        scaled_sign;
  logic [5:0]  scaled_mag;
  logic [5:0]  scaled_band;
  logic [10:0] scaled_fine;
  logic [8:0]  scaled_align;
  logic [1:0]  scaled_mod;
  logic        scaled_arm, scaled_skip, scaled_inj, scaled_gate, scaled_analog, scaled_locked;
  logic [15:0] scaled_rdata;
  int          searched_band [4];

  pemtick_ctrl scaled_dut (
    .ref_clk(ref_clk), .div_clk(scaled_div), .rst_n(rst_n),
    .reg_write(1'b0), .reg_addr(4'd0), .reg_wdata(16'd0), .reg_rdata(scaled_rdata),
    .sign(scaled_sign), .mag(scaled_mag),
    .test_preset(1'b0), .test_ratio(2'd0), .test_band(6'd32), .test_fine(11'd1024), .test_align(9'd256),
    .band(scaled_band), .fine(scaled_fine), .align(scaled_align), .mod(scaled_mod), .arm(scaled_arm),
    .skip(scaled_skip), .inj_en(scaled_inj), .gate_en(scaled_gate), .analog_en(scaled_analog),
    .locked(scaled_locked)
  );

  ring_model scaled_ring (
    .ref_clk(ref_clk), .arm(scaled_arm), .analog_en(scaled_analog), .inj_en(scaled_inj),
    .skip(scaled_skip), .band(scaled_band), .fine(scaled_fine), .align(scaled_align),
    .mod(scaled_mod), .div_clk(scaled_div), .sign(scaled_sign), .mag(scaled_mag)
  );

  always @(negedge ref_clk)
    if (scaled_dut.search_done && !scaled_dut.search_fine_only)
      searched_band[scaled_mod] = scaled_dut.search_band;

  // BOOKKEEPING
  int passed = 0;
  int failed = 0;
  string misses[$];

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
      $display("pass: %s", what);
    end else begin
      failed++;
      misses.push_back(what);
      $display("FAIL at %0t ps: %s (state %0d, band %0d, fine %0d, align %0d, gate %b, locked %b)",
               $time, what, dut.state, band, fine, align, gate_en, locked);
    end
  endtask

  // gate_en may rise only while the device reports lock
  int gate_opened_unlocked = 0;
  int preset_gate_unlocked = 0;
  int slow_gate_unlocked = 0;
  always @(posedge gate_en)       if (!locked)        gate_opened_unlocked++;
  always @(posedge preset_gate)   if (!preset_locked) preset_gate_unlocked++;
  always @(posedge slow_gate)     if (!slow_locked)   slow_gate_unlocked++;

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  // waits for a condition on the main device, at most limit reference cycles
  task automatic wait_run(input int limit, output int taken);
    taken = 0;
    while (!(dut.state == SEQ_RUN && gate_en) && taken < limit) begin
      @(negedge ref_clk);
      taken++;
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #1000;
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk);
    #1000;
    reg_write = 1'b0;
    reg_addr  = 4'd0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    #1000;
    reg_addr = address;
    #1000;
    data = reg_rdata;
    reg_addr = 4'd0;
  endtask

  task automatic slow_write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #1000;
    slow_addr  = address;
    slow_wdata = data;
    slow_write = 1'b1;
    @(posedge ref_clk);
    #1000;
    slow_write = 1'b0;
    slow_addr  = 4'd0;
  endtask

  // relative error of the model ring against N * 100 MHz at the given codes
  function automatic real frequency_error(input real hz_per_unit, input int code_band,
                                          input int code_fine, input int ratio);
    real hz;
    hz = hz_per_unit * (16.0 + code_band) * (11776.0 + code_fine) / 12800.0;
    return hz / (4.0 * (5 + ratio) * 1.0e8) - 1.0;
  endfunction

  function automatic real magnitude_of(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // band whose mid-range fine code lies nearest the target
  function automatic int best_band(input real hz_per_unit, input int ratio);
    real ideal;
    ideal = 4.0 * (5 + ratio) * 1.0e8 / hz_per_unit - 16.0;
    return $rtoi(ideal + 0.5);
  endfunction

  // TRACKING ALONE, A ZERO READING 0.9 PS WIDE
  // The converter reads the align error in 3 ps stages outside a zero band far
  // narrower than one stage. Align starts 18.7 ps off, which puts a 3 ps step
  // at magnitude 1 on either side of the band.
  logic        unit_clk = 1'b0;
  logic        unit_rst_n = 1'b0;
  logic        unit_load = 1'b0;
  logic        unit_sign;
  logic [2:0]  unit_magnitude;
  logic [10:0] unit_fine;
  logic [8:0]  unit_align;
  logic        unit_skip;
  track_mode_t unit_mode;
  logic        unit_reading_valid;
  real         unit_null_code = 293.4;   // align code at zero error
  real         unit_zero_ps   = 0.9;
  real         unit_error;
  bit          tracking_done = 1'b0;

  always #5000 unit_clk = !unit_clk;

  pemtick_tracking unit_tracking (
    .clk(unit_clk), .rst_n(unit_rst_n), .run(1'b1), .load(unit_load),
    .load_fine(11'd1024), .load_align(9'd256), .load_mode(pemtick_pkg::MODE_ALIGN),
    .freeze(1'b0), .active(1'b1), .edge_seen(1'b1),
    .sign(unit_sign), .magnitude(unit_magnitude),
    .fine(unit_fine), .align(unit_align), .skip(unit_skip), .mode(unit_mode),
    .reading_valid(unit_reading_valid)
  );

  always @(unit_align) begin
    real size;
    unit_error = 0.5 * (unit_null_code - unit_align);
    size = magnitude_of(unit_error);
    unit_sign = unit_error > 0.0;
    if (size < unit_zero_ps / 2.0)
      unit_magnitude = 3'd0;
    else if (size >= unit_zero_ps / 2.0 + 15.0)
      unit_magnitude = 3'd6;
    else
      unit_magnitude = 3'(1 + $rtoi((size - unit_zero_ps / 2.0) / 3.0));
  end

  initial begin
    int zeros;
    int longest;
    int steps;
    #20000;
    unit_rst_n = 1'b1;
    @(posedge unit_clk);
    unit_load = 1'b1;
    @(posedge unit_clk);
    unit_load = 1'b0;
    zeros   = 0;
    longest = 0;
    steps   = 0;
    while (unit_mode == MODE_ALIGN && steps < 100) begin
      @(posedge unit_clk);
      zeros   = unit_magnitude == 3'd0 ? zeros + 1 : 0;
      longest = zeros > longest ? zeros : longest;
      steps++;
    end
    check(unit_mode == MODE_ACQUIRE && longest >= 4 && magnitude_of(unit_error) < unit_zero_ps / 2.0,
          $sformatf("zero band of %.1f ps: align settles with %0d zero readings in %0d cycles (align %0d, %.1f ps)",
                    unit_zero_ps, longest, steps, unit_align, unit_error));
    tracking_done = 1'b1;
  end

  // CODE STORE ALONE, A RATIO CHANGE INSIDE THE DRIFT DIVISION
  // Ratio 0 runs 1% fast on its stored codes. Ratio 2, stored at another
  // band, takes over 10 cycles into the division.
  logic        unit_store = 1'b0;
  logic [1:0]  unit_store_ratio = 2'd0;
  logic [5:0]  unit_store_band = 6'd32;
  logic        unit_drift_enable = 1'b0;
  logic [1:0]  unit_live_ratio = 2'd0;
  logic [5:0]  unit_live_band = 6'd20;
  logic [10:0] unit_live_fine = 11'd1152;
  logic        unit_solve_done, unit_solve_ok;
  logic [5:0]  unit_result_band;
  logic [10:0] unit_result_fine;
  logic [5:0]  unit_stored_band [4];
  logic [10:0] unit_stored_fine [4];
  logic [8:0]  unit_stored_align [4];
  logic [3:0]  unit_valid, unit_failed;
  logic [15:0] unit_drift;
  logic [5:0]  unit_ready_band [4];
  logic [10:0] unit_ready_fine [4];
  logic [3:0]  unit_ready_ok, unit_ready_valid;
  bit          store_done = 1'b0;

  pemtick_code_store unit_code_store (
    .clk(unit_clk), .rst_n(unit_rst_n), .run(1'b1),
    .store(unit_store), .mark_failed(1'b0), .store_ratio(unit_store_ratio), .store_band(unit_store_band),
    .store_fine(11'd1024), .store_align(9'd256), .drift_reset(1'b0),
    .drift_enable(unit_drift_enable), .live_ratio(unit_live_ratio), .live_band(unit_live_band),
    .live_fine(unit_live_fine),
    .solve_start(1'b0), .solve_offset(2'd0), .solve_band(6'd32), .solve_fine(11'd1024),
    .solve_done(unit_solve_done), .solve_ok(unit_solve_ok),
    .result_band(unit_result_band), .result_fine(unit_result_fine),
    .stored_band(unit_stored_band), .stored_fine(unit_stored_fine), .stored_align(unit_stored_align),
    .valid(unit_valid), .failed(unit_failed), .drift(unit_drift),
    .ready_band(unit_ready_band), .ready_fine(unit_ready_fine),
    .ready_ok(unit_ready_ok), .ready_valid(unit_ready_valid)
  );

  initial begin
    int steps;
    int expected;
    bit in_division;
    wait (unit_rst_n);

    // ratio 0 at band 20, ratio 2 at band 40
    @(posedge unit_clk);
    unit_store       = 1'b1;
    unit_store_ratio = 2'd0;
    unit_store_band  = 6'd20;
    @(posedge unit_clk);
    unit_store_ratio = 2'd2;
    unit_store_band  = 6'd40;
    @(posedge unit_clk);
    unit_store = 1'b0;

    unit_drift_enable = 1'b1;
    steps = 0;
    // state 5 is SOLVER_DRIFT_RATIO, the division
    while (unit_code_store.state != 3'd5 && steps < 500) begin
      @(posedge unit_clk);
      steps++;
    end
    repeat (10) @(posedge unit_clk);
    in_division = unit_code_store.state == 3'd5;
    unit_drift_enable = 1'b0;
    unit_live_ratio   = 2'd2;
    unit_live_band    = 6'd40;
    unit_live_fine    = 11'd1024;

    steps = 0;
    while (unit_code_store.state == 3'd5 && steps < 100) begin
      @(posedge unit_clk);
      steps++;
    end
    @(posedge unit_clk);
    // Both codes sit at band 20, so the band factor cancels: live over stored
    // current at unity 32768
    expected = (32768 * (FINE_OFFSET + 1152)) / (FINE_OFFSET + 1024);
    check(in_division && unit_drift >= expected - 1 && unit_drift <= expected + 1,
          $sformatf("ratio change inside the drift division: drift %0d for ratio 0 (%0d expected)",
                    unit_drift, expected));
    store_done = 1'b1;
  end

  // STIMULUS AND CHECKS
  logic [15:0] word;
  int          taken;
  int          start_cycle;
  int          release_cycle;
  logic [10:0] fine_before;
  logic [8:0]  align_before;
  logic [5:0]  band_before;
  bit          seen;
  bit          gate_closed_all_gap;
  real         error;

  initial begin
    // reset with the clocks running
    #95000;
    check(band == 6'd45 && fine == 11'd777 && align == 9'd123 && mod == 2'd3,
          "strap codes drive the DACs during reset");
    check(!arm && !analog_en && !inj_en && !gate_en, "product straps hold the IP off in reset");
    check(preset_arm && preset_inj && preset_analog && !preset_gate,
          "preset straps run the ring with injection in reset");
    rst_n = 1'b1;

    // preset device: tracking at once, gate after lock
    taken = 0;
    while (!preset_gate && taken < 200) begin
      @(negedge ref_clk);
      taken++;
    end
    check(preset_gate && preset_locked, $sformatf("preset start locks and opens the gate (%0d cycles)", taken));
    check(preset_dut.code_store.valid == 4'b1000, "preset start stores the strap codes of its ratio only");

    // START-UP CALIBRATION OF EVERY RATIO
    wait_run(200000, taken);
    $display("start-up to gate open: %0d reference cycles", taken);
    check(dut.state == SEQ_RUN && gate_en && locked && inj_en, "start-up ends in lock with the gate open");
    check(dut.code_store.valid == 4'hf && dut.code_store.failed == 4'h0, "every ratio calibrated");
    for (int r = 0; r < 4; r++) begin
      error = frequency_error(ring.hz_per_unit, dut.code_store.stored_band[r],
                              dut.code_store.stored_fine[r], r);
      check(magnitude_of(error) < 2.0e-4,
            $sformatf("ratio %0d stored codes within 200 ppm (%.1f ppm)", r, error * 1e6));
      check(dut.code_store.stored_band[r] >= best_band(ring.hz_per_unit, r) - 1
            && dut.code_store.stored_band[r] <= best_band(ring.hz_per_unit, r) + 1,
            $sformatf("ratio %0d band %0d next to the nearest band %0d", r,
                      dut.code_store.stored_band[r], best_band(ring.hz_per_unit, r)));
    end
    check(mod == 2'd3, "requested ratio in use after start-up");

    // REGISTER READ-BACK
    read_register(ADDR_CONTROL, word);
    check(word == 16'h000d, $sformatf("control reads enable and ratio 3 (%h)", word));
    read_register(ADDR_STATUS, word);
    check(word[0] && word[7:4] == 4'h0 && word[11:8] == 4'hf && word[15:12] == 4'(SEQ_RUN),
          $sformatf("status reads lock, no failure, all calibrated, run (%h)", word));
    for (int r = 0; r < 4; r++) begin
      read_register(4'(8 + 2 * r), word);
      check(word[5:0] == dut.code_store.stored_band[r] && word[14:6] == dut.code_store.stored_align[r],
            $sformatf("stored band and align of ratio %0d read back", r));
      read_register(4'(9 + 2 * r), word);
      check(word[10:0] == dut.code_store.stored_fine[r], $sformatf("stored fine of ratio %0d read back", r));
    end
    read_register(ADDR_DRIFT, word);
    check(word == 16'h8000, $sformatf("drift is 1.0 after calibration (%h)", word));
    write_register(ADDR_OVERRIDE_FINE, 16'd1500);
    write_register(ADDR_OVERRIDE_ALIGN, 16'd77);
    read_register(ADDR_OVERRIDE_FINE, word);
    check(word == 16'd1500, "override fine reads back");
    read_register(ADDR_OVERRIDE_ALIGN, word);
    check(word == 16'd77, "override align reads back");
    fine_before = fine;
    write_register(ADDR_OVERRIDE_BAND, 16'h8000 | 16'(band));
    cycles(2);
    check(fine == 11'd1500 && align == 9'd77, "override drives the codes");
    write_register(ADDR_OVERRIDE_BAND, 16'(band));
    cycles(2);
    check(fine == fine_before, "codes return when the override ends");
    wait_run(2000, taken);

    // LOSS OF LOCK AND RESTART
    cycles(100);
    ring.next_edge = ring.next_edge + 320.0;
    start_cycle = 0;
    seen = 1'b0;
    while (gate_en && start_cycle < 10) begin
      @(negedge ref_clk);
      start_cycle++;
    end
    check(!gate_en && start_cycle <= 4, $sformatf("gate closes %0d cycles after a 320 ps phase step", start_cycle));
    fine_before  = fine;
    align_before = align;
    taken = 0;
    while (arm && taken < 12) begin
      @(negedge ref_clk);
      if (dut.state == SEQ_LOCK_LOST && (fine != fine_before || align != align_before))
        seen = 1'b1;
      taken++;
    end
    check(!seen, "fine and align frozen while lock is lost");
    check(!arm, $sformatf("restart %0d cycles after the gate closed", taken));
    wait_run(2000, taken);
    check(gate_en && locked, $sformatf("relock after the restart (%0d cycles)", taken));

    // ALIGN ERRORS OF 20 AND 100 PS
    // The injection null moves, so only align may follow. Fine must not take
    // up the error as a drift.
    for (int e = 0; e < 3; e++) begin
      real shift;
      shift = e == 0 ? 20.0 : e == 1 ? -100.0 : 80.0;
      cycles(200);
      fine_before  = fine;
      align_before = align;
      ring.null_ps = ring.null_ps + shift;
      seen = 1'b0;
      taken = 0;
      while (!seen && taken < 20) begin
        @(negedge ref_clk);
        if (!arm)
          seen = 1'b1;
        taken++;
      end
      wait_run(3000, taken);
      check(gate_en && locked, $sformatf("null moved %.0f ps: gate open in lock %0d cycles later", shift, taken));
      check((fine > fine_before ? fine - fine_before : fine_before - fine) <= 4,
            $sformatf("null moved %.0f ps: fine stays within 4 codes (%0d to %0d)", shift, fine_before, fine));
      check(magnitude_of((int'(align) - int'(align_before)) * 0.5 - shift) <= 3.0,
            $sformatf("null moved %.0f ps: align follows (%0d to %0d)", shift, align_before, align));
    end

    // LOST REFERENCE, GAPS OF 1, 3 AND 100 EDGES
    // The other devices share the reference, so their calibration ends first.
    taken = 0;
    while ((slow_dut.calibrating || edge_dut.calibrating || scaled_dut.calibrating) && taken < 100000) begin
      @(negedge ref_clk);
      taken++;
    end
    for (int g = 0; g < 3; g++) begin
      int gap;
      gap = g == 0 ? 1 : g == 1 ? 3 : 100;
      cycles(50);
      @(posedge ref_clk);
      source.gap_edges = gap;
      source.shift_ps  = g == 2 ? 3700.0 : 0.0;
      gate_closed_all_gap = 1'b1;
      // the first missing edge is due 10 ns after this one
      #(19000);
      check(!inj_en && !gate_en, $sformatf("gap of %0d: injection and gate off before the next edge", gap));
      while (source.gap_active) begin
        #1000;
        if (gate_en || inj_en)
          gate_closed_all_gap = 1'b0;
      end
      check(gate_closed_all_gap, $sformatf("gap of %0d: gate and injection stay off through the gap", gap));
      check(dut.lost_reference.lost == (gap >= 4),
            $sformatf("gap of %0d: sticky lost-reference flag %0s", gap, gap >= 4 ? "set" : "clear"));
      seen = 1'b0;
      taken = 0;
      while (!seen && taken < 20) begin
        @(negedge ref_clk);
        if (!arm)
          seen = 1'b1;
        taken++;
      end
      check(seen, $sformatf("gap of %0d: restart %0d cycles after the reference returns", gap, taken));
      wait_run(3000, taken);
      check(gate_en && locked && !dut.lost_reference.lost,
            $sformatf("gap of %0d: gate reopens in lock, flag released (%0d cycles)", gap, taken));
    end

    // TEMPERATURE DRIFT, THEN STANDBY AND WAKE-UP
    ring.hz_per_unit = ring.hz_per_unit * 1.003;
    cycles(3000);
    read_register(ADDR_DRIFT, word);
    error = 32768.0 / 1.003;
    check(word < 16'h8000 && magnitude_of(word - error) < 16.0,
          $sformatf("drift follows a 0.3%% faster ring (%0d against %.0f)", word, error));
    fine_before = fine;
    band_before = band;
    write_register(ADDR_CONTROL, 16'h000f);
    taken = 0;
    seen = 1'b0;
    while (dut.run && taken < 20) begin
      @(negedge ref_clk);
      if (analog_en && !gate_en)
        seen = 1'b1;
      taken++;
    end
    check(seen && !gate_en && !analog_en && !arm && !inj_en && !dut.run,
          $sformatf("standby: gate first, then tails, then the clock enable (%0d cycles)", taken));
    taken = dut.sequencer.timer;
    cycles(50);
    check(dut.sequencer.timer == 12'(taken) && dut.state == SEQ_STANDBY,
          "standby: controller holds still");
    ring.hz_per_unit = ring.hz_per_unit * 1.001;
    write_register(ADDR_CONTROL, 16'h000d);
    start_cycle = 0;
    while (!arm && start_cycle < 100) begin
      @(negedge ref_clk);
      start_cycle++;
    end
    fine_before = fine;
    check(band == band_before && (fine > fine_before ? fine - fine_before : fine_before - fine) <= 3,
          $sformatf("wake-up restarts with the stored codes and the drift (%0d)", fine));
    taken = 0;
    while (fine == fine_before && taken < 10) begin
      @(negedge ref_clk);
      taken++;
    end
    check(taken <= 3, $sformatf("first frequency correction %0d cycles after the release", taken));
    wait_run(2000, taken);
    check(gate_en && locked, $sformatf("wake-up to gate open: %0d cycles after the write", taken + start_cycle));

    // STANDBY AND WAKE-UP WITH THE RING UNCHANGED
    // The drift first follows the last 0.1%.
    cycles(1000);
    write_register(ADDR_CONTROL, 16'h000f);
    cycles(20);
    // The ring is released only once the tails have woken (256 ns at tt), and
    // the loop then has the relock budget of 16 cycles.
    write_register(ADDR_CONTROL, 16'h000d);
    start_cycle = $time / 10000;
    while (!(arm && inj_en) && $time / 10000 - start_cycle < 100)
      @(negedge ref_clk);
    release_cycle = $time / 10000;
    check(release_cycle - start_cycle >= 26,
          $sformatf("wake-up with the ring unchanged: ring released %0d cycles after the write",
                    release_cycle - start_cycle));
    wait_run(2000, taken);
    check(gate_en && locked && $time / 10000 - release_cycle <= 16,
          $sformatf("wake-up with the ring unchanged: gate open %0d cycles after the release",
                    $time / 10000 - release_cycle));

    // RATIO CHANGE TO N = 24
    cycles(200);
    write_register(ADDR_CONTROL, 16'h0005);
    start_cycle = $time / 10000;
    cycles(2);
    check(!gate_en, "ratio change closes the gate");
    taken = 0;
    while (arm && taken < 10) begin
      @(negedge ref_clk);
      taken++;
    end
    check(!arm && !gate_en, "ratio change holds the ring");
    while (!arm && taken < 100) begin
      @(negedge ref_clk);
      taken++;
    end
    check(mod == 2'd1, "modulus of N = 24 set before the release");
    error = frequency_error(ring.hz_per_unit, band, fine, 1);
    check(magnitude_of(error) < 5.0e-4,
          $sformatf("new ratio starts with the drift applied (%.1f ppm)", error * 1e6));
    wait_run(2000, taken);
    check(gate_en && locked && mod == 2'd1,
          $sformatf("N = 24 locked, gate open %0d cycles after the write", $time / 10000 - start_cycle));

    // FINE NEAR A RAIL, WITH THE RING SLOWING 3.5 PPM A CYCLE
    // The edge device, at the top band, slows with it until its fine code
    // reaches the rail with no band left.
    band_before = band;
    seen = 1'b0;
    taken = 0;
    while ((band == band_before || !edge_dut.code_store.failed[0]) && taken < 40000) begin
      @(negedge ref_clk);
      ring.hz_per_unit = ring.hz_per_unit * (1.0 - 3.5e-6);
      edge_ring.hz_per_unit = edge_ring.hz_per_unit * (1.0 - 3.5e-6);
      if (band != band_before && !seen) begin
        seen = 1'b1;
        check(!gate_en, "gate closed for the band step");
      end
      taken++;
    end
    check(band == band_before + 6'd1, $sformatf("band stepped from %0d to %0d with fine near its rail", band_before, band));
    wait_run(5000, taken);
    error = frequency_error(ring.hz_per_unit, band, fine, 1);
    check(gate_en && locked && magnitude_of(error) < 3.0e-4,
          $sformatf("lock after the band step (fine %0d, %.1f ppm)", fine, error * 1e6));
    check(dut.code_store.failed == 4'h0, "no ratio failed while a band step was possible");

    // EDGE DEVICE: FINE AT ITS RAIL WITH NO BAND LEFT
    check(edge_dut.code_store.failed == 4'hf, $sformatf("top band with fine at its rail marks ratio 0 failed (failed %b)",
                                                      edge_dut.code_store.failed));
    cycles(20);
    check(!edge_gate && !edge_inj && edge_dut.state == SEQ_HALT, "failed ratio never enabled");
    check(edge_rdata[7:4] == 4'hf && edge_rdata[15:12] == 4'(SEQ_HALT),
          $sformatf("status reports every ratio failed (%h)", edge_rdata));

    // SECOND DEVICE: BAND SEARCH AT A DAC LIMIT AND A COUNTING FAULT
    check(slow_dut.code_store.failed == 4'b1000 && slow_dut.code_store.valid == 4'b0111,
          $sformatf("N = 32 beyond the top band marked failed (failed %b, valid %b)",
                    slow_dut.code_store.failed, slow_dut.code_store.valid));
    check(slow_dut.band_search.fault, "count falling as the band rose flagged as a counting fault");
    for (int r = 0; r < 3; r += 2) begin
      error = frequency_error(slow_ring.hz_per_unit, slow_dut.code_store.stored_band[r],
                              slow_dut.code_store.stored_fine[r], r);
      check(magnitude_of(error) < 2.0e-4
            && (slow_dut.code_store.stored_band[r] == (r == 0 ? 36 : 57)
                || slow_dut.code_store.stored_band[r] == (r == 0 ? 37 : 58)),
            $sformatf("target midway between bands: ratio %0d at band %0d, %.1f ppm", r,
                      slow_dut.code_store.stored_band[r], error * 1e6));
    end
    check(!slow_gate && !slow_inj && slow_dut.state == SEQ_HALT, "failed ratio requested: gate never opens");
    slow_write_register(ADDR_CONTROL, 16'h0009);
    taken = 0;
    while (!(slow_dut.state == SEQ_RUN && slow_gate) && taken < 5000) begin
      @(negedge ref_clk);
      taken++;
    end
    check(slow_gate && slow_locked && slow_mod == 2'd2, "N = 28 runs on the slow ring");
    slow_write_register(ADDR_CONTROL, 16'h000d);
    cycles(50);
    check(slow_gate && slow_mod == 2'd2, "request for the failed ratio is ignored");

    // PRESET DEVICE: A 2% JUMP THAT ACQUISITION CANNOT FOLLOW
    // Four acquisitions fail, the fine code is counted again at the same band,
    // and the loop locks from there.
    preset_ring.hz_per_unit = preset_ring.hz_per_unit * 1.02;
    seen = 1'b0;
    taken = 0;
    while (!(seen && preset_dut.state == SEQ_RUN && preset_gate) && taken < 30000) begin
      @(negedge ref_clk);
      if (preset_dut.state == SEQ_CAL_SEARCH)
        seen = 1'b1;
      taken++;
    end
    error = frequency_error(preset_ring.hz_per_unit, preset_band, preset_fine, 3);
    check(seen && preset_gate && preset_locked && preset_band == 6'd21 && magnitude_of(error) < 2.0e-4,
          $sformatf("2%% jump: fine counted again, lock after %0d cycles (fine %0d, %.1f ppm)",
                    taken, preset_fine, error * 1e6));

    // FIFTH DEVICE: ONE BAND STEP WHERE THE SETTLED FINE LIES FAR FROM MID
    check(searched_band[0] == 7 && scaled_dut.code_store.stored_band[0] == 8,
          $sformatf("fine more than half a band from mid: band %0d stepped once to %0d",
                    searched_band[0], scaled_dut.code_store.stored_band[0]));
    for (int r = 0; r < 4; r++) begin
      real hz;
      hz = scaled_ring.hz_per_unit * (16.0 + scaled_dut.code_store.stored_band[r])
           * (12800.0 + (scaled_dut.code_store.stored_fine[r] - 1024.0) * 0.5) / 12800.0;
      error = hz / (4.0 * (5 + r) * 1.0e8) - 1.0;
      check(magnitude_of(error) < 2.0e-4 && scaled_dut.code_store.valid[r],
            $sformatf("half-gain fine DAC: ratio %0d stored within 200 ppm (band %0d from %0d, %.1f ppm)", r,
                      scaled_dut.code_store.stored_band[r], searched_band[r], error * 1e6));
    end
    check(scaled_gate && scaled_locked && scaled_mod == 2'd0, "half-gain fine DAC: N = 20 runs");

    check(gate_opened_unlocked == 0 && preset_gate_unlocked == 0 && slow_gate_unlocked == 0,
          "the gate opens only in lock");
    check(cosim_mismatches == 0 && cosim_cycles > 50000,
          $sformatf("d_cosim wrapper matches the top on %0d cycles (%0d mismatches)", cosim_cycles, cosim_mismatches));

    wait (tracking_done && store_done);
    foreach (misses[i])
      $display("miss: %s", misses[i]);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // slow device: its ring and chain
  initial begin
    slow_ring.hz_per_unit    = 2.8e9 / 73.5;   // N = 20 and 28 midway between two bands
    slow_ring.counter_max_hz = 2.85e9;
    edge_ring.hz_per_unit    = 2.0e9 / 79.0;
    scaled_ring.hz_per_unit  = 2.0e9 / 23.45;  // N = 20 at band 7.45
    scaled_ring.fine_scale   = 0.5;
  end

  // whole run bound
  initial begin
    #(4.0e9);
    $display("FAIL: time limit");
    foreach (misses[i])
      $display("miss: %s", misses[i]);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
