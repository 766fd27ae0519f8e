// ==========================================================================
//  tb_trim_search.sv   trim search against a behavioural latch model
// ==========================================================================

`timescale 1ns / 1ps

module tb_trim_search;

  localparam real STEP_MV = 10.0;
  localparam real TM_MV   = 0.0;
  localparam real T8_MV   = TM_MV + 0.5 * STEP_MV;

  logic        rclk = 1'b0;
  logic        reset_n = 1'b0;
  logic [7:0]  d = 8'h00;
  logic        cal, ready, qen;
  logic [31:0] code;

  real offset_mv [8];
  int  failures = 0;
  int  checked = 0;
  int  outside = 0;
  int  seed = 1;

  dg_trim dut (.rclk, .reset_n, .d, .cal, .ready, .qen, .code);

  always #10 rclk = ~rclk;

  function automatic real tap_mv(input int k);
    return TM_MV + (k - 7.5) * STEP_MV;
  endfunction

  // --------------------------------------------------------------------------
  //  Latch model
  // --------------------------------------------------------------------------

  // While cal is high RBL sits at T8, and d = 1 means RBL below the selected
  // tap as the latch sees it (tap plus offset). Outside the search d carries
  // read data, here random bits that the search must ignore.
  always @(posedge rclk) begin
    #2;
    for (int i = 0; i < 8; i++)
      if (cal) d[i] = (T8_MV < tap_mv(code[4*i +: 4]) + offset_mv[i]);
      else     d[i] = $random(seed);
  end

  // --------------------------------------------------------------------------
  //  One wake-up with eight offsets
  // --------------------------------------------------------------------------

  // offset_mv holds the eight offsets of the run
  task automatic run_search;
    int   k;
    real  trip, error;
    bit   reachable;
    reset_n = 1'b0;
    #37;
    reset_n = 1'b1;
    k = 0;
    while (!qen && k < 40) begin
      @(posedge rclk);
      k++;
    end
    if (!qen) begin
      $display("FAIL: qen never rose");
      failures++;
    end
    for (int i = 0; i < 8; i++) begin
      trip = tap_mv(code[4*i +: 4]) + offset_mv[i];
      error = trip - TM_MV;
      reachable = 1'b0;
      for (int c = 0; c < 16; c++)
        if (tap_mv(c) + offset_mv[i] - TM_MV <= 0.5 * STEP_MV &&
            tap_mv(c) + offset_mv[i] - TM_MV >= -0.5 * STEP_MV)
          reachable = 1'b1;
      if (reachable) begin
        checked++;
        if (error > 0.5 * STEP_MV || error < -0.5 * STEP_MV) begin
          $display("FAIL: offset %0.1f mV, code %0d, trip %0.1f mV from TM",
                   offset_mv[i], code[4*i +: 4], error);
          failures++;
        end
      end else begin
        outside++;
        $display("outside the trim range: offset %0.1f mV, code %0d, trip %0.1f mV from TM",
                 offset_mv[i], code[4*i +: 4], error);
        if (offset_mv[i] > 0 && code[4*i +: 4] != 4'd0 ||
            offset_mv[i] < 0 && code[4*i +: 4] != 4'd15) begin
          $display("FAIL: offset %0.1f mV does not saturate the code", offset_mv[i]);
          failures++;
        end
      end
    end
  endtask

  // --------------------------------------------------------------------------
  //  Sweeps
  // --------------------------------------------------------------------------

  initial begin
    real value;
    int  n;

    // one step in 0.5 mV steps, eight columns per wake-up
    value = -5.0;
    while (value <= 5.0) begin
      for (int i = 0; i < 8; i++) begin
        offset_mv[i] = value;
        value += 0.5;
      end
      run_search;
    end

    // the whole trim range and beyond, columns in mixed order
    n = 0;
    value = -100.0;
    while (value <= 100.0) begin
      offset_mv[n % 8] = (n % 2) ? -value : value;
      n++;
      value += 0.5;
      if (n % 8 == 0) run_search;
    end
    if (n % 8 != 0) run_search;

    $display("checked %0d offsets inside the range, %0d outside", checked, outside);
    $display("failures = %0d", failures);
    if (failures == 0 && checked > 0) $display("PASS tb_trim_search");
    else                              $display("FAIL tb_trim_search");
    $finish;
  end

endmodule
