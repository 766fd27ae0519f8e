* column: a pattern written and read back through one column slice
* ==========================================================================
*  column.sp   write and read-back of all sixteen words of dg_column
* ==========================================================================

.include $ROOT/blocks/dg_ladder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd}

* Gear steps without KLU, as in the macro decks
.option method=gear

* Each pass writes one word every 3 ns through the column's own driver,
* then reads the sixteen words every 10 ns at code 1000 (T8 selected).
* Pass 2 writes the complement of pass 1, so every cell holds both levels.
*
*   pattern of pass 1, words 0 to 15   1 0 0 1 0 1 1 0 1 1 0 0 0 1 0 1
*   write slot k    G at 3k+0.2, WWLk from 3k+0.8 to 3k+2.3
*   read k          PRE_N off at 48+10k, RWLk from +0.3 to +2.3,
*                   SAE from +0.75 to +2.3, D sampled at +9.5
*   pass length     208 ns
*
* SAE rises 0.45 ns after RWL at the sources. The macro's read timing
* leaves the bitline 0.35 ns at ff and 0.8 ns at ss, so this is near its
* shortest.

* ==========================================================================
*  Supplies
* ==========================================================================

VDD   VDD  0 {vdd}
VDDP  VDDP 0 {vdd}

* ==========================================================================
*  Column and the ladder taps
* ==========================================================================

Xdut WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 VDDP D VDD VDDP 0 dg_column
Xlad VDDP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder

* every cell starts opposite to pass 1
.ic v(xdut.s0)=0 v(xdut.sb0)={vdd}
.ic v(xdut.s1)={vdd} v(xdut.sb1)=0
.ic v(xdut.s2)={vdd} v(xdut.sb2)=0
.ic v(xdut.s3)=0 v(xdut.sb3)={vdd}
.ic v(xdut.s4)={vdd} v(xdut.sb4)=0
.ic v(xdut.s5)=0 v(xdut.sb5)={vdd}
.ic v(xdut.s6)=0 v(xdut.sb6)={vdd}
.ic v(xdut.s7)={vdd} v(xdut.sb7)=0
.ic v(xdut.s8)=0 v(xdut.sb8)={vdd}
.ic v(xdut.s9)=0 v(xdut.sb9)={vdd}
.ic v(xdut.s10)={vdd} v(xdut.sb10)=0
.ic v(xdut.s11)={vdd} v(xdut.sb11)=0
.ic v(xdut.s12)={vdd} v(xdut.sb12)=0
.ic v(xdut.s13)=0 v(xdut.sb13)={vdd}
.ic v(xdut.s14)={vdd} v(xdut.sb14)=0
.ic v(xdut.s15)=0 v(xdut.sb15)={vdd}

* ==========================================================================
*  Write inputs: G and CAL through 1 kOhm, word lines through kit inverters
* ==========================================================================

VG    GS   0 PWL(0n 0 0.175n 0 0.225n {vdd} 3.175n {vdd} 3.225n 0 9.175n 0 9.225n {vdd} 12.175n {vdd}
+ 12.225n 0 15.175n 0 15.225n {vdd} 21.175n {vdd} 21.225n 0 24.175n 0 24.225n {vdd}
+ 30.175n {vdd} 30.225n 0 39.175n 0 39.225n {vdd} 42.175n {vdd} 42.225n 0 45.175n 0
+ 45.225n {vdd} 208.175n {vdd} 208.225n 0 211.175n 0 211.225n {vdd} 217.175n {vdd}
+ 217.225n 0 220.175n 0 220.225n {vdd} 223.175n {vdd} 223.225n 0 229.175n 0 229.225n {vdd}
+ 232.175n {vdd} 232.225n 0 238.175n 0 238.225n {vdd} 247.175n {vdd} 247.225n 0 250.175n 0
+ 250.225n {vdd} 253.175n {vdd} 253.225n 0 416n 0)
RG    GS   G    1k
CG    G    0    5f
VCAL  CALS 0 0
RCAL  CALS CAL  1k
XLC1  VDDP CAL VDDP VDDP sg13_lv_pmos w=21u l=0.13u
XLC2  0    CAL 0    0    sg13_lv_nmos w=2.1u l=0.13u

VWWL0  WWLS0  0 PULSE({vdd} 0 0.775n 50p 50p 1.45n 208n)
VWWL1  WWLS1  0 PULSE({vdd} 0 3.775n 50p 50p 1.45n 208n)
VWWL2  WWLS2  0 PULSE({vdd} 0 6.775n 50p 50p 1.45n 208n)
VWWL3  WWLS3  0 PULSE({vdd} 0 9.775n 50p 50p 1.45n 208n)
VWWL4  WWLS4  0 PULSE({vdd} 0 12.775n 50p 50p 1.45n 208n)
VWWL5  WWLS5  0 PULSE({vdd} 0 15.775n 50p 50p 1.45n 208n)
VWWL6  WWLS6  0 PULSE({vdd} 0 18.775n 50p 50p 1.45n 208n)
VWWL7  WWLS7  0 PULSE({vdd} 0 21.775n 50p 50p 1.45n 208n)
VWWL8  WWLS8  0 PULSE({vdd} 0 24.775n 50p 50p 1.45n 208n)
VWWL9  WWLS9  0 PULSE({vdd} 0 27.775n 50p 50p 1.45n 208n)
VWWL10 WWLS10 0 PULSE({vdd} 0 30.775n 50p 50p 1.45n 208n)
VWWL11 WWLS11 0 PULSE({vdd} 0 33.775n 50p 50p 1.45n 208n)
VWWL12 WWLS12 0 PULSE({vdd} 0 36.775n 50p 50p 1.45n 208n)
VWWL13 WWLS13 0 PULSE({vdd} 0 39.775n 50p 50p 1.45n 208n)
VWWL14 WWLS14 0 PULSE({vdd} 0 42.775n 50p 50p 1.45n 208n)
VWWL15 WWLS15 0 PULSE({vdd} 0 45.775n 50p 50p 1.45n 208n)
XIW0  WWL0  WWLS0  VDDP 0 sg13g2_inv_2
XIW1  WWL1  WWLS1  VDDP 0 sg13g2_inv_2
XIW2  WWL2  WWLS2  VDDP 0 sg13g2_inv_2
XIW3  WWL3  WWLS3  VDDP 0 sg13g2_inv_2
XIW4  WWL4  WWLS4  VDDP 0 sg13g2_inv_2
XIW5  WWL5  WWLS5  VDDP 0 sg13g2_inv_2
XIW6  WWL6  WWLS6  VDDP 0 sg13g2_inv_2
XIW7  WWL7  WWLS7  VDDP 0 sg13g2_inv_2
XIW8  WWL8  WWLS8  VDDP 0 sg13g2_inv_2
XIW9  WWL9  WWLS9  VDDP 0 sg13g2_inv_2
XIW10 WWL10 WWLS10 VDDP 0 sg13g2_inv_2
XIW11 WWL11 WWLS11 VDDP 0 sg13g2_inv_2
XIW12 WWL12 WWLS12 VDDP 0 sg13g2_inv_2
XIW13 WWL13 WWLS13 VDDP 0 sg13g2_inv_2
XIW14 WWL14 WWLS14 VDDP 0 sg13g2_inv_2
XIW15 WWL15 WWLS15 VDDP 0 sg13g2_inv_2

* ==========================================================================
*  Read inputs through kit inverters, code 1000 through 1 kOhm
* ==========================================================================

VRWL0  RWLS0  0 PULSE({vdd} 0 48.275n 50p 50p 1.95n 208n)
VRWL1  RWLS1  0 PULSE({vdd} 0 58.275n 50p 50p 1.95n 208n)
VRWL2  RWLS2  0 PULSE({vdd} 0 68.275n 50p 50p 1.95n 208n)
VRWL3  RWLS3  0 PULSE({vdd} 0 78.275n 50p 50p 1.95n 208n)
VRWL4  RWLS4  0 PULSE({vdd} 0 88.275n 50p 50p 1.95n 208n)
VRWL5  RWLS5  0 PULSE({vdd} 0 98.275n 50p 50p 1.95n 208n)
VRWL6  RWLS6  0 PULSE({vdd} 0 108.275n 50p 50p 1.95n 208n)
VRWL7  RWLS7  0 PULSE({vdd} 0 118.275n 50p 50p 1.95n 208n)
VRWL8  RWLS8  0 PULSE({vdd} 0 128.275n 50p 50p 1.95n 208n)
VRWL9  RWLS9  0 PULSE({vdd} 0 138.275n 50p 50p 1.95n 208n)
VRWL10 RWLS10 0 PULSE({vdd} 0 148.275n 50p 50p 1.95n 208n)
VRWL11 RWLS11 0 PULSE({vdd} 0 158.275n 50p 50p 1.95n 208n)
VRWL12 RWLS12 0 PULSE({vdd} 0 168.275n 50p 50p 1.95n 208n)
VRWL13 RWLS13 0 PULSE({vdd} 0 178.275n 50p 50p 1.95n 208n)
VRWL14 RWLS14 0 PULSE({vdd} 0 188.275n 50p 50p 1.95n 208n)
VRWL15 RWLS15 0 PULSE({vdd} 0 198.275n 50p 50p 1.95n 208n)
XIR0  RWL0  RWLS0  VDDP 0 sg13g2_inv_1
XIR1  RWL1  RWLS1  VDDP 0 sg13g2_inv_1
XIR2  RWL2  RWLS2  VDDP 0 sg13g2_inv_1
XIR3  RWL3  RWLS3  VDDP 0 sg13g2_inv_1
XIR4  RWL4  RWLS4  VDDP 0 sg13g2_inv_1
XIR5  RWL5  RWLS5  VDDP 0 sg13g2_inv_1
XIR6  RWL6  RWLS6  VDDP 0 sg13g2_inv_1
XIR7  RWL7  RWLS7  VDDP 0 sg13g2_inv_1
XIR8  RWL8  RWLS8  VDDP 0 sg13g2_inv_1
XIR9  RWL9  RWLS9  VDDP 0 sg13g2_inv_1
XIR10 RWL10 RWLS10 VDDP 0 sg13g2_inv_1
XIR11 RWL11 RWLS11 VDDP 0 sg13g2_inv_1
XIR12 RWL12 RWLS12 VDDP 0 sg13g2_inv_1
XIR13 RWL13 RWLS13 VDDP 0 sg13g2_inv_1
XIR14 RWL14 RWLS14 VDDP 0 sg13g2_inv_1
XIR15 RWL15 RWLS15 VDDP 0 sg13g2_inv_1

VPRE  PRES 0 PWL(0n {vdd} 47.975n {vdd} 48.025n 0 50.475n 0 50.525n {vdd} 57.975n {vdd} 58.025n 0
+ 60.475n 0 60.525n {vdd} 67.975n {vdd} 68.025n 0 70.475n 0 70.525n {vdd} 77.975n {vdd}
+ 78.025n 0 80.475n 0 80.525n {vdd} 87.975n {vdd} 88.025n 0 90.475n 0 90.525n {vdd}
+ 97.975n {vdd} 98.025n 0 100.475n 0 100.525n {vdd} 107.975n {vdd} 108.025n 0 110.475n 0
+ 110.525n {vdd} 117.975n {vdd} 118.025n 0 120.475n 0 120.525n {vdd} 127.975n {vdd}
+ 128.025n 0 130.475n 0 130.525n {vdd} 137.975n {vdd} 138.025n 0 140.475n 0 140.525n {vdd}
+ 147.975n {vdd} 148.025n 0 150.475n 0 150.525n {vdd} 157.975n {vdd} 158.025n 0 160.475n 0
+ 160.525n {vdd} 167.975n {vdd} 168.025n 0 170.475n 0 170.525n {vdd} 177.975n {vdd}
+ 178.025n 0 180.475n 0 180.525n {vdd} 187.975n {vdd} 188.025n 0 190.475n 0 190.525n {vdd}
+ 197.975n {vdd} 198.025n 0 200.475n 0 200.525n {vdd} 208n {vdd}) r=0
XIP   PRE_N PRES VDDP 0 sg13g2_inv_2
VSAE  SAES 0 PWL(0n {vdd} 48.725n {vdd} 48.775n 0 50.275n 0 50.325n {vdd} 58.725n {vdd} 58.775n 0
+ 60.275n 0 60.325n {vdd} 68.725n {vdd} 68.775n 0 70.275n 0 70.325n {vdd} 78.725n {vdd}
+ 78.775n 0 80.275n 0 80.325n {vdd} 88.725n {vdd} 88.775n 0 90.275n 0 90.325n {vdd}
+ 98.725n {vdd} 98.775n 0 100.275n 0 100.325n {vdd} 108.725n {vdd} 108.775n 0 110.275n 0
+ 110.325n {vdd} 118.725n {vdd} 118.775n 0 120.275n 0 120.325n {vdd} 128.725n {vdd}
+ 128.775n 0 130.275n 0 130.325n {vdd} 138.725n {vdd} 138.775n 0 140.275n 0 140.325n {vdd}
+ 148.725n {vdd} 148.775n 0 150.275n 0 150.325n {vdd} 158.725n {vdd} 158.775n 0 160.275n 0
+ 160.325n {vdd} 168.725n {vdd} 168.775n 0 170.275n 0 170.325n {vdd} 178.725n {vdd}
+ 178.775n 0 180.275n 0 180.325n {vdd} 188.725n {vdd} 188.775n 0 190.275n 0 190.325n {vdd}
+ 198.725n {vdd} 198.775n 0 200.275n 0 200.325n {vdd} 208n {vdd}) r=0
XIS   SAE SAES VDDP 0 sg13g2_inv_4
VCSW  CSWS 0 0
XIC   CALSW_N CSWS VDDP 0 sg13g2_inv_2

VC1   CHI  0 {vdd}
RC0   0    C0   1k
RC1   0    C1   1k
RC2   0    C2   1k
RC3   CHI  C3   1k
RCN0  CHI  CN0  1k
RCN1  CHI  CN1  1k
RCN2  CHI  CN2  1k
RCN3  0    CN3  1k

* ==========================================================================
*  Loads of the other seven columns and the wires between them
* ==========================================================================

XLW0  0 WWL0  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW0   WWL0  0 6f
XLW1  0 WWL1  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW1   WWL1  0 6f
XLW2  0 WWL2  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW2   WWL2  0 6f
XLW3  0 WWL3  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW3   WWL3  0 6f
XLW4  0 WWL4  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW4   WWL4  0 6f
XLW5  0 WWL5  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW5   WWL5  0 6f
XLW6  0 WWL6  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW6   WWL6  0 6f
XLW7  0 WWL7  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW7   WWL7  0 6f
XLW8  0 WWL8  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW8   WWL8  0 6f
XLW9  0 WWL9  0 0 sg13_lv_nmos w=2.8u l=0.13u
CW9   WWL9  0 6f
XLW10 0 WWL10 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW10  WWL10 0 6f
XLW11 0 WWL11 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW11  WWL11 0 6f
XLW12 0 WWL12 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW12  WWL12 0 6f
XLW13 0 WWL13 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW13  WWL13 0 6f
XLW14 0 WWL14 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW14  WWL14 0 6f
XLW15 0 WWL15 0 0 sg13_lv_nmos w=2.8u l=0.13u
CW15  WWL15 0 6f
XLR0  0 RWL0  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR0   RWL0  0 6f
XLR1  0 RWL1  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR1   RWL1  0 6f
XLR2  0 RWL2  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR2   RWL2  0 6f
XLR3  0 RWL3  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR3   RWL3  0 6f
XLR4  0 RWL4  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR4   RWL4  0 6f
XLR5  0 RWL5  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR5   RWL5  0 6f
XLR6  0 RWL6  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR6   RWL6  0 6f
XLR7  0 RWL7  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR7   RWL7  0 6f
XLR8  0 RWL8  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR8   RWL8  0 6f
XLR9  0 RWL9  0 0 sg13_lv_nmos w=2.1u l=0.13u
CR9   RWL9  0 6f
XLR10 0 RWL10 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR10  RWL10 0 6f
XLR11 0 RWL11 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR11  RWL11 0 6f
XLR12 0 RWL12 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR12  RWL12 0 6f
XLR13 0 RWL13 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR13  RWL13 0 6f
XLR14 0 RWL14 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR14  RWL14 0 6f
XLR15 0 RWL15 0 0 sg13_lv_nmos w=2.1u l=0.13u
CR15  RWL15 0 6f
XLS1  0    SAE     0    0    sg13_lv_nmos w=3.5u  l=0.13u
XLS2  VDDP SAE     VDDP VDDP sg13_lv_pmos w=14u   l=0.13u
CWS   SAE     0 20f
XLP   VDDP PRE_N   VDDP VDDP sg13_lv_pmos w=1.05u l=0.13u
CWP   PRE_N   0 20f
XLK   VDDP CALSW_N VDDP VDDP sg13_lv_pmos w=2.1u  l=0.13u
CWK   CALSW_N 0 20f
CT0  T0  0 19f
CT1  T1  0 19f
CT2  T2  0 19f
CT3  T3  0 19f
CT4  T4  0 19f
CT5  T5  0 19f
CT6  T6  0 19f
CT7  T7  0 19f
CT8  T8  0 19f
CT9  T9  0 19f
CT10 T10 0 19f
CT11 T11 0 19f
CT12 T12 0 19f
CT13 T13 0 19f
CT14 T14 0 19f
CT15 T15 0 19f

* D drives two XOR inputs of the converter
XX0   Y0 D 0 VDDP 0 sg13g2_xor2_1
XX1   Y1 D 0 VDDP 0 sg13g2_xor2_1
CWD   D  0 5f

* ==========================================================================
*  Checks
* ==========================================================================

* A cell that was not written, a D level between the rails, a read of 1
* that left RBL high and a read without an SAE edge all count as bit errors,
* so a pattern that was never written or read cannot pass. margin_mv is the
* least distance of RBL from TAP, the right way, when SAE crosses half VDD.
.control
save v(d) v(sae) v(xdut.rbl) v(xdut.tap) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8)
+ v(xdut.s9) v(xdut.s10) v(xdut.s11) v(xdut.s12) v(xdut.s13)
+ v(xdut.s14) v(xdut.s15)
tran 50p 416n 0 0.2n

* storage nodes at the end of each write phase
meas tran q0 find v(xdut.s0) at=47.5n
meas tran q1 find v(xdut.s1) at=47.5n
meas tran q2 find v(xdut.s2) at=47.5n
meas tran q3 find v(xdut.s3) at=47.5n
meas tran q4 find v(xdut.s4) at=47.5n
meas tran q5 find v(xdut.s5) at=47.5n
meas tran q6 find v(xdut.s6) at=47.5n
meas tran q7 find v(xdut.s7) at=47.5n
meas tran q8 find v(xdut.s8) at=47.5n
meas tran q9 find v(xdut.s9) at=47.5n
meas tran q10 find v(xdut.s10) at=47.5n
meas tran q11 find v(xdut.s11) at=47.5n
meas tran q12 find v(xdut.s12) at=47.5n
meas tran q13 find v(xdut.s13) at=47.5n
meas tran q14 find v(xdut.s14) at=47.5n
meas tran q15 find v(xdut.s15) at=47.5n
meas tran q16 find v(xdut.s0) at=255.5n
meas tran q17 find v(xdut.s1) at=255.5n
meas tran q18 find v(xdut.s2) at=255.5n
meas tran q19 find v(xdut.s3) at=255.5n
meas tran q20 find v(xdut.s4) at=255.5n
meas tran q21 find v(xdut.s5) at=255.5n
meas tran q22 find v(xdut.s6) at=255.5n
meas tran q23 find v(xdut.s7) at=255.5n
meas tran q24 find v(xdut.s8) at=255.5n
meas tran q25 find v(xdut.s9) at=255.5n
meas tran q26 find v(xdut.s10) at=255.5n
meas tran q27 find v(xdut.s11) at=255.5n
meas tran q28 find v(xdut.s12) at=255.5n
meas tran q29 find v(xdut.s13) at=255.5n
meas tran q30 find v(xdut.s14) at=255.5n
meas tran q31 find v(xdut.s15) at=255.5n

compose pattern values 1 0 0 1 0 1 1 0 1 1 0 0 0 1 0 1
let write_errors = 0
let read_errors = 0
let read_misses = 0
let reads = 0
let margin_mv = 1000
let half = 0.5*vdd
let high = 0.8*vdd
let low = 0.2*vdd
foreach pass 0 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = abs(pattern[$k] - $pass)
    let t_read = $pass*208n + 48n + $k*10n
    let t_rwl = t_read + 0.3n
    let t_sae = t_read + 2.3n
    let t_d = t_read + 9.5n
    let d_read = -1
    let rbl_min = -1
    let t_fire = -1
    meas tran d_read find v(d) at=$&t_d
    meas tran rbl_min min v(xdut.rbl) from=$&t_rwl to=$&t_sae
    meas tran t_fire when v(sae)=$&half rise=1 from=$&t_rwl to=$&t_sae
    meas tran rbl_fire find v(xdut.rbl) at=$&t_fire
    meas tran tap_fire find v(xdut.tap) at=$&t_fire
    if bit > 0.5
      let margin_mv = min(margin_mv, 1000*(tap_fire - rbl_fire))
    else
      let margin_mv = min(margin_mv, 1000*(rbl_fire - tap_fire))
    end
    let word = $pass*16 + $k
    set word = "$&word"
    let q_written = q$word
    if (bit > 0.5 and q_written < high) or (bit < 0.5 and q_written > low)
      let write_errors = write_errors + 1
    end
    if (d_read > low and d_read < high) or (bit > 0.5 and d_read < high) or (bit < 0.5 and d_read > low) or d_read < -0.5
      let read_errors = read_errors + 1
    end
    if (bit > 0.5 and rbl_min > 0.5*vdd) or rbl_min < -0.5 or t_fire < 0
      let read_misses = read_misses + 1
    end
    let reads = reads + 1
  end
end
let bit_errors = write_errors + read_errors + read_misses + 32 - reads
echo "write_errors = $&write_errors"
echo "read_errors = $&read_errors"
echo "read_misses = $&read_misses"
echo "margin_mv = $&margin_mv"
echo "bit_errors = $&bit_errors"
.endc

.end
