* blk_rdec: dg_rdec with every read wordline loaded by eight cells
* ==========================================================================
*  blk_rdec.sp   read decoder delay and unselected wordlines
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_rdec.spice

VVDD   VDD   0  {vdd}
VVDDP  VDDP  0  {vdd}

* addresses 0 to 15 in turn, one read every 4 ns, 1 kOhm and 50 ps edges
VA0    AS0    0  pulse(0 {vdd} 4n  50p 50p 3.95n  8n)
VA1    AS1    0  pulse(0 {vdd} 8n  50p 50p 7.95n  16n)
VA2    AS2    0  pulse(0 {vdd} 16n 50p 50p 15.95n 32n)
VA3    AS3    0  pulse(0 {vdd} 32n 50p 50p 31.95n 64n)
RA0    AS0    A0     1k
RA1    AS1    A1     1k
RA2    AS2    A2     1k
RA3    AS3    A3     1k

* read enable 1.4 ns after each address change, on the 20 fF global line
VEN    ENS    0  pulse(0 {vdd} 1.4n 50p 50p 1.95n 4n)
REN    ENS    RWLEN  1k
CEN    RWLEN  0      20f

XDEC   A0 A1 A2 A3 RWLEN
+      RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+      RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+      VDDP 0 dg_rdec

* eight columns of about 20 fF with their cells, precharged between reads
VPRE   PRES   0  pulse(0 {vdd} 1.3n 50p 50p 2.25n 4n)
RPRE   PRES   PRE_N  1k
CRBL0  RBL0  0  14f
XPRE0  RBL0  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL1  RBL1  0  14f
XPRE1  RBL1  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL2  RBL2  0  14f
XPRE2  RBL2  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL3  RBL3  0  14f
XPRE3  RBL3  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL4  RBL4  0  14f
XPRE4  RBL4  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL5  RBL5  0  14f
XPRE5  RBL5  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL6  RBL6  0  14f
XPRE6  RBL6  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CRBL7  RBL7  0  14f
XPRE7  RBL7  PRE_N  VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u

* wordlines, each with eight cells storing 1 and 6 fF
CRWL0  RWL0  0  6f
XC0_0  0 0 VDD RWL0  RBL0  VDD  0 S0_0 SB0_0  dg_cell
XC0_1  0 0 VDD RWL0  RBL1  VDD  0 S0_1 SB0_1  dg_cell
XC0_2  0 0 VDD RWL0  RBL2  VDD  0 S0_2 SB0_2  dg_cell
XC0_3  0 0 VDD RWL0  RBL3  VDD  0 S0_3 SB0_3  dg_cell
XC0_4  0 0 VDD RWL0  RBL4  VDD  0 S0_4 SB0_4  dg_cell
XC0_5  0 0 VDD RWL0  RBL5  VDD  0 S0_5 SB0_5  dg_cell
XC0_6  0 0 VDD RWL0  RBL6  VDD  0 S0_6 SB0_6  dg_cell
XC0_7  0 0 VDD RWL0  RBL7  VDD  0 S0_7 SB0_7  dg_cell
CRWL1  RWL1  0  6f
XC1_0  0 0 VDD RWL1  RBL0  VDD  0 S1_0 SB1_0  dg_cell
XC1_1  0 0 VDD RWL1  RBL1  VDD  0 S1_1 SB1_1  dg_cell
XC1_2  0 0 VDD RWL1  RBL2  VDD  0 S1_2 SB1_2  dg_cell
XC1_3  0 0 VDD RWL1  RBL3  VDD  0 S1_3 SB1_3  dg_cell
XC1_4  0 0 VDD RWL1  RBL4  VDD  0 S1_4 SB1_4  dg_cell
XC1_5  0 0 VDD RWL1  RBL5  VDD  0 S1_5 SB1_5  dg_cell
XC1_6  0 0 VDD RWL1  RBL6  VDD  0 S1_6 SB1_6  dg_cell
XC1_7  0 0 VDD RWL1  RBL7  VDD  0 S1_7 SB1_7  dg_cell
CRWL2  RWL2  0  6f
XC2_0  0 0 VDD RWL2  RBL0  VDD  0 S2_0 SB2_0  dg_cell
XC2_1  0 0 VDD RWL2  RBL1  VDD  0 S2_1 SB2_1  dg_cell
XC2_2  0 0 VDD RWL2  RBL2  VDD  0 S2_2 SB2_2  dg_cell
XC2_3  0 0 VDD RWL2  RBL3  VDD  0 S2_3 SB2_3  dg_cell
XC2_4  0 0 VDD RWL2  RBL4  VDD  0 S2_4 SB2_4  dg_cell
XC2_5  0 0 VDD RWL2  RBL5  VDD  0 S2_5 SB2_5  dg_cell
XC2_6  0 0 VDD RWL2  RBL6  VDD  0 S2_6 SB2_6  dg_cell
XC2_7  0 0 VDD RWL2  RBL7  VDD  0 S2_7 SB2_7  dg_cell
CRWL3  RWL3  0  6f
XC3_0  0 0 VDD RWL3  RBL0  VDD  0 S3_0 SB3_0  dg_cell
XC3_1  0 0 VDD RWL3  RBL1  VDD  0 S3_1 SB3_1  dg_cell
XC3_2  0 0 VDD RWL3  RBL2  VDD  0 S3_2 SB3_2  dg_cell
XC3_3  0 0 VDD RWL3  RBL3  VDD  0 S3_3 SB3_3  dg_cell
XC3_4  0 0 VDD RWL3  RBL4  VDD  0 S3_4 SB3_4  dg_cell
XC3_5  0 0 VDD RWL3  RBL5  VDD  0 S3_5 SB3_5  dg_cell
XC3_6  0 0 VDD RWL3  RBL6  VDD  0 S3_6 SB3_6  dg_cell
XC3_7  0 0 VDD RWL3  RBL7  VDD  0 S3_7 SB3_7  dg_cell
CRWL4  RWL4  0  6f
XC4_0  0 0 VDD RWL4  RBL0  VDD  0 S4_0 SB4_0  dg_cell
XC4_1  0 0 VDD RWL4  RBL1  VDD  0 S4_1 SB4_1  dg_cell
XC4_2  0 0 VDD RWL4  RBL2  VDD  0 S4_2 SB4_2  dg_cell
XC4_3  0 0 VDD RWL4  RBL3  VDD  0 S4_3 SB4_3  dg_cell
XC4_4  0 0 VDD RWL4  RBL4  VDD  0 S4_4 SB4_4  dg_cell
XC4_5  0 0 VDD RWL4  RBL5  VDD  0 S4_5 SB4_5  dg_cell
XC4_6  0 0 VDD RWL4  RBL6  VDD  0 S4_6 SB4_6  dg_cell
XC4_7  0 0 VDD RWL4  RBL7  VDD  0 S4_7 SB4_7  dg_cell
CRWL5  RWL5  0  6f
XC5_0  0 0 VDD RWL5  RBL0  VDD  0 S5_0 SB5_0  dg_cell
XC5_1  0 0 VDD RWL5  RBL1  VDD  0 S5_1 SB5_1  dg_cell
XC5_2  0 0 VDD RWL5  RBL2  VDD  0 S5_2 SB5_2  dg_cell
XC5_3  0 0 VDD RWL5  RBL3  VDD  0 S5_3 SB5_3  dg_cell
XC5_4  0 0 VDD RWL5  RBL4  VDD  0 S5_4 SB5_4  dg_cell
XC5_5  0 0 VDD RWL5  RBL5  VDD  0 S5_5 SB5_5  dg_cell
XC5_6  0 0 VDD RWL5  RBL6  VDD  0 S5_6 SB5_6  dg_cell
XC5_7  0 0 VDD RWL5  RBL7  VDD  0 S5_7 SB5_7  dg_cell
CRWL6  RWL6  0  6f
XC6_0  0 0 VDD RWL6  RBL0  VDD  0 S6_0 SB6_0  dg_cell
XC6_1  0 0 VDD RWL6  RBL1  VDD  0 S6_1 SB6_1  dg_cell
XC6_2  0 0 VDD RWL6  RBL2  VDD  0 S6_2 SB6_2  dg_cell
XC6_3  0 0 VDD RWL6  RBL3  VDD  0 S6_3 SB6_3  dg_cell
XC6_4  0 0 VDD RWL6  RBL4  VDD  0 S6_4 SB6_4  dg_cell
XC6_5  0 0 VDD RWL6  RBL5  VDD  0 S6_5 SB6_5  dg_cell
XC6_6  0 0 VDD RWL6  RBL6  VDD  0 S6_6 SB6_6  dg_cell
XC6_7  0 0 VDD RWL6  RBL7  VDD  0 S6_7 SB6_7  dg_cell
CRWL7  RWL7  0  6f
XC7_0  0 0 VDD RWL7  RBL0  VDD  0 S7_0 SB7_0  dg_cell
XC7_1  0 0 VDD RWL7  RBL1  VDD  0 S7_1 SB7_1  dg_cell
XC7_2  0 0 VDD RWL7  RBL2  VDD  0 S7_2 SB7_2  dg_cell
XC7_3  0 0 VDD RWL7  RBL3  VDD  0 S7_3 SB7_3  dg_cell
XC7_4  0 0 VDD RWL7  RBL4  VDD  0 S7_4 SB7_4  dg_cell
XC7_5  0 0 VDD RWL7  RBL5  VDD  0 S7_5 SB7_5  dg_cell
XC7_6  0 0 VDD RWL7  RBL6  VDD  0 S7_6 SB7_6  dg_cell
XC7_7  0 0 VDD RWL7  RBL7  VDD  0 S7_7 SB7_7  dg_cell
CRWL8  RWL8  0  6f
XC8_0  0 0 VDD RWL8  RBL0  VDD  0 S8_0 SB8_0  dg_cell
XC8_1  0 0 VDD RWL8  RBL1  VDD  0 S8_1 SB8_1  dg_cell
XC8_2  0 0 VDD RWL8  RBL2  VDD  0 S8_2 SB8_2  dg_cell
XC8_3  0 0 VDD RWL8  RBL3  VDD  0 S8_3 SB8_3  dg_cell
XC8_4  0 0 VDD RWL8  RBL4  VDD  0 S8_4 SB8_4  dg_cell
XC8_5  0 0 VDD RWL8  RBL5  VDD  0 S8_5 SB8_5  dg_cell
XC8_6  0 0 VDD RWL8  RBL6  VDD  0 S8_6 SB8_6  dg_cell
XC8_7  0 0 VDD RWL8  RBL7  VDD  0 S8_7 SB8_7  dg_cell
CRWL9  RWL9  0  6f
XC9_0  0 0 VDD RWL9  RBL0  VDD  0 S9_0 SB9_0  dg_cell
XC9_1  0 0 VDD RWL9  RBL1  VDD  0 S9_1 SB9_1  dg_cell
XC9_2  0 0 VDD RWL9  RBL2  VDD  0 S9_2 SB9_2  dg_cell
XC9_3  0 0 VDD RWL9  RBL3  VDD  0 S9_3 SB9_3  dg_cell
XC9_4  0 0 VDD RWL9  RBL4  VDD  0 S9_4 SB9_4  dg_cell
XC9_5  0 0 VDD RWL9  RBL5  VDD  0 S9_5 SB9_5  dg_cell
XC9_6  0 0 VDD RWL9  RBL6  VDD  0 S9_6 SB9_6  dg_cell
XC9_7  0 0 VDD RWL9  RBL7  VDD  0 S9_7 SB9_7  dg_cell
CRWL10 RWL10 0  6f
XC10_0  0 0 VDD RWL10 RBL0  VDD  0 S10_0 SB10_0  dg_cell
XC10_1  0 0 VDD RWL10 RBL1  VDD  0 S10_1 SB10_1  dg_cell
XC10_2  0 0 VDD RWL10 RBL2  VDD  0 S10_2 SB10_2  dg_cell
XC10_3  0 0 VDD RWL10 RBL3  VDD  0 S10_3 SB10_3  dg_cell
XC10_4  0 0 VDD RWL10 RBL4  VDD  0 S10_4 SB10_4  dg_cell
XC10_5  0 0 VDD RWL10 RBL5  VDD  0 S10_5 SB10_5  dg_cell
XC10_6  0 0 VDD RWL10 RBL6  VDD  0 S10_6 SB10_6  dg_cell
XC10_7  0 0 VDD RWL10 RBL7  VDD  0 S10_7 SB10_7  dg_cell
CRWL11 RWL11 0  6f
XC11_0  0 0 VDD RWL11 RBL0  VDD  0 S11_0 SB11_0  dg_cell
XC11_1  0 0 VDD RWL11 RBL1  VDD  0 S11_1 SB11_1  dg_cell
XC11_2  0 0 VDD RWL11 RBL2  VDD  0 S11_2 SB11_2  dg_cell
XC11_3  0 0 VDD RWL11 RBL3  VDD  0 S11_3 SB11_3  dg_cell
XC11_4  0 0 VDD RWL11 RBL4  VDD  0 S11_4 SB11_4  dg_cell
XC11_5  0 0 VDD RWL11 RBL5  VDD  0 S11_5 SB11_5  dg_cell
XC11_6  0 0 VDD RWL11 RBL6  VDD  0 S11_6 SB11_6  dg_cell
XC11_7  0 0 VDD RWL11 RBL7  VDD  0 S11_7 SB11_7  dg_cell
CRWL12 RWL12 0  6f
XC12_0  0 0 VDD RWL12 RBL0  VDD  0 S12_0 SB12_0  dg_cell
XC12_1  0 0 VDD RWL12 RBL1  VDD  0 S12_1 SB12_1  dg_cell
XC12_2  0 0 VDD RWL12 RBL2  VDD  0 S12_2 SB12_2  dg_cell
XC12_3  0 0 VDD RWL12 RBL3  VDD  0 S12_3 SB12_3  dg_cell
XC12_4  0 0 VDD RWL12 RBL4  VDD  0 S12_4 SB12_4  dg_cell
XC12_5  0 0 VDD RWL12 RBL5  VDD  0 S12_5 SB12_5  dg_cell
XC12_6  0 0 VDD RWL12 RBL6  VDD  0 S12_6 SB12_6  dg_cell
XC12_7  0 0 VDD RWL12 RBL7  VDD  0 S12_7 SB12_7  dg_cell
CRWL13 RWL13 0  6f
XC13_0  0 0 VDD RWL13 RBL0  VDD  0 S13_0 SB13_0  dg_cell
XC13_1  0 0 VDD RWL13 RBL1  VDD  0 S13_1 SB13_1  dg_cell
XC13_2  0 0 VDD RWL13 RBL2  VDD  0 S13_2 SB13_2  dg_cell
XC13_3  0 0 VDD RWL13 RBL3  VDD  0 S13_3 SB13_3  dg_cell
XC13_4  0 0 VDD RWL13 RBL4  VDD  0 S13_4 SB13_4  dg_cell
XC13_5  0 0 VDD RWL13 RBL5  VDD  0 S13_5 SB13_5  dg_cell
XC13_6  0 0 VDD RWL13 RBL6  VDD  0 S13_6 SB13_6  dg_cell
XC13_7  0 0 VDD RWL13 RBL7  VDD  0 S13_7 SB13_7  dg_cell
CRWL14 RWL14 0  6f
XC14_0  0 0 VDD RWL14 RBL0  VDD  0 S14_0 SB14_0  dg_cell
XC14_1  0 0 VDD RWL14 RBL1  VDD  0 S14_1 SB14_1  dg_cell
XC14_2  0 0 VDD RWL14 RBL2  VDD  0 S14_2 SB14_2  dg_cell
XC14_3  0 0 VDD RWL14 RBL3  VDD  0 S14_3 SB14_3  dg_cell
XC14_4  0 0 VDD RWL14 RBL4  VDD  0 S14_4 SB14_4  dg_cell
XC14_5  0 0 VDD RWL14 RBL5  VDD  0 S14_5 SB14_5  dg_cell
XC14_6  0 0 VDD RWL14 RBL6  VDD  0 S14_6 SB14_6  dg_cell
XC14_7  0 0 VDD RWL14 RBL7  VDD  0 S14_7 SB14_7  dg_cell
CRWL15 RWL15 0  6f
XC15_0  0 0 VDD RWL15 RBL0  VDD  0 S15_0 SB15_0  dg_cell
XC15_1  0 0 VDD RWL15 RBL1  VDD  0 S15_1 SB15_1  dg_cell
XC15_2  0 0 VDD RWL15 RBL2  VDD  0 S15_2 SB15_2  dg_cell
XC15_3  0 0 VDD RWL15 RBL3  VDD  0 S15_3 SB15_3  dg_cell
XC15_4  0 0 VDD RWL15 RBL4  VDD  0 S15_4 SB15_4  dg_cell
XC15_5  0 0 VDD RWL15 RBL5  VDD  0 S15_5 SB15_5  dg_cell
XC15_6  0 0 VDD RWL15 RBL6  VDD  0 S15_6 SB15_6  dg_cell
XC15_7  0 0 VDD RWL15 RBL7  VDD  0 S15_7 SB15_7  dg_cell
.ic v(s0_0)={vdd} v(sb0_0)=0 v(s0_1)={vdd} v(sb0_1)=0 v(s0_2)={vdd} v(sb0_2)=0 v(s0_3)={vdd} v(sb0_3)=0
.ic v(s0_4)={vdd} v(sb0_4)=0 v(s0_5)={vdd} v(sb0_5)=0 v(s0_6)={vdd} v(sb0_6)=0 v(s0_7)={vdd} v(sb0_7)=0
.ic v(s1_0)={vdd} v(sb1_0)=0 v(s1_1)={vdd} v(sb1_1)=0 v(s1_2)={vdd} v(sb1_2)=0 v(s1_3)={vdd} v(sb1_3)=0
.ic v(s1_4)={vdd} v(sb1_4)=0 v(s1_5)={vdd} v(sb1_5)=0 v(s1_6)={vdd} v(sb1_6)=0 v(s1_7)={vdd} v(sb1_7)=0
.ic v(s2_0)={vdd} v(sb2_0)=0 v(s2_1)={vdd} v(sb2_1)=0 v(s2_2)={vdd} v(sb2_2)=0 v(s2_3)={vdd} v(sb2_3)=0
.ic v(s2_4)={vdd} v(sb2_4)=0 v(s2_5)={vdd} v(sb2_5)=0 v(s2_6)={vdd} v(sb2_6)=0 v(s2_7)={vdd} v(sb2_7)=0
.ic v(s3_0)={vdd} v(sb3_0)=0 v(s3_1)={vdd} v(sb3_1)=0 v(s3_2)={vdd} v(sb3_2)=0 v(s3_3)={vdd} v(sb3_3)=0
.ic v(s3_4)={vdd} v(sb3_4)=0 v(s3_5)={vdd} v(sb3_5)=0 v(s3_6)={vdd} v(sb3_6)=0 v(s3_7)={vdd} v(sb3_7)=0
.ic v(s4_0)={vdd} v(sb4_0)=0 v(s4_1)={vdd} v(sb4_1)=0 v(s4_2)={vdd} v(sb4_2)=0 v(s4_3)={vdd} v(sb4_3)=0
.ic v(s4_4)={vdd} v(sb4_4)=0 v(s4_5)={vdd} v(sb4_5)=0 v(s4_6)={vdd} v(sb4_6)=0 v(s4_7)={vdd} v(sb4_7)=0
.ic v(s5_0)={vdd} v(sb5_0)=0 v(s5_1)={vdd} v(sb5_1)=0 v(s5_2)={vdd} v(sb5_2)=0 v(s5_3)={vdd} v(sb5_3)=0
.ic v(s5_4)={vdd} v(sb5_4)=0 v(s5_5)={vdd} v(sb5_5)=0 v(s5_6)={vdd} v(sb5_6)=0 v(s5_7)={vdd} v(sb5_7)=0
.ic v(s6_0)={vdd} v(sb6_0)=0 v(s6_1)={vdd} v(sb6_1)=0 v(s6_2)={vdd} v(sb6_2)=0 v(s6_3)={vdd} v(sb6_3)=0
.ic v(s6_4)={vdd} v(sb6_4)=0 v(s6_5)={vdd} v(sb6_5)=0 v(s6_6)={vdd} v(sb6_6)=0 v(s6_7)={vdd} v(sb6_7)=0
.ic v(s7_0)={vdd} v(sb7_0)=0 v(s7_1)={vdd} v(sb7_1)=0 v(s7_2)={vdd} v(sb7_2)=0 v(s7_3)={vdd} v(sb7_3)=0
.ic v(s7_4)={vdd} v(sb7_4)=0 v(s7_5)={vdd} v(sb7_5)=0 v(s7_6)={vdd} v(sb7_6)=0 v(s7_7)={vdd} v(sb7_7)=0
.ic v(s8_0)={vdd} v(sb8_0)=0 v(s8_1)={vdd} v(sb8_1)=0 v(s8_2)={vdd} v(sb8_2)=0 v(s8_3)={vdd} v(sb8_3)=0
.ic v(s8_4)={vdd} v(sb8_4)=0 v(s8_5)={vdd} v(sb8_5)=0 v(s8_6)={vdd} v(sb8_6)=0 v(s8_7)={vdd} v(sb8_7)=0
.ic v(s9_0)={vdd} v(sb9_0)=0 v(s9_1)={vdd} v(sb9_1)=0 v(s9_2)={vdd} v(sb9_2)=0 v(s9_3)={vdd} v(sb9_3)=0
.ic v(s9_4)={vdd} v(sb9_4)=0 v(s9_5)={vdd} v(sb9_5)=0 v(s9_6)={vdd} v(sb9_6)=0 v(s9_7)={vdd} v(sb9_7)=0
.ic v(s10_0)={vdd} v(sb10_0)=0 v(s10_1)={vdd} v(sb10_1)=0 v(s10_2)={vdd} v(sb10_2)=0 v(s10_3)={vdd} v(sb10_3)=0
.ic v(s10_4)={vdd} v(sb10_4)=0 v(s10_5)={vdd} v(sb10_5)=0 v(s10_6)={vdd} v(sb10_6)=0 v(s10_7)={vdd} v(sb10_7)=0
.ic v(s11_0)={vdd} v(sb11_0)=0 v(s11_1)={vdd} v(sb11_1)=0 v(s11_2)={vdd} v(sb11_2)=0 v(s11_3)={vdd} v(sb11_3)=0
.ic v(s11_4)={vdd} v(sb11_4)=0 v(s11_5)={vdd} v(sb11_5)=0 v(s11_6)={vdd} v(sb11_6)=0 v(s11_7)={vdd} v(sb11_7)=0
.ic v(s12_0)={vdd} v(sb12_0)=0 v(s12_1)={vdd} v(sb12_1)=0 v(s12_2)={vdd} v(sb12_2)=0 v(s12_3)={vdd} v(sb12_3)=0
.ic v(s12_4)={vdd} v(sb12_4)=0 v(s12_5)={vdd} v(sb12_5)=0 v(s12_6)={vdd} v(sb12_6)=0 v(s12_7)={vdd} v(sb12_7)=0
.ic v(s13_0)={vdd} v(sb13_0)=0 v(s13_1)={vdd} v(sb13_1)=0 v(s13_2)={vdd} v(sb13_2)=0 v(s13_3)={vdd} v(sb13_3)=0
.ic v(s13_4)={vdd} v(sb13_4)=0 v(s13_5)={vdd} v(sb13_5)=0 v(s13_6)={vdd} v(sb13_6)=0 v(s13_7)={vdd} v(sb13_7)=0
.ic v(s14_0)={vdd} v(sb14_0)=0 v(s14_1)={vdd} v(sb14_1)=0 v(s14_2)={vdd} v(sb14_2)=0 v(s14_3)={vdd} v(sb14_3)=0
.ic v(s14_4)={vdd} v(sb14_4)=0 v(s14_5)={vdd} v(sb14_5)=0 v(s14_6)={vdd} v(sb14_6)=0 v(s14_7)={vdd} v(sb14_7)=0
.ic v(s15_0)={vdd} v(sb15_0)=0 v(s15_1)={vdd} v(sb15_1)=0 v(s15_2)={vdd} v(sb15_2)=0 v(s15_3)={vdd} v(sb15_3)=0
.ic v(s15_4)={vdd} v(sb15_4)=0 v(s15_5)={vdd} v(sb15_5)=0 v(s15_6)={vdd} v(sb15_6)=0 v(s15_7)={vdd} v(sb15_7)=0

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
tran 0.1n 64n
meas tran vsup avg v(vddp) from=0.5n to=1n
let half = vsup/2
let rdec_ns = 0
let rdec_fall_ns = 0
let other_mv = 0
let period = 4e-9
let tend = 64e-9
let k = 0
foreach r $rows
  let kk = k + 1
  meas tran tup   trig v(rwlen) val=half rise=$&kk targ v(rwl$r) val=half rise=1
  meas tran tdown trig v(rwlen) val=half fall=$&kk targ v(rwl$r) val=half fall=1
  let rdec_ns = max(rdec_ns, tup*1e9)
  let rdec_fall_ns = max(rdec_fall_ns, tdown*1e9)
  let ta = k*period + 1.2e-9
  let tb = k*period + 3.9e-9
  if k > 0
    meas tran early max v(rwl$r) from=0 to=$&ta
    let other_mv = max(other_mv, early*1e3)
  end
  if k < 15
    meas tran late max v(rwl$r) from=$&tb to=$&tend
    let other_mv = max(other_mv, late*1e3)
  end
  let k = k + 1
end
echo "rdec_ns = $&rdec_ns"
echo "rdec_fall_ns = $&rdec_fall_ns"
echo "other_rwl_mv = $&other_mv"
.endc

.end
