// ==========================================================================
//  tb_trim_reset.sv   unknown outputs after reset
// ==========================================================================

`timescale 1ns / 1ps

module tb_trim_reset;

  logic        rclk = 1'b0;
  logic        reset_n;
  logic [7:0]  d;
  logic        cal, ready, qen;
  logic [31:0] code;

  logic        rclk_b = 1'b0;
  logic        reset_n_b = 1'b0;
  logic        cal_b, ready_b, qen_b;
  logic [31:0] code_b;

  int unknown_outputs = 0;
  int failures = 0;
  bit clock_on = 1'b0;

  // a: reset arrives as an edge from unknown; b: reset is low from the start
  dg_trim dut_a (.rclk(rclk),   .reset_n(reset_n),   .d(d), .cal(cal),   .ready(ready),
                 .qen(qen),   .code(code));
  dg_trim dut_b (.rclk(rclk_b), .reset_n(reset_n_b), .d(d), .cal(cal_b), .ready(ready_b),
                 .qen(qen_b), .code(code_b));

  always #10 if (clock_on) begin
    rclk   = ~rclk;
    rclk_b = ~rclk_b;
  end

  function automatic int count_unknown(input logic [34:0] value);
    int n = 0;
    for (int i = 0; i < 35; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check_known(input logic [34:0] value, input string when);
    int n;
    n = count_unknown(value);
    if (n != 0) begin
      $display("FAIL: %0d unknown outputs %s", n, when);
      unknown_outputs += n;
    end
  endtask

  task automatic check_reset(input logic [34:0] value, input string when);
    check_known(value, when);
    if (value !== {1'b0, 1'b0, 1'b0, {8{4'b1000}}}) begin
      $display("FAIL: outputs %h are not the reset state %s", value, when);
      failures++;
    end
  endtask

  initial begin
    // inputs unknown, as from an unpowered periphery
    d = 8'bx;
    #1 reset_n = 1'b0;
    #2;
    check_reset({cal, ready, qen, code}, "after reset without a clock");

    // a held-low reset needs one rising edge
    clock_on = 1'b1;
    repeat (3) @(posedge rclk);
    #1;
    check_reset({cal, ready, qen, code}, "with the clock running in reset");
    check_reset({cal_b, ready_b, qen_b, code_b}, "after a held-low reset and one edge");

    // release with known decisions, every output stays known
    d = 8'b1010_0110;
    reset_n = 1'b1;
    reset_n_b = 1'b1;
    repeat (30) begin
      @(negedge rclk);
      #1;
      check_known({cal, ready, qen, code}, "during and after the search");
      check_known({cal_b, ready_b, qen_b, code_b}, "during and after the search");
    end
    if (ready !== 1'b1 || qen !== 1'b1) begin
      $display("FAIL: search did not finish");
      failures++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (unknown_outputs == 0 && failures == 0) $display("PASS tb_trim_reset");
    else                                       $display("FAIL tb_trim_reset");
    $finish;
  end

endmodule
