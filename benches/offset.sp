* offset bench of the Dongram macro
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dg_core.spice
.include $ROOT/blocks/dg_power.spice
.include $ROOT/blocks/dg_trim_io.spice

* ==========================================================================
*  Core, sequencer and trim logic, as in the macro but with VPRE apart
* ==========================================================================

Vdd VDD 0 {vdd}
Xcore VDD VDDP 0 A0 A1 A2 A3 RCLK RDYI EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 ARM ISO CAL
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31
+ VPRE0 VPRE1 VPRE2 VPRE3 VPRE4 VPRE5 VPRE6 VPRE7 D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 dg_core
Xpower EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY ARM ISO RESET_N VDDP VDD 0 dg_power
Xtrim RCLK RESET_N D0 D1 D2 D3 D4 D5 D6 D7 CAL RDYI QEN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31 VDDP 0 dg_trim_io

Cl_q0 Q0 0 10f
Cl_q1 Q1 0 10f
Cl_q2 Q2 0 10f
Cl_q3 Q3 0 10f
Cl_q4 Q4 0 10f
Cl_q5 Q5 0 10f
Cl_q6 Q6 0 10f
Cl_q7 Q7 0 10f
Cl_ready READY 0 10f

* ==========================================================================
*  Precharge instrument
* ==========================================================================

* Each VPRE follows VDDP, as the macro ties it, plus a step that the control loop sets.
Vtrim0 TRIM0 0 dc 0
Bvpre0 VPRE0_in 0 V = v(VDDP) + v(TRIM0)
Rvpre0 VPRE0_in VPRE0 1k
Vtrim1 TRIM1 0 dc 0
Bvpre1 VPRE1_in 0 V = v(VDDP) + v(TRIM1)
Rvpre1 VPRE1_in VPRE1 1k
Vtrim2 TRIM2 0 dc 0
Bvpre2 VPRE2_in 0 V = v(VDDP) + v(TRIM2)
Rvpre2 VPRE2_in VPRE2 1k
Vtrim3 TRIM3 0 dc 0
Bvpre3 VPRE3_in 0 V = v(VDDP) + v(TRIM3)
Rvpre3 VPRE3_in VPRE3 1k
Vtrim4 TRIM4 0 dc 0
Bvpre4 VPRE4_in 0 V = v(VDDP) + v(TRIM4)
Rvpre4 VPRE4_in VPRE4 1k
Vtrim5 TRIM5 0 dc 0
Bvpre5 VPRE5_in 0 V = v(VDDP) + v(TRIM5)
Rvpre5 VPRE5_in VPRE5 1k
Vtrim6 TRIM6 0 dc 0
Bvpre6 VPRE6_in 0 V = v(VDDP) + v(TRIM6)
Rvpre6 VPRE6_in VPRE6 1k
Vtrim7 TRIM7 0 dc 0
Bvpre7 VPRE7_in 0 V = v(VDDP) + v(TRIM7)
Rvpre7 VPRE7_in VPRE7 1k

* ==========================================================================
*  Inputs, each through 1 kOhm with 50 ps edges
* ==========================================================================

Ven EN_in 0 PWL(0.0000n 0 9.9750n 0 10.0250n {vdd})
Ren EN_in EN 1k
Vrclk RCLK_in 0 PULSE(0 {vdd} 19.9750n 0.05n 0.05n 9.9500n 20.0n)
Rrclk RCLK_in RCLK 1k
Va0 A0_in 0 PWL(0.0000n 0)
Ra0 A0_in A0 1k
Va1 A1_in 0 PWL(0.0000n 0)
Ra1 A1_in A1 1k
Va2 A2_in 0 PWL(0.0000n 0)
Ra2 A2_in A2 1k
Va3 A3_in 0 PWL(0.0000n 0)
Ra3 A3_in A3 1k
Vevt0 EVT0_in 0 PWL(0.0000n 0)
Revt0 EVT0_in EVT0 1k
Vevt1 EVT1_in 0 PWL(0.0000n 0)
Revt1 EVT1_in EVT1 1k
Vevt2 EVT2_in 0 PWL(0.0000n 0)
Revt2 EVT2_in EVT2 1k
Vevt3 EVT3_in 0 PWL(0.0000n 0)
Revt3 EVT3_in EVT3 1k
Vevt4 EVT4_in 0 PWL(0.0000n 0)
Revt4 EVT4_in EVT4 1k
Vevt5 EVT5_in 0 PWL(0.0000n 0)
Revt5 EVT5_in EVT5 1k
Vevt6 EVT6_in 0 PWL(0.0000n 0)
Revt6 EVT6_in EVT6 1k
Vevt7 EVT7_in 0 PWL(0.0000n 0)
Revt7 EVT7_in EVT7 1k
Vevt8 EVT8_in 0 PWL(0.0000n 0)
Revt8 EVT8_in EVT8 1k
Vevt9 EVT9_in 0 PWL(0.0000n 0)
Revt9 EVT9_in EVT9 1k
Vevt10 EVT10_in 0 PWL(0.0000n 0)
Revt10 EVT10_in EVT10 1k
Vevt11 EVT11_in 0 PWL(0.0000n 0)
Revt11 EVT11_in EVT11 1k
Vevt12 EVT12_in 0 PWL(0.0000n 0)
Revt12 EVT12_in EVT12 1k
Vevt13 EVT13_in 0 PWL(0.0000n 0)
Revt13 EVT13_in EVT13 1k
Vevt14 EVT14_in 0 PWL(0.0000n 0)
Revt14 EVT14_in EVT14 1k
Vevt15 EVT15_in 0 PWL(0.0000n 0)
Revt15 EVT15_in EVT15 1k
Vg0 G0_in 0 PWL(0.0000n 0 20.2750n 0 20.3250n {vdd} 40.2750n {vdd} 40.3250n 0 60.2750n 0 60.3250n {vdd} 80.2750n
+ {vdd} 80.3250n 0 100.2750n 0 100.3250n {vdd} 120.2750n {vdd} 120.3250n 0 140.2750n 0 140.3250n
+ {vdd} 160.2750n {vdd} 160.3250n 0 180.2750n 0 180.3250n {vdd} 200.2750n {vdd} 200.3250n 0
+ 220.2750n 0 220.3250n {vdd} 240.2750n {vdd} 240.3250n 0 260.2750n 0 260.3250n {vdd})
Rg0 G0_in G0 1k
Vg1 G1_in 0 PWL(0.0000n 0 30.2750n 0 30.3250n {vdd} 70.2750n {vdd} 70.3250n 0 110.2750n 0 110.3250n {vdd}
+ 150.2750n {vdd} 150.3250n 0 190.2750n 0 190.3250n {vdd} 230.2750n {vdd} 230.3250n 0 270.2750n 0
+ 270.3250n {vdd})
Rg1 G1_in G1 1k
Vg2 G2_in 0 PWL(0.0000n 0 50.2750n 0 50.3250n {vdd} 130.2750n {vdd} 130.3250n 0 210.2750n 0 210.3250n {vdd})
Rg2 G2_in G2 1k
Vg3 G3_in 0 PWL(0.0000n 0 90.2750n 0 90.3250n {vdd} 250.2750n {vdd} 250.3250n 0)
Rg3 G3_in G3 1k
Vg4 G4_in 0 PWL(0.0000n 0 170.2750n 0 170.3250n {vdd})
Rg4 G4_in G4 1k
Vg5 G5_in 0 PWL(0.0000n 0)
Rg5 G5_in G5 1k
Vg6 G6_in 0 PWL(0.0000n 0)
Rg6 G6_in G6 1k
Vg7 G7_in 0 PWL(0.0000n 0)
Rg7 G7_in G7 1k

* ==========================================================================
*  Stored pattern, asleep at the start
* ==========================================================================

.ic v(xcore.xcol0.s0)=0 v(xcore.xcol0.sb0)={vdd} v(xcore.xcol1.s0)=0
+ v(xcore.xcol1.sb0)={vdd} v(xcore.xcol2.s0)=0 v(xcore.xcol2.sb0)={vdd}
+ v(xcore.xcol3.s0)=0 v(xcore.xcol3.sb0)={vdd} v(xcore.xcol4.s0)=0
+ v(xcore.xcol4.sb0)={vdd} v(xcore.xcol5.s0)=0 v(xcore.xcol5.sb0)={vdd}
+ v(xcore.xcol6.s0)=0 v(xcore.xcol6.sb0)={vdd} v(xcore.xcol7.s0)=0
+ v(xcore.xcol7.sb0)={vdd}
.ic v(xcore.xcol0.s1)={vdd} v(xcore.xcol0.sb1)=0 v(xcore.xcol1.s1)={vdd}
+ v(xcore.xcol1.sb1)=0 v(xcore.xcol2.s1)={vdd} v(xcore.xcol2.sb1)=0
+ v(xcore.xcol3.s1)={vdd} v(xcore.xcol3.sb1)=0 v(xcore.xcol4.s1)={vdd}
+ v(xcore.xcol4.sb1)=0 v(xcore.xcol5.s1)={vdd} v(xcore.xcol5.sb1)=0
+ v(xcore.xcol6.s1)={vdd} v(xcore.xcol6.sb1)=0 v(xcore.xcol7.s1)={vdd}
+ v(xcore.xcol7.sb1)=0
.ic v(xcore.xcol0.s2)={vdd} v(xcore.xcol0.sb2)=0 v(xcore.xcol1.s2)={vdd}
+ v(xcore.xcol1.sb2)=0 v(xcore.xcol2.s2)={vdd} v(xcore.xcol2.sb2)=0
+ v(xcore.xcol3.s2)={vdd} v(xcore.xcol3.sb2)=0 v(xcore.xcol4.s2)={vdd}
+ v(xcore.xcol4.sb2)=0 v(xcore.xcol5.s2)={vdd} v(xcore.xcol5.sb2)=0
+ v(xcore.xcol6.s2)={vdd} v(xcore.xcol6.sb2)=0 v(xcore.xcol7.s2)={vdd}
+ v(xcore.xcol7.sb2)=0
.ic v(xcore.xcol0.s3)={vdd} v(xcore.xcol0.sb3)=0 v(xcore.xcol1.s3)={vdd}
+ v(xcore.xcol1.sb3)=0 v(xcore.xcol2.s3)={vdd} v(xcore.xcol2.sb3)=0
+ v(xcore.xcol3.s3)={vdd} v(xcore.xcol3.sb3)=0 v(xcore.xcol4.s3)={vdd}
+ v(xcore.xcol4.sb3)=0 v(xcore.xcol5.s3)={vdd} v(xcore.xcol5.sb3)=0
+ v(xcore.xcol6.s3)={vdd} v(xcore.xcol6.sb3)=0 v(xcore.xcol7.s3)={vdd}
+ v(xcore.xcol7.sb3)=0
.ic v(xcore.xcol0.s4)={vdd} v(xcore.xcol0.sb4)=0 v(xcore.xcol1.s4)={vdd}
+ v(xcore.xcol1.sb4)=0 v(xcore.xcol2.s4)={vdd} v(xcore.xcol2.sb4)=0
+ v(xcore.xcol3.s4)={vdd} v(xcore.xcol3.sb4)=0 v(xcore.xcol4.s4)={vdd}
+ v(xcore.xcol4.sb4)=0 v(xcore.xcol5.s4)={vdd} v(xcore.xcol5.sb4)=0
+ v(xcore.xcol6.s4)={vdd} v(xcore.xcol6.sb4)=0 v(xcore.xcol7.s4)={vdd}
+ v(xcore.xcol7.sb4)=0
.ic v(xcore.xcol0.s5)={vdd} v(xcore.xcol0.sb5)=0 v(xcore.xcol1.s5)={vdd}
+ v(xcore.xcol1.sb5)=0 v(xcore.xcol2.s5)={vdd} v(xcore.xcol2.sb5)=0
+ v(xcore.xcol3.s5)={vdd} v(xcore.xcol3.sb5)=0 v(xcore.xcol4.s5)={vdd}
+ v(xcore.xcol4.sb5)=0 v(xcore.xcol5.s5)={vdd} v(xcore.xcol5.sb5)=0
+ v(xcore.xcol6.s5)={vdd} v(xcore.xcol6.sb5)=0 v(xcore.xcol7.s5)={vdd}
+ v(xcore.xcol7.sb5)=0
.ic v(xcore.xcol0.s6)={vdd} v(xcore.xcol0.sb6)=0 v(xcore.xcol1.s6)={vdd}
+ v(xcore.xcol1.sb6)=0 v(xcore.xcol2.s6)={vdd} v(xcore.xcol2.sb6)=0
+ v(xcore.xcol3.s6)={vdd} v(xcore.xcol3.sb6)=0 v(xcore.xcol4.s6)={vdd}
+ v(xcore.xcol4.sb6)=0 v(xcore.xcol5.s6)={vdd} v(xcore.xcol5.sb6)=0
+ v(xcore.xcol6.s6)={vdd} v(xcore.xcol6.sb6)=0 v(xcore.xcol7.s6)={vdd}
+ v(xcore.xcol7.sb6)=0
.ic v(xcore.xcol0.s7)={vdd} v(xcore.xcol0.sb7)=0 v(xcore.xcol1.s7)={vdd}
+ v(xcore.xcol1.sb7)=0 v(xcore.xcol2.s7)={vdd} v(xcore.xcol2.sb7)=0
+ v(xcore.xcol3.s7)={vdd} v(xcore.xcol3.sb7)=0 v(xcore.xcol4.s7)={vdd}
+ v(xcore.xcol4.sb7)=0 v(xcore.xcol5.s7)={vdd} v(xcore.xcol5.sb7)=0
+ v(xcore.xcol6.s7)={vdd} v(xcore.xcol6.sb7)=0 v(xcore.xcol7.s7)={vdd}
+ v(xcore.xcol7.sb7)=0
.ic v(xcore.xcol0.s8)={vdd} v(xcore.xcol0.sb8)=0 v(xcore.xcol1.s8)={vdd}
+ v(xcore.xcol1.sb8)=0 v(xcore.xcol2.s8)={vdd} v(xcore.xcol2.sb8)=0
+ v(xcore.xcol3.s8)={vdd} v(xcore.xcol3.sb8)=0 v(xcore.xcol4.s8)={vdd}
+ v(xcore.xcol4.sb8)=0 v(xcore.xcol5.s8)={vdd} v(xcore.xcol5.sb8)=0
+ v(xcore.xcol6.s8)={vdd} v(xcore.xcol6.sb8)=0 v(xcore.xcol7.s8)={vdd}
+ v(xcore.xcol7.sb8)=0
.ic v(xcore.xcol0.s9)={vdd} v(xcore.xcol0.sb9)=0 v(xcore.xcol1.s9)={vdd}
+ v(xcore.xcol1.sb9)=0 v(xcore.xcol2.s9)={vdd} v(xcore.xcol2.sb9)=0
+ v(xcore.xcol3.s9)={vdd} v(xcore.xcol3.sb9)=0 v(xcore.xcol4.s9)={vdd}
+ v(xcore.xcol4.sb9)=0 v(xcore.xcol5.s9)={vdd} v(xcore.xcol5.sb9)=0
+ v(xcore.xcol6.s9)={vdd} v(xcore.xcol6.sb9)=0 v(xcore.xcol7.s9)={vdd}
+ v(xcore.xcol7.sb9)=0
.ic v(xcore.xcol0.s10)={vdd} v(xcore.xcol0.sb10)=0 v(xcore.xcol1.s10)={vdd}
+ v(xcore.xcol1.sb10)=0 v(xcore.xcol2.s10)={vdd} v(xcore.xcol2.sb10)=0
+ v(xcore.xcol3.s10)={vdd} v(xcore.xcol3.sb10)=0 v(xcore.xcol4.s10)={vdd}
+ v(xcore.xcol4.sb10)=0 v(xcore.xcol5.s10)={vdd} v(xcore.xcol5.sb10)=0
+ v(xcore.xcol6.s10)={vdd} v(xcore.xcol6.sb10)=0 v(xcore.xcol7.s10)={vdd}
+ v(xcore.xcol7.sb10)=0
.ic v(xcore.xcol0.s11)={vdd} v(xcore.xcol0.sb11)=0 v(xcore.xcol1.s11)={vdd}
+ v(xcore.xcol1.sb11)=0 v(xcore.xcol2.s11)={vdd} v(xcore.xcol2.sb11)=0
+ v(xcore.xcol3.s11)={vdd} v(xcore.xcol3.sb11)=0 v(xcore.xcol4.s11)={vdd}
+ v(xcore.xcol4.sb11)=0 v(xcore.xcol5.s11)={vdd} v(xcore.xcol5.sb11)=0
+ v(xcore.xcol6.s11)={vdd} v(xcore.xcol6.sb11)=0 v(xcore.xcol7.s11)={vdd}
+ v(xcore.xcol7.sb11)=0
.ic v(xcore.xcol0.s12)={vdd} v(xcore.xcol0.sb12)=0 v(xcore.xcol1.s12)={vdd}
+ v(xcore.xcol1.sb12)=0 v(xcore.xcol2.s12)={vdd} v(xcore.xcol2.sb12)=0
+ v(xcore.xcol3.s12)={vdd} v(xcore.xcol3.sb12)=0 v(xcore.xcol4.s12)={vdd}
+ v(xcore.xcol4.sb12)=0 v(xcore.xcol5.s12)={vdd} v(xcore.xcol5.sb12)=0
+ v(xcore.xcol6.s12)={vdd} v(xcore.xcol6.sb12)=0 v(xcore.xcol7.s12)={vdd}
+ v(xcore.xcol7.sb12)=0
.ic v(xcore.xcol0.s13)={vdd} v(xcore.xcol0.sb13)=0 v(xcore.xcol1.s13)={vdd}
+ v(xcore.xcol1.sb13)=0 v(xcore.xcol2.s13)={vdd} v(xcore.xcol2.sb13)=0
+ v(xcore.xcol3.s13)={vdd} v(xcore.xcol3.sb13)=0 v(xcore.xcol4.s13)={vdd}
+ v(xcore.xcol4.sb13)=0 v(xcore.xcol5.s13)={vdd} v(xcore.xcol5.sb13)=0
+ v(xcore.xcol6.s13)={vdd} v(xcore.xcol6.sb13)=0 v(xcore.xcol7.s13)={vdd}
+ v(xcore.xcol7.sb13)=0
.ic v(xcore.xcol0.s14)={vdd} v(xcore.xcol0.sb14)=0 v(xcore.xcol1.s14)={vdd}
+ v(xcore.xcol1.sb14)=0 v(xcore.xcol2.s14)={vdd} v(xcore.xcol2.sb14)=0
+ v(xcore.xcol3.s14)={vdd} v(xcore.xcol3.sb14)=0 v(xcore.xcol4.s14)={vdd}
+ v(xcore.xcol4.sb14)=0 v(xcore.xcol5.s14)={vdd} v(xcore.xcol5.sb14)=0
+ v(xcore.xcol6.s14)={vdd} v(xcore.xcol6.sb14)=0 v(xcore.xcol7.s14)={vdd}
+ v(xcore.xcol7.sb14)=0
.ic v(xcore.xcol0.s15)={vdd} v(xcore.xcol0.sb15)=0 v(xcore.xcol1.s15)={vdd}
+ v(xcore.xcol1.sb15)=0 v(xcore.xcol2.s15)={vdd} v(xcore.xcol2.sb15)=0
+ v(xcore.xcol3.s15)={vdd} v(xcore.xcol3.sb15)=0 v(xcore.xcol4.s15)={vdd}
+ v(xcore.xcol4.sb15)=0 v(xcore.xcol5.s15)={vdd} v(xcore.xcol5.sb15)=0
+ v(xcore.xcol6.s15)={vdd} v(xcore.xcol6.sb15)=0 v(xcore.xcol7.s15)={vdd}
+ v(xcore.xcol7.sb15)=0
.ic v(VDDP)=0

.option method=gear trtol=1 reltol=5e-4 cshunt=1e-17

.control
save v(VDD) v(VDDP) v(RCLK) v(READY) v(xcore.sae) v(xcore.t7) v(xcore.t8) v(VPRE0) v(VPRE1) v(VPRE2)
+ v(VPRE3) v(VPRE4) v(VPRE5) v(VPRE6) v(VPRE7) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
+ v(xcore.xcol0.tap) v(xcore.xcol1.tap) v(xcore.xcol2.tap) v(xcore.xcol3.tap) v(xcore.xcol4.tap)
+ v(xcore.xcol5.tap) v(xcore.xcol6.tap) v(xcore.xcol7.tap)
stop when time = 285.0n
stop when time = 306.0n
stop when time = 326.0n
stop when time = 346.0n
stop when time = 366.0n
stop when time = 386.0n
stop when time = 406.0n
stop when time = 426.0n
stop when time = 446.0n
tran 0.5n 461.0n 0 1.0n
let last = length(time) - 1
let half = v(VDD)[last] / 2
let base = (v(xcore.t7)[last] + v(xcore.t8)[last]) / 2 - 64 * 0.5m
let code0 = 128
alter vtrim0 dc = base + 128 * 0.5m - v(VDDP)[last]
let code1 = 128
alter vtrim1 dc = base + 128 * 0.5m - v(VDDP)[last]
let code2 = 128
alter vtrim2 dc = base + 128 * 0.5m - v(VDDP)[last]
let code3 = 128
alter vtrim3 dc = base + 128 * 0.5m - v(VDDP)[last]
let code4 = 128
alter vtrim4 dc = base + 128 * 0.5m - v(VDDP)[last]
let code5 = 128
alter vtrim5 dc = base + 128 * 0.5m - v(VDDP)[last]
let code6 = 128
alter vtrim6 dc = base + 128 * 0.5m - v(VDDP)[last]
let code7 = 128
alter vtrim7 dc = base + 128 * 0.5m - v(VDDP)[last]
let bit = 128
let step = 0
while step < 8
  resume
  let last = length(time) - 1
  if v(D0)[last] < half
    let code0 = code0 - bit
  end
  if v(D1)[last] < half
    let code1 = code1 - bit
  end
  if v(D2)[last] < half
    let code2 = code2 - bit
  end
  if v(D3)[last] < half
    let code3 = code3 - bit
  end
  if v(D4)[last] < half
    let code4 = code4 - bit
  end
  if v(D5)[last] < half
    let code5 = code5 - bit
  end
  if v(D6)[last] < half
    let code6 = code6 - bit
  end
  if v(D7)[last] < half
    let code7 = code7 - bit
  end
  let bit = bit / 2
  if step < 7
    let code0 = code0 + bit
    alter vtrim0 dc = base + code0 * 0.5m - v(VDDP)[last]
    let code1 = code1 + bit
    alter vtrim1 dc = base + code1 * 0.5m - v(VDDP)[last]
    let code2 = code2 + bit
    alter vtrim2 dc = base + code2 * 0.5m - v(VDDP)[last]
    let code3 = code3 + bit
    alter vtrim3 dc = base + code3 * 0.5m - v(VDDP)[last]
    let code4 = code4 + bit
    alter vtrim4 dc = base + code4 * 0.5m - v(VDDP)[last]
    let code5 = code5 + bit
    alter vtrim5 dc = base + code5 * 0.5m - v(VDDP)[last]
    let code6 = code6 + bit
    alter vtrim6 dc = base + code6 * 0.5m - v(VDDP)[last]
    let code7 = code7 + bit
    alter vtrim7 dc = base + code7 * 0.5m - v(VDDP)[last]
  end
  let step = step + 1
end
resume
set wr_singlescale
set wr_vecnames
let sae = v(xcore.sae)
let t7 = v(xcore.t7)
let t8 = v(xcore.t8)
let tap0 = v(xcore.xcol0.tap)
let tap1 = v(xcore.xcol1.tap)
let tap2 = v(xcore.xcol2.tap)
let tap3 = v(xcore.xcol3.tap)
let tap4 = v(xcore.xcol4.tap)
let tap5 = v(xcore.xcol5.tap)
let tap6 = v(xcore.xcol6.tap)
let tap7 = v(xcore.xcol7.tap)
wrdata offset.dat v(VDD) v(VDDP) v(RCLK) v(READY) sae t7 t8 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ v(VPRE0) v(VPRE1) v(VPRE2) v(VPRE3) v(VPRE4) v(VPRE5) v(VPRE6) v(VPRE7) v(D0) v(D1) v(D2) v(D3)
+ v(D4) v(D5) v(D6) v(D7)
.endc
.end
