// ==========================================================================
//  dg_trim.sv   wake-up binary search of the sense-latch trims
// ==========================================================================

`timescale 1ns / 100ps

module dg_trim (
    input  logic        rclk,
    input  logic        reset_n,
    input  logic [7:0]  d,
    output logic        cal,
    output logic        ready,
    output logic        qen,
    output logic [31:0] code
);

  localparam logic [3:0] MIDDLE = 4'b1000;

  // --------------------------------------------------------------------------
  //  Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge rclk or negedge reset_n)
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // --------------------------------------------------------------------------
  //  Search, on falling edges
  // --------------------------------------------------------------------------

  // The trial bit is set on one falling edge, the latch fires on the next
  // rising edge, and the following falling edge keeps the bit when d is low.
  // cal rises on the first falling edge after the synchroniser lets go. The
  // ladder runs from VDDP, which the release delay of dg_power has already
  // waited for, so no further settling cycles are spent. The first strobe
  // after cal rises is not counted, because the eight CAL switches still
  // pull T8 up by several millivolts then. Once ready is high nothing below
  // changes until the next reset.
  logic       primed;
  logic [3:0] trial;

  always_ff @(negedge rclk or negedge run_n)
    if (!run_n) begin
      primed <= 1'b0;
      trial  <= MIDDLE;
      cal    <= 1'b0;
      ready  <= 1'b0;
      code   <= {8{MIDDLE}};
    end else if (!ready) begin
      if (cal && !primed) begin
        primed <= 1'b1;
      end else if (cal) begin
        for (int i = 0; i < 8; i++)
          code[4*i +: 4] <= (code[4*i +: 4] & ~(d[i] ? trial : 4'b0000)) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) cal <= 1'b0;
      end else if (trial == MIDDLE) begin
        cal <= 1'b1;
      end else begin
        ready <= 1'b1;
      end
    end

  // --------------------------------------------------------------------------
  //  Output enable
  // --------------------------------------------------------------------------

  always_ff @(posedge rclk or negedge run_n)
    if (!run_n)     qen <= 1'b0;
    else if (ready) qen <= 1'b1;

endmodule
