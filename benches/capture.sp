* capture bench of the Dongram macro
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
+ 222.9750n 0 223.0250n {vdd} 242.9750n {vdd} 243.0250n 0 302.9750n 0 303.0250n {vdd} 322.9750n
+ {vdd} 323.0250n 0 342.9750n 0 343.0250n {vdd} 362.9750n {vdd} 363.0250n 0 382.9750n 0 383.0250n
+ {vdd} 402.9750n {vdd} 403.0250n 0 422.9750n 0 423.0250n {vdd} 442.9750n {vdd} 443.0250n 0
+ 462.9750n 0 463.0250n {vdd} 482.9750n {vdd} 483.0250n 0 502.9750n 0 503.0250n {vdd} 522.9750n
+ {vdd} 523.0250n 0 542.9750n 0 543.0250n {vdd} 562.9750n {vdd} 563.0250n 0 582.9750n 0 583.0250n
+ {vdd} 602.9750n {vdd} 603.0250n 0)
Ra0 A0_in A0 1k
Va1 A1_in 0 PWL(0.0000n 0 42.9750n 0 43.0250n {vdd} 82.9750n {vdd} 83.0250n 0 122.9750n 0 123.0250n {vdd}
+ 162.9750n {vdd} 163.0250n 0 202.9750n 0 203.0250n {vdd} 242.9750n {vdd} 243.0250n 0 322.9750n 0
+ 323.0250n {vdd} 362.9750n {vdd} 363.0250n 0 402.9750n 0 403.0250n {vdd} 442.9750n {vdd} 443.0250n
+ 0 482.9750n 0 483.0250n {vdd} 522.9750n {vdd} 523.0250n 0 562.9750n 0 563.0250n {vdd} 602.9750n
+ {vdd} 603.0250n 0)
Ra1 A1_in A1 1k
Va2 A2_in 0 PWL(0.0000n 0 22.9750n 0 23.0250n {vdd} 42.9750n {vdd} 43.0250n 0 62.9750n 0 63.0250n {vdd}
+ 102.9750n {vdd} 103.0250n 0 122.9750n 0 123.0250n {vdd} 142.9750n {vdd} 143.0250n 0 182.9750n 0
+ 183.0250n {vdd} 202.9750n {vdd} 203.0250n 0 222.9750n 0 223.0250n {vdd} 282.9750n {vdd} 283.0250n
+ 0 362.9750n 0 363.0250n {vdd} 442.9750n {vdd} 443.0250n 0 522.9750n 0 523.0250n {vdd} 602.9750n
+ {vdd} 603.0250n 0)
Ra2 A2_in A2 1k
Va3 A3_in 0 PWL(0.0000n 0 42.9750n 0 43.0250n {vdd} 82.9750n {vdd} 83.0250n 0 102.9750n 0 103.0250n {vdd}
+ 142.9750n {vdd} 143.0250n 0 162.9750n 0 163.0250n {vdd} 202.9750n {vdd} 203.0250n 0 242.9750n 0
+ 243.0250n {vdd} 282.9750n {vdd} 283.0250n 0 442.9750n 0 443.0250n {vdd} 602.9750n {vdd} 603.0250n
+ 0)
Ra3 A3_in A3 1k
Vevt0 EVT0_in 0 PWL(0.0000n 0 275.5875n 0 275.6375n {vdd} 280.5875n {vdd} 280.6375n 0)
Revt0 EVT0_in EVT0 1k
Vevt1 EVT1_in 0 PWL(0.0000n 0 276.2125n 0 276.2625n {vdd} 281.2125n {vdd} 281.2625n 0)
Revt1 EVT1_in EVT1 1k
Vevt2 EVT2_in 0 PWL(0.0000n 0 276.8375n 0 276.8875n {vdd} 281.8375n {vdd} 281.8875n 0)
Revt2 EVT2_in EVT2 1k
Vevt3 EVT3_in 0 PWL(0.0000n 0 277.4625n 0 277.5125n {vdd} 282.4625n {vdd} 282.5125n 0)
Revt3 EVT3_in EVT3 1k
Vevt4 EVT4_in 0 PWL(0.0000n 0 278.0875n 0 278.1375n {vdd} 283.0875n {vdd} 283.1375n 0)
Revt4 EVT4_in EVT4 1k
Vevt5 EVT5_in 0 PWL(0.0000n 0 278.7125n 0 278.7625n {vdd} 283.7125n {vdd} 283.7625n 0)
Revt5 EVT5_in EVT5 1k
Vevt6 EVT6_in 0 PWL(0.0000n 0 279.3375n 0 279.3875n {vdd} 284.3375n {vdd} 284.3875n 0)
Revt6 EVT6_in EVT6 1k
Vevt7 EVT7_in 0 PWL(0.0000n 0 279.9625n 0 280.0125n {vdd} 284.9625n {vdd} 285.0125n 0)
Revt7 EVT7_in EVT7 1k
Vevt8 EVT8_in 0 PWL(0.0000n 0 280.5875n 0 280.6375n {vdd} 285.5875n {vdd} 285.6375n 0)
Revt8 EVT8_in EVT8 1k
Vevt9 EVT9_in 0 PWL(0.0000n 0 281.2125n 0 281.2625n {vdd} 286.2125n {vdd} 286.2625n 0)
Revt9 EVT9_in EVT9 1k
Vevt10 EVT10_in 0 PWL(0.0000n 0 281.8375n 0 281.8875n {vdd} 286.8375n {vdd} 286.8875n 0)
Revt10 EVT10_in EVT10 1k
Vevt11 EVT11_in 0 PWL(0.0000n 0 282.4625n 0 282.5125n {vdd} 287.4625n {vdd} 287.5125n 0)
Revt11 EVT11_in EVT11 1k
Vevt12 EVT12_in 0 PWL(0.0000n 0 283.0875n 0 283.1375n {vdd} 288.0875n {vdd} 288.1375n 0)
Revt12 EVT12_in EVT12 1k
Vevt13 EVT13_in 0 PWL(0.0000n 0 283.7125n 0 283.7625n {vdd} 288.7125n {vdd} 288.7625n 0)
Revt13 EVT13_in EVT13 1k
Vevt14 EVT14_in 0 PWL(0.0000n 0 284.3375n 0 284.3875n {vdd} 289.3375n {vdd} 289.3875n 0)
Revt14 EVT14_in EVT14 1k
Vevt15 EVT15_in 0 PWL(0.0000n 0 284.9625n 0 285.0125n {vdd} 289.9625n {vdd} 290.0125n 0)
Revt15 EVT15_in EVT15 1k
Vg0 G0_in 0 PWL(0.0000n {vdd} 230.2750n {vdd} 230.3250n 0 250.2750n 0 250.3250n {vdd} 270.2750n {vdd} 270.3250n
+ 0 290.2750n 0 290.3250n {vdd} 310.2750n {vdd} 310.3250n 0 330.2750n 0 330.3250n {vdd} 350.2750n
+ {vdd} 350.3250n 0 370.2750n 0 370.3250n {vdd} 390.2750n {vdd} 390.3250n 0 410.2750n 0 410.3250n
+ {vdd} 430.2750n {vdd} 430.3250n 0 450.2750n 0 450.3250n {vdd} 470.2750n {vdd} 470.3250n 0
+ 490.2750n 0 490.3250n {vdd} 510.2750n {vdd} 510.3250n 0 530.2750n 0 530.3250n {vdd} 550.2750n
+ {vdd} 550.3250n 0 570.2750n 0 570.3250n {vdd} 590.2750n {vdd} 590.3250n 0 610.2750n 0 610.3250n
+ {vdd})
Rg0 G0_in G0 1k
Vg1 G1_in 0 PWL(0.0000n 0 220.2750n 0 220.3250n {vdd} 260.2750n {vdd} 260.3250n 0 300.2750n 0 300.3250n {vdd}
+ 340.2750n {vdd} 340.3250n 0 380.2750n 0 380.3250n {vdd} 420.2750n {vdd} 420.3250n 0 460.2750n 0
+ 460.3250n {vdd} 500.2750n {vdd} 500.3250n 0 540.2750n 0 540.3250n {vdd} 580.2750n {vdd} 580.3250n
+ 0 620.2750n 0 620.3250n {vdd})
Rg1 G1_in G1 1k
Vg2 G2_in 0 PWL(0.0000n {vdd} 240.2750n {vdd} 240.3250n 0 320.2750n 0 320.3250n {vdd} 400.2750n {vdd} 400.3250n
+ 0 480.2750n 0 480.3250n {vdd} 560.2750n {vdd} 560.3250n 0)
Rg2 G2_in G2 1k
Vg3 G3_in 0 PWL(0.0000n 0 360.2750n 0 360.3250n {vdd} 520.2750n {vdd} 520.3250n 0)
Rg3 G3_in G3 1k
Vg4 G4_in 0 PWL(0.0000n 0 440.2750n 0 440.3250n {vdd})
Rg4 G4_in G4 1k
Vg5 G5_in 0 PWL(0.0000n 0 600.2750n 0 600.3250n {vdd})
Rg5 G5_in G5 1k
Vg6 G6_in 0 PWL(0.0000n {vdd})
Rg6 G6_in G6 1k
Vg7 G7_in 0 PWL(0.0000n 0 280.2750n 0 280.3250n {vdd})
Rg7 G7_in G7 1k

* ==========================================================================
*  Stored pattern, asleep at the start
* ==========================================================================

.ic v(xdut.xcore.xcol0.xcell0.q)={vdd} v(xdut.xcore.xcol0.xcell0.qb)=0
+ v(xdut.xcore.xcol1.xcell0.q)={vdd} v(xdut.xcore.xcol1.xcell0.qb)=0
+ v(xdut.xcore.xcol2.xcell0.q)={vdd} v(xdut.xcore.xcol2.xcell0.qb)=0
+ v(xdut.xcore.xcol3.xcell0.q)={vdd} v(xdut.xcore.xcol3.xcell0.qb)=0
+ v(xdut.xcore.xcol4.xcell0.q)={vdd} v(xdut.xcore.xcol4.xcell0.qb)=0
+ v(xdut.xcore.xcol5.xcell0.q)={vdd} v(xdut.xcore.xcol5.xcell0.qb)=0 v(xdut.xcore.xcol6.xcell0.q)=0
+ v(xdut.xcore.xcol6.xcell0.qb)={vdd} v(xdut.xcore.xcol7.xcell0.q)=0
+ v(xdut.xcore.xcol7.xcell0.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell1.q)={vdd} v(xdut.xcore.xcol0.xcell1.qb)=0
+ v(xdut.xcore.xcol1.xcell1.q)={vdd} v(xdut.xcore.xcol1.xcell1.qb)=0
+ v(xdut.xcore.xcol2.xcell1.q)={vdd} v(xdut.xcore.xcol2.xcell1.qb)=0
+ v(xdut.xcore.xcol3.xcell1.q)={vdd} v(xdut.xcore.xcol3.xcell1.qb)=0
+ v(xdut.xcore.xcol4.xcell1.q)={vdd} v(xdut.xcore.xcol4.xcell1.qb)=0
+ v(xdut.xcore.xcol5.xcell1.q)={vdd} v(xdut.xcore.xcol5.xcell1.qb)=0
+ v(xdut.xcore.xcol6.xcell1.q)={vdd} v(xdut.xcore.xcol6.xcell1.qb)=0
+ v(xdut.xcore.xcol7.xcell1.q)={vdd} v(xdut.xcore.xcol7.xcell1.qb)=0
.ic v(xdut.xcore.xcol0.xcell2.q)={vdd} v(xdut.xcore.xcol0.xcell2.qb)=0
+ v(xdut.xcore.xcol1.xcell2.q)={vdd} v(xdut.xcore.xcol1.xcell2.qb)=0
+ v(xdut.xcore.xcol2.xcell2.q)={vdd} v(xdut.xcore.xcol2.xcell2.qb)=0
+ v(xdut.xcore.xcol3.xcell2.q)={vdd} v(xdut.xcore.xcol3.xcell2.qb)=0
+ v(xdut.xcore.xcol4.xcell2.q)={vdd} v(xdut.xcore.xcol4.xcell2.qb)=0
+ v(xdut.xcore.xcol5.xcell2.q)={vdd} v(xdut.xcore.xcol5.xcell2.qb)=0 v(xdut.xcore.xcol6.xcell2.q)=0
+ v(xdut.xcore.xcol6.xcell2.qb)={vdd} v(xdut.xcore.xcol7.xcell2.q)=0
+ v(xdut.xcore.xcol7.xcell2.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell3.q)={vdd} v(xdut.xcore.xcol0.xcell3.qb)=0
+ v(xdut.xcore.xcol1.xcell3.q)={vdd} v(xdut.xcore.xcol1.xcell3.qb)=0
+ v(xdut.xcore.xcol2.xcell3.q)={vdd} v(xdut.xcore.xcol2.xcell3.qb)=0
+ v(xdut.xcore.xcol3.xcell3.q)={vdd} v(xdut.xcore.xcol3.xcell3.qb)=0
+ v(xdut.xcore.xcol4.xcell3.q)={vdd} v(xdut.xcore.xcol4.xcell3.qb)=0
+ v(xdut.xcore.xcol5.xcell3.q)={vdd} v(xdut.xcore.xcol5.xcell3.qb)=0
+ v(xdut.xcore.xcol6.xcell3.q)={vdd} v(xdut.xcore.xcol6.xcell3.qb)=0
+ v(xdut.xcore.xcol7.xcell3.q)={vdd} v(xdut.xcore.xcol7.xcell3.qb)=0
.ic v(xdut.xcore.xcol0.xcell4.q)={vdd} v(xdut.xcore.xcol0.xcell4.qb)=0
+ v(xdut.xcore.xcol1.xcell4.q)={vdd} v(xdut.xcore.xcol1.xcell4.qb)=0
+ v(xdut.xcore.xcol2.xcell4.q)={vdd} v(xdut.xcore.xcol2.xcell4.qb)=0
+ v(xdut.xcore.xcol3.xcell4.q)={vdd} v(xdut.xcore.xcol3.xcell4.qb)=0
+ v(xdut.xcore.xcol4.xcell4.q)={vdd} v(xdut.xcore.xcol4.xcell4.qb)=0
+ v(xdut.xcore.xcol5.xcell4.q)={vdd} v(xdut.xcore.xcol5.xcell4.qb)=0 v(xdut.xcore.xcol6.xcell4.q)=0
+ v(xdut.xcore.xcol6.xcell4.qb)={vdd} v(xdut.xcore.xcol7.xcell4.q)=0
+ v(xdut.xcore.xcol7.xcell4.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell5.q)={vdd} v(xdut.xcore.xcol0.xcell5.qb)=0
+ v(xdut.xcore.xcol1.xcell5.q)={vdd} v(xdut.xcore.xcol1.xcell5.qb)=0
+ v(xdut.xcore.xcol2.xcell5.q)={vdd} v(xdut.xcore.xcol2.xcell5.qb)=0
+ v(xdut.xcore.xcol3.xcell5.q)={vdd} v(xdut.xcore.xcol3.xcell5.qb)=0
+ v(xdut.xcore.xcol4.xcell5.q)={vdd} v(xdut.xcore.xcol4.xcell5.qb)=0
+ v(xdut.xcore.xcol5.xcell5.q)={vdd} v(xdut.xcore.xcol5.xcell5.qb)=0
+ v(xdut.xcore.xcol6.xcell5.q)={vdd} v(xdut.xcore.xcol6.xcell5.qb)=0
+ v(xdut.xcore.xcol7.xcell5.q)={vdd} v(xdut.xcore.xcol7.xcell5.qb)=0
.ic v(xdut.xcore.xcol0.xcell6.q)={vdd} v(xdut.xcore.xcol0.xcell6.qb)=0
+ v(xdut.xcore.xcol1.xcell6.q)={vdd} v(xdut.xcore.xcol1.xcell6.qb)=0
+ v(xdut.xcore.xcol2.xcell6.q)={vdd} v(xdut.xcore.xcol2.xcell6.qb)=0
+ v(xdut.xcore.xcol3.xcell6.q)={vdd} v(xdut.xcore.xcol3.xcell6.qb)=0
+ v(xdut.xcore.xcol4.xcell6.q)={vdd} v(xdut.xcore.xcol4.xcell6.qb)=0
+ v(xdut.xcore.xcol5.xcell6.q)={vdd} v(xdut.xcore.xcol5.xcell6.qb)=0 v(xdut.xcore.xcol6.xcell6.q)=0
+ v(xdut.xcore.xcol6.xcell6.qb)={vdd} v(xdut.xcore.xcol7.xcell6.q)=0
+ v(xdut.xcore.xcol7.xcell6.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell7.q)={vdd} v(xdut.xcore.xcol0.xcell7.qb)=0
+ v(xdut.xcore.xcol1.xcell7.q)={vdd} v(xdut.xcore.xcol1.xcell7.qb)=0
+ v(xdut.xcore.xcol2.xcell7.q)={vdd} v(xdut.xcore.xcol2.xcell7.qb)=0
+ v(xdut.xcore.xcol3.xcell7.q)={vdd} v(xdut.xcore.xcol3.xcell7.qb)=0
+ v(xdut.xcore.xcol4.xcell7.q)={vdd} v(xdut.xcore.xcol4.xcell7.qb)=0
+ v(xdut.xcore.xcol5.xcell7.q)={vdd} v(xdut.xcore.xcol5.xcell7.qb)=0
+ v(xdut.xcore.xcol6.xcell7.q)={vdd} v(xdut.xcore.xcol6.xcell7.qb)=0
+ v(xdut.xcore.xcol7.xcell7.q)={vdd} v(xdut.xcore.xcol7.xcell7.qb)=0
.ic v(xdut.xcore.xcol0.xcell8.q)={vdd} v(xdut.xcore.xcol0.xcell8.qb)=0
+ v(xdut.xcore.xcol1.xcell8.q)={vdd} v(xdut.xcore.xcol1.xcell8.qb)=0
+ v(xdut.xcore.xcol2.xcell8.q)={vdd} v(xdut.xcore.xcol2.xcell8.qb)=0
+ v(xdut.xcore.xcol3.xcell8.q)={vdd} v(xdut.xcore.xcol3.xcell8.qb)=0
+ v(xdut.xcore.xcol4.xcell8.q)={vdd} v(xdut.xcore.xcol4.xcell8.qb)=0
+ v(xdut.xcore.xcol5.xcell8.q)={vdd} v(xdut.xcore.xcol5.xcell8.qb)=0 v(xdut.xcore.xcol6.xcell8.q)=0
+ v(xdut.xcore.xcol6.xcell8.qb)={vdd} v(xdut.xcore.xcol7.xcell8.q)=0
+ v(xdut.xcore.xcol7.xcell8.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell9.q)={vdd} v(xdut.xcore.xcol0.xcell9.qb)=0
+ v(xdut.xcore.xcol1.xcell9.q)={vdd} v(xdut.xcore.xcol1.xcell9.qb)=0
+ v(xdut.xcore.xcol2.xcell9.q)={vdd} v(xdut.xcore.xcol2.xcell9.qb)=0
+ v(xdut.xcore.xcol3.xcell9.q)={vdd} v(xdut.xcore.xcol3.xcell9.qb)=0
+ v(xdut.xcore.xcol4.xcell9.q)={vdd} v(xdut.xcore.xcol4.xcell9.qb)=0
+ v(xdut.xcore.xcol5.xcell9.q)={vdd} v(xdut.xcore.xcol5.xcell9.qb)=0
+ v(xdut.xcore.xcol6.xcell9.q)={vdd} v(xdut.xcore.xcol6.xcell9.qb)=0
+ v(xdut.xcore.xcol7.xcell9.q)={vdd} v(xdut.xcore.xcol7.xcell9.qb)=0
.ic v(xdut.xcore.xcol0.xcell10.q)={vdd} v(xdut.xcore.xcol0.xcell10.qb)=0
+ v(xdut.xcore.xcol1.xcell10.q)={vdd} v(xdut.xcore.xcol1.xcell10.qb)=0
+ v(xdut.xcore.xcol2.xcell10.q)={vdd} v(xdut.xcore.xcol2.xcell10.qb)=0
+ v(xdut.xcore.xcol3.xcell10.q)={vdd} v(xdut.xcore.xcol3.xcell10.qb)=0
+ v(xdut.xcore.xcol4.xcell10.q)={vdd} v(xdut.xcore.xcol4.xcell10.qb)=0
+ v(xdut.xcore.xcol5.xcell10.q)={vdd} v(xdut.xcore.xcol5.xcell10.qb)=0
+ v(xdut.xcore.xcol6.xcell10.q)=0 v(xdut.xcore.xcol6.xcell10.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell10.q)=0 v(xdut.xcore.xcol7.xcell10.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell11.q)={vdd} v(xdut.xcore.xcol0.xcell11.qb)=0
+ v(xdut.xcore.xcol1.xcell11.q)={vdd} v(xdut.xcore.xcol1.xcell11.qb)=0
+ v(xdut.xcore.xcol2.xcell11.q)={vdd} v(xdut.xcore.xcol2.xcell11.qb)=0
+ v(xdut.xcore.xcol3.xcell11.q)={vdd} v(xdut.xcore.xcol3.xcell11.qb)=0
+ v(xdut.xcore.xcol4.xcell11.q)={vdd} v(xdut.xcore.xcol4.xcell11.qb)=0
+ v(xdut.xcore.xcol5.xcell11.q)={vdd} v(xdut.xcore.xcol5.xcell11.qb)=0
+ v(xdut.xcore.xcol6.xcell11.q)={vdd} v(xdut.xcore.xcol6.xcell11.qb)=0
+ v(xdut.xcore.xcol7.xcell11.q)={vdd} v(xdut.xcore.xcol7.xcell11.qb)=0
.ic v(xdut.xcore.xcol0.xcell12.q)={vdd} v(xdut.xcore.xcol0.xcell12.qb)=0
+ v(xdut.xcore.xcol1.xcell12.q)={vdd} v(xdut.xcore.xcol1.xcell12.qb)=0
+ v(xdut.xcore.xcol2.xcell12.q)={vdd} v(xdut.xcore.xcol2.xcell12.qb)=0
+ v(xdut.xcore.xcol3.xcell12.q)={vdd} v(xdut.xcore.xcol3.xcell12.qb)=0
+ v(xdut.xcore.xcol4.xcell12.q)={vdd} v(xdut.xcore.xcol4.xcell12.qb)=0
+ v(xdut.xcore.xcol5.xcell12.q)={vdd} v(xdut.xcore.xcol5.xcell12.qb)=0
+ v(xdut.xcore.xcol6.xcell12.q)=0 v(xdut.xcore.xcol6.xcell12.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell12.q)=0 v(xdut.xcore.xcol7.xcell12.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell13.q)={vdd} v(xdut.xcore.xcol0.xcell13.qb)=0
+ v(xdut.xcore.xcol1.xcell13.q)={vdd} v(xdut.xcore.xcol1.xcell13.qb)=0
+ v(xdut.xcore.xcol2.xcell13.q)={vdd} v(xdut.xcore.xcol2.xcell13.qb)=0
+ v(xdut.xcore.xcol3.xcell13.q)={vdd} v(xdut.xcore.xcol3.xcell13.qb)=0
+ v(xdut.xcore.xcol4.xcell13.q)={vdd} v(xdut.xcore.xcol4.xcell13.qb)=0
+ v(xdut.xcore.xcol5.xcell13.q)={vdd} v(xdut.xcore.xcol5.xcell13.qb)=0
+ v(xdut.xcore.xcol6.xcell13.q)={vdd} v(xdut.xcore.xcol6.xcell13.qb)=0
+ v(xdut.xcore.xcol7.xcell13.q)={vdd} v(xdut.xcore.xcol7.xcell13.qb)=0
.ic v(xdut.xcore.xcol0.xcell14.q)={vdd} v(xdut.xcore.xcol0.xcell14.qb)=0
+ v(xdut.xcore.xcol1.xcell14.q)={vdd} v(xdut.xcore.xcol1.xcell14.qb)=0
+ v(xdut.xcore.xcol2.xcell14.q)={vdd} v(xdut.xcore.xcol2.xcell14.qb)=0
+ v(xdut.xcore.xcol3.xcell14.q)={vdd} v(xdut.xcore.xcol3.xcell14.qb)=0
+ v(xdut.xcore.xcol4.xcell14.q)={vdd} v(xdut.xcore.xcol4.xcell14.qb)=0
+ v(xdut.xcore.xcol5.xcell14.q)={vdd} v(xdut.xcore.xcol5.xcell14.qb)=0
+ v(xdut.xcore.xcol6.xcell14.q)=0 v(xdut.xcore.xcol6.xcell14.qb)={vdd}
+ v(xdut.xcore.xcol7.xcell14.q)=0 v(xdut.xcore.xcol7.xcell14.qb)={vdd}
.ic v(xdut.xcore.xcol0.xcell15.q)={vdd} v(xdut.xcore.xcol0.xcell15.qb)=0
+ v(xdut.xcore.xcol1.xcell15.q)={vdd} v(xdut.xcore.xcol1.xcell15.qb)=0
+ v(xdut.xcore.xcol2.xcell15.q)={vdd} v(xdut.xcore.xcol2.xcell15.qb)=0
+ v(xdut.xcore.xcol3.xcell15.q)={vdd} v(xdut.xcore.xcol3.xcell15.qb)=0
+ v(xdut.xcore.xcol4.xcell15.q)={vdd} v(xdut.xcore.xcol4.xcell15.qb)=0
+ v(xdut.xcore.xcol5.xcell15.q)={vdd} v(xdut.xcore.xcol5.xcell15.qb)=0
+ v(xdut.xcore.xcol6.xcell15.q)={vdd} v(xdut.xcore.xcol6.xcell15.qb)=0
+ v(xdut.xcore.xcol7.xcell15.q)={vdd} v(xdut.xcore.xcol7.xcell15.qb)=0
.ic v(xdut.vddp)=0

.option method=gear klu

.control
save v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2) v(evt3) v(evt4)
+ v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13) v(evt14) v(evt15)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.vddp) v(xdut.xcore.pre_n) v(xdut.xcore.sae) v(xdut.xcore.xcol0.wbl) v(xdut.xcore.xcol1.wbl)
+ v(xdut.xcore.xcol2.wbl) v(xdut.xcore.xcol3.wbl) v(xdut.xcore.xcol4.wbl) v(xdut.xcore.xcol5.wbl)
+ v(xdut.xcore.xcol6.wbl) v(xdut.xcore.xcol7.wbl)
tran 0.5n 621.0n 0 2.0n
let vddp = v(xdut.vddp)
let pre_n = v(xdut.xcore.pre_n)
let sae = v(xdut.xcore.sae)
let wbl0 = v(xdut.xcore.xcol0.wbl)
let wbl1 = v(xdut.xcore.xcol1.wbl)
let wbl2 = v(xdut.xcore.xcol2.wbl)
let wbl3 = v(xdut.xcore.xcol3.wbl)
let wbl4 = v(xdut.xcore.xcol4.wbl)
let wbl5 = v(xdut.xcore.xcol5.wbl)
let wbl6 = v(xdut.xcore.xcol6.wbl)
let wbl7 = v(xdut.xcore.xcol7.wbl)
set wr_singlescale
set wr_vecnames
wrdata capture.dat v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2)
+ v(evt3) v(evt4) v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13)
+ v(evt14) v(evt15) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) vddp pre_n sae wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
.endc
.end
