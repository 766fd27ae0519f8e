// ==========================================================================
//  dg_trim_cosim.sv   d_cosim wrapper of the trim search
// ==========================================================================

`timescale 1ns / 100ps

// The Icarus shim of d_cosim moves each port as one 32-bit word, so no port
// may be wider than 32 bits and the outputs take three vectors. Ports are
// listed in declaration order, each from index 0, hence the ascending ranges.
// Every output leaves dg_trim_io through one kit inverter, so complements are
// handed out here, and both polarities of each code bit.
module dg_trim_cosim (
    input  logic [0:9]  pins_in,        // rclk, reset_n, d[0] .. d[7]
    output logic [0:2]  control_bar,    // cal, ready, qen
    output logic [0:31] code_bar,
    output logic [0:31] code_true
);

  logic        cal, ready, qen;
  logic [31:0] code;
  logic [7:0]  d;
  logic        reset_n;
  logic [1:0]  start = 2'b00;

  // A reset held low from time zero gives Icarus no edge, so reset is pulsed
  // low once at 0.1 ns, as the level-sensitive flops of the macro would see it.
  // The 100 ps precision keeps the small step retreats of ngspice inside one
  // tick, where the d_cosim shim reports no time reversal.
  initial begin
    #0.1 start = 2'b01;
    #0.1 start = 2'b11;
  end

  assign reset_n = (start == 2'b00) | (start == 2'b11) & pins_in[1];

  for (genvar i = 0; i < 8; i++) begin : g_data
    assign d[i] = pins_in[2 + i];
  end

  dg_trim trim (
      .rclk    (pins_in[0]),
      .reset_n (reset_n),
      .d       (d),
      .cal     (cal),
      .ready   (ready),
      .qen     (qen),
      .code    (code)
  );

  assign control_bar = ~{cal, ready, qen};

  for (genvar k = 0; k < 32; k++) begin : g_code
    assign code_bar[k]  = ~code[k];
    assign code_true[k] = code[k];
  end

endmodule
