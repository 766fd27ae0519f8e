// ==========================================================================
//  tb_trim_timing.sv   cal, ready and qen timing in rclk cycles
// ==========================================================================

`timescale 1ns / 1ps

module tb_trim_timing;

  localparam realtime PERIOD = 20ns;

  logic        rclk = 1'b0;
  logic        reset_n;
  logic [7:0]  d = 8'h00;
  logic        cal, ready, qen;
  logic [31:0] code;

  int      failures = 0;
  int      seed = 7;
  realtime released_at, synced_at, cal_rise_at, cal_fall_at, ready_at, qen_at;

  dg_trim dut (.rclk, .reset_n, .d, .cal, .ready, .qen, .code);

  always #(PERIOD / 2) rclk = ~rclk;

  // random latch decisions after each rising edge
  always @(posedge rclk) begin
    #2;
    d = $random(seed);
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL: %s at %0t", what, $realtime);
      failures++;
    end
  endtask

  task automatic check_cycles(input realtime from, input realtime to,
                              input real expected, input string what);
    real cycles;
    cycles = (to - from) / PERIOD;
    $display("%s: %0.1f cycles", what, cycles);
    check(cycles == expected, what);
  endtask

  task automatic check_reset_values(input string when);
    check(cal === 1'b0 && ready === 1'b0 && qen === 1'b0, {"control low ", when});
    check(code === {8{4'b1000}}, {"codes at 8 ", when});
  endtask

  // --------------------------------------------------------------------------
  //  One wake-up, released at a given phase of rclk
  // --------------------------------------------------------------------------

  task automatic wake(input realtime phase);
    int k;
    @(posedge rclk);
    #(phase);
    reset_n = 1'b1;
    released_at = $realtime;
    @(posedge rclk);
    @(posedge rclk);
    synced_at = $realtime;

    k = 0;
    while (cal !== 1'b1 && k < 20) begin @(cal or ready); k++; end
    cal_rise_at = $realtime;
    check(!rclk, "cal rises on a falling edge");
    check(code === {8{4'b1000}}, "first trial is code 8");

    k = 0;
    while (cal !== 1'b0 && k < 20) begin @(cal or ready); k++; end
    cal_fall_at = $realtime;

    k = 0;
    while (ready !== 1'b1 && k < 20) begin @(cal or ready); k++; end
    ready_at = $realtime;

    k = 0;
    while (qen !== 1'b1 && k < 20) begin @(qen); k++; end
    qen_at = $realtime;
    check(rclk, "qen rises on a rising edge");

    check_cycles(synced_at, cal_rise_at, 0.5, "synchronised release to cal rising");
    check_cycles(cal_rise_at, cal_fall_at, 5.0, "cal high, one settling strobe and four steps");
    check_cycles(cal_fall_at, ready_at, 1.0, "cal falling to ready rising");
    check_cycles(ready_at, qen_at, 0.5, "ready rising to qen rising");
    $display("reset release to ready: %0.2f cycles", (ready_at - released_at) / PERIOD);
  endtask

  // --------------------------------------------------------------------------
  //  Sequence
  // --------------------------------------------------------------------------

  initial begin
    logic [31:0] held;

    #1 reset_n = 1'b0;
    #4;
    check_reset_values("in reset");

    wake(3ns);

    // codes and flags hold while rclk and d keep running
    held = code;
    repeat (50) begin
      @(negedge rclk);
      #1;
      check(code === held && cal === 1'b0 && ready === 1'b1 && qen === 1'b1,
            "outputs hold after ready");
    end

    // reset in the middle of the search clears at once, without a clock edge
    reset_n = 1'b0;
    #1;
    check_reset_values("after reset");
    wake(13ns);
    reset_n = 1'b0;
    @(posedge rclk);
    repeat (6) @(negedge rclk);
    #4;
    reset_n = 1'b1;
    repeat (6) @(posedge rclk);
    #3;
    check(cal === 1'b1, "cal high during the search");
    reset_n = 1'b0;
    #0.5;
    check_reset_values("after reset during the search");

    // a second full wake-up after the interrupted one
    #20;
    wake(0.5ns);

    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS tb_trim_timing");
    else               $display("FAIL tb_trim_timing");
    $finish;
  end

endmodule
