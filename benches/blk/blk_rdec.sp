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
XC0_0  0 0 VDD RWL0  RBL0  VDD  0  dg_cell
XC0_1  0 0 VDD RWL0  RBL1  VDD  0  dg_cell
XC0_2  0 0 VDD RWL0  RBL2  VDD  0  dg_cell
XC0_3  0 0 VDD RWL0  RBL3  VDD  0  dg_cell
XC0_4  0 0 VDD RWL0  RBL4  VDD  0  dg_cell
XC0_5  0 0 VDD RWL0  RBL5  VDD  0  dg_cell
XC0_6  0 0 VDD RWL0  RBL6  VDD  0  dg_cell
XC0_7  0 0 VDD RWL0  RBL7  VDD  0  dg_cell
CRWL1  RWL1  0  6f
XC1_0  0 0 VDD RWL1  RBL0  VDD  0  dg_cell
XC1_1  0 0 VDD RWL1  RBL1  VDD  0  dg_cell
XC1_2  0 0 VDD RWL1  RBL2  VDD  0  dg_cell
XC1_3  0 0 VDD RWL1  RBL3  VDD  0  dg_cell
XC1_4  0 0 VDD RWL1  RBL4  VDD  0  dg_cell
XC1_5  0 0 VDD RWL1  RBL5  VDD  0  dg_cell
XC1_6  0 0 VDD RWL1  RBL6  VDD  0  dg_cell
XC1_7  0 0 VDD RWL1  RBL7  VDD  0  dg_cell
CRWL2  RWL2  0  6f
XC2_0  0 0 VDD RWL2  RBL0  VDD  0  dg_cell
XC2_1  0 0 VDD RWL2  RBL1  VDD  0  dg_cell
XC2_2  0 0 VDD RWL2  RBL2  VDD  0  dg_cell
XC2_3  0 0 VDD RWL2  RBL3  VDD  0  dg_cell
XC2_4  0 0 VDD RWL2  RBL4  VDD  0  dg_cell
XC2_5  0 0 VDD RWL2  RBL5  VDD  0  dg_cell
XC2_6  0 0 VDD RWL2  RBL6  VDD  0  dg_cell
XC2_7  0 0 VDD RWL2  RBL7  VDD  0  dg_cell
CRWL3  RWL3  0  6f
XC3_0  0 0 VDD RWL3  RBL0  VDD  0  dg_cell
XC3_1  0 0 VDD RWL3  RBL1  VDD  0  dg_cell
XC3_2  0 0 VDD RWL3  RBL2  VDD  0  dg_cell
XC3_3  0 0 VDD RWL3  RBL3  VDD  0  dg_cell
XC3_4  0 0 VDD RWL3  RBL4  VDD  0  dg_cell
XC3_5  0 0 VDD RWL3  RBL5  VDD  0  dg_cell
XC3_6  0 0 VDD RWL3  RBL6  VDD  0  dg_cell
XC3_7  0 0 VDD RWL3  RBL7  VDD  0  dg_cell
CRWL4  RWL4  0  6f
XC4_0  0 0 VDD RWL4  RBL0  VDD  0  dg_cell
XC4_1  0 0 VDD RWL4  RBL1  VDD  0  dg_cell
XC4_2  0 0 VDD RWL4  RBL2  VDD  0  dg_cell
XC4_3  0 0 VDD RWL4  RBL3  VDD  0  dg_cell
XC4_4  0 0 VDD RWL4  RBL4  VDD  0  dg_cell
XC4_5  0 0 VDD RWL4  RBL5  VDD  0  dg_cell
XC4_6  0 0 VDD RWL4  RBL6  VDD  0  dg_cell
XC4_7  0 0 VDD RWL4  RBL7  VDD  0  dg_cell
CRWL5  RWL5  0  6f
XC5_0  0 0 VDD RWL5  RBL0  VDD  0  dg_cell
XC5_1  0 0 VDD RWL5  RBL1  VDD  0  dg_cell
XC5_2  0 0 VDD RWL5  RBL2  VDD  0  dg_cell
XC5_3  0 0 VDD RWL5  RBL3  VDD  0  dg_cell
XC5_4  0 0 VDD RWL5  RBL4  VDD  0  dg_cell
XC5_5  0 0 VDD RWL5  RBL5  VDD  0  dg_cell
XC5_6  0 0 VDD RWL5  RBL6  VDD  0  dg_cell
XC5_7  0 0 VDD RWL5  RBL7  VDD  0  dg_cell
CRWL6  RWL6  0  6f
XC6_0  0 0 VDD RWL6  RBL0  VDD  0  dg_cell
XC6_1  0 0 VDD RWL6  RBL1  VDD  0  dg_cell
XC6_2  0 0 VDD RWL6  RBL2  VDD  0  dg_cell
XC6_3  0 0 VDD RWL6  RBL3  VDD  0  dg_cell
XC6_4  0 0 VDD RWL6  RBL4  VDD  0  dg_cell
XC6_5  0 0 VDD RWL6  RBL5  VDD  0  dg_cell
XC6_6  0 0 VDD RWL6  RBL6  VDD  0  dg_cell
XC6_7  0 0 VDD RWL6  RBL7  VDD  0  dg_cell
CRWL7  RWL7  0  6f
XC7_0  0 0 VDD RWL7  RBL0  VDD  0  dg_cell
XC7_1  0 0 VDD RWL7  RBL1  VDD  0  dg_cell
XC7_2  0 0 VDD RWL7  RBL2  VDD  0  dg_cell
XC7_3  0 0 VDD RWL7  RBL3  VDD  0  dg_cell
XC7_4  0 0 VDD RWL7  RBL4  VDD  0  dg_cell
XC7_5  0 0 VDD RWL7  RBL5  VDD  0  dg_cell
XC7_6  0 0 VDD RWL7  RBL6  VDD  0  dg_cell
XC7_7  0 0 VDD RWL7  RBL7  VDD  0  dg_cell
CRWL8  RWL8  0  6f
XC8_0  0 0 VDD RWL8  RBL0  VDD  0  dg_cell
XC8_1  0 0 VDD RWL8  RBL1  VDD  0  dg_cell
XC8_2  0 0 VDD RWL8  RBL2  VDD  0  dg_cell
XC8_3  0 0 VDD RWL8  RBL3  VDD  0  dg_cell
XC8_4  0 0 VDD RWL8  RBL4  VDD  0  dg_cell
XC8_5  0 0 VDD RWL8  RBL5  VDD  0  dg_cell
XC8_6  0 0 VDD RWL8  RBL6  VDD  0  dg_cell
XC8_7  0 0 VDD RWL8  RBL7  VDD  0  dg_cell
CRWL9  RWL9  0  6f
XC9_0  0 0 VDD RWL9  RBL0  VDD  0  dg_cell
XC9_1  0 0 VDD RWL9  RBL1  VDD  0  dg_cell
XC9_2  0 0 VDD RWL9  RBL2  VDD  0  dg_cell
XC9_3  0 0 VDD RWL9  RBL3  VDD  0  dg_cell
XC9_4  0 0 VDD RWL9  RBL4  VDD  0  dg_cell
XC9_5  0 0 VDD RWL9  RBL5  VDD  0  dg_cell
XC9_6  0 0 VDD RWL9  RBL6  VDD  0  dg_cell
XC9_7  0 0 VDD RWL9  RBL7  VDD  0  dg_cell
CRWL10 RWL10 0  6f
XC10_0  0 0 VDD RWL10 RBL0  VDD  0  dg_cell
XC10_1  0 0 VDD RWL10 RBL1  VDD  0  dg_cell
XC10_2  0 0 VDD RWL10 RBL2  VDD  0  dg_cell
XC10_3  0 0 VDD RWL10 RBL3  VDD  0  dg_cell
XC10_4  0 0 VDD RWL10 RBL4  VDD  0  dg_cell
XC10_5  0 0 VDD RWL10 RBL5  VDD  0  dg_cell
XC10_6  0 0 VDD RWL10 RBL6  VDD  0  dg_cell
XC10_7  0 0 VDD RWL10 RBL7  VDD  0  dg_cell
CRWL11 RWL11 0  6f
XC11_0  0 0 VDD RWL11 RBL0  VDD  0  dg_cell
XC11_1  0 0 VDD RWL11 RBL1  VDD  0  dg_cell
XC11_2  0 0 VDD RWL11 RBL2  VDD  0  dg_cell
XC11_3  0 0 VDD RWL11 RBL3  VDD  0  dg_cell
XC11_4  0 0 VDD RWL11 RBL4  VDD  0  dg_cell
XC11_5  0 0 VDD RWL11 RBL5  VDD  0  dg_cell
XC11_6  0 0 VDD RWL11 RBL6  VDD  0  dg_cell
XC11_7  0 0 VDD RWL11 RBL7  VDD  0  dg_cell
CRWL12 RWL12 0  6f
XC12_0  0 0 VDD RWL12 RBL0  VDD  0  dg_cell
XC12_1  0 0 VDD RWL12 RBL1  VDD  0  dg_cell
XC12_2  0 0 VDD RWL12 RBL2  VDD  0  dg_cell
XC12_3  0 0 VDD RWL12 RBL3  VDD  0  dg_cell
XC12_4  0 0 VDD RWL12 RBL4  VDD  0  dg_cell
XC12_5  0 0 VDD RWL12 RBL5  VDD  0  dg_cell
XC12_6  0 0 VDD RWL12 RBL6  VDD  0  dg_cell
XC12_7  0 0 VDD RWL12 RBL7  VDD  0  dg_cell
CRWL13 RWL13 0  6f
XC13_0  0 0 VDD RWL13 RBL0  VDD  0  dg_cell
XC13_1  0 0 VDD RWL13 RBL1  VDD  0  dg_cell
XC13_2  0 0 VDD RWL13 RBL2  VDD  0  dg_cell
XC13_3  0 0 VDD RWL13 RBL3  VDD  0  dg_cell
XC13_4  0 0 VDD RWL13 RBL4  VDD  0  dg_cell
XC13_5  0 0 VDD RWL13 RBL5  VDD  0  dg_cell
XC13_6  0 0 VDD RWL13 RBL6  VDD  0  dg_cell
XC13_7  0 0 VDD RWL13 RBL7  VDD  0  dg_cell
CRWL14 RWL14 0  6f
XC14_0  0 0 VDD RWL14 RBL0  VDD  0  dg_cell
XC14_1  0 0 VDD RWL14 RBL1  VDD  0  dg_cell
XC14_2  0 0 VDD RWL14 RBL2  VDD  0  dg_cell
XC14_3  0 0 VDD RWL14 RBL3  VDD  0  dg_cell
XC14_4  0 0 VDD RWL14 RBL4  VDD  0  dg_cell
XC14_5  0 0 VDD RWL14 RBL5  VDD  0  dg_cell
XC14_6  0 0 VDD RWL14 RBL6  VDD  0  dg_cell
XC14_7  0 0 VDD RWL14 RBL7  VDD  0  dg_cell
CRWL15 RWL15 0  6f
XC15_0  0 0 VDD RWL15 RBL0  VDD  0  dg_cell
XC15_1  0 0 VDD RWL15 RBL1  VDD  0  dg_cell
XC15_2  0 0 VDD RWL15 RBL2  VDD  0  dg_cell
XC15_3  0 0 VDD RWL15 RBL3  VDD  0  dg_cell
XC15_4  0 0 VDD RWL15 RBL4  VDD  0  dg_cell
XC15_5  0 0 VDD RWL15 RBL5  VDD  0  dg_cell
XC15_6  0 0 VDD RWL15 RBL6  VDD  0  dg_cell
XC15_7  0 0 VDD RWL15 RBL7  VDD  0  dg_cell

.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)={vdd} v(xc0_1.qb)=0 v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0 v(xc0_5.q)={vdd} v(xc0_5.qb)=0 v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc1_2.q)={vdd} v(xc1_2.qb)=0 v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0 v(xc1_5.q)={vdd} v(xc1_5.qb)=0 v(xc1_6.q)={vdd} v(xc1_6.qb)=0 v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc2_0.q)={vdd} v(xc2_0.qb)=0 v(xc2_1.q)={vdd} v(xc2_1.qb)=0 v(xc2_2.q)={vdd} v(xc2_2.qb)=0 v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc2_4.q)={vdd} v(xc2_4.qb)=0 v(xc2_5.q)={vdd} v(xc2_5.qb)=0 v(xc2_6.q)={vdd} v(xc2_6.qb)=0 v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0 v(xc3_1.q)={vdd} v(xc3_1.qb)=0 v(xc3_2.q)={vdd} v(xc3_2.qb)=0 v(xc3_3.q)={vdd} v(xc3_3.qb)=0
.ic v(xc3_4.q)={vdd} v(xc3_4.qb)=0 v(xc3_5.q)={vdd} v(xc3_5.qb)=0 v(xc3_6.q)={vdd} v(xc3_6.qb)=0 v(xc3_7.q)={vdd} v(xc3_7.qb)=0
.ic v(xc4_0.q)={vdd} v(xc4_0.qb)=0 v(xc4_1.q)={vdd} v(xc4_1.qb)=0 v(xc4_2.q)={vdd} v(xc4_2.qb)=0 v(xc4_3.q)={vdd} v(xc4_3.qb)=0
.ic v(xc4_4.q)={vdd} v(xc4_4.qb)=0 v(xc4_5.q)={vdd} v(xc4_5.qb)=0 v(xc4_6.q)={vdd} v(xc4_6.qb)=0 v(xc4_7.q)={vdd} v(xc4_7.qb)=0
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc5_1.q)={vdd} v(xc5_1.qb)=0 v(xc5_2.q)={vdd} v(xc5_2.qb)=0 v(xc5_3.q)={vdd} v(xc5_3.qb)=0
.ic v(xc5_4.q)={vdd} v(xc5_4.qb)=0 v(xc5_5.q)={vdd} v(xc5_5.qb)=0 v(xc5_6.q)={vdd} v(xc5_6.qb)=0 v(xc5_7.q)={vdd} v(xc5_7.qb)=0
.ic v(xc6_0.q)={vdd} v(xc6_0.qb)=0 v(xc6_1.q)={vdd} v(xc6_1.qb)=0 v(xc6_2.q)={vdd} v(xc6_2.qb)=0 v(xc6_3.q)={vdd} v(xc6_3.qb)=0
.ic v(xc6_4.q)={vdd} v(xc6_4.qb)=0 v(xc6_5.q)={vdd} v(xc6_5.qb)=0 v(xc6_6.q)={vdd} v(xc6_6.qb)=0 v(xc6_7.q)={vdd} v(xc6_7.qb)=0
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc7_1.q)={vdd} v(xc7_1.qb)=0 v(xc7_2.q)={vdd} v(xc7_2.qb)=0 v(xc7_3.q)={vdd} v(xc7_3.qb)=0
.ic v(xc7_4.q)={vdd} v(xc7_4.qb)=0 v(xc7_5.q)={vdd} v(xc7_5.qb)=0 v(xc7_6.q)={vdd} v(xc7_6.qb)=0 v(xc7_7.q)={vdd} v(xc7_7.qb)=0
.ic v(xc8_0.q)={vdd} v(xc8_0.qb)=0 v(xc8_1.q)={vdd} v(xc8_1.qb)=0 v(xc8_2.q)={vdd} v(xc8_2.qb)=0 v(xc8_3.q)={vdd} v(xc8_3.qb)=0
.ic v(xc8_4.q)={vdd} v(xc8_4.qb)=0 v(xc8_5.q)={vdd} v(xc8_5.qb)=0 v(xc8_6.q)={vdd} v(xc8_6.qb)=0 v(xc8_7.q)={vdd} v(xc8_7.qb)=0
.ic v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc9_1.q)={vdd} v(xc9_1.qb)=0 v(xc9_2.q)={vdd} v(xc9_2.qb)=0 v(xc9_3.q)={vdd} v(xc9_3.qb)=0
.ic v(xc9_4.q)={vdd} v(xc9_4.qb)=0 v(xc9_5.q)={vdd} v(xc9_5.qb)=0 v(xc9_6.q)={vdd} v(xc9_6.qb)=0 v(xc9_7.q)={vdd} v(xc9_7.qb)=0
.ic v(xc10_0.q)={vdd} v(xc10_0.qb)=0 v(xc10_1.q)={vdd} v(xc10_1.qb)=0 v(xc10_2.q)={vdd} v(xc10_2.qb)=0 v(xc10_3.q)={vdd} v(xc10_3.qb)=0
.ic v(xc10_4.q)={vdd} v(xc10_4.qb)=0 v(xc10_5.q)={vdd} v(xc10_5.qb)=0 v(xc10_6.q)={vdd} v(xc10_6.qb)=0 v(xc10_7.q)={vdd} v(xc10_7.qb)=0
.ic v(xc11_0.q)={vdd} v(xc11_0.qb)=0 v(xc11_1.q)={vdd} v(xc11_1.qb)=0 v(xc11_2.q)={vdd} v(xc11_2.qb)=0 v(xc11_3.q)={vdd} v(xc11_3.qb)=0
.ic v(xc11_4.q)={vdd} v(xc11_4.qb)=0 v(xc11_5.q)={vdd} v(xc11_5.qb)=0 v(xc11_6.q)={vdd} v(xc11_6.qb)=0 v(xc11_7.q)={vdd} v(xc11_7.qb)=0
.ic v(xc12_0.q)={vdd} v(xc12_0.qb)=0 v(xc12_1.q)={vdd} v(xc12_1.qb)=0 v(xc12_2.q)={vdd} v(xc12_2.qb)=0 v(xc12_3.q)={vdd} v(xc12_3.qb)=0
.ic v(xc12_4.q)={vdd} v(xc12_4.qb)=0 v(xc12_5.q)={vdd} v(xc12_5.qb)=0 v(xc12_6.q)={vdd} v(xc12_6.qb)=0 v(xc12_7.q)={vdd} v(xc12_7.qb)=0
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc13_1.q)={vdd} v(xc13_1.qb)=0 v(xc13_2.q)={vdd} v(xc13_2.qb)=0 v(xc13_3.q)={vdd} v(xc13_3.qb)=0
.ic v(xc13_4.q)={vdd} v(xc13_4.qb)=0 v(xc13_5.q)={vdd} v(xc13_5.qb)=0 v(xc13_6.q)={vdd} v(xc13_6.qb)=0 v(xc13_7.q)={vdd} v(xc13_7.qb)=0
.ic v(xc14_0.q)={vdd} v(xc14_0.qb)=0 v(xc14_1.q)={vdd} v(xc14_1.qb)=0 v(xc14_2.q)={vdd} v(xc14_2.qb)=0 v(xc14_3.q)={vdd} v(xc14_3.qb)=0
.ic v(xc14_4.q)={vdd} v(xc14_4.qb)=0 v(xc14_5.q)={vdd} v(xc14_5.qb)=0 v(xc14_6.q)={vdd} v(xc14_6.qb)=0 v(xc14_7.q)={vdd} v(xc14_7.qb)=0
.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0 v(xc15_1.q)={vdd} v(xc15_1.qb)=0 v(xc15_2.q)={vdd} v(xc15_2.qb)=0 v(xc15_3.q)={vdd} v(xc15_3.qb)=0
.ic v(xc15_4.q)={vdd} v(xc15_4.qb)=0 v(xc15_5.q)={vdd} v(xc15_5.qb)=0 v(xc15_6.q)={vdd} v(xc15_6.qb)=0 v(xc15_7.q)={vdd} v(xc15_7.qb)=0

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
