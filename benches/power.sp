* active power bench of the Dongram macro
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dongram.spice

* ==========================================================================
*  Macro and supply
* ==========================================================================

Vdd VDD 0 {vdd}
Xdut EN RCLK A0 A1 A2 A3 EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD 0 dongram

* ==========================================================================
*  Output loads
* ==========================================================================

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
*  Inputs, each through 1 kOhm with 50 ps edges
* ==========================================================================

Ven EN_in 0 PWL(0.0000n 0 9.9750n 0 10.0250n {vdd})
Ren EN_in EN 1k
Vrclk RCLK_in 0 PULSE(0 {vdd} 19.9750n 0.05n 0.05n 9.9500n 20.0n)
Rrclk RCLK_in RCLK 1k
Va0 A0_in 0 PWL(0.0000n 0 22.9750n 0 23.0250n {vdd} 42.9750n {vdd} 43.0250n 0 62.9750n 0 63.0250n {vdd} 82.9750n
+ {vdd} 83.0250n 0 102.9750n 0 103.0250n {vdd} 122.9750n {vdd} 123.0250n 0 142.9750n 0 143.0250n
+ {vdd} 162.9750n {vdd} 163.0250n 0 182.9750n 0 183.0250n {vdd} 202.9750n {vdd} 203.0250n 0
+ 222.9750n 0 223.0250n {vdd} 242.9750n {vdd} 243.0250n 0 262.9750n 0 263.0250n {vdd} 282.9750n
+ {vdd} 283.0250n 0 302.9750n 0 303.0250n {vdd} 322.9750n {vdd} 323.0250n 0 342.9750n 0 343.0250n
+ {vdd} 362.9750n {vdd} 363.0250n 0 382.9750n 0 383.0250n {vdd} 402.9750n {vdd} 403.0250n 0
+ 422.9750n 0 423.0250n {vdd} 442.9750n {vdd} 443.0250n 0)
Ra0 A0_in A0 1k
Va1 A1_in 0 PWL(0.0000n 0 22.9750n 0 23.0250n {vdd} 62.9750n {vdd} 63.0250n 0 102.9750n 0 103.0250n {vdd}
+ 142.9750n {vdd} 143.0250n 0 182.9750n 0 183.0250n {vdd} 222.9750n {vdd} 223.0250n 0 262.9750n 0
+ 263.0250n {vdd} 302.9750n {vdd} 303.0250n 0 342.9750n 0 343.0250n {vdd} 382.9750n {vdd} 383.0250n
+ 0 422.9750n 0 423.0250n {vdd})
Ra1 A1_in A1 1k
Va2 A2_in 0 PWL(0.0000n 0 22.9750n 0 23.0250n {vdd} 102.9750n {vdd} 103.0250n 0 182.9750n 0 183.0250n {vdd}
+ 262.9750n {vdd} 263.0250n 0 342.9750n 0 343.0250n {vdd} 422.9750n {vdd} 423.0250n 0)
Ra2 A2_in A2 1k
Va3 A3_in 0 PWL(0.0000n 0 42.9750n 0 43.0250n {vdd} 62.9750n {vdd} 63.0250n 0 82.9750n 0 83.0250n {vdd}
+ 102.9750n {vdd} 103.0250n 0 122.9750n 0 123.0250n {vdd} 142.9750n {vdd} 143.0250n 0 162.9750n 0
+ 163.0250n {vdd} 202.9750n {vdd} 203.0250n 0 222.9750n 0 223.0250n {vdd} 242.9750n {vdd} 243.0250n
+ 0 262.9750n 0 263.0250n {vdd} 282.9750n {vdd} 283.0250n 0 302.9750n 0 303.0250n {vdd} 322.9750n
+ {vdd} 323.0250n 0 362.9750n 0 363.0250n {vdd} 382.9750n {vdd} 383.0250n 0 402.9750n 0 403.0250n
+ {vdd} 422.9750n {vdd} 423.0250n 0 442.9750n 0 443.0250n {vdd})
Ra3 A3_in A3 1k
Vevt0 EVT0_in 0 PWL(0.0000n 0 305.2750n 0 305.3250n {vdd} 308.2750n {vdd} 308.3250n 0)
Revt0 EVT0_in EVT0 1k
Vevt1 EVT1_in 0 PWL(0.0000n 0 315.2750n 0 315.3250n {vdd} 318.2750n {vdd} 318.3250n 0)
Revt1 EVT1_in EVT1 1k
Vevt2 EVT2_in 0 PWL(0.0000n 0 325.2750n 0 325.3250n {vdd} 328.2750n {vdd} 328.3250n 0)
Revt2 EVT2_in EVT2 1k
Vevt3 EVT3_in 0 PWL(0.0000n 0 335.2750n 0 335.3250n {vdd} 338.2750n {vdd} 338.3250n 0)
Revt3 EVT3_in EVT3 1k
Vevt4 EVT4_in 0 PWL(0.0000n 0 345.2750n 0 345.3250n {vdd} 348.2750n {vdd} 348.3250n 0)
Revt4 EVT4_in EVT4 1k
Vevt5 EVT5_in 0 PWL(0.0000n 0 355.2750n 0 355.3250n {vdd} 358.2750n {vdd} 358.3250n 0)
Revt5 EVT5_in EVT5 1k
Vevt6 EVT6_in 0 PWL(0.0000n 0 365.2750n 0 365.3250n {vdd} 368.2750n {vdd} 368.3250n 0)
Revt6 EVT6_in EVT6 1k
Vevt7 EVT7_in 0 PWL(0.0000n 0 375.2750n 0 375.3250n {vdd} 378.2750n {vdd} 378.3250n 0)
Revt7 EVT7_in EVT7 1k
Vevt8 EVT8_in 0 PWL(0.0000n 0 385.2750n 0 385.3250n {vdd} 388.2750n {vdd} 388.3250n 0)
Revt8 EVT8_in EVT8 1k
Vevt9 EVT9_in 0 PWL(0.0000n 0 395.2750n 0 395.3250n {vdd} 398.2750n {vdd} 398.3250n 0)
Revt9 EVT9_in EVT9 1k
Vevt10 EVT10_in 0 PWL(0.0000n 0 405.2750n 0 405.3250n {vdd} 408.2750n {vdd} 408.3250n 0)
Revt10 EVT10_in EVT10 1k
Vevt11 EVT11_in 0 PWL(0.0000n 0 415.2750n 0 415.3250n {vdd} 418.2750n {vdd} 418.3250n 0)
Revt11 EVT11_in EVT11 1k
Vevt12 EVT12_in 0 PWL(0.0000n 0 425.2750n 0 425.3250n {vdd} 428.2750n {vdd} 428.3250n 0)
Revt12 EVT12_in EVT12 1k
Vevt13 EVT13_in 0 PWL(0.0000n 0 435.2750n 0 435.3250n {vdd} 438.2750n {vdd} 438.3250n 0)
Revt13 EVT13_in EVT13 1k
Vevt14 EVT14_in 0 PWL(0.0000n 0 445.2750n 0 445.3250n {vdd} 448.2750n {vdd} 448.3250n 0)
Revt14 EVT14_in EVT14 1k
Vevt15 EVT15_in 0 PWL(0.0000n 0 455.2750n 0 455.3250n {vdd} 458.2750n {vdd} 458.3250n 0)
Revt15 EVT15_in EVT15 1k
Vg0 G0_in 0 PWL(0.0000n 0 20.2750n 0 20.3250n {vdd} 40.2750n {vdd} 40.3250n 0 60.2750n 0 60.3250n {vdd} 80.2750n
+ {vdd} 80.3250n 0 100.2750n 0 100.3250n {vdd} 120.2750n {vdd} 120.3250n 0 140.2750n 0 140.3250n
+ {vdd} 160.2750n {vdd} 160.3250n 0 180.2750n 0 180.3250n {vdd} 200.2750n {vdd} 200.3250n 0
+ 220.2750n 0 220.3250n {vdd} 240.2750n {vdd} 240.3250n 0 260.2750n 0 260.3250n {vdd} 280.2750n
+ {vdd} 280.3250n 0 300.2750n 0 300.3250n {vdd} 320.2750n {vdd} 320.3250n 0 340.2750n 0 340.3250n
+ {vdd} 360.2750n {vdd} 360.3250n 0 380.2750n 0 380.3250n {vdd} 400.2750n {vdd} 400.3250n 0
+ 420.2750n 0 420.3250n {vdd} 440.2750n {vdd} 440.3250n 0 460.2750n 0 460.3250n {vdd})
Rg0 G0_in G0 1k
Vg1 G1_in 0 PWL(0.0000n 0 30.2750n 0 30.3250n {vdd} 70.2750n {vdd} 70.3250n 0 110.2750n 0 110.3250n {vdd}
+ 150.2750n {vdd} 150.3250n 0 190.2750n 0 190.3250n {vdd} 230.2750n {vdd} 230.3250n 0 270.2750n 0
+ 270.3250n {vdd} 310.2750n {vdd} 310.3250n 0 350.2750n 0 350.3250n {vdd} 390.2750n {vdd} 390.3250n
+ 0 430.2750n 0 430.3250n {vdd})
Rg1 G1_in G1 1k
Vg2 G2_in 0 PWL(0.0000n 0 50.2750n 0 50.3250n {vdd} 130.2750n {vdd} 130.3250n 0 210.2750n 0 210.3250n {vdd}
+ 290.2750n {vdd} 290.3250n 0 370.2750n 0 370.3250n {vdd} 450.2750n {vdd} 450.3250n 0)
Rg2 G2_in G2 1k
Vg3 G3_in 0 PWL(0.0000n 0 90.2750n 0 90.3250n {vdd} 250.2750n {vdd} 250.3250n 0 410.2750n 0 410.3250n {vdd})
Rg3 G3_in G3 1k
Vg4 G4_in 0 PWL(0.0000n 0 170.2750n 0 170.3250n {vdd})
Rg4 G4_in G4 1k
Vg5 G5_in 0 PWL(0.0000n 0 330.2750n 0 330.3250n {vdd})
Rg5 G5_in G5 1k
Vg6 G6_in 0 PWL(0.0000n 0)
Rg6 G6_in G6 1k
Vg7 G7_in 0 PWL(0.0000n 0)
Rg7 G7_in G7 1k

* ==========================================================================
*  Stored pattern, asleep at the start
* ==========================================================================

.ic v(xdut.xcore.xcol0.xcell0.q)={vdd} v(xdut.xcore.xcol0.xcell0.qb)=0
+ v(xdut.xcore.xcol1.xcell0.q)={vdd} v(xdut.xcore.xcol1.xcell0.qb)=0
+ v(xdut.xcore.xcol2.xcell0.q)={vdd} v(xdut.xcore.xcol2.xcell0.qb)=0 v(xdut.xcore.xcol3.xcell0.q)=0
+ v(xdut.xcore.xcol3.xcell0.qb)={vdd} v(xdut.xcore.xcol4.xcell0.q)=0
+ v(xdut.xcore.xcol4.xcell0.qb)={vdd} v(xdut.xcore.xcol5.xcell0.q)=0
+ v(xdut.xcore.xcol5.xcell0.qb)={vdd} v(xdut.xcore.xcol6.xcell0.q)=0
+ v(xdut.xcore.xcol6.xcell0.qb)={vdd} v(xdut.xcore.xcol7.xcell0.q)=0
+ v(xdut.xcore.xcol7.xcell0.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell1.q)=0 v(xdut.xcore.xcol0.xcell1.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell1.q)={vdd} v(xdut.xcore.xcol1.xcell1.qb)=0 v(xdut.xcore.xcol2.xcell1.q)=0
+ v(xdut.xcore.xcol2.xcell1.qb)={vdd} v(xdut.xcore.xcol3.xcell1.q)={vdd}
+ v(xdut.xcore.xcol3.xcell1.qb)=0 v(xdut.xcore.xcol4.xcell1.q)=0 v(xdut.xcore.xcol4.xcell1.qb)={vdd}
+ v(xdut.xcore.xcol5.xcell1.q)={vdd} v(xdut.xcore.xcol5.xcell1.qb)=0
+ v(xdut.xcore.xcol6.xcell1.q)={vdd} v(xdut.xcore.xcol6.xcell1.qb)=0 v(xdut.xcore.xcol7.xcell1.q)=0
+ v(xdut.xcore.xcol7.xcell1.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell2.q)=0 v(xdut.xcore.xcol0.xcell2.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell2.q)={vdd} v(xdut.xcore.xcol1.xcell2.qb)=0 v(xdut.xcore.xcol2.xcell2.q)=0
+ v(xdut.xcore.xcol2.xcell2.qb)={vdd} v(xdut.xcore.xcol3.xcell2.q)={vdd}
+ v(xdut.xcore.xcol3.xcell2.qb)=0 v(xdut.xcore.xcol4.xcell2.q)={vdd} v(xdut.xcore.xcol4.xcell2.qb)=0
+ v(xdut.xcore.xcol5.xcell2.q)=0 v(xdut.xcore.xcol5.xcell2.qb)={vdd}
+ v(xdut.xcore.xcol6.xcell2.q)={vdd} v(xdut.xcore.xcol6.xcell2.qb)=0
+ v(xdut.xcore.xcol7.xcell2.q)={vdd} v(xdut.xcore.xcol7.xcell2.qb)=0
.ic v(xdut.xcore.xcol0.xcell3.q)={vdd} v(xdut.xcore.xcol0.xcell3.qb)=0
+ v(xdut.xcore.xcol1.xcell3.q)={vdd} v(xdut.xcore.xcol1.xcell3.qb)=0
+ v(xdut.xcore.xcol2.xcell3.q)={vdd} v(xdut.xcore.xcol2.xcell3.qb)=0 v(xdut.xcore.xcol3.xcell3.q)=0
+ v(xdut.xcore.xcol3.xcell3.qb)={vdd} v(xdut.xcore.xcol4.xcell3.q)={vdd}
+ v(xdut.xcore.xcol4.xcell3.qb)=0 v(xdut.xcore.xcol5.xcell3.q)={vdd} v(xdut.xcore.xcol5.xcell3.qb)=0
+ v(xdut.xcore.xcol6.xcell3.q)=0 v(xdut.xcore.xcol6.xcell3.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell3.q)={vdd} v(xdut.xcore.xcol7.xcell3.qb)=0
.ic v(xdut.xcore.xcol0.xcell4.q)={vdd} v(xdut.xcore.xcol0.xcell4.qb)=0
+ v(xdut.xcore.xcol1.xcell4.q)=0 v(xdut.xcore.xcol1.xcell4.qb)={vdd} v(xdut.xcore.xcol2.xcell4.q)=0
+ v(xdut.xcore.xcol2.xcell4.qb)={vdd} v(xdut.xcore.xcol3.xcell4.q)=0
+ v(xdut.xcore.xcol3.xcell4.qb)={vdd} v(xdut.xcore.xcol4.xcell4.q)={vdd}
+ v(xdut.xcore.xcol4.xcell4.qb)=0 v(xdut.xcore.xcol5.xcell4.q)={vdd} v(xdut.xcore.xcol5.xcell4.qb)=0
+ v(xdut.xcore.xcol6.xcell4.q)=0 v(xdut.xcore.xcol6.xcell4.qb)={vdd} v(xdut.xcore.xcol7.xcell4.q)=0
+ v(xdut.xcore.xcol7.xcell4.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell5.q)=0 v(xdut.xcore.xcol0.xcell5.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell5.q)=0 v(xdut.xcore.xcol1.xcell5.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell5.q)={vdd} v(xdut.xcore.xcol2.xcell5.qb)=0
+ v(xdut.xcore.xcol3.xcell5.q)={vdd} v(xdut.xcore.xcol3.xcell5.qb)=0
+ v(xdut.xcore.xcol4.xcell5.q)={vdd} v(xdut.xcore.xcol4.xcell5.qb)=0 v(xdut.xcore.xcol5.xcell5.q)=0
+ v(xdut.xcore.xcol5.xcell5.qb)={vdd} v(xdut.xcore.xcol6.xcell5.q)={vdd}
+ v(xdut.xcore.xcol6.xcell5.qb)=0 v(xdut.xcore.xcol7.xcell5.q)=0 v(xdut.xcore.xcol7.xcell5.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell6.q)=0 v(xdut.xcore.xcol0.xcell6.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell6.q)=0 v(xdut.xcore.xcol1.xcell6.qb)={vdd} v(xdut.xcore.xcol2.xcell6.q)=0
+ v(xdut.xcore.xcol2.xcell6.qb)={vdd} v(xdut.xcore.xcol3.xcell6.q)={vdd}
+ v(xdut.xcore.xcol3.xcell6.qb)=0 v(xdut.xcore.xcol4.xcell6.q)={vdd} v(xdut.xcore.xcol4.xcell6.qb)=0
+ v(xdut.xcore.xcol5.xcell6.q)={vdd} v(xdut.xcore.xcol5.xcell6.qb)=0
+ v(xdut.xcore.xcol6.xcell6.q)={vdd} v(xdut.xcore.xcol6.xcell6.qb)=0
+ v(xdut.xcore.xcol7.xcell6.q)={vdd} v(xdut.xcore.xcol7.xcell6.qb)=0
.ic v(xdut.xcore.xcol0.xcell7.q)={vdd} v(xdut.xcore.xcol0.xcell7.qb)=0
+ v(xdut.xcore.xcol1.xcell7.q)=0 v(xdut.xcore.xcol1.xcell7.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell7.q)={vdd} v(xdut.xcore.xcol2.xcell7.qb)=0
+ v(xdut.xcore.xcol3.xcell7.q)={vdd} v(xdut.xcore.xcol3.xcell7.qb)=0 v(xdut.xcore.xcol4.xcell7.q)=0
+ v(xdut.xcore.xcol4.xcell7.qb)={vdd} v(xdut.xcore.xcol5.xcell7.q)=0
+ v(xdut.xcore.xcol5.xcell7.qb)={vdd} v(xdut.xcore.xcol6.xcell7.q)=0
+ v(xdut.xcore.xcol6.xcell7.qb)={vdd} v(xdut.xcore.xcol7.xcell7.q)={vdd}
+ v(xdut.xcore.xcol7.xcell7.qb)=0
.ic v(xdut.xcore.xcol0.xcell8.q)={vdd} v(xdut.xcore.xcol0.xcell8.qb)=0
+ v(xdut.xcore.xcol1.xcell8.q)={vdd} v(xdut.xcore.xcol1.xcell8.qb)=0 v(xdut.xcore.xcol2.xcell8.q)=0
+ v(xdut.xcore.xcol2.xcell8.qb)={vdd} v(xdut.xcore.xcol3.xcell8.q)=0
+ v(xdut.xcore.xcol3.xcell8.qb)={vdd} v(xdut.xcore.xcol4.xcell8.q)=0
+ v(xdut.xcore.xcol4.xcell8.qb)={vdd} v(xdut.xcore.xcol5.xcell8.q)={vdd}
+ v(xdut.xcore.xcol5.xcell8.qb)=0 v(xdut.xcore.xcol6.xcell8.q)=0 v(xdut.xcore.xcol6.xcell8.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell8.q)=0 v(xdut.xcore.xcol7.xcell8.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell9.q)=0 v(xdut.xcore.xcol0.xcell9.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell9.q)={vdd} v(xdut.xcore.xcol1.xcell9.qb)=0
+ v(xdut.xcore.xcol2.xcell9.q)={vdd} v(xdut.xcore.xcol2.xcell9.qb)=0 v(xdut.xcore.xcol3.xcell9.q)=0
+ v(xdut.xcore.xcol3.xcell9.qb)={vdd} v(xdut.xcore.xcol4.xcell9.q)=0
+ v(xdut.xcore.xcol4.xcell9.qb)={vdd} v(xdut.xcore.xcol5.xcell9.q)=0
+ v(xdut.xcore.xcol5.xcell9.qb)={vdd} v(xdut.xcore.xcol6.xcell9.q)={vdd}
+ v(xdut.xcore.xcol6.xcell9.qb)=0 v(xdut.xcore.xcol7.xcell9.q)={vdd} v(xdut.xcore.xcol7.xcell9.qb)=0
.ic v(xdut.xcore.xcol0.xcell10.q)=0 v(xdut.xcore.xcol0.xcell10.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell10.q)={vdd} v(xdut.xcore.xcol1.xcell10.qb)=0
+ v(xdut.xcore.xcol2.xcell10.q)={vdd} v(xdut.xcore.xcol2.xcell10.qb)=0
+ v(xdut.xcore.xcol3.xcell10.q)={vdd} v(xdut.xcore.xcol3.xcell10.qb)=0
+ v(xdut.xcore.xcol4.xcell10.q)=0 v(xdut.xcore.xcol4.xcell10.qb)={vdd}
+ v(xdut.xcore.xcol5.xcell10.q)={vdd} v(xdut.xcore.xcol5.xcell10.qb)=0
+ v(xdut.xcore.xcol6.xcell10.q)=0 v(xdut.xcore.xcol6.xcell10.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell10.q)={vdd} v(xdut.xcore.xcol7.xcell10.qb)=0
.ic v(xdut.xcore.xcol0.xcell11.q)={vdd} v(xdut.xcore.xcol0.xcell11.qb)=0
+ v(xdut.xcore.xcol1.xcell11.q)={vdd} v(xdut.xcore.xcol1.xcell11.qb)=0
+ v(xdut.xcore.xcol2.xcell11.q)=0 v(xdut.xcore.xcol2.xcell11.qb)={vdd}
+ v(xdut.xcore.xcol3.xcell11.q)={vdd} v(xdut.xcore.xcol3.xcell11.qb)=0
+ v(xdut.xcore.xcol4.xcell11.q)={vdd} v(xdut.xcore.xcol4.xcell11.qb)=0
+ v(xdut.xcore.xcol5.xcell11.q)=0 v(xdut.xcore.xcol5.xcell11.qb)={vdd}
+ v(xdut.xcore.xcol6.xcell11.q)=0 v(xdut.xcore.xcol6.xcell11.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell11.q)=0 v(xdut.xcore.xcol7.xcell11.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell12.q)={vdd} v(xdut.xcore.xcol0.xcell12.qb)=0
+ v(xdut.xcore.xcol1.xcell12.q)=0 v(xdut.xcore.xcol1.xcell12.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell12.q)={vdd} v(xdut.xcore.xcol2.xcell12.qb)=0
+ v(xdut.xcore.xcol3.xcell12.q)=0 v(xdut.xcore.xcol3.xcell12.qb)={vdd}
+ v(xdut.xcore.xcol4.xcell12.q)={vdd} v(xdut.xcore.xcol4.xcell12.qb)=0
+ v(xdut.xcore.xcol5.xcell12.q)={vdd} v(xdut.xcore.xcol5.xcell12.qb)=0
+ v(xdut.xcore.xcol6.xcell12.q)={vdd} v(xdut.xcore.xcol6.xcell12.qb)=0
+ v(xdut.xcore.xcol7.xcell12.q)=0 v(xdut.xcore.xcol7.xcell12.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell13.q)=0 v(xdut.xcore.xcol0.xcell13.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell13.q)=0 v(xdut.xcore.xcol1.xcell13.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell13.q)=0 v(xdut.xcore.xcol2.xcell13.qb)={vdd}
+ v(xdut.xcore.xcol3.xcell13.q)=0 v(xdut.xcore.xcol3.xcell13.qb)={vdd}
+ v(xdut.xcore.xcol4.xcell13.q)={vdd} v(xdut.xcore.xcol4.xcell13.qb)=0
+ v(xdut.xcore.xcol5.xcell13.q)={vdd} v(xdut.xcore.xcol5.xcell13.qb)=0
+ v(xdut.xcore.xcol6.xcell13.q)={vdd} v(xdut.xcore.xcol6.xcell13.qb)=0
+ v(xdut.xcore.xcol7.xcell13.q)={vdd} v(xdut.xcore.xcol7.xcell13.qb)=0
.ic v(xdut.xcore.xcol0.xcell14.q)=0 v(xdut.xcore.xcol0.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol1.xcell14.q)=0 v(xdut.xcore.xcol1.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell14.q)={vdd} v(xdut.xcore.xcol2.xcell14.qb)=0
+ v(xdut.xcore.xcol3.xcell14.q)=0 v(xdut.xcore.xcol3.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol4.xcell14.q)={vdd} v(xdut.xcore.xcol4.xcell14.qb)=0
+ v(xdut.xcore.xcol5.xcell14.q)=0 v(xdut.xcore.xcol5.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol6.xcell14.q)=0 v(xdut.xcore.xcol6.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell14.q)={vdd} v(xdut.xcore.xcol7.xcell14.qb)=0
.ic v(xdut.xcore.xcol0.xcell15.q)={vdd} v(xdut.xcore.xcol0.xcell15.qb)=0
+ v(xdut.xcore.xcol1.xcell15.q)=0 v(xdut.xcore.xcol1.xcell15.qb)={vdd}
+ v(xdut.xcore.xcol2.xcell15.q)=0 v(xdut.xcore.xcol2.xcell15.qb)={vdd}
+ v(xdut.xcore.xcol3.xcell15.q)={vdd} v(xdut.xcore.xcol3.xcell15.qb)=0
+ v(xdut.xcore.xcol4.xcell15.q)={vdd} v(xdut.xcore.xcol4.xcell15.qb)=0
+ v(xdut.xcore.xcol5.xcell15.q)={vdd} v(xdut.xcore.xcol5.xcell15.qb)=0
+ v(xdut.xcore.xcol6.xcell15.q)=0 v(xdut.xcore.xcol6.xcell15.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell15.q)=0 v(xdut.xcore.xcol7.xcell15.qb)={vdd}
.ic v(xdut.vddp)=0

.option method=gear klu

.control
save i(vdd) v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2) v(evt3) v(evt4)
+ v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13) v(evt14) v(evt15)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.vddp)
tran 0.5n 462.0n 0 2.0n
let vddp = v(xdut.vddp)
set wr_singlescale
set wr_vecnames
wrdata power.dat i(vdd) v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2)
+ v(evt3) v(evt4) v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13)
+ v(evt14) v(evt15) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) vddp
.endc
.end
