* ==========================================================================
*  dongram.spice   capture SRAM macro with power gating and trim
* ==========================================================================

.include dg_core.spice
.include dg_power.spice
.include dg_trim_io.spice

.subckt dongram EN RCLK A0 A1 A2 A3 EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VSS

Xcore VDD VDDP VSS A0 A1 A2 A3 RCLK RDYI EVT0 EVT1 EVT2 EVT3 EVT4 EVT5 EVT6 EVT7 EVT8 EVT9 EVT10 EVT11 EVT12 EVT13 EVT14 EVT15
+ G0 G1 G2 G3 G4 G5 G6 G7 ARM ISO CAL
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 dg_core

Xpower EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY ARM ISO RESET_N VDDP VDD VSS dg_power

Xtrim RCLK RESET_N D0 D1 D2 D3 D4 D5 D6 D7 CAL RDYI QEN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31 VDDP VSS dg_trim_io

.ends dongram
