`timescale 1ns/1ps

module track_tb;

  // DUT

  logic        ref_clk = 1'b0;
  logic        arm;
  logic        sign;
  logic [5:0]  mag;
  logic [10:0] init_fine;
  logic [8:0]  init_align;
  logic [10:0] fine;
  logic [8:0]  align;
  logic        skip;
  logic        locked;

  pemtick_track dut (
    .ref_clk    (ref_clk),
    .arm        (arm),
    .sign       (sign),
    .mag        (mag),
    .init_fine  (init_fine),
    .init_align (init_align),
    .fine       (fine),
    .align      (align),
    .skip       (skip),
    .locked     (locked)
  );

  // d_cosim wrapper on the same inputs, bus order as the loop deck sees it
  logic [21:0] cosim_out;
  int          cosim_edges = 0;
  int          cosim_mismatches = 0;

  pemtick_track_cosim cosim (
    .din  ({1'b0, init_align, init_fine, arm, mag, sign, ref_clk}),
    .dout (cosim_out)
  );

  always #5 ref_clk = ~ref_clk;

  // BOOKKEEPING

  int passed = 0;
  int failed = 0;
  int edges  = 0;             // armed falling edges since the last arm
  int x_edges = 0;
  int x_watched = 0;
  bit x_watch = 1'b0;

  logic [10:0] fine_before;
  logic [8:0]  align_before;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns, edge %0d: %s (fine %0d, align %0d, skip %b, locked %b)",
               $time, edges, what, fine, align, skip, locked);
    end
  endtask

  function automatic logic [5:0] thermometer(input int count);
    return 6'((1 << count) - 1);
  endfunction

  function automatic bit post_skip(input int edge_number);
    return edge_number >= 10 && edge_number % 8 == 2;
  endfunction

  // Outputs are watched on every falling edge once arm has been low once.
  // Icarus 13 returns 1 from $isunknown on a concatenation of known values,
  // so the reduction is compared with X instead.
  always @(negedge ref_clk) begin
    #1;
    if (x_watch) begin
      x_watched++;
      if ((^{fine, align, skip, locked}) === 1'bx) begin
        x_edges++;
        $display("X on outputs at %0d ns: %b %b %b %b", $time, fine, align, skip, locked);
      end
      cosim_edges++;
      if (cosim_out !== {locked, skip, align, fine})
        cosim_mismatches++;
    end
  end

  // STIMULUS TASKS

  // Inputs change just after a falling edge and hold until the next one.
  task automatic rearm(input int fine_code, input int align_code);
    arm        = 1'b0;
    init_fine  = 11'(fine_code);
    init_align = 9'(align_code);
    @(negedge ref_clk);
    #1;
    check(fine == 11'(fine_code) && align == 9'(align_code) && !skip && !locked,
          $sformatf("arm low loads fine %0d align %0d", fine_code, align_code));
    arm   = 1'b1;
    edges = 0;
  endtask

  task automatic read(input bit reading_sign, input int count);
    sign         = reading_sign;
    mag          = thermometer(count);
    fine_before  = fine;
    align_before = align;
    @(negedge ref_clk);
    #1;
    edges++;
  endtask

  task automatic read_align(input bit reading_sign, input int count, input int expected,
                            input bit expected_locked, input string what);
    read(reading_sign, count);
    check(align == 9'(expected) && locked == expected_locked,
          $sformatf("%s: sign %0d mag %0d gives align %0d locked %0d",
                    what, reading_sign, count, expected, expected_locked));
  endtask

  // Runs until the listed post-skip readings are used up, with injected
  // readings of the given magnitude and alternating sign between them.
  bit post_sign   [8];
  int post_mag    [8];
  int post_expect [8];

  task automatic fine_sequence(input int readings, input int injected_mag,
                               input bit expected_locked, input string what);
    int expected_fine;
    int post;
    expected_fine = fine;
    post = 0;
    while (post < readings) begin
      if (post_skip(edges + 1)) begin
        read(post_sign[post], post_mag[post]);
        expected_fine = post_expect[post];
        check(fine == 11'(expected_fine),
              $sformatf("%s: post-skip reading %0d (sign %0d mag %0d) gives fine %0d",
                        what, post, post_sign[post], post_mag[post], expected_fine));
        check(align == align_before, $sformatf("%s: post-skip reading leaves align", what));
        post++;
      end else begin
        read(edges % 2, injected_mag);
        check(fine == 11'(expected_fine),
              $sformatf("%s: injected reading leaves fine at %0d", what, expected_fine));
      end
      check(locked == expected_locked, $sformatf("%s: locked stays %0d", what, expected_locked));
    end
  endtask

  // REFERENCE MODEL

  int model_fine, model_align, model_edges, model_zeros;
  bit model_locked, model_skip, model_valid, model_sign;

  function automatic int clamp(input int value, input int high);
    return value < 0 ? 0 : value > high ? high : value;
  endfunction

  task automatic model_arm(input int fine_code, input int align_code);
    model_fine   = fine_code;
    model_align  = align_code;
    model_edges  = 0;
    model_zeros  = 0;
    model_locked = 0;
    model_skip   = 0;
    model_valid  = 0;
  endtask

  task automatic model_read(input bit reading_sign, input int count);
    int align_step, fine_step, direction;
    model_edges++;
    direction  = reading_sign ? 1 : -1;
    align_step = model_locked ? 1 : (count == 0 ? 1 : 8 * count);
    fine_step  = model_locked ? 1 : (count == 0 ? 1 : 5 * count);
    if (post_skip(model_edges)) begin
      if (model_valid && model_sign == reading_sign)
        model_fine = clamp(model_fine + direction * fine_step, 2047);
      model_valid = 1;
      model_sign  = reading_sign;
    end else begin
      model_align = clamp(model_align + direction * align_step, 511);
    end
    model_skip = model_edges % 8 == 0;
    if (count >= 4) begin
      model_locked = 0;
      model_zeros  = 0;
    end else if (count == 0) begin
      model_zeros++;
      if (model_zeros >= 4)
        model_locked = 1;
    end else begin
      model_zeros = 0;
    end
  endtask

  // CASES

  int skips;
  int last_skip;
  int expected_fine;
  int mismatches;
  int seed = 7;
  int random_mag;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  initial begin
    arm        = 1'b0;
    sign       = 1'bx;
    mag        = 6'bx;
    init_fine  = 11'd1234;
    init_align = 9'd321;

    // arm loads the initial codes, with sign and mag unknown
    @(negedge ref_clk);
    #1;
    x_watch = 1'b1;
    check(fine == 11'd1234 && align == 9'd321, "arm low loads init codes");
    check(skip === 1'b0 && locked === 1'b0, "arm low clears skip and locked");
    init_fine  = 11'd777;
    init_align = 9'd45;
    @(negedge ref_clk);
    #1;
    check(fine == 11'd777 && align == 9'd45, "arm low follows new init codes");

    // skip cadence, align dither by 8 codes, post-skip readings all low
    rearm(1000, 256);
    skips = 0;
    last_skip = 0;
    expected_fine = 1000;
    for (int n = 1; n <= 40; n++) begin
      read(n % 2, 1);
      check(skip == (n % 8 == 0), $sformatf("skip after edge %0d is %0d", n, n % 8 == 0));
      if (skip) begin
        if (last_skip != 0)
          check(n - last_skip == 8, "skips are 8 cycles apart");
        last_skip = n;
        skips++;
      end
      if (post_skip(n))
        check(align == align_before, "post-skip reading leaves align");
      else
        check(align == (n % 2 ? align_before + 8 : align_before - 8), "injected reading steps align by 8");
      if (post_skip(n) && n > 10)
        expected_fine -= 5;
      check(fine == 11'(expected_fine), "agreeing post-skip readings step fine by 5");
    end
    check(skips == 5, $sformatf("5 skips in 40 cycles, saw %0d", skips));

    // align steps in proportion while acquiring
    rearm(1000, 200);
    read_align(1, 3, 224, 0, "acquiring up");
    read_align(0, 5, 184, 0, "acquiring down");
    read_align(0, 0, 183, 0, "acquiring zero");
    read_align(1, 6, 231, 0, "acquiring full scale");
    read_align(1, 1, 239, 0, "acquiring one stage");
    read_align(0, 2, 223, 0, "acquiring two stages");
    check(fine == 11'd1000, "injected readings leave fine");

    // align saturates
    rearm(1000, 500);
    read_align(1, 2, 511, 0, "top rail");
    read_align(1, 6, 511, 0, "top rail held");
    read_align(0, 1, 503, 0, "off top rail");
    rearm(1000, 10);
    read_align(0, 3, 0, 0, "bottom rail");
    read_align(0, 0, 0, 0, "bottom rail held");
    read_align(1, 0, 1, 0, "off bottom rail");

    // lock after four zero readings, single steps once locked, loss at mag 4
    rearm(1000, 300);
    read_align(1, 0, 301, 0, "zero run 1");
    read_align(0, 0, 300, 0, "zero run 2");
    read_align(1, 0, 301, 0, "zero run 3");
    read_align(0, 2, 285, 0, "run broken");
    read_align(1, 0, 286, 0, "zero 1");
    read_align(1, 0, 287, 0, "zero 2");
    read_align(0, 0, 286, 0, "zero 3");
    read_align(0, 0, 285, 1, "zero 4 locks");
    read_align(1, 3, 286, 1, "locked up");
    read_align(1, 2, 286, 1, "locked post-skip");
    read_align(0, 2, 285, 1, "locked down");
    read_align(0, 4, 284, 0, "mag 4 unlocks");
    read_align(1, 3, 308, 0, "acquiring again");
    check(fine == 11'd1000, "first post-skip reading leaves fine");

    // arm low clears lock
    rearm(1000, 300);
    for (int n = 0; n < 4; n++)
      read(n % 2, 0);
    check(locked == 1'b1, "locked before arm low");
    rearm(900, 100);
    check(locked == 1'b0, "arm low clears locked");

    // fine steps on two agreeing post-skip readings while acquiring
    rearm(1000, 256);
    post_sign = '{1, 1, 0, 0, 0, 1, 1, 0};
    post_mag  = '{3, 2, 4, 1, 6, 6, 5, 0};
    post_expect = '{1000, 1010, 1010, 1005, 975, 975, 1000, 1000};
    fine_sequence(8, 1, 0, "acquiring fine");

    // single fine steps once locked
    rearm(1000, 256);
    post_sign = '{1, 1, 1, 0, 0, 0, 1, 0};
    post_mag  = '{3, 2, 0, 1, 3, 0, 2, 3};
    post_expect = '{1000, 1001, 1002, 1002, 1001, 1000, 1000, 1000};
    for (int n = 0; n < 4; n++)
      read(n % 2, 0);
    fine_sequence(8, 0, 1, "locked fine");

    // fine saturates
    rearm(2040, 256);
    post_sign = '{1, 1, 1, 0, 0, 0, 0, 0};
    post_mag  = '{6, 6, 2, 1, 1, 1, 1, 1};
    post_expect = '{2040, 2047, 2047, 2047, 2042, 2037, 2032, 2027};
    fine_sequence(8, 1, 0, "fine top rail");
    rearm(3, 256);
    post_sign = '{0, 0, 1, 1, 1, 1, 1, 1};
    post_mag  = '{2, 2, 1, 1, 1, 1, 1, 1};
    post_expect = '{3, 0, 0, 5, 10, 15, 20, 25};
    fine_sequence(8, 1, 0, "fine bottom rail");

    // random readings against the reference model
    mismatches = 0;
    rearm(1024, 256);
    model_arm(1024, 256);
    for (int n = 0; n < 4000; n++) begin
      if (draw(400) == 0) begin
        rearm(draw(2048), draw(512));
        model_arm(init_fine, init_align);
      end
      if ((n / 200) % 2 == 0)
        random_mag = draw(10) < 8 ? 0 : draw(4);
      else
        random_mag = draw(7);
      read(draw(2), random_mag);
      model_read(sign, random_mag);
      if (fine !== 11'(model_fine) || align !== 9'(model_align) ||
          skip !== model_skip || locked !== model_locked) begin
        mismatches++;
        if (mismatches <= 5)
          $display("model mismatch at edge %0d: fine %0d/%0d align %0d/%0d skip %b/%b locked %b/%b",
                   edges, fine, model_fine, align, model_align, skip, model_skip,
                   locked, model_locked);
      end
    end
    check(mismatches == 0, $sformatf("random readings match the model, %0d mismatches", mismatches));

    // wrapper bus order
    check(cosim_edges > 4000 && cosim_mismatches == 0,
          $sformatf("wrapper dout matches over %0d edges, %0d mismatches", cosim_edges, cosim_mismatches));

    // no unknown outputs
    check(x_watched > 4000 && x_edges == 0,
          $sformatf("no X on outputs over %0d edges, %0d with X", x_watched, x_edges));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "track_tb failed");
    $finish(0);
  end

  // A hung sequence must fail rather than end quietly.
  initial begin
    #1ms;
    $display("timeout");
    $fatal(1, "track_tb timed out");
  end

endmodule
