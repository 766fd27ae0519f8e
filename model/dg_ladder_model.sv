// ==========================================================================
//  dg_ladder_model.sv   reference ladder, sixteen taps ratiometric to VDDP
// ==========================================================================

`timescale 1ns / 1ps

// T0 sits 92.5 steps up a string of 120 steps (10 mV at 1.2 V), so TM,
// at 5/6 of VDDP, lies halfway between T7 and T8.
module dg_ladder_model (
    input  real vddp,
    output real tap [0:15]
);

  localparam real BOTTOM_STEPS = 92.5;
  localparam real TOTAL_STEPS  = 120.0;

  for (genvar k = 0; k < 16; k++) begin : g_tap
    assign tap[k] = vddp * (BOTTOM_STEPS + k) / TOTAL_STEPS;
  end

endmodule
