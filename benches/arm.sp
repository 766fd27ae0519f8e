* arm bench of the Dongram macro
* Written by benches/gen_benches.py from its timing table; edit the generator, not this deck.

.include $ROOT/blocks/dg_core.spice
.include $ROOT/blocks/dg_power.spice

* ==========================================================================
*  Core and sequencer, the trim logic replaced by held levels
* ==========================================================================

Vdd VDD 0 {vdd}
Xcore VDD VDDP 0 A0 A1 A2 A3 RCLK RDYI EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 ARM ISO CAL
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 dg_core
Xpower EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY ARM ISO RESET_N VDDP VDD 0 dg_power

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
*  Trim outputs, from kit inverters on VDDP as in dg_trim_io
* ==========================================================================

Vrdyi RDYI_B 0 PWL(0.0000n {vdd} 119.9750n {vdd} 120.0250n 0)
XRDYI RDYI RDYI_B VDDP 0 sg13g2_inv_1
XCAL  CAL  VDD    VDDP 0 sg13g2_inv_2
XQEN  QEN  VDD    VDDP 0 sg13g2_inv_1

* every column at code 8, the reset state, through 1 kOhm
Rc0 C0 0 1k
Rcn0 CN0 VDDP 1k
Rc1 C1 0 1k
Rcn1 CN1 VDDP 1k
Rc2 C2 0 1k
Rcn2 CN2 VDDP 1k
Rc3 C3 VDDP 1k
Rcn3 CN3 0 1k
Rc4 C4 0 1k
Rcn4 CN4 VDDP 1k
Rc5 C5 0 1k
Rcn5 CN5 VDDP 1k
Rc6 C6 0 1k
Rcn6 CN6 VDDP 1k
Rc7 C7 VDDP 1k
Rcn7 CN7 0 1k
Rc8 C8 0 1k
Rcn8 CN8 VDDP 1k
Rc9 C9 0 1k
Rcn9 CN9 VDDP 1k
Rc10 C10 0 1k
Rcn10 CN10 VDDP 1k
Rc11 C11 VDDP 1k
Rcn11 CN11 0 1k
Rc12 C12 0 1k
Rcn12 CN12 VDDP 1k
Rc13 C13 0 1k
Rcn13 CN13 VDDP 1k
Rc14 C14 0 1k
Rcn14 CN14 VDDP 1k
Rc15 C15 VDDP 1k
Rcn15 CN15 0 1k
Rc16 C16 0 1k
Rcn16 CN16 VDDP 1k
Rc17 C17 0 1k
Rcn17 CN17 VDDP 1k
Rc18 C18 0 1k
Rcn18 CN18 VDDP 1k
Rc19 C19 VDDP 1k
Rcn19 CN19 0 1k
Rc20 C20 0 1k
Rcn20 CN20 VDDP 1k
Rc21 C21 0 1k
Rcn21 CN21 VDDP 1k
Rc22 C22 0 1k
Rcn22 CN22 VDDP 1k
Rc23 C23 VDDP 1k
Rcn23 CN23 0 1k
Rc24 C24 0 1k
Rcn24 CN24 VDDP 1k
Rc25 C25 0 1k
Rcn25 CN25 VDDP 1k
Rc26 C26 0 1k
Rcn26 CN26 VDDP 1k
Rc27 C27 VDDP 1k
Rcn27 CN27 0 1k
Rc28 C28 0 1k
Rcn28 CN28 VDDP 1k
Rc29 C29 0 1k
Rcn29 CN29 VDDP 1k
Rc30 C30 0 1k
Rcn30 CN30 VDDP 1k
Rc31 C31 VDDP 1k
Rcn31 CN31 0 1k

* ==========================================================================
*  Inputs, each through 1 kOhm with 50 ps edges
* ==========================================================================

Ven EN_in 0 PWL(0.0000n 0 9.9750n 0 10.0250n {vdd})
Ren EN_in EN 1k
Vrclk RCLK_in 0 PWL(0.0000n 0)
Rrclk RCLK_in RCLK 1k
Va0 A0_in 0 PWL(0.0000n 0)
Ra0 A0_in A0 1k
Va1 A1_in 0 PWL(0.0000n 0)
Ra1 A1_in A1 1k
Va2 A2_in 0 PWL(0.0000n 0)
Ra2 A2_in A2 1k
Va3 A3_in 0 PWL(0.0000n 0)
Ra3 A3_in A3 1k
Vevt0 EVT0_in 0 PWL(0.0000n 0 116.9750n 0 117.0250n {vdd} 119.9750n {vdd} 120.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt0 EVT0_in EVT0 1k
Vevt1 EVT1_in 0 PWL(0.0000n 0 117.4750n 0 117.5250n {vdd} 120.4750n {vdd} 120.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt1 EVT1_in EVT1 1k
Vevt2 EVT2_in 0 PWL(0.0000n 0 117.9750n 0 118.0250n {vdd} 120.9750n {vdd} 121.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt2 EVT2_in EVT2 1k
Vevt3 EVT3_in 0 PWL(0.0000n 0 118.4750n 0 118.5250n {vdd} 121.4750n {vdd} 121.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt3 EVT3_in EVT3 1k
Vevt4 EVT4_in 0 PWL(0.0000n 0 118.9750n 0 119.0250n {vdd} 121.9750n {vdd} 122.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt4 EVT4_in EVT4 1k
Vevt5 EVT5_in 0 PWL(0.0000n 0 119.4750n 0 119.5250n {vdd} 122.4750n {vdd} 122.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt5 EVT5_in EVT5 1k
Vevt6 EVT6_in 0 PWL(0.0000n 0 119.9750n 0 120.0250n {vdd} 122.9750n {vdd} 123.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt6 EVT6_in EVT6 1k
Vevt7 EVT7_in 0 PWL(0.0000n 0 120.4750n 0 120.5250n {vdd} 123.4750n {vdd} 123.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt7 EVT7_in EVT7 1k
Vevt8 EVT8_in 0 PWL(0.0000n 0 120.9750n 0 121.0250n {vdd} 123.9750n {vdd} 124.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt8 EVT8_in EVT8 1k
Vevt9 EVT9_in 0 PWL(0.0000n 0 121.4750n 0 121.5250n {vdd} 124.4750n {vdd} 124.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt9 EVT9_in EVT9 1k
Vevt10 EVT10_in 0 PWL(0.0000n 0 121.9750n 0 122.0250n {vdd} 124.9750n {vdd} 125.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt10 EVT10_in EVT10 1k
Vevt11 EVT11_in 0 PWL(0.0000n 0 122.4750n 0 122.5250n {vdd} 125.4750n {vdd} 125.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt11 EVT11_in EVT11 1k
Vevt12 EVT12_in 0 PWL(0.0000n 0 122.9750n 0 123.0250n {vdd} 125.9750n {vdd} 126.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt12 EVT12_in EVT12 1k
Vevt13 EVT13_in 0 PWL(0.0000n 0 123.4750n 0 123.5250n {vdd} 126.4750n {vdd} 126.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt13 EVT13_in EVT13 1k
Vevt14 EVT14_in 0 PWL(0.0000n 0 123.9750n 0 124.0250n {vdd} 126.9750n {vdd} 127.0250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt14 EVT14_in EVT14 1k
Vevt15 EVT15_in 0 PWL(0.0000n 0 124.4750n 0 124.5250n {vdd} 127.4750n {vdd} 127.5250n 0 170.4750n 0 170.5250n {vdd}
+ 173.4750n {vdd} 173.5250n 0)
Revt15 EVT15_in EVT15 1k
Vg0 G0_in 0 PWL(0.0000n 0 90.2250n 0 90.2750n {vdd} 110.2250n {vdd} 110.2750n 0 130.2250n 0 130.2750n {vdd}
+ 150.2250n {vdd} 150.2750n 0 170.2250n 0 170.2750n {vdd})
Rg0 G0_in G0 1k
Vg1 G1_in 0 PWL(0.0000n {vdd} 100.2250n {vdd} 100.2750n 0 140.2250n 0 140.2750n {vdd})
Rg1 G1_in G1 1k
Vg2 G2_in 0 PWL(0.0000n 0 160.2250n 0 160.2750n {vdd})
Rg2 G2_in G2 1k
Vg3 G3_in 0 PWL(0.0000n 0)
Rg3 G3_in G3 1k
Vg4 G4_in 0 PWL(0.0000n 0)
Rg4 G4_in G4 1k
Vg5 G5_in 0 PWL(0.0000n 0)
Rg5 G5_in G5 1k
Vg6 G6_in 0 PWL(0.0000n {vdd})
Rg6 G6_in G6 1k
Vg7 G7_in 0 PWL(0.0000n 0 120.2250n 0 120.2750n {vdd})
Rg7 G7_in G7 1k

* ==========================================================================
*  Stored pattern, asleep at the start
* ==========================================================================

.ic v(xcore.xcol0.s0)={vdd} v(xcore.xcol0.sb0)=0 v(xcore.xcol1.s0)={vdd} v(xcore.xcol1.sb0)=0
+ v(xcore.xcol2.s0)={vdd} v(xcore.xcol2.sb0)=0 v(xcore.xcol3.s0)={vdd} v(xcore.xcol3.sb0)=0
+ v(xcore.xcol4.s0)={vdd} v(xcore.xcol4.sb0)=0 v(xcore.xcol5.s0)={vdd} v(xcore.xcol5.sb0)=0
+ v(xcore.xcol6.s0)=0 v(xcore.xcol6.sb0)={vdd} v(xcore.xcol7.s0)=0 v(xcore.xcol7.sb0)={vdd}
.ic v(xcore.xcol0.s1)=0 v(xcore.xcol0.sb1)={vdd} v(xcore.xcol1.s1)=0 v(xcore.xcol1.sb1)={vdd}
+ v(xcore.xcol2.s1)=0 v(xcore.xcol2.sb1)={vdd} v(xcore.xcol3.s1)={vdd} v(xcore.xcol3.sb1)=0
+ v(xcore.xcol4.s1)={vdd} v(xcore.xcol4.sb1)=0 v(xcore.xcol5.s1)={vdd} v(xcore.xcol5.sb1)=0
+ v(xcore.xcol6.s1)=0 v(xcore.xcol6.sb1)={vdd} v(xcore.xcol7.s1)=0 v(xcore.xcol7.sb1)={vdd}
.ic v(xcore.xcol0.s2)=0 v(xcore.xcol0.sb2)={vdd} v(xcore.xcol1.s2)=0 v(xcore.xcol1.sb2)={vdd}
+ v(xcore.xcol2.s2)={vdd} v(xcore.xcol2.sb2)=0 v(xcore.xcol3.s2)={vdd} v(xcore.xcol3.sb2)=0
+ v(xcore.xcol4.s2)={vdd} v(xcore.xcol4.sb2)=0 v(xcore.xcol5.s2)=0 v(xcore.xcol5.sb2)={vdd}
+ v(xcore.xcol6.s2)=0 v(xcore.xcol6.sb2)={vdd} v(xcore.xcol7.s2)=0 v(xcore.xcol7.sb2)={vdd}
.ic v(xcore.xcol0.s3)={vdd} v(xcore.xcol0.sb3)=0 v(xcore.xcol1.s3)={vdd} v(xcore.xcol1.sb3)=0
+ v(xcore.xcol2.s3)=0 v(xcore.xcol2.sb3)={vdd} v(xcore.xcol3.s3)={vdd} v(xcore.xcol3.sb3)=0
+ v(xcore.xcol4.s3)={vdd} v(xcore.xcol4.sb3)=0 v(xcore.xcol5.s3)={vdd} v(xcore.xcol5.sb3)=0
+ v(xcore.xcol6.s3)=0 v(xcore.xcol6.sb3)={vdd} v(xcore.xcol7.s3)=0 v(xcore.xcol7.sb3)={vdd}
.ic v(xcore.xcol0.s4)={vdd} v(xcore.xcol0.sb4)=0 v(xcore.xcol1.s4)={vdd} v(xcore.xcol1.sb4)=0
+ v(xcore.xcol2.s4)={vdd} v(xcore.xcol2.sb4)=0 v(xcore.xcol3.s4)={vdd} v(xcore.xcol3.sb4)=0
+ v(xcore.xcol4.s4)={vdd} v(xcore.xcol4.sb4)=0 v(xcore.xcol5.s4)={vdd} v(xcore.xcol5.sb4)=0
+ v(xcore.xcol6.s4)=0 v(xcore.xcol6.sb4)={vdd} v(xcore.xcol7.s4)=0 v(xcore.xcol7.sb4)={vdd}
.ic v(xcore.xcol0.s5)=0 v(xcore.xcol0.sb5)={vdd} v(xcore.xcol1.s5)=0 v(xcore.xcol1.sb5)={vdd}
+ v(xcore.xcol2.s5)=0 v(xcore.xcol2.sb5)={vdd} v(xcore.xcol3.s5)={vdd} v(xcore.xcol3.sb5)=0
+ v(xcore.xcol4.s5)={vdd} v(xcore.xcol4.sb5)=0 v(xcore.xcol5.s5)={vdd} v(xcore.xcol5.sb5)=0
+ v(xcore.xcol6.s5)=0 v(xcore.xcol6.sb5)={vdd} v(xcore.xcol7.s5)=0 v(xcore.xcol7.sb5)={vdd}
.ic v(xcore.xcol0.s6)=0 v(xcore.xcol0.sb6)={vdd} v(xcore.xcol1.s6)=0 v(xcore.xcol1.sb6)={vdd}
+ v(xcore.xcol2.s6)={vdd} v(xcore.xcol2.sb6)=0 v(xcore.xcol3.s6)={vdd} v(xcore.xcol3.sb6)=0
+ v(xcore.xcol4.s6)={vdd} v(xcore.xcol4.sb6)=0 v(xcore.xcol5.s6)=0 v(xcore.xcol5.sb6)={vdd}
+ v(xcore.xcol6.s6)=0 v(xcore.xcol6.sb6)={vdd} v(xcore.xcol7.s6)=0 v(xcore.xcol7.sb6)={vdd}
.ic v(xcore.xcol0.s7)={vdd} v(xcore.xcol0.sb7)=0 v(xcore.xcol1.s7)={vdd} v(xcore.xcol1.sb7)=0
+ v(xcore.xcol2.s7)=0 v(xcore.xcol2.sb7)={vdd} v(xcore.xcol3.s7)={vdd} v(xcore.xcol3.sb7)=0
+ v(xcore.xcol4.s7)={vdd} v(xcore.xcol4.sb7)=0 v(xcore.xcol5.s7)={vdd} v(xcore.xcol5.sb7)=0
+ v(xcore.xcol6.s7)=0 v(xcore.xcol6.sb7)={vdd} v(xcore.xcol7.s7)=0 v(xcore.xcol7.sb7)={vdd}
.ic v(xcore.xcol0.s8)={vdd} v(xcore.xcol0.sb8)=0 v(xcore.xcol1.s8)={vdd} v(xcore.xcol1.sb8)=0
+ v(xcore.xcol2.s8)={vdd} v(xcore.xcol2.sb8)=0 v(xcore.xcol3.s8)={vdd} v(xcore.xcol3.sb8)=0
+ v(xcore.xcol4.s8)={vdd} v(xcore.xcol4.sb8)=0 v(xcore.xcol5.s8)={vdd} v(xcore.xcol5.sb8)=0
+ v(xcore.xcol6.s8)=0 v(xcore.xcol6.sb8)={vdd} v(xcore.xcol7.s8)=0 v(xcore.xcol7.sb8)={vdd}
.ic v(xcore.xcol0.s9)=0 v(xcore.xcol0.sb9)={vdd} v(xcore.xcol1.s9)=0 v(xcore.xcol1.sb9)={vdd}
+ v(xcore.xcol2.s9)=0 v(xcore.xcol2.sb9)={vdd} v(xcore.xcol3.s9)={vdd} v(xcore.xcol3.sb9)=0
+ v(xcore.xcol4.s9)={vdd} v(xcore.xcol4.sb9)=0 v(xcore.xcol5.s9)={vdd} v(xcore.xcol5.sb9)=0
+ v(xcore.xcol6.s9)=0 v(xcore.xcol6.sb9)={vdd} v(xcore.xcol7.s9)=0 v(xcore.xcol7.sb9)={vdd}
.ic v(xcore.xcol0.s10)=0 v(xcore.xcol0.sb10)={vdd} v(xcore.xcol1.s10)=0 v(xcore.xcol1.sb10)={vdd}
+ v(xcore.xcol2.s10)={vdd} v(xcore.xcol2.sb10)=0 v(xcore.xcol3.s10)={vdd} v(xcore.xcol3.sb10)=0
+ v(xcore.xcol4.s10)={vdd} v(xcore.xcol4.sb10)=0 v(xcore.xcol5.s10)=0 v(xcore.xcol5.sb10)={vdd}
+ v(xcore.xcol6.s10)=0 v(xcore.xcol6.sb10)={vdd} v(xcore.xcol7.s10)=0 v(xcore.xcol7.sb10)={vdd}
.ic v(xcore.xcol0.s11)={vdd} v(xcore.xcol0.sb11)=0 v(xcore.xcol1.s11)={vdd} v(xcore.xcol1.sb11)=0
+ v(xcore.xcol2.s11)=0 v(xcore.xcol2.sb11)={vdd} v(xcore.xcol3.s11)={vdd} v(xcore.xcol3.sb11)=0
+ v(xcore.xcol4.s11)={vdd} v(xcore.xcol4.sb11)=0 v(xcore.xcol5.s11)={vdd} v(xcore.xcol5.sb11)=0
+ v(xcore.xcol6.s11)=0 v(xcore.xcol6.sb11)={vdd} v(xcore.xcol7.s11)=0 v(xcore.xcol7.sb11)={vdd}
.ic v(xcore.xcol0.s12)={vdd} v(xcore.xcol0.sb12)=0 v(xcore.xcol1.s12)={vdd} v(xcore.xcol1.sb12)=0
+ v(xcore.xcol2.s12)={vdd} v(xcore.xcol2.sb12)=0 v(xcore.xcol3.s12)={vdd} v(xcore.xcol3.sb12)=0
+ v(xcore.xcol4.s12)={vdd} v(xcore.xcol4.sb12)=0 v(xcore.xcol5.s12)={vdd} v(xcore.xcol5.sb12)=0
+ v(xcore.xcol6.s12)=0 v(xcore.xcol6.sb12)={vdd} v(xcore.xcol7.s12)=0 v(xcore.xcol7.sb12)={vdd}
.ic v(xcore.xcol0.s13)=0 v(xcore.xcol0.sb13)={vdd} v(xcore.xcol1.s13)=0 v(xcore.xcol1.sb13)={vdd}
+ v(xcore.xcol2.s13)=0 v(xcore.xcol2.sb13)={vdd} v(xcore.xcol3.s13)={vdd} v(xcore.xcol3.sb13)=0
+ v(xcore.xcol4.s13)={vdd} v(xcore.xcol4.sb13)=0 v(xcore.xcol5.s13)={vdd} v(xcore.xcol5.sb13)=0
+ v(xcore.xcol6.s13)=0 v(xcore.xcol6.sb13)={vdd} v(xcore.xcol7.s13)=0 v(xcore.xcol7.sb13)={vdd}
.ic v(xcore.xcol0.s14)=0 v(xcore.xcol0.sb14)={vdd} v(xcore.xcol1.s14)=0 v(xcore.xcol1.sb14)={vdd}
+ v(xcore.xcol2.s14)={vdd} v(xcore.xcol2.sb14)=0 v(xcore.xcol3.s14)={vdd} v(xcore.xcol3.sb14)=0
+ v(xcore.xcol4.s14)={vdd} v(xcore.xcol4.sb14)=0 v(xcore.xcol5.s14)=0 v(xcore.xcol5.sb14)={vdd}
+ v(xcore.xcol6.s14)=0 v(xcore.xcol6.sb14)={vdd} v(xcore.xcol7.s14)=0 v(xcore.xcol7.sb14)={vdd}
.ic v(xcore.xcol0.s15)={vdd} v(xcore.xcol0.sb15)=0 v(xcore.xcol1.s15)={vdd} v(xcore.xcol1.sb15)=0
+ v(xcore.xcol2.s15)=0 v(xcore.xcol2.sb15)={vdd} v(xcore.xcol3.s15)={vdd} v(xcore.xcol3.sb15)=0
+ v(xcore.xcol4.s15)={vdd} v(xcore.xcol4.sb15)=0 v(xcore.xcol5.s15)={vdd} v(xcore.xcol5.sb15)=0
+ v(xcore.xcol6.s15)=0 v(xcore.xcol6.sb15)={vdd} v(xcore.xcol7.s15)=0 v(xcore.xcol7.sb15)={vdd}
.ic v(VDDP)=0

.option method=gear trtol=1 reltol=5e-4 cshunt=1e-17

.control
save v(vdd) v(vddp) v(rdyi) v(arm) v(ready) v(evt0) v(evt1) v(evt2) v(evt3) v(evt4) v(evt5) v(evt6)
+ v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13) v(evt14) v(evt15) v(g0) v(g1) v(g2)
+ v(g3) v(g4) v(g5) v(g6) v(g7) v(xcore.wwl0) v(xcore.wwl1) v(xcore.wwl2) v(xcore.wwl3)
+ v(xcore.wwl4) v(xcore.wwl5) v(xcore.wwl6) v(xcore.wwl7) v(xcore.wwl8) v(xcore.wwl9) v(xcore.wwl10)
+ v(xcore.wwl11) v(xcore.wwl12) v(xcore.wwl13) v(xcore.wwl14) v(xcore.wwl15) v(xcore.xcol0.s0)
+ v(xcore.xcol0.sb0) v(xcore.xcol1.s0) v(xcore.xcol1.sb0) v(xcore.xcol2.s0) v(xcore.xcol2.sb0)
+ v(xcore.xcol3.s0) v(xcore.xcol3.sb0) v(xcore.xcol4.s0) v(xcore.xcol4.sb0) v(xcore.xcol5.s0)
+ v(xcore.xcol5.sb0) v(xcore.xcol6.s0) v(xcore.xcol6.sb0) v(xcore.xcol7.s0) v(xcore.xcol7.sb0)
+ v(xcore.xcol0.s1) v(xcore.xcol0.sb1) v(xcore.xcol1.s1) v(xcore.xcol1.sb1) v(xcore.xcol2.s1)
+ v(xcore.xcol2.sb1) v(xcore.xcol3.s1) v(xcore.xcol3.sb1) v(xcore.xcol4.s1) v(xcore.xcol4.sb1)
+ v(xcore.xcol5.s1) v(xcore.xcol5.sb1) v(xcore.xcol6.s1) v(xcore.xcol6.sb1) v(xcore.xcol7.s1)
+ v(xcore.xcol7.sb1) v(xcore.xcol0.s2) v(xcore.xcol0.sb2) v(xcore.xcol1.s2) v(xcore.xcol1.sb2)
+ v(xcore.xcol2.s2) v(xcore.xcol2.sb2) v(xcore.xcol3.s2) v(xcore.xcol3.sb2) v(xcore.xcol4.s2)
+ v(xcore.xcol4.sb2) v(xcore.xcol5.s2) v(xcore.xcol5.sb2) v(xcore.xcol6.s2) v(xcore.xcol6.sb2)
+ v(xcore.xcol7.s2) v(xcore.xcol7.sb2) v(xcore.xcol0.s3) v(xcore.xcol0.sb3) v(xcore.xcol1.s3)
+ v(xcore.xcol1.sb3) v(xcore.xcol2.s3) v(xcore.xcol2.sb3) v(xcore.xcol3.s3) v(xcore.xcol3.sb3)
+ v(xcore.xcol4.s3) v(xcore.xcol4.sb3) v(xcore.xcol5.s3) v(xcore.xcol5.sb3) v(xcore.xcol6.s3)
+ v(xcore.xcol6.sb3) v(xcore.xcol7.s3) v(xcore.xcol7.sb3) v(xcore.xcol0.s4) v(xcore.xcol0.sb4)
+ v(xcore.xcol1.s4) v(xcore.xcol1.sb4) v(xcore.xcol2.s4) v(xcore.xcol2.sb4) v(xcore.xcol3.s4)
+ v(xcore.xcol3.sb4) v(xcore.xcol4.s4) v(xcore.xcol4.sb4) v(xcore.xcol5.s4) v(xcore.xcol5.sb4)
+ v(xcore.xcol6.s4) v(xcore.xcol6.sb4) v(xcore.xcol7.s4) v(xcore.xcol7.sb4) v(xcore.xcol0.s5)
+ v(xcore.xcol0.sb5) v(xcore.xcol1.s5) v(xcore.xcol1.sb5) v(xcore.xcol2.s5) v(xcore.xcol2.sb5)
+ v(xcore.xcol3.s5) v(xcore.xcol3.sb5) v(xcore.xcol4.s5) v(xcore.xcol4.sb5) v(xcore.xcol5.s5)
+ v(xcore.xcol5.sb5) v(xcore.xcol6.s5) v(xcore.xcol6.sb5) v(xcore.xcol7.s5) v(xcore.xcol7.sb5)
+ v(xcore.xcol0.s6) v(xcore.xcol0.sb6) v(xcore.xcol1.s6) v(xcore.xcol1.sb6) v(xcore.xcol2.s6)
+ v(xcore.xcol2.sb6) v(xcore.xcol3.s6) v(xcore.xcol3.sb6) v(xcore.xcol4.s6) v(xcore.xcol4.sb6)
+ v(xcore.xcol5.s6) v(xcore.xcol5.sb6) v(xcore.xcol6.s6) v(xcore.xcol6.sb6) v(xcore.xcol7.s6)
+ v(xcore.xcol7.sb6) v(xcore.xcol0.s7) v(xcore.xcol0.sb7) v(xcore.xcol1.s7) v(xcore.xcol1.sb7)
+ v(xcore.xcol2.s7) v(xcore.xcol2.sb7) v(xcore.xcol3.s7) v(xcore.xcol3.sb7) v(xcore.xcol4.s7)
+ v(xcore.xcol4.sb7) v(xcore.xcol5.s7) v(xcore.xcol5.sb7) v(xcore.xcol6.s7) v(xcore.xcol6.sb7)
+ v(xcore.xcol7.s7) v(xcore.xcol7.sb7) v(xcore.xcol0.s8) v(xcore.xcol0.sb8) v(xcore.xcol1.s8)
+ v(xcore.xcol1.sb8) v(xcore.xcol2.s8) v(xcore.xcol2.sb8) v(xcore.xcol3.s8) v(xcore.xcol3.sb8)
+ v(xcore.xcol4.s8) v(xcore.xcol4.sb8) v(xcore.xcol5.s8) v(xcore.xcol5.sb8) v(xcore.xcol6.s8)
+ v(xcore.xcol6.sb8) v(xcore.xcol7.s8) v(xcore.xcol7.sb8) v(xcore.xcol0.s9) v(xcore.xcol0.sb9)
+ v(xcore.xcol1.s9) v(xcore.xcol1.sb9) v(xcore.xcol2.s9) v(xcore.xcol2.sb9) v(xcore.xcol3.s9)
+ v(xcore.xcol3.sb9) v(xcore.xcol4.s9) v(xcore.xcol4.sb9) v(xcore.xcol5.s9) v(xcore.xcol5.sb9)
+ v(xcore.xcol6.s9) v(xcore.xcol6.sb9) v(xcore.xcol7.s9) v(xcore.xcol7.sb9) v(xcore.xcol0.s10)
+ v(xcore.xcol0.sb10) v(xcore.xcol1.s10) v(xcore.xcol1.sb10) v(xcore.xcol2.s10) v(xcore.xcol2.sb10)
+ v(xcore.xcol3.s10) v(xcore.xcol3.sb10) v(xcore.xcol4.s10) v(xcore.xcol4.sb10) v(xcore.xcol5.s10)
+ v(xcore.xcol5.sb10) v(xcore.xcol6.s10) v(xcore.xcol6.sb10) v(xcore.xcol7.s10) v(xcore.xcol7.sb10)
+ v(xcore.xcol0.s11) v(xcore.xcol0.sb11) v(xcore.xcol1.s11) v(xcore.xcol1.sb11) v(xcore.xcol2.s11)
+ v(xcore.xcol2.sb11) v(xcore.xcol3.s11) v(xcore.xcol3.sb11) v(xcore.xcol4.s11) v(xcore.xcol4.sb11)
+ v(xcore.xcol5.s11) v(xcore.xcol5.sb11) v(xcore.xcol6.s11) v(xcore.xcol6.sb11) v(xcore.xcol7.s11)
+ v(xcore.xcol7.sb11) v(xcore.xcol0.s12) v(xcore.xcol0.sb12) v(xcore.xcol1.s12) v(xcore.xcol1.sb12)
+ v(xcore.xcol2.s12) v(xcore.xcol2.sb12) v(xcore.xcol3.s12) v(xcore.xcol3.sb12) v(xcore.xcol4.s12)
+ v(xcore.xcol4.sb12) v(xcore.xcol5.s12) v(xcore.xcol5.sb12) v(xcore.xcol6.s12) v(xcore.xcol6.sb12)
+ v(xcore.xcol7.s12) v(xcore.xcol7.sb12) v(xcore.xcol0.s13) v(xcore.xcol0.sb13) v(xcore.xcol1.s13)
+ v(xcore.xcol1.sb13) v(xcore.xcol2.s13) v(xcore.xcol2.sb13) v(xcore.xcol3.s13) v(xcore.xcol3.sb13)
+ v(xcore.xcol4.s13) v(xcore.xcol4.sb13) v(xcore.xcol5.s13) v(xcore.xcol5.sb13) v(xcore.xcol6.s13)
+ v(xcore.xcol6.sb13) v(xcore.xcol7.s13) v(xcore.xcol7.sb13) v(xcore.xcol0.s14) v(xcore.xcol0.sb14)
+ v(xcore.xcol1.s14) v(xcore.xcol1.sb14) v(xcore.xcol2.s14) v(xcore.xcol2.sb14) v(xcore.xcol3.s14)
+ v(xcore.xcol3.sb14) v(xcore.xcol4.s14) v(xcore.xcol4.sb14) v(xcore.xcol5.s14) v(xcore.xcol5.sb14)
+ v(xcore.xcol6.s14) v(xcore.xcol6.sb14) v(xcore.xcol7.s14) v(xcore.xcol7.sb14) v(xcore.xcol0.s15)
+ v(xcore.xcol0.sb15) v(xcore.xcol1.s15) v(xcore.xcol1.sb15) v(xcore.xcol2.s15) v(xcore.xcol2.sb15)
+ v(xcore.xcol3.s15) v(xcore.xcol3.sb15) v(xcore.xcol4.s15) v(xcore.xcol4.sb15) v(xcore.xcol5.s15)
+ v(xcore.xcol5.sb15) v(xcore.xcol6.s15) v(xcore.xcol6.sb15) v(xcore.xcol7.s15) v(xcore.xcol7.sb15)
tran 0.5n 176.5n 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata arm.dat v(vdd) v(vddp) v(rdyi) v(arm) v(ready) v(evt0) v(evt1) v(evt2) v(evt3) v(evt4)
+ v(evt5) v(evt6) v(evt7) v(evt8) v(evt9) v(evt10) v(evt11) v(evt12) v(evt13) v(evt14) v(evt15)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(xcore.wwl0) v(xcore.wwl1) v(xcore.wwl2)
+ v(xcore.wwl3) v(xcore.wwl4) v(xcore.wwl5) v(xcore.wwl6) v(xcore.wwl7) v(xcore.wwl8) v(xcore.wwl9)
+ v(xcore.wwl10) v(xcore.wwl11) v(xcore.wwl12) v(xcore.wwl13) v(xcore.wwl14) v(xcore.wwl15)
+ v(xcore.xcol0.s0) v(xcore.xcol0.sb0) v(xcore.xcol1.s0) v(xcore.xcol1.sb0) v(xcore.xcol2.s0)
+ v(xcore.xcol2.sb0) v(xcore.xcol3.s0) v(xcore.xcol3.sb0) v(xcore.xcol4.s0) v(xcore.xcol4.sb0)
+ v(xcore.xcol5.s0) v(xcore.xcol5.sb0) v(xcore.xcol6.s0) v(xcore.xcol6.sb0) v(xcore.xcol7.s0)
+ v(xcore.xcol7.sb0) v(xcore.xcol0.s1) v(xcore.xcol0.sb1) v(xcore.xcol1.s1) v(xcore.xcol1.sb1)
+ v(xcore.xcol2.s1) v(xcore.xcol2.sb1) v(xcore.xcol3.s1) v(xcore.xcol3.sb1) v(xcore.xcol4.s1)
+ v(xcore.xcol4.sb1) v(xcore.xcol5.s1) v(xcore.xcol5.sb1) v(xcore.xcol6.s1) v(xcore.xcol6.sb1)
+ v(xcore.xcol7.s1) v(xcore.xcol7.sb1) v(xcore.xcol0.s2) v(xcore.xcol0.sb2) v(xcore.xcol1.s2)
+ v(xcore.xcol1.sb2) v(xcore.xcol2.s2) v(xcore.xcol2.sb2) v(xcore.xcol3.s2) v(xcore.xcol3.sb2)
+ v(xcore.xcol4.s2) v(xcore.xcol4.sb2) v(xcore.xcol5.s2) v(xcore.xcol5.sb2) v(xcore.xcol6.s2)
+ v(xcore.xcol6.sb2) v(xcore.xcol7.s2) v(xcore.xcol7.sb2) v(xcore.xcol0.s3) v(xcore.xcol0.sb3)
+ v(xcore.xcol1.s3) v(xcore.xcol1.sb3) v(xcore.xcol2.s3) v(xcore.xcol2.sb3) v(xcore.xcol3.s3)
+ v(xcore.xcol3.sb3) v(xcore.xcol4.s3) v(xcore.xcol4.sb3) v(xcore.xcol5.s3) v(xcore.xcol5.sb3)
+ v(xcore.xcol6.s3) v(xcore.xcol6.sb3) v(xcore.xcol7.s3) v(xcore.xcol7.sb3) v(xcore.xcol0.s4)
+ v(xcore.xcol0.sb4) v(xcore.xcol1.s4) v(xcore.xcol1.sb4) v(xcore.xcol2.s4) v(xcore.xcol2.sb4)
+ v(xcore.xcol3.s4) v(xcore.xcol3.sb4) v(xcore.xcol4.s4) v(xcore.xcol4.sb4) v(xcore.xcol5.s4)
+ v(xcore.xcol5.sb4) v(xcore.xcol6.s4) v(xcore.xcol6.sb4) v(xcore.xcol7.s4) v(xcore.xcol7.sb4)
+ v(xcore.xcol0.s5) v(xcore.xcol0.sb5) v(xcore.xcol1.s5) v(xcore.xcol1.sb5) v(xcore.xcol2.s5)
+ v(xcore.xcol2.sb5) v(xcore.xcol3.s5) v(xcore.xcol3.sb5) v(xcore.xcol4.s5) v(xcore.xcol4.sb5)
+ v(xcore.xcol5.s5) v(xcore.xcol5.sb5) v(xcore.xcol6.s5) v(xcore.xcol6.sb5) v(xcore.xcol7.s5)
+ v(xcore.xcol7.sb5) v(xcore.xcol0.s6) v(xcore.xcol0.sb6) v(xcore.xcol1.s6) v(xcore.xcol1.sb6)
+ v(xcore.xcol2.s6) v(xcore.xcol2.sb6) v(xcore.xcol3.s6) v(xcore.xcol3.sb6) v(xcore.xcol4.s6)
+ v(xcore.xcol4.sb6) v(xcore.xcol5.s6) v(xcore.xcol5.sb6) v(xcore.xcol6.s6) v(xcore.xcol6.sb6)
+ v(xcore.xcol7.s6) v(xcore.xcol7.sb6) v(xcore.xcol0.s7) v(xcore.xcol0.sb7) v(xcore.xcol1.s7)
+ v(xcore.xcol1.sb7) v(xcore.xcol2.s7) v(xcore.xcol2.sb7) v(xcore.xcol3.s7) v(xcore.xcol3.sb7)
+ v(xcore.xcol4.s7) v(xcore.xcol4.sb7) v(xcore.xcol5.s7) v(xcore.xcol5.sb7) v(xcore.xcol6.s7)
+ v(xcore.xcol6.sb7) v(xcore.xcol7.s7) v(xcore.xcol7.sb7) v(xcore.xcol0.s8) v(xcore.xcol0.sb8)
+ v(xcore.xcol1.s8) v(xcore.xcol1.sb8) v(xcore.xcol2.s8) v(xcore.xcol2.sb8) v(xcore.xcol3.s8)
+ v(xcore.xcol3.sb8) v(xcore.xcol4.s8) v(xcore.xcol4.sb8) v(xcore.xcol5.s8) v(xcore.xcol5.sb8)
+ v(xcore.xcol6.s8) v(xcore.xcol6.sb8) v(xcore.xcol7.s8) v(xcore.xcol7.sb8) v(xcore.xcol0.s9)
+ v(xcore.xcol0.sb9) v(xcore.xcol1.s9) v(xcore.xcol1.sb9) v(xcore.xcol2.s9) v(xcore.xcol2.sb9)
+ v(xcore.xcol3.s9) v(xcore.xcol3.sb9) v(xcore.xcol4.s9) v(xcore.xcol4.sb9) v(xcore.xcol5.s9)
+ v(xcore.xcol5.sb9) v(xcore.xcol6.s9) v(xcore.xcol6.sb9) v(xcore.xcol7.s9) v(xcore.xcol7.sb9)
+ v(xcore.xcol0.s10) v(xcore.xcol0.sb10) v(xcore.xcol1.s10) v(xcore.xcol1.sb10) v(xcore.xcol2.s10)
+ v(xcore.xcol2.sb10) v(xcore.xcol3.s10) v(xcore.xcol3.sb10) v(xcore.xcol4.s10) v(xcore.xcol4.sb10)
+ v(xcore.xcol5.s10) v(xcore.xcol5.sb10) v(xcore.xcol6.s10) v(xcore.xcol6.sb10) v(xcore.xcol7.s10)
+ v(xcore.xcol7.sb10) v(xcore.xcol0.s11) v(xcore.xcol0.sb11) v(xcore.xcol1.s11) v(xcore.xcol1.sb11)
+ v(xcore.xcol2.s11) v(xcore.xcol2.sb11) v(xcore.xcol3.s11) v(xcore.xcol3.sb11) v(xcore.xcol4.s11)
+ v(xcore.xcol4.sb11) v(xcore.xcol5.s11) v(xcore.xcol5.sb11) v(xcore.xcol6.s11) v(xcore.xcol6.sb11)
+ v(xcore.xcol7.s11) v(xcore.xcol7.sb11) v(xcore.xcol0.s12) v(xcore.xcol0.sb12) v(xcore.xcol1.s12)
+ v(xcore.xcol1.sb12) v(xcore.xcol2.s12) v(xcore.xcol2.sb12) v(xcore.xcol3.s12) v(xcore.xcol3.sb12)
+ v(xcore.xcol4.s12) v(xcore.xcol4.sb12) v(xcore.xcol5.s12) v(xcore.xcol5.sb12) v(xcore.xcol6.s12)
+ v(xcore.xcol6.sb12) v(xcore.xcol7.s12) v(xcore.xcol7.sb12) v(xcore.xcol0.s13) v(xcore.xcol0.sb13)
+ v(xcore.xcol1.s13) v(xcore.xcol1.sb13) v(xcore.xcol2.s13) v(xcore.xcol2.sb13) v(xcore.xcol3.s13)
+ v(xcore.xcol3.sb13) v(xcore.xcol4.s13) v(xcore.xcol4.sb13) v(xcore.xcol5.s13) v(xcore.xcol5.sb13)
+ v(xcore.xcol6.s13) v(xcore.xcol6.sb13) v(xcore.xcol7.s13) v(xcore.xcol7.sb13) v(xcore.xcol0.s14)
+ v(xcore.xcol0.sb14) v(xcore.xcol1.s14) v(xcore.xcol1.sb14) v(xcore.xcol2.s14) v(xcore.xcol2.sb14)
+ v(xcore.xcol3.s14) v(xcore.xcol3.sb14) v(xcore.xcol4.s14) v(xcore.xcol4.sb14) v(xcore.xcol5.s14)
+ v(xcore.xcol5.sb14) v(xcore.xcol6.s14) v(xcore.xcol6.sb14) v(xcore.xcol7.s14) v(xcore.xcol7.sb14)
+ v(xcore.xcol0.s15) v(xcore.xcol0.sb15) v(xcore.xcol1.s15) v(xcore.xcol1.sb15) v(xcore.xcol2.s15)
+ v(xcore.xcol2.sb15) v(xcore.xcol3.s15) v(xcore.xcol3.sb15) v(xcore.xcol4.s15) v(xcore.xcol4.sb15)
+ v(xcore.xcol5.s15) v(xcore.xcol5.sb15) v(xcore.xcol6.s15) v(xcore.xcol6.sb15) v(xcore.xcol7.s15)
+ v(xcore.xcol7.sb15)
.endc
.end
