* ==========================================================================
*  dg_column.spice   one column slice of sixteen words
* ==========================================================================

.include dg_cell.spice
.include dg_wdrv.spice
.include dg_pre.spice
.include dg_tapsel.spice
.include dg_sa.spice

.subckt dg_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 VPRE D VDD VDDP VSS

* array
Xcell0  WWL0  WBL WBLB RWL0  RBL VDD VSS S0 SB0 dg_cell
Xcell1  WWL1  WBL WBLB RWL1  RBL VDD VSS S1 SB1 dg_cell
Xcell2  WWL2  WBL WBLB RWL2  RBL VDD VSS S2 SB2 dg_cell
Xcell3  WWL3  WBL WBLB RWL3  RBL VDD VSS S3 SB3 dg_cell
Xcell4  WWL4  WBL WBLB RWL4  RBL VDD VSS S4 SB4 dg_cell
Xcell5  WWL5  WBL WBLB RWL5  RBL VDD VSS S5 SB5 dg_cell
Xcell6  WWL6  WBL WBLB RWL6  RBL VDD VSS S6 SB6 dg_cell
Xcell7  WWL7  WBL WBLB RWL7  RBL VDD VSS S7 SB7 dg_cell
Xcell8  WWL8  WBL WBLB RWL8  RBL VDD VSS S8 SB8 dg_cell
Xcell9  WWL9  WBL WBLB RWL9  RBL VDD VSS S9 SB9 dg_cell
Xcell10 WWL10 WBL WBLB RWL10 RBL VDD VSS S10 SB10 dg_cell
Xcell11 WWL11 WBL WBLB RWL11 RBL VDD VSS S11 SB11 dg_cell
Xcell12 WWL12 WBL WBLB RWL12 RBL VDD VSS S12 SB12 dg_cell
Xcell13 WWL13 WBL WBLB RWL13 RBL VDD VSS S13 SB13 dg_cell
Xcell14 WWL14 WBL WBLB RWL14 RBL VDD VSS S14 SB14 dg_cell
Xcell15 WWL15 WBL WBLB RWL15 RBL VDD VSS S15 SB15 dg_cell

* periphery
Xwdrv   G CAL WBL WBLB VDDP VSS dg_wdrv
Xpre    RBL PRE_N VPRE VDDP dg_pre
Xtapsel T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 CN0 CN1 CN2 CN3 TAP VDDP VSS dg_tapsel
Xsa     RBL TAP T8 CALSW_N SAE D VDDP VSS dg_sa

.ends dg_column
