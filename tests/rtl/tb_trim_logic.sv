// ==========================================================================
//  tb_trim_logic.sv   trim search around the ladder and latch models
// ==========================================================================

`timescale 1ns / 1ps

// RESET_N as dg_power makes it from EN. Both delays are inertial, so an EN
// low pulse shorter than the sleep delay never reaches RESET_N, and every EN
// rise restarts the full release delay.
module tb_power_release #(
    parameter realtime SLEEP   = 4.8,
    parameter realtime RELEASE = 48.0
) (
    input  logic en,
    output logic reset_n
);

  assign #(RELEASE, SLEEP) reset_n = en;

endmodule


module tb_trim_logic;

  // --------------------------------------------------------------------------
  //  Settings
  // --------------------------------------------------------------------------

  // The datasheet gives RCLK at most 50 MHz and no lower bound. 10 MHz is
  // about the slowest clock at which READY still comes within 1 us of EN
  // (73 ns of release, then up to 8.5 cycles to READY).
  localparam realtime FAST_PERIOD = 20.0;
  localparam realtime SLOW_PERIOD = 100.0;

  // sleep and release delays of dg_power, RCLK to SAE of dg_rtime
  localparam realtime FAST_SLEEP   = 4.8;
  localparam realtime SLOW_SLEEP   = 8.5;
  localparam realtime FAST_RELEASE = 48.0;
  localparam realtime SLOW_RELEASE = 73.0;
  localparam realtime FAST_SAE     = 0.56;
  localparam realtime SLOW_SAE     = 1.35;
  localparam realtime SAE_WIDTH    = 1.0;

  localparam int  READS         = 4;
  localparam int  RANDOM_WAKES  = 30;
  localparam int  NOISY_WAKES   = 4;
  localparam real NOISE_V       = 1.0e-3;
  localparam real OFFSET_SPAN_V = 0.12;
  localparam real READ_LOW_V    = 0.25;
  localparam int  MESSAGES      = 40;

  // --------------------------------------------------------------------------
  //  Signals
  // --------------------------------------------------------------------------

  logic        rclk = 1'b0;
  logic        en = 1'b0;
  logic        reset_n, reset_fast, reset_slow;
  logic        sae = 1'b0;
  logic [7:0]  d;
  logic        cal, ready, qen;
  logic [31:0] code;

  real     vddp = 1.2;
  real     tap [0:15];
  real     offset_v [8];
  real     staged_v [8];
  real     noise_v = 0.0;
  logic    [7:0] read_bits = 8'h00;

  bit      slow = 1'b0;
  realtime period = FAST_PERIOD;
  realtime last_rise = 0.0;

  int      offset_seed = 17;
  int      read_seed = 5;

  // --------------------------------------------------------------------------
  //  Design and models
  // --------------------------------------------------------------------------

  dg_trim dut (.rclk, .reset_n, .d, .cal, .ready, .qen, .code);

  dg_ladder_model ladder (.vddp(vddp), .tap(tap));

  tb_power_release #(.SLEEP(FAST_SLEEP), .RELEASE(FAST_RELEASE)) power_fast (.en, .reset_n(reset_fast));
  tb_power_release #(.SLEEP(SLOW_SLEEP), .RELEASE(SLOW_RELEASE)) power_slow (.en, .reset_n(reset_slow));

  assign reset_n = slow ? reset_slow : reset_fast;

  // While CAL is high the CAL switch holds RBL at T8. Otherwise RBL carries
  // read data, which the search must ignore.
  for (genvar i = 0; i < 8; i++) begin : g_column
    real selected, rbl;
    assign selected = tap[code[4*i +: 4]];
    assign rbl = cal ? tap[8] : (read_bits[i] ? vddp : vddp - READ_LOW_V);

    dg_latch_model #(.SEED(i + 1)) latch (
        .sae      (sae),
        .rbl      (rbl),
        .tap      (selected),
        .offset_v (offset_v[i]),
        .noise_v  (noise_v),
        .d        (d[i])
    );
  end

  // --------------------------------------------------------------------------
  //  Clock, read pulses and read data
  // --------------------------------------------------------------------------

  always begin
    #(period / 2) rclk = 1'b1;
    last_rise = $realtime;
    #(period / 2) rclk = 1'b0;
  end

  // dg_rtime passes RCLK only while CAL or READY is high
  always @(posedge rclk)
    if (cal || ready) begin
      #(slow ? SLOW_SAE : FAST_SAE) sae = 1'b1;
      #(SAE_WIDTH) sae = 1'b0;
    end

  always @(posedge rclk) read_bits = $random(read_seed);

  // --------------------------------------------------------------------------
  //  Reference sequence
  // --------------------------------------------------------------------------

  // Rising edges since RESET_N rose, up to the two of the synchroniser, then
  // falling edges after them. CAL is expected after falling edges 1 to 5,
  // READY from edge 7 and QEN from the next rising edge.
  int rises = 0;
  int falls = 0;
  bit qen_due = 1'b0;

  always @(negedge reset_n) begin
    tally();
    rises = 0;
    falls = 0;
    qen_due = 1'b0;
  end

  always @(posedge rclk)
    if (reset_n === 1'b1) begin
      if (rises < 2) rises++;
      if (falls >= 7) qen_due = 1'b1;
    end

  always @(negedge rclk)
    if (reset_n === 1'b1 && rises == 2 && falls < 1_000_000) falls++;

  function automatic int expected_code(input real offset);
    int best = 0;
    for (int c = 0; c < 16; c++)
      if (tap[c] + offset < tap[8]) best = c;
    return best;
  endfunction

  // --------------------------------------------------------------------------
  //  Checks
  // --------------------------------------------------------------------------

  bit       checking = 1'b0;
  bit       judged = 1'b0;
  bit       cal_wrong = 1'b0;
  bit       ready_wrong = 1'b0;
  bit [7:0] code_wrong = 8'h00;

  int wrong_codes = 0;
  int ready_errors = 0;
  int cal_errors = 0;
  int bench_errors = 0;
  int messages = 0;
  int wakeups = 0;
  int codes_judged = 0;
  int past_upper = 0;
  int past_lower = 0;
  bit [15:0] codes_seen = 16'h0000;

  function automatic void report(input string text);
    if (messages < MESSAGES) $display("FAIL: %s at %0.2f ns", text, $realtime);
    else if (messages == MESSAGES) $display("further failures not shown");
    messages++;
  endfunction

  // one count a wake-up for each kind, and one for each wrong column
  function automatic void tally();
    for (int i = 0; i < 8; i++) wrong_codes += code_wrong[i];
    ready_errors += ready_wrong;
    cal_errors   += cal_wrong;
    code_wrong  = 8'h00;
    ready_wrong = 1'b0;
    cal_wrong   = 1'b0;
    judged      = 1'b0;
  endfunction

  function automatic void check_code(input int i);
    logic [3:0] bits;
    int         actual, expected;
    real        step, trip, residual;
    bit         in_range;
    bits     = code[4*i +: 4];
    actual   = bits;
    expected = expected_code(offset_v[i]);
    step     = tap[1] - tap[0];
    trip     = tap[actual] + offset_v[i];
    residual = trip - 5.0 / 6.0 * vddp;
    in_range = tap[0] + offset_v[i] < tap[8] && tap[15] + offset_v[i] >= tap[8] - step;

    if (!judged) begin
      codes_judged++;
      codes_seen[expected] = 1'b1;
      if (tap[0] + offset_v[i] >= tap[8])         past_upper++;
      if (tap[15] + offset_v[i] < tap[8] - step) past_lower++;
    end

    // Icarus 13 gives $isunknown of an indexed part-select as 1, so the
    // code is copied first.
    if ($isunknown(bits)) begin
      if (!code_wrong[i]) report($sformatf("column %0d code unknown", i));
      code_wrong[i] = 1'b1;
    end else if (noise_v == 0.0 && actual != expected ||
                 noise_v != 0.0 && (actual > expected + 1 || actual < expected - 1)) begin
      if (!code_wrong[i])
        report($sformatf("column %0d offset %0.2f mV code %0d expected %0d",
                         i, offset_v[i] * 1e3, actual, expected));
      code_wrong[i] = 1'b1;
    end else if (noise_v == 0.0 && in_range &&
                 (residual > step / 2 + 1e-9 || residual < -step / 2 - 1e-9)) begin
      if (!code_wrong[i])
        report($sformatf("column %0d offset %0.2f mV trip %0.2f mV from TM",
                         i, offset_v[i] * 1e3, residual * 1e3));
      code_wrong[i] = 1'b1;
    end
  endfunction

  function automatic void check_outputs();
    bit cal_expected, ready_expected;
    if (!checking) return;
    cal_expected   = falls >= 1 && falls <= 5;
    ready_expected = falls >= 7;

    if (cal !== cal_expected) begin
      if (!cal_wrong) report($sformatf("CAL %b after falling edge %0d", cal, falls));
      cal_wrong = 1'b1;
    end

    if (ready !== ready_expected || qen !== qen_due) begin
      if (!ready_wrong)
        report($sformatf("READY %b QEN %b after falling edge %0d", ready, qen, falls));
      ready_wrong = 1'b1;
    end

    if (falls == 0) begin
      for (int i = 0; i < 8; i++)
        if (code[4*i +: 4] !== 4'b1000) begin
          if (!code_wrong[i]) report($sformatf("column %0d code %b in reset", i, code[4*i +: 4]));
          code_wrong[i] = 1'b1;
        end
    end else if (falls >= 7) begin
      for (int i = 0; i < 8; i++) check_code(i);
      judged = 1'b1;
    end
  endfunction

  always @(posedge rclk) begin
    #(period / 4);
    check_outputs();
  end

  always @(negedge rclk) begin
    #(period / 4);
    check_outputs();
  end

  always @(negedge reset_n) begin
    #0.5;
    check_outputs();
  end

  // A RESET_N edge on an RCLK edge would race in the simulator, so the
  // sequence keeps them apart and this flags a slip.
  always @(reset_n)
    if (checking) begin
      realtime since, gap;
      since = $realtime - last_rise;
      while (since >= period / 2) since -= period / 2;
      gap = since < period / 2 - since ? since : period / 2 - since;
      if (gap < 0.2) begin
        report("RESET_N edge within 0.2 ns of an RCLK edge");
        bench_errors++;
      end
    end

  // --------------------------------------------------------------------------
  //  Sequence steps
  // --------------------------------------------------------------------------

  function automatic real random_offset();
    int microvolts;
    microvolts = $dist_uniform(offset_seed, -int'(OFFSET_SPAN_V * 1e6), int'(OFFSET_SPAN_V * 1e6));
    return microvolts * 1e-6;
  endfunction

  task automatic sleep();
    en = 1'b0;
    #(150.0);
  endtask

  // EN rises so that RESET_N lets go a given fraction of a period after an
  // RCLK rising edge.
  task automatic release_at(input real fraction);
    realtime target, delay;
    delay  = slow ? SLOW_RELEASE : FAST_RELEASE;
    target = last_rise + fraction * period;
    while (target < $realtime + delay + 1.0) target += period;
    #(target - delay - $realtime);
    en = 1'b1;
  endtask

  // The previous wake-up is judged until RESET_N falls, so offsets, supply
  // and noise change only while asleep.
  task automatic start_wake(input real supply, input real noise, input real fraction);
    sleep();
    for (int i = 0; i < 8; i++) offset_v[i] = staged_v[i];
    vddp     = supply;
    noise_v  = noise;
    release_at(fraction);
  endtask

  task automatic finish_wake();
    wait (falls >= 7 + READS);
    wakeups++;
  endtask

  // Strobes 0 to 4 are the five with CAL high, strobe 5 the first read after
  // READY. EN falls a lead time ahead of the strobe's rising edge.
  task automatic pulse(input int strobe, input realtime lead, input realtime length,
                       input real fraction);
    for (int i = 0; i < 8; i++) staged_v[i] = random_offset();
    start_wake(1.2, 0.0, fraction);
    wait (falls == (strobe < 5 ? 1 + strobe : 7));
    #(period / 2 - lead);
    en = 1'b0;
    #(length);
    if (length < (slow ? SLOW_SLEEP : FAST_SLEEP)) en = 1'b1;
    else                                           release_at(fraction);
    finish_wake();
  endtask

  // --------------------------------------------------------------------------
  //  Runs at one clock
  // --------------------------------------------------------------------------

  task automatic run_clock(input bit use_slow);
    real fractions [4];
    real supplies [3];
    real value, upper, lower, step;
    int  n;

    fractions = '{0.1, 0.35, 0.6, 0.85};
    supplies  = '{1.08, 1.2, 1.32};

    // settle the new clock asleep
    en = 1'b0;
    #(200.0);
    slow   = use_slow;
    period = use_slow ? SLOW_PERIOD : FAST_PERIOD;
    repeat (3) @(posedge rclk);
    #(200.0);
    checking = 1'b1;

    // one step in 0.5 mV steps, clear of the tap boundaries
    n = 0;
    value = -4.75e-3;
    while (value < 5e-3) begin
      staged_v[n % 8] = value;
      value += 0.5e-3;
      n++;
      if (n % 8 == 0) begin
        start_wake(1.2, 0.0, fractions[n / 8 % 4]);
        finish_wake();
      end
    end
    if (n % 8 != 0) begin
      for (int i = n % 8; i < 8; i++) staged_v[i] = random_offset();
      start_wake(1.2, 0.0, 0.6);
      finish_wake();
    end

    // both ends of the trim range, inside and past them
    upper = tap[8] - tap[0];
    step  = tap[1] - tap[0];
    lower = tap[8] - tap[15] - step;
    staged_v = '{upper - 0.25e-3, upper + 0.25e-3, upper + 40e-3, lower + 0.25e-3,
                 lower - 0.25e-3, lower - 40e-3, 0.25e-3, -0.25e-3};
    start_wake(1.2, 0.0, 0.35);
    finish_wake();

    // random offsets over the whole range and past both ends
    for (int k = 0; k < RANDOM_WAKES; k++) begin
      for (int i = 0; i < 8; i++) staged_v[i] = random_offset();
      start_wake(supplies[k % 3], 0.0, fractions[k % 4]);
      finish_wake();
    end

    // seeded latch noise, codes within one code
    for (int k = 0; k < NOISY_WAKES; k++) begin
      for (int i = 0; i < 8; i++) staged_v[i] = random_offset();
      start_wake(1.2, NOISE_V, fractions[k % 4]);
      finish_wake();
    end

    // EN low pulses across the search strobes and after READY
    for (int strobe = 0; strobe < 5; strobe++) begin
      pulse(strobe, 1.0, 2.0, fractions[strobe % 4]);
      pulse(strobe, 1.0, 20.0, fractions[(strobe + 1) % 4]);
    end
    pulse(5, 2.0, 4.0, 0.6);
    pulse(5, period / 2 - 1.0, 20.0, 0.1);
    pulse(5, 2.0, 50.0, 0.35);
    pulse(5, 2.0, 150.0, 0.85);

    en = 1'b0;
    #(200.0);
    checking = 1'b0;
    tally();
  endtask

  // --------------------------------------------------------------------------
  //  Main
  // --------------------------------------------------------------------------

  initial begin
    int failures;

    run_clock(1'b0);
    run_clock(1'b1);

    // the offsets must have reached every code and both saturations
    if (codes_seen != 16'hffff || past_upper == 0 || past_lower == 0) begin
      $display("FAIL: offsets reached codes %b, %0d past the upper end, %0d past the lower end",
               codes_seen, past_upper, past_lower);
      bench_errors++;
    end

    failures = wrong_codes + ready_errors + cal_errors + bench_errors;
    $display("wake-ups %0d, codes judged %0d, %0d past the upper end, %0d past the lower end",
             wakeups, codes_judged, past_upper, past_lower);
    $display("wrong codes %0d, READY errors %0d, CAL errors %0d, bench errors %0d",
             wrong_codes, ready_errors, cal_errors, bench_errors);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS tb_trim_logic");
    else               $display("FAIL tb_trim_logic");
    $finish;
  end

endmodule
