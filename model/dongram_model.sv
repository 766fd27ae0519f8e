// ==========================================================================
//  dongram_model.sv   real-number timing model of the macro
// ==========================================================================

`timescale 1ns / 1ps

module dongram_model #(parameter int SEED = 1) (
    input  logic        en,
    input  logic        rclk,
    input  logic [3:0]  raddr,
    input  logic [15:0] evt,
    input  logic [7:0]  g,
    output logic [7:0]  q,
    output logic        ready
);

  // read window of datasheet section 3.2
  localparam real UNDEFINED_BEFORE_NS = 3.0;
  localparam real UNDEFINED_AFTER_NS  = 2.0;

  // a bitline exactly on its tap would take forever to decide
  localparam real DV_FLOOR_V = 1.0e-6;
  localparam real SETTLE_NS  = 0.001;

  // --------------------------------------------------------------------------
  //  Parameters, one "name value" line each
  // --------------------------------------------------------------------------

  localparam int COUNT = 14;

  function automatic string name_of(int index);
    case (index)
      0:  return "t_rclk_sae_ns";
      1:  return "t0_ns";
      2:  return "tau_ns";
      3:  return "dv_one_mv";
      4:  return "dv_zero_mv";
      5:  return "t_sr_ns";
      6:  return "t_g2b_ns";
      7:  return "t_out_ns";
      8:  return "vdd_v";
      9:  return "offset_mv";
      10: return "offset_budget_mv";
      11: return "write_latency_ns";
      12: return "release_ns";
      13: return "noise_mv";
      default: return "";
    endcase
  endfunction

  real value [COUNT];
  real t_rclk_sae_ns, t0_ns, tau_ns, dv_one_v, dv_zero_v, t_sr_ns, t_g2b_ns, t_out_ns;
  real vdd_v, offset_v, offset_budget_v, write_latency_ns, release_ns, noise_v;
  real offset_sigma_v;
  bit  loaded = 0;

  function automatic int index_of(string name);
    for (int k = 0; k < COUNT; k++)
      if (name_of(k) == name) return k;
    return -1;
  endfunction

  task automatic load_parameters();
    string path, line, name, extra;
    real   number;
    int    handle, found, line_number, index;
    bit    seen [COUNT];

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "dongram_model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "dongram_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      name = "";
      found = $sscanf(line, "%s %f %s", name, number, extra);
      if (found <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
        continue;
      if (found != 2)
        $fatal(1, "dongram_model: %s line %0d is not 'name value': %s", path, line_number, line);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "dongram_model: %s line %0d names no parameter of the model: %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "dongram_model: %s line %0d gives %s a second time", path, line_number, name);
      seen[index] = 1;
      value[index] = number;
    end
    $fclose(handle);

    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "dongram_model: %s has no line for %s", path, name_of(k));

    t_rclk_sae_ns    = value[index_of("t_rclk_sae_ns")];
    t0_ns            = value[index_of("t0_ns")];
    tau_ns           = value[index_of("tau_ns")];
    dv_one_v         = value[index_of("dv_one_mv")] * 1.0e-3;
    dv_zero_v        = value[index_of("dv_zero_mv")] * 1.0e-3;
    t_sr_ns          = value[index_of("t_sr_ns")];
    t_g2b_ns         = value[index_of("t_g2b_ns")];
    t_out_ns         = value[index_of("t_out_ns")];
    vdd_v            = value[index_of("vdd_v")];
    offset_v         = value[index_of("offset_mv")] * 1.0e-3;
    offset_budget_v  = value[index_of("offset_budget_mv")] * 1.0e-3;
    write_latency_ns = value[index_of("write_latency_ns")];
    release_ns       = value[index_of("release_ns")];
    noise_v          = value[index_of("noise_mv")] * 1.0e-3;

    if (vdd_v <= 0.0 || tau_ns <= 0.0 || dv_one_v <= 0.0 || dv_zero_v <= 0.0)
      $fatal(1, "dongram_model: vdd_v, tau_ns, dv_one_mv and dv_zero_mv must be positive");

    // Options of the statistical runs: a spread of the latch offsets and no noise.
    if ($value$plusargs("offset_sigma_mv=%f", number)) offset_sigma_v = number * 1.0e-3;
    else offset_sigma_v = 0.0;
    if ($test$plusargs("noise_off")) noise_v = 0.0;
  endtask

  initial begin
    load_parameters();
    loaded = 1;
  end

  // --------------------------------------------------------------------------
  //  Supply, ladder and wake-up
  // --------------------------------------------------------------------------

  real  vddp;
  real  tap [0:15];
  logic reset_n = 1'b0;

  always @* vddp = (en === 1'b1 && loaded) ? vdd_v : 0.0;

  dg_ladder_model ladder (.vddp(vddp), .tap(tap));

  // The search leaves reset a release delay after EN rises, and EN low resets it at once.
  // Each rise schedules its own release, which a later rise or a fall voids.
  int wake_count = 0;
  int released = 0;

  always @(en) begin
    if (en === 1'b1) begin
      wake_count++;
      released <= #(release_ns) wake_count;
    end else begin
      wake_count++;
      reset_n = 1'b0;
    end
  end

  always @(released)
    if (en === 1'b1 && released == wake_count) reset_n = 1'b1;

  logic        cal, rdyi, qen;
  logic [31:0] code;
  logic [7:0]  d;

  dg_trim trim (.rclk(rclk), .reset_n(reset_n), .d(d), .cal(cal), .ready(rdyi), .qen(qen), .code(code));

  assign ready = rdyi & reset_n & en;

  // --------------------------------------------------------------------------
  //  Array and capture
  // --------------------------------------------------------------------------

  logic [7:0] memory [16];
  real        event_time [16];

  initial
    for (int word = 0; word < 16; word++) event_time[word] = -1.0e9;

  // Each word keeps the Gray bus as it stands when its write wordline closes.
  for (genvar word = 0; word < 16; word++) begin : capture
    always @(posedge evt[word]) begin
      event_time[word] = $realtime;
      if (ready === 1'b1) begin
        #(write_latency_ns);
        memory[word] = g;
      end
    end
  end

  // --------------------------------------------------------------------------
  //  Read pulse and bitlines
  // --------------------------------------------------------------------------

  logic       sae = 1'b0;
  real        rbl [8];
  real        selected [8];
  real        column_offset [8];
  int         read_word = -1;
  real        read_edge = -1.0e9;
  logic       read_pending = 1'b0;
  bit         read_undefined = 0;

  // Q holds X from the late end of a spoilt read's window until the next read's.
  logic       spoilt = 1'b0;

  // With +offset_sigma_mv every wake-up draws a new mismatch sample of the eight latches.
  int spread_seed = SEED * 7919;

  task automatic draw_offsets();
    for (int column = 0; column < 8; column++)
      column_offset[column] = offset_v + offset_sigma_v * $dist_normal(spread_seed, 0, 1000000) / 1.0e6;
  endtask

  initial begin
    wait (loaded);
    draw_offsets();
  end

  always @(posedge en)
    if (loaded && offset_sigma_v > 0.0) draw_offsets();

  always @*
    for (int column = 0; column < 8; column++) selected[column] = tap[code[4 * column +: 4]];

  // RCLK passes only while the search or reads run. During the search the
  // read wordline stays off and the CAL switch holds every bitline at T8.
  always @(posedge rclk) begin
    if (vddp > 0.0 && (cal === 1'b1 || rdyi === 1'b1)) begin
      read_pending = (cal !== 1'b1);
      if (read_pending) begin
        read_word = raddr;
        read_edge = $realtime;
        read_undefined = (read_edge - event_time[read_word] <= UNDEFINED_BEFORE_NS);
        fork
          begin : window_end
            #(UNDEFINED_AFTER_NS);
            spoilt = read_undefined;
          end
        join_none
      end
      for (int column = 0; column < 8; column++)
        if (!read_pending)         rbl[column] = tap[8];
        else if (memory[read_word][column] === 1'b1) rbl[column] = tap[8] - dv_one_v;
        else if (memory[read_word][column] === 1'b0) rbl[column] = tap[8] + dv_zero_v;
        else                       rbl[column] = selected[column];
      #(t_rclk_sae_ns) sae = 1'b1;
    end
  end

  always @(negedge rclk) sae = 1'b0;

  // an event just after the edge spoils the read as well
  for (genvar word = 0; word < 16; word++) begin : late_event
    always @(posedge evt[word])
      if (read_word == word && $realtime - read_edge <= UNDEFINED_AFTER_NS) read_undefined = 1;
  end

  // --------------------------------------------------------------------------
  //  Sense latches
  // --------------------------------------------------------------------------

  logic [7:0] decided;

  for (genvar column = 0; column < 8; column++) begin : latch
    dg_latch_model #(.SEED(SEED * 8 + column)) sense (
        .sae(sae), .rbl(rbl[column]), .tap(selected[column]), .offset_v(column_offset[column]),
        .noise_v(noise_v), .d(decided[column]));

    // D follows the decision after the regeneration time, t0 + tau ln(VDD/dV), and the SR latch.
    real  distance, delay;
    logic level;
    // The latch may update d with a nonblocking assignment, so its decision is read 1 ps after SAE.
    always @(posedge sae) begin
      #(SETTLE_NS);
      distance = rbl[column] - selected[column];
      if (distance < 0.0) distance = -distance;
      level = decided[column];
      if (read_pending && distance < offset_budget_v) level = 1'bx;
      if (distance < DV_FLOOR_V) distance = DV_FLOOR_V;
      delay = t0_ns + tau_ns * $ln(vdd_v / distance) + t_sr_ns;
      d[column] <= #(delay - SETTLE_NS) level;
    end
  end

  initial d = 8'h00;

  // --------------------------------------------------------------------------
  //  Gray to binary and output gates
  // --------------------------------------------------------------------------

  function automatic logic [7:0] to_binary(logic [7:0] gray);
    for (int bit_index = 0; bit_index < 8; bit_index++) to_binary[bit_index] = ^(gray >> bit_index);
  endfunction

  logic [7:0] binary = 8'h00;
  always @(d) binary <= #(t_g2b_ns + t_out_ns) to_binary(d);

  always_comb
    if (en !== 1'b1 || reset_n !== 1'b1 || qen !== 1'b1) q = 8'h00;
    else if (spoilt)                                       q = 8'hxx;
    else                                                   q = binary;

endmodule
