* ==========================================================================
*  dg_core.spice   eight columns with decoder, one-shots and read timing
* ==========================================================================

.include dg_column.spice
.include dg_rdec.spice
.include dg_oneshot.spice
.include dg_rtime.spice
.include dg_ladder.spice
.include dg_g2b.spice

.subckt dg_core VDD VDDP VSS A0 A1 A2 A3 RCLK RDY EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 ARM ISO CAL
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31
+ VPRE0 VPRE1 VPRE2 VPRE3 VPRE4 VPRE5 VPRE6 VPRE7 D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7

* The supplies come first in the port list. ngspice replaces a node named like a
* parameter (here vdd) when it stands 100th or later on an instance line.

* columns
Xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G0 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 VPRE0 D0 VDD VDDP VSS dg_column
Xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G1 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C4 C5 C6 C7 CN4 CN5 CN6 CN7 VPRE1 D1 VDD VDDP VSS dg_column
Xcol2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G2 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C8 C9 C10 C11 CN8 CN9 CN10 CN11 VPRE2 D2 VDD VDDP VSS dg_column
Xcol3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G3 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C12 C13 C14 C15 CN12 CN13 CN14 CN15 VPRE3 D3 VDD VDDP VSS dg_column
Xcol4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G4 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C16 C17 C18 C19 CN16 CN17 CN18 CN19 VPRE4 D4 VDD VDDP VSS dg_column
Xcol5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G5 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C20 C21 C22 C23 CN20 CN21 CN22 CN23 VPRE5 D5 VDD VDDP VSS dg_column
Xcol6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G6 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C24 C25 C26 C27 CN24 CN25 CN26 CN27 VPRE6 D6 VDD VDDP VSS dg_column
Xcol7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G7 CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C28 C29 C30 C31 CN28 CN29 CN30 CN31 VPRE7 D7 VDD VDDP VSS dg_column

* write wordlines
Xshot0  EVT0  ARM ISO WWL0  VDDP VSS dg_oneshot
Xshot1  EVT1  ARM ISO WWL1  VDDP VSS dg_oneshot
Xshot2  EVT2  ARM ISO WWL2  VDDP VSS dg_oneshot
Xshot3  EVT3  ARM ISO WWL3  VDDP VSS dg_oneshot
Xshot4  EVT4  ARM ISO WWL4  VDDP VSS dg_oneshot
Xshot5  EVT5  ARM ISO WWL5  VDDP VSS dg_oneshot
Xshot6  EVT6  ARM ISO WWL6  VDDP VSS dg_oneshot
Xshot7  EVT7  ARM ISO WWL7  VDDP VSS dg_oneshot
Xshot8  EVT8  ARM ISO WWL8  VDDP VSS dg_oneshot
Xshot9  EVT9  ARM ISO WWL9  VDDP VSS dg_oneshot
Xshot10 EVT10 ARM ISO WWL10 VDDP VSS dg_oneshot
Xshot11 EVT11 ARM ISO WWL11 VDDP VSS dg_oneshot
Xshot12 EVT12 ARM ISO WWL12 VDDP VSS dg_oneshot
Xshot13 EVT13 ARM ISO WWL13 VDDP VSS dg_oneshot
Xshot14 EVT14 ARM ISO WWL14 VDDP VSS dg_oneshot
Xshot15 EVT15 ARM ISO WWL15 VDDP VSS dg_oneshot

* read port
Xrtime  RCLK CAL RDY PRE_N RWLEN CALSW_N SAE VDDP VSS dg_rtime
Xrdec   A0 A1 A2 A3 RWLEN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDP VSS dg_rdec
Xladder VDDP VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder
Xg2b    D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 ISO VDDP VSS dg_g2b

* wire estimates, outside the columns
* The drawn slice is 10.9 um wide and 75 um tall, and its extraction holds every line that
* crosses it. What is left is the run from each driver to the edge of the first slice.
Cw_wwl0  WWL0   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl1  WWL1   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl2  WWL2   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl3  WWL3   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl4  WWL4   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl5  WWL5   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl6  WWL6   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl7  WWL7   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl8  WWL8   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl9  WWL9   VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl10 WWL10  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl11 WWL11  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl12 WWL12  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl13 WWL13  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl14 WWL14  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_wwl15 WWL15  VSS 1f       $ wire estimate: about 5 um of M3 from the one-shot to the first slice
Cw_rwl0  RWL0   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl1  RWL1   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl2  RWL2   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl3  RWL3   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl4  RWL4   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl5  RWL5   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl6  RWL6   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl7  RWL7   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl8  RWL8   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl9  RWL9   VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl10 RWL10  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl11 RWL11  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl12 RWL12  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl13 RWL13  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl14 RWL14  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_rwl15 RWL15  VSS 1f       $ wire estimate: about 5 um of M3 from the decoder to the first slice
Cw_t0    T0     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t1    T1     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t2    T2     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t3    T3     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t4    T4     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t5    T5     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t6    T6     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t7    T7     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t8    T8     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t9    T9     VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t10   T10    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t11   T11    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t12   T12    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t13   T13    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t14   T14    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_t15   T15    VSS 3f       $ wire estimate: about 15 um of M3 from the ladder to the first slice
Cw_g0    G0     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g1    G1     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g2    G2     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g3    G3     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g4    G4     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g5    G5     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g6    G6     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_g7    G7     VSS 2f       $ wire estimate: about 10 um from the pin to its column
Cw_pre_n  PRE_N   VSS 3f    $ wire estimate: about 15 um of M3 from the read timing to the first slice
Cw_sae    SAE     VSS 3f    $ wire estimate: about 15 um of M3 from the read timing to the first slice
Cw_calsw  CALSW_N VSS 3f    $ wire estimate: about 15 um of M3 from the read timing to the first slice
Cw_cal    CAL     VSS 3f    $ wire estimate: about 15 um of M3 from the trim outputs to the first slice
Cw_rwlen  RWLEN   VSS 15f   $ wire estimate: about 75 um along the sixteen wordline drivers, the array height
Cw_arm    ARM     VSS 15f   $ wire estimate: about 75 um along the sixteen one-shots, the array height
Cw_iso    ISO     VSS 15f   $ wire estimate: as Cw_arm, to the sixteen wordline clamps
Cw_vddp   VDDP    VSS 150f  $ wire estimate: the VDDP grid over the periphery, decap excluded

.ends dg_core
