// ==========================================================================
//  tb_offset.sv   residual trip-point error over many model samples
// ==========================================================================

`timescale 1ns / 1ps

module tb_offset;

  localparam real PERIOD_NS  = 20.0;
  localparam real ASLEEP_NS  = 200.0;
  localparam real LIMIT_MV   = 12.0;

  logic       en = 1'b0, rclk = 1'b0;
  logic [7:0] q;
  logic       ready;

  dongram_model dut (.en(en), .rclk(rclk), .raddr(4'd0), .evt(16'd0), .g(8'd0), .q(q), .ready(ready));

  always #(PERIOD_NS / 2) rclk = ~rclk;

  // --------------------------------------------------------------------------
  //  One wake-up a sample
  // --------------------------------------------------------------------------

  initial begin
    string path;
    int    samples, handle, over;
    real   residual, worst, largest, total, middle, trip;

    if (!$value$plusargs("samples=%d", samples) || samples < 1) $fatal(1, "tb_offset: no +samples=N given");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_offset: no +out=FILE given");
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "tb_offset: cannot write %s", path);
    $fdisplay(handle, "sample,worst_mv,residual0_mv,residual1_mv,residual2_mv,residual3_mv,residual4_mv,residual5_mv,residual6_mv,residual7_mv");

    largest = 0.0;
    total = 0.0;
    over = 0;
    for (int sample = 0; sample < samples; sample++) begin
      #(ASLEEP_NS) en = 1'b1;
      fork
        @(posedge ready);
        begin
          #(2000.0);
          $fatal(1, "tb_offset: READY did not rise in sample %0d", sample);
        end
      join_any
      disable fork;

      // trip point of each column against TM, midway between T7 and T8
      middle = (dut.tap[7] + dut.tap[8]) / 2.0;
      worst = 0.0;
      $fwrite(handle, "%0d", sample);
      for (int column = 0; column < 8; column++) begin
        trip = dut.selected[column] + dut.column_offset[column];
        residual = (trip - middle) * 1.0e3;
        if (residual > worst) worst = residual;
        if (-residual > worst) worst = -residual;
      end
      $fwrite(handle, ",%0.3f", worst);
      for (int column = 0; column < 8; column++)
        $fwrite(handle, ",%0.3f", (dut.selected[column] + dut.column_offset[column] - middle) * 1.0e3);
      $fwrite(handle, "\n");

      if (worst > largest) largest = worst;
      if (worst > LIMIT_MV) over++;
      total += worst;
      en = 1'b0;
    end
    $fclose(handle);

    $display("samples = %0d", samples);
    $display("residual_worst_mv = %0.3f", largest);
    $display("residual_mean_worst_mv = %0.3f", total / samples);
    $display("samples_over_limit = %0d", over);
    $finish;
  end

endmodule
