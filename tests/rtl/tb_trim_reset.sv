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

  logic [0:2]  control_bar_c;
  logic [0:31] code_bar_c, code_true_c;

  int unknown_outputs = 0;
  int failures = 0;
  bit clock_on = 1'b0;

  // a: reset arrives as an edge from unknown; b: reset is low from the start
  dg_trim dut_a (.rclk(rclk),   .reset_n(reset_n),   .d(d), .cal(cal),   .ready(ready),
                 .qen(qen),   .code(code));
  dg_trim dut_b (.rclk(rclk_b), .reset_n(reset_n_b), .d(d), .cal(cal_b), .ready(ready_b),
                 .qen(qen_b), .code(code_b));

  // c: the d_cosim wrapper that ngspice runs, on the pins of a
  dg_trim_cosim dut_c (.pins_in({rclk, reset_n, d}), .control_bar(control_bar_c),
                       .code_bar(code_bar_c), .code_true(code_true_c));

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

  // the wrapper's 67 outputs, in the same order as dg_trim's
  function automatic logic [66:0] wrapper_outputs();
    logic [66:0] value;
    for (int k = 0; k < 3; k++)  value[66 - k] = ~control_bar_c[k];
    for (int k = 0; k < 32; k++) value[k] = code_true_c[k];
    for (int k = 0; k < 32; k++) value[32 + k] = ~code_bar_c[k];
    return value;
  endfunction

  task automatic check_wrapper(input bit reset_state, input string when);
    logic [66:0] value;
    int n = 0;
    value = wrapper_outputs();
    for (int i = 0; i < 67; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    if (n != 0) begin
      $display("FAIL: %0d unknown wrapper outputs %s", n, when);
      unknown_outputs += n;
    end else if (value[63:32] !== value[31:0]) begin
      $display("FAIL: wrapper code and its complement disagree %s", when);
      failures++;
    end else if (reset_state && value !== {3'b000, {2{{8{4'b1000}}}}}) begin
      $display("FAIL: wrapper outputs %h are not the reset state %s", value, when);
      failures++;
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
    check_wrapper(1'b1, "after reset without a clock");

    // a held-low reset needs one rising edge
    clock_on = 1'b1;
    repeat (3) @(posedge rclk);
    #1;
    check_reset({cal, ready, qen, code}, "with the clock running in reset");
    check_reset({cal_b, ready_b, qen_b, code_b}, "after a held-low reset and one edge");
    check_wrapper(1'b1, "with the clock running in reset");

    // release with known decisions, every output stays known
    d = 8'b1010_0110;
    reset_n = 1'b1;
    reset_n_b = 1'b1;
    repeat (30) begin
      @(negedge rclk);
      #1;
      check_known({cal, ready, qen, code}, "during and after the search");
      check_known({cal_b, ready_b, qen_b, code_b}, "during and after the search");
      check_wrapper(1'b0, "during and after the search");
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
