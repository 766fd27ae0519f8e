* wake bench of the Dongram macro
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
Vg0 G0_in 0 PWL(0.0000n 0)
Rg0 G0_in G0 1k
Vg1 G1_in 0 PWL(0.0000n 0)
Rg1 G1_in G1 1k
Vg2 G2_in 0 PWL(0.0000n 0)
Rg2 G2_in G2 1k
Vg3 G3_in 0 PWL(0.0000n 0)
Rg3 G3_in G3 1k
Vg4 G4_in 0 PWL(0.0000n 0)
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

.ic v(xdut.xcore.xcol0.s0)=0 v(xdut.xcore.xcol0.sb0)={vdd} v(xdut.xcore.xcol1.s0)={vdd}
+ v(xdut.xcore.xcol1.sb0)=0 v(xdut.xcore.xcol2.s0)={vdd} v(xdut.xcore.xcol2.sb0)=0
+ v(xdut.xcore.xcol3.s0)={vdd} v(xdut.xcore.xcol3.sb0)=0 v(xdut.xcore.xcol4.s0)=0
+ v(xdut.xcore.xcol4.sb0)={vdd} v(xdut.xcore.xcol5.s0)=0 v(xdut.xcore.xcol5.sb0)={vdd}
+ v(xdut.xcore.xcol6.s0)=0 v(xdut.xcore.xcol6.sb0)={vdd} v(xdut.xcore.xcol7.s0)=0
+ v(xdut.xcore.xcol7.sb0)={vdd}
.ic v(xdut.xcore.xcol0.s1)=0 v(xdut.xcore.xcol0.sb1)={vdd} v(xdut.xcore.xcol1.s1)=0
+ v(xdut.xcore.xcol1.sb1)={vdd} v(xdut.xcore.xcol2.s1)=0 v(xdut.xcore.xcol2.sb1)={vdd}
+ v(xdut.xcore.xcol3.s1)={vdd} v(xdut.xcore.xcol3.sb1)=0 v(xdut.xcore.xcol4.s1)=0
+ v(xdut.xcore.xcol4.sb1)={vdd} v(xdut.xcore.xcol5.s1)={vdd} v(xdut.xcore.xcol5.sb1)=0
+ v(xdut.xcore.xcol6.s1)=0 v(xdut.xcore.xcol6.sb1)={vdd} v(xdut.xcore.xcol7.s1)=0
+ v(xdut.xcore.xcol7.sb1)={vdd}
.ic v(xdut.xcore.xcol0.s2)={vdd} v(xdut.xcore.xcol0.sb2)=0 v(xdut.xcore.xcol1.s2)={vdd}
+ v(xdut.xcore.xcol1.sb2)=0 v(xdut.xcore.xcol2.s2)={vdd} v(xdut.xcore.xcol2.sb2)=0
+ v(xdut.xcore.xcol3.s2)={vdd} v(xdut.xcore.xcol3.sb2)=0 v(xdut.xcore.xcol4.s2)={vdd}
+ v(xdut.xcore.xcol4.sb2)=0 v(xdut.xcore.xcol5.s2)={vdd} v(xdut.xcore.xcol5.sb2)=0
+ v(xdut.xcore.xcol6.s2)={vdd} v(xdut.xcore.xcol6.sb2)=0 v(xdut.xcore.xcol7.s2)=0
+ v(xdut.xcore.xcol7.sb2)={vdd}
.ic v(xdut.xcore.xcol0.s3)={vdd} v(xdut.xcore.xcol0.sb3)=0 v(xdut.xcore.xcol1.s3)={vdd}
+ v(xdut.xcore.xcol1.sb3)=0 v(xdut.xcore.xcol2.s3)={vdd} v(xdut.xcore.xcol2.sb3)=0
+ v(xdut.xcore.xcol3.s3)=0 v(xdut.xcore.xcol3.sb3)={vdd} v(xdut.xcore.xcol4.s3)=0
+ v(xdut.xcore.xcol4.sb3)={vdd} v(xdut.xcore.xcol5.s3)=0 v(xdut.xcore.xcol5.sb3)={vdd}
+ v(xdut.xcore.xcol6.s3)={vdd} v(xdut.xcore.xcol6.sb3)=0 v(xdut.xcore.xcol7.s3)=0
+ v(xdut.xcore.xcol7.sb3)={vdd}
.ic v(xdut.xcore.xcol0.s4)=0 v(xdut.xcore.xcol0.sb4)={vdd} v(xdut.xcore.xcol1.s4)=0
+ v(xdut.xcore.xcol1.sb4)={vdd} v(xdut.xcore.xcol2.s4)=0 v(xdut.xcore.xcol2.sb4)={vdd}
+ v(xdut.xcore.xcol3.s4)=0 v(xdut.xcore.xcol3.sb4)={vdd} v(xdut.xcore.xcol4.s4)={vdd}
+ v(xdut.xcore.xcol4.sb4)=0 v(xdut.xcore.xcol5.s4)=0 v(xdut.xcore.xcol5.sb4)={vdd}
+ v(xdut.xcore.xcol6.s4)={vdd} v(xdut.xcore.xcol6.sb4)=0 v(xdut.xcore.xcol7.s4)={vdd}
+ v(xdut.xcore.xcol7.sb4)=0
.ic v(xdut.xcore.xcol0.s5)=0 v(xdut.xcore.xcol0.sb5)={vdd} v(xdut.xcore.xcol1.s5)={vdd}
+ v(xdut.xcore.xcol1.sb5)=0 v(xdut.xcore.xcol2.s5)={vdd} v(xdut.xcore.xcol2.sb5)=0
+ v(xdut.xcore.xcol3.s5)=0 v(xdut.xcore.xcol3.sb5)={vdd} v(xdut.xcore.xcol4.s5)=0
+ v(xdut.xcore.xcol4.sb5)={vdd} v(xdut.xcore.xcol5.s5)={vdd} v(xdut.xcore.xcol5.sb5)=0
+ v(xdut.xcore.xcol6.s5)=0 v(xdut.xcore.xcol6.sb5)={vdd} v(xdut.xcore.xcol7.s5)={vdd}
+ v(xdut.xcore.xcol7.sb5)=0
.ic v(xdut.xcore.xcol0.s6)={vdd} v(xdut.xcore.xcol0.sb6)=0 v(xdut.xcore.xcol1.s6)=0
+ v(xdut.xcore.xcol1.sb6)={vdd} v(xdut.xcore.xcol2.s6)={vdd} v(xdut.xcore.xcol2.sb6)=0
+ v(xdut.xcore.xcol3.s6)={vdd} v(xdut.xcore.xcol3.sb6)=0 v(xdut.xcore.xcol4.s6)={vdd}
+ v(xdut.xcore.xcol4.sb6)=0 v(xdut.xcore.xcol5.s6)=0 v(xdut.xcore.xcol5.sb6)={vdd}
+ v(xdut.xcore.xcol6.s6)=0 v(xdut.xcore.xcol6.sb6)={vdd} v(xdut.xcore.xcol7.s6)={vdd}
+ v(xdut.xcore.xcol7.sb6)=0
.ic v(xdut.xcore.xcol0.s7)={vdd} v(xdut.xcore.xcol0.sb7)=0 v(xdut.xcore.xcol1.s7)=0
+ v(xdut.xcore.xcol1.sb7)={vdd} v(xdut.xcore.xcol2.s7)=0 v(xdut.xcore.xcol2.sb7)={vdd}
+ v(xdut.xcore.xcol3.s7)={vdd} v(xdut.xcore.xcol3.sb7)=0 v(xdut.xcore.xcol4.s7)=0
+ v(xdut.xcore.xcol4.sb7)={vdd} v(xdut.xcore.xcol5.s7)=0 v(xdut.xcore.xcol5.sb7)={vdd}
+ v(xdut.xcore.xcol6.s7)=0 v(xdut.xcore.xcol6.sb7)={vdd} v(xdut.xcore.xcol7.s7)=0
+ v(xdut.xcore.xcol7.sb7)={vdd}
.ic v(xdut.xcore.xcol0.s8)=0 v(xdut.xcore.xcol0.sb8)={vdd} v(xdut.xcore.xcol1.s8)={vdd}
+ v(xdut.xcore.xcol1.sb8)=0 v(xdut.xcore.xcol2.s8)=0 v(xdut.xcore.xcol2.sb8)={vdd}
+ v(xdut.xcore.xcol3.s8)={vdd} v(xdut.xcore.xcol3.sb8)=0 v(xdut.xcore.xcol4.s8)=0
+ v(xdut.xcore.xcol4.sb8)={vdd} v(xdut.xcore.xcol5.s8)={vdd} v(xdut.xcore.xcol5.sb8)=0
+ v(xdut.xcore.xcol6.s8)=0 v(xdut.xcore.xcol6.sb8)={vdd} v(xdut.xcore.xcol7.s8)=0
+ v(xdut.xcore.xcol7.sb8)={vdd}
.ic v(xdut.xcore.xcol0.s9)=0 v(xdut.xcore.xcol0.sb9)={vdd} v(xdut.xcore.xcol1.s9)=0
+ v(xdut.xcore.xcol1.sb9)={vdd} v(xdut.xcore.xcol2.s9)={vdd} v(xdut.xcore.xcol2.sb9)=0
+ v(xdut.xcore.xcol3.s9)=0 v(xdut.xcore.xcol3.sb9)={vdd} v(xdut.xcore.xcol4.s9)={vdd}
+ v(xdut.xcore.xcol4.sb9)=0 v(xdut.xcore.xcol5.s9)={vdd} v(xdut.xcore.xcol5.sb9)=0
+ v(xdut.xcore.xcol6.s9)={vdd} v(xdut.xcore.xcol6.sb9)=0 v(xdut.xcore.xcol7.s9)=0
+ v(xdut.xcore.xcol7.sb9)={vdd}
.ic v(xdut.xcore.xcol0.s10)={vdd} v(xdut.xcore.xcol0.sb10)=0 v(xdut.xcore.xcol1.s10)={vdd}
+ v(xdut.xcore.xcol1.sb10)=0 v(xdut.xcore.xcol2.s10)=0 v(xdut.xcore.xcol2.sb10)={vdd}
+ v(xdut.xcore.xcol3.s10)=0 v(xdut.xcore.xcol3.sb10)={vdd} v(xdut.xcore.xcol4.s10)=0
+ v(xdut.xcore.xcol4.sb10)={vdd} v(xdut.xcore.xcol5.s10)=0 v(xdut.xcore.xcol5.sb10)={vdd}
+ v(xdut.xcore.xcol6.s10)={vdd} v(xdut.xcore.xcol6.sb10)=0 v(xdut.xcore.xcol7.s10)=0
+ v(xdut.xcore.xcol7.sb10)={vdd}
.ic v(xdut.xcore.xcol0.s11)={vdd} v(xdut.xcore.xcol0.sb11)=0 v(xdut.xcore.xcol1.s11)={vdd}
+ v(xdut.xcore.xcol1.sb11)=0 v(xdut.xcore.xcol2.s11)=0 v(xdut.xcore.xcol2.sb11)={vdd}
+ v(xdut.xcore.xcol3.s11)=0 v(xdut.xcore.xcol3.sb11)={vdd} v(xdut.xcore.xcol4.s11)={vdd}
+ v(xdut.xcore.xcol4.sb11)=0 v(xdut.xcore.xcol5.s11)={vdd} v(xdut.xcore.xcol5.sb11)=0
+ v(xdut.xcore.xcol6.s11)={vdd} v(xdut.xcore.xcol6.sb11)=0 v(xdut.xcore.xcol7.s11)={vdd}
+ v(xdut.xcore.xcol7.sb11)=0
.ic v(xdut.xcore.xcol0.s12)=0 v(xdut.xcore.xcol0.sb12)={vdd} v(xdut.xcore.xcol1.s12)=0
+ v(xdut.xcore.xcol1.sb12)={vdd} v(xdut.xcore.xcol2.s12)={vdd} v(xdut.xcore.xcol2.sb12)=0
+ v(xdut.xcore.xcol3.s12)=0 v(xdut.xcore.xcol3.sb12)={vdd} v(xdut.xcore.xcol4.s12)=0
+ v(xdut.xcore.xcol4.sb12)={vdd} v(xdut.xcore.xcol5.s12)={vdd} v(xdut.xcore.xcol5.sb12)=0
+ v(xdut.xcore.xcol6.s12)=0 v(xdut.xcore.xcol6.sb12)={vdd} v(xdut.xcore.xcol7.s12)={vdd}
+ v(xdut.xcore.xcol7.sb12)=0
.ic v(xdut.xcore.xcol0.s13)=0 v(xdut.xcore.xcol0.sb13)={vdd} v(xdut.xcore.xcol1.s13)={vdd}
+ v(xdut.xcore.xcol1.sb13)=0 v(xdut.xcore.xcol2.s13)=0 v(xdut.xcore.xcol2.sb13)={vdd}
+ v(xdut.xcore.xcol3.s13)={vdd} v(xdut.xcore.xcol3.sb13)=0 v(xdut.xcore.xcol4.s13)={vdd}
+ v(xdut.xcore.xcol4.sb13)=0 v(xdut.xcore.xcol5.s13)=0 v(xdut.xcore.xcol5.sb13)={vdd}
+ v(xdut.xcore.xcol6.s13)=0 v(xdut.xcore.xcol6.sb13)={vdd} v(xdut.xcore.xcol7.s13)={vdd}
+ v(xdut.xcore.xcol7.sb13)=0
.ic v(xdut.xcore.xcol0.s14)={vdd} v(xdut.xcore.xcol0.sb14)=0 v(xdut.xcore.xcol1.s14)=0
+ v(xdut.xcore.xcol1.sb14)={vdd} v(xdut.xcore.xcol2.s14)=0 v(xdut.xcore.xcol2.sb14)={vdd}
+ v(xdut.xcore.xcol3.s14)={vdd} v(xdut.xcore.xcol3.sb14)=0 v(xdut.xcore.xcol4.s14)={vdd}
+ v(xdut.xcore.xcol4.sb14)=0 v(xdut.xcore.xcol5.s14)=0 v(xdut.xcore.xcol5.sb14)={vdd}
+ v(xdut.xcore.xcol6.s14)=0 v(xdut.xcore.xcol6.sb14)={vdd} v(xdut.xcore.xcol7.s14)=0
+ v(xdut.xcore.xcol7.sb14)={vdd}
.ic v(xdut.xcore.xcol0.s15)={vdd} v(xdut.xcore.xcol0.sb15)=0 v(xdut.xcore.xcol1.s15)=0
+ v(xdut.xcore.xcol1.sb15)={vdd} v(xdut.xcore.xcol2.s15)={vdd} v(xdut.xcore.xcol2.sb15)=0
+ v(xdut.xcore.xcol3.s15)={vdd} v(xdut.xcore.xcol3.sb15)=0 v(xdut.xcore.xcol4.s15)=0
+ v(xdut.xcore.xcol4.sb15)={vdd} v(xdut.xcore.xcol5.s15)={vdd} v(xdut.xcore.xcol5.sb15)=0
+ v(xdut.xcore.xcol6.s15)=0 v(xdut.xcore.xcol6.sb15)={vdd} v(xdut.xcore.xcol7.s15)=0
+ v(xdut.xcore.xcol7.sb15)={vdd}
.ic v(xdut.vddp)=0

.option method=gear trtol=1 reltol=5e-4 cshunt=1e-17 klu

.control
save v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2) v(evt3) v(evt4)
+ v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13) v(evt14) v(evt15)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.vddp) v(xdut.iso) v(xdut.reset_n) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
+ v(xdut.c5) v(xdut.c6) v(xdut.c7) v(xdut.c8) v(xdut.c9) v(xdut.c10) v(xdut.c11) v(xdut.c12)
+ v(xdut.c13) v(xdut.c14) v(xdut.c15) v(xdut.c16) v(xdut.c17) v(xdut.c18) v(xdut.c19) v(xdut.c20)
+ v(xdut.c21) v(xdut.c22) v(xdut.c23) v(xdut.c24) v(xdut.c25) v(xdut.c26) v(xdut.c27) v(xdut.c28)
+ v(xdut.c29) v(xdut.c30) v(xdut.c31)
tran 0.5n 291.0n 0 1.0n
let vddp = v(xdut.vddp)
let iso = v(xdut.iso)
let reset_n = v(xdut.reset_n)
let c0 = v(xdut.c0)
let c1 = v(xdut.c1)
let c2 = v(xdut.c2)
let c3 = v(xdut.c3)
let c4 = v(xdut.c4)
let c5 = v(xdut.c5)
let c6 = v(xdut.c6)
let c7 = v(xdut.c7)
let c8 = v(xdut.c8)
let c9 = v(xdut.c9)
let c10 = v(xdut.c10)
let c11 = v(xdut.c11)
let c12 = v(xdut.c12)
let c13 = v(xdut.c13)
let c14 = v(xdut.c14)
let c15 = v(xdut.c15)
let c16 = v(xdut.c16)
let c17 = v(xdut.c17)
let c18 = v(xdut.c18)
let c19 = v(xdut.c19)
let c20 = v(xdut.c20)
let c21 = v(xdut.c21)
let c22 = v(xdut.c22)
let c23 = v(xdut.c23)
let c24 = v(xdut.c24)
let c25 = v(xdut.c25)
let c26 = v(xdut.c26)
let c27 = v(xdut.c27)
let c28 = v(xdut.c28)
let c29 = v(xdut.c29)
let c30 = v(xdut.c30)
let c31 = v(xdut.c31)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(en) v(rclk) v(ready) v(a0) v(a1) v(a2) v(a3) v(evt0) v(evt1) v(evt2)
+ v(evt3) v(evt4) v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13)
+ v(evt14) v(evt15) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) vddp iso reset_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31
.endc
.end
