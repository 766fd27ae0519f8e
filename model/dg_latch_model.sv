// ==========================================================================
//  dg_latch_model.sv   sense latch decision with offset and noise
// ==========================================================================

`timescale 1ns / 1ps

// d follows dg_sa's D: high when RBL is not above the trip point, low when
// it is. The search keeps its trial bit on a low d. The noise draw is
// skipped while noise_v is zero, so a noiseless run neither moves the trip
// point nor advances the seed.
module dg_latch_model #(
    parameter int SEED = 1
) (
    input  logic sae,
    input  real  rbl,
    input  real  tap,
    input  real  offset_v,
    input  real  noise_v,
    output logic d
);

  localparam int SCALE = 1_000_000;

  int  seed = SEED;
  real trip;

  initial d = 1'bx;

  always @(posedge sae) begin
    trip = tap + offset_v;
    if (noise_v != 0.0)
      trip += noise_v * $dist_normal(seed, 0, SCALE) / SCALE;
    d <= !(rbl > trip);
  end

endmodule
