// ==========================================================================
//  tb_model_parts.sv   ladder and latch models against known answers
// ==========================================================================

`timescale 1ns / 1ps

module tb_model_parts;

  real  vddp = 1.2;
  real  tap [0:15];
  logic sae = 1'b0;
  logic sae_twin = 1'b0;
  real  rbl = 1.0;
  real  tap_in = 1.0;
  real  offset_v = 0.0;
  real  noise_v = 0.0;
  real  quiet_v = 0.0;
  logic d, d_twin, d_other;

  int failures = 0;

  dg_ladder_model ladder (.vddp(vddp), .tap(tap));

  // twin shares the seed and sees extra strobes without noise first
  dg_latch_model #(.SEED(9)) latch (.sae, .rbl, .tap(tap_in), .offset_v, .noise_v, .d);
  dg_latch_model #(.SEED(9)) twin  (.sae(sae | sae_twin), .rbl, .tap(tap_in), .offset_v,
                                    .noise_v(quiet_v), .d(d_twin));
  dg_latch_model #(.SEED(4)) other (.sae, .rbl, .tap(tap_in), .offset_v, .noise_v, .d(d_other));

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      $display("FAIL: %s", what);
      failures++;
    end
  endtask

  function automatic bit near(input real value, input real expected);
    return value - expected < 1e-12 && expected - value < 1e-12;
  endfunction

  task automatic strobe();
    #1 sae = 1'b1;
    #1 sae = 1'b0;
  endtask

  initial begin
    int ones, differ;

    // --------------------------------------------------------------------------
    //  Ladder
    // --------------------------------------------------------------------------

    #1;
    check(near(tap[0], 0.925), "T0 at 925 mV");
    check(near(tap[15], 1.075), "T15 at 1075 mV");
    check(near(tap[9] - tap[8], 0.010), "10 mV steps");
    check(near((tap[7] + tap[8]) / 2, 1.0), "TM halfway between T7 and T8");
    vddp = 1.08;
    #1;
    check(near(tap[8], 1.08 * 100.5 / 120), "T8 follows VDDP");
    vddp = 1.2;

    // --------------------------------------------------------------------------
    //  Latch polarity, offset and edge
    // --------------------------------------------------------------------------

    offset_v = 3e-3;
    rbl = 1.002;
    strobe();
    check(d === 1'b1, "RBL below tap plus offset gives d high");
    rbl = 1.004;
    strobe();
    check(d === 1'b0, "RBL above tap plus offset gives d low");
    #1 sae = 1'b1;
    #1 rbl = 1.002;
    #1 sae = 1'b0;
    #1;
    check(d === 1'b0, "d holds while SAE is high and after it falls");

    // --------------------------------------------------------------------------
    //  Noise
    // --------------------------------------------------------------------------

    // noise off: no draw, so the twin's seed stays where it started
    offset_v = 0.0;
    rbl = 1.0;
    repeat (10) begin
      #1 sae_twin = 1'b1;
      #1 sae_twin = 1'b0;
      check(d_twin === 1'b1, "a tie without noise gives d high");
    end

    // equal seeds give equal decisions, another seed others
    noise_v = 1e-3;
    quiet_v = 1e-3;
    differ = 0;
    for (int k = 0; k < 64; k++) begin
      strobe();
      check(d === d_twin, "the noise draw does not depend on strobes without noise");
      differ += d !== d_other;
    end
    check(differ > 10, "another seed gives other decisions");

    // 1 sigma above the tap, d is high in about 15.9 % of decisions
    rbl = 1.001;
    ones = 0;
    repeat (4000) begin
      strobe();
      ones += d;
    end
    $display("share of d high, RBL 1 sigma above the tap: %0.3f", ones / 4000.0);
    check(ones > 4000 * 0.13 && ones < 4000 * 0.19, "noise of 1 mV rms");

    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS tb_model_parts");
    else               $display("FAIL tb_model_parts");
    $finish;
  end

endmodule
