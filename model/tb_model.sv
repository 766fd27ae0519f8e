// ==========================================================================
//  tb_model.sv   wake-up, reads and captures of the macro model
// ==========================================================================

`timescale 1ns / 1ps

module tb_model;

  localparam real PERIOD_NS       = 20.0;
  localparam real CLOCK0_NS       = 20.0;
  localparam real EN_RISE_NS      = 10.0;
  localparam real ADDRESS_HOLD_NS = 3.0;
  localparam real COUNT_NS        = 10.0;
  localparam int  MAX_READS       = 64;

  logic        en = 1'b0, rclk = 1'b0;
  logic [3:0]  raddr = 4'd0;
  logic [15:0] evt = 16'd0;
  logic [7:0]  g = 8'd0;
  logic [7:0]  q;
  logic        ready;

  dongram_model dut (.en(en), .rclk(rclk), .raddr(raddr), .evt(evt), .g(g), .q(q), .ready(ready));

  // --------------------------------------------------------------------------
  //  Case: stored Gray codes and the read order
  // --------------------------------------------------------------------------

  logic [7:0] preload [16];
  logic [7:0] order [MAX_READS];
  int         reads;

  function automatic logic [7:0] to_binary(logic [7:0] gray);
    for (int bit_index = 0; bit_index < 8; bit_index++) to_binary[bit_index] = ^(gray >> bit_index);
  endfunction

  function automatic logic [7:0] to_gray(logic [7:0] count);
    return count ^ (count >> 1);
  endfunction

  initial begin
    string preload_file, reads_file;
    if (!$value$plusargs("preload=%s", preload_file)) $fatal(1, "tb_model: no +preload=FILE given");
    if (!$value$plusargs("reads=%s", reads_file)) $fatal(1, "tb_model: no +reads=FILE given");
    for (int word = 0; word < 16; word++) preload[word] = 8'hxx;
    for (int index = 0; index < MAX_READS; index++) order[index] = 8'hxx;
    $readmemh(preload_file, preload);
    $readmemh(reads_file, order);
    for (int word = 0; word < 16; word++)
      if ($isunknown(preload[word])) $fatal(1, "tb_model: %s holds no code for word %0d", preload_file, word);
    reads = 0;
    while (reads < MAX_READS && !$isunknown(order[reads])) reads++;
    if (reads < 2) $fatal(1, "tb_model: %s holds fewer than two reads", reads_file);
    for (int word = 0; word < 16; word++) dut.memory[word] = preload[word];
  end

  // --------------------------------------------------------------------------
  //  Clock and Q changes
  // --------------------------------------------------------------------------

  initial begin
    #(CLOCK0_NS);
    forever begin
      rclk = 1'b1;
      #(PERIOD_NS / 2) rclk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  real last_change;
  always @(q) last_change = $realtime;

  // --------------------------------------------------------------------------
  //  Sequence
  // --------------------------------------------------------------------------

  real ready_time, edge_time, access, worst_access;
  int  read_errors, capture_errors, window_misses;

  initial begin
    logic [7:0] value;
    real        settle;
    logic [7:0] stored;
    int         error;

    read_errors = 0;
    capture_errors = 0;
    window_misses = 0;
    worst_access = 0.0;

    // wake-up
    #(EN_RISE_NS) en = 1'b1;
    fork
      begin
        @(posedge ready);
        ready_time = $realtime - EN_RISE_NS;
      end
      begin
        #(2000.0);
        $fatal(1, "tb_model: READY did not rise within 2000 ns");
      end
    join_any
    disable fork;

    // The sequence of the transistor reference, one read a cycle, each address
    // set a hold time after the edge before. The first read only sets the latches.
    @(posedge rclk);
    #(ADDRESS_HOLD_NS) raddr = order[0][3:0];
    for (int index = 0; index < reads; index++) begin
      @(posedge rclk);
      edge_time = $realtime;
      last_change = edge_time;
      #(ADDRESS_HOLD_NS);
      if (index + 1 < reads) raddr = order[index + 1][3:0];
      #(PERIOD_NS - ADDRESS_HOLD_NS - 0.1);
      value = q;
      settle = last_change - edge_time;
      if (value !== to_binary(preload[order[index]])) read_errors++;
      else if (index > 0 && settle > worst_access) worst_access = settle;
    end

    // capture: an event 2.5 ns into count 100 stores 100 or 101
    @(negedge rclk);
    g = to_gray(8'd99);
    #(COUNT_NS) g = to_gray(8'd100);
    #(2.5) evt[3] = 1'b1;
    #(COUNT_NS - 2.5) g = to_gray(8'd101);
    #(3.0) evt[3] = 1'b0;
    stored = to_binary(dut.memory[3]);
    error = int'(stored) - 100;
    if ($isunknown(dut.memory[3]) || error < 0 || error > 1) capture_errors++;

    // a read with its word's event 1 ns before the edge is X
    @(posedge rclk);
    #(ADDRESS_HOLD_NS) raddr = 4'd5;
    @(negedge rclk);
    #(PERIOD_NS / 2 - 1.0) evt[5] = 1'b1;
    @(posedge rclk);
    #(PERIOD_NS - 0.1);
    if (!$isunknown(q)) window_misses++;
    evt[5] = 1'b0;

    $display("ready_ns = %0.4f", ready_time);
    $display("access_ns = %0.4f", worst_access);
    $display("read_errors = %0d", read_errors);
    $display("capture_errors = %0d", capture_errors);
    $display("window_misses = %0d", window_misses);
    $finish;
  end

endmodule
