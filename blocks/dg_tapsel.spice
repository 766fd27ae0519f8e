* ==========================================================================
*  dg_tapsel.spice   sixteen-to-one PMOS tap selector tree
* ==========================================================================

* Every tap lies within about 300 mV of VDDP, where an NMOS passes nothing,
* so the tree is PMOS only. A switch passing the upper branch is gated by
* the complement CNk and conducts while Ck is high.

.subckt dg_tapsel T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 TAP VDDP VSS

* level 1, C0
XM1_0  L1_0  C0  T0    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ settles TAP to 0.5 mV in under 2 ns through four in series
XM1_1  L1_0  CN0 T1    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_2  L1_1  C0  T2    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_3  L1_1  CN0 T3    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_4  L1_2  C0  T4    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_5  L1_2  CN0 T5    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_6  L1_3  C0  T6    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_7  L1_3  CN0 T7    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_8  L1_4  C0  T8    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_9  L1_4  CN0 T9    VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_10 L1_5  C0  T10   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_11 L1_5  CN0 T11   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_12 L1_6  C0  T12   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_13 L1_6  CN0 T13   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_14 L1_7  C0  T14   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM1_15 L1_7  CN0 T15   VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0

* level 2, C1
XM2_0  L2_0  C1  L1_0  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_1  L2_0  CN1 L1_1  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_2  L2_1  C1  L1_2  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_3  L2_1  CN1 L1_3  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_4  L2_2  C1  L1_4  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_5  L2_2  CN1 L1_5  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_6  L2_3  C1  L1_6  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM2_7  L2_3  CN1 L1_7  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0

* level 3, C2
XM3_0  L3_0  C2  L2_0  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM3_1  L3_0  CN2 L2_1  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM3_2  L3_1  C2  L2_2  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0
XM3_3  L3_1  CN2 L2_3  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0

* level 4, C3
XM4_0  TAP   C3  L3_0  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0, charges the latch TAP capacitor
XM4_1  TAP   CN3 L3_1  VDDP sg13_lv_pmos w=0.5u l=0.13u  $ as XM1_0

.ends dg_tapsel
