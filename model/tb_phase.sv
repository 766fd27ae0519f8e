// ==========================================================================
//  tb_phase.sv   capture error against the event phase in one count
// ==========================================================================

`timescale 1ns / 1ps

module tb_phase;

  localparam real PERIOD_NS = 20.0;
  localparam real COUNT_NS  = 10.0;

  logic        en = 1'b0, rclk = 1'b0;
  logic [15:0] evt = 16'd0;
  logic [7:0]  g = 8'd0;
  logic [7:0]  q;
  logic        ready;

  dongram_model dut (.en(en), .rclk(rclk), .raddr(4'd0), .evt(evt), .g(g), .q(q), .ready(ready));

  always #(PERIOD_NS / 2) rclk = ~rclk;

  function automatic logic [7:0] to_gray(logic [7:0] count);
    return count ^ (count >> 1);
  endfunction

  function automatic logic [7:0] to_binary(logic [7:0] gray);
    for (int bit_index = 0; bit_index < 8; bit_index++) to_binary[bit_index] = ^(gray >> bit_index);
  endfunction

  // --------------------------------------------------------------------------
  //  Counter from READY on, an event a count at a later phase each time
  // --------------------------------------------------------------------------

  int  count = 0;
  real count_start;

  initial begin
    string path;
    real   step, phase;
    int    handle, steps, word, error, worst, at_event;

    if (!$value$plusargs("step_ns=%f", step) || step <= 0.0) $fatal(1, "tb_phase: no +step_ns=T given");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_phase: no +out=FILE given");
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "tb_phase: cannot write %s", path);
    $fdisplay(handle, "phase_ns,count_at_event,stored_count,error_counts");

    #(10.0) en = 1'b1;
    @(posedge ready);

    steps = int'(COUNT_NS / step);
    worst = 0;
    for (int index = 0; index < steps; index++) begin
      // the event lands phase after the G edge that starts count at_event
      phase = index * step;
      word = index % 16;
      count = (count + 3) % 256;
      g = to_gray(count[7:0]);
      at_event = count;
      count_start = $realtime;
      fork
        begin
          #(COUNT_NS);
          g = to_gray(8'(count + 1));
          #(COUNT_NS);
          g = to_gray(8'(count + 2));
        end
        begin
          #(phase) evt[word] = 1'b1;
          #(3.0) evt[word] = 1'b0;
        end
      join
      error = int'(to_binary(dut.memory[word])) - at_event;
      if ($isunknown(dut.memory[word])) error = 256;
      if (error > worst) worst = error;
      if (-error > worst) worst = -error;
      $fdisplay(handle, "%0.3f,%0d,%0d,%0d", phase, at_event, to_binary(dut.memory[word]), error);
    end
    $fclose(handle);

    $display("phases = %0d", steps);
    $display("capture_error_counts = %0d", worst);
    $finish;
  end

endmodule
