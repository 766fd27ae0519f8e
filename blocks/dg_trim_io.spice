* ==========================================================================
*  dg_trim_io.spice   trim search co-simulated, with kit output inverters
* ==========================================================================

* The logic is the RTL of dg_trim under d_cosim, built with
*   iverilog -g2012 -o build/rtl/dg_trim.vvp rtl/dg_trim.sv rtl/dg_trim_cosim.sv
* A missing image only warns about mismatched co-simulator input counts and
* leaves the logic dead, so every bench must check that the search ran.
* The output list runs CAL, READY, QEN, then the code bits for C0 to C31 and
* for CN0 to CN31, all complemented ahead of the inverters.

.subckt dg_trim_io RCLK RESET_N D0 D1 D2 D3 D4 D5 D6 D7 CAL READY QEN C0 C1
+ C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21
+ C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7
+ CN8 CN9 CN10 CN11 CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22
+ CN23 CN24 CN25 CN26 CN27 CN28 CN29 CN30 CN31 VDDP VSS

* --------------------------------------------------------------------------
*  Logic
* --------------------------------------------------------------------------

AINPUT [ RCLK RESET_N D0 D1 D2 D3 D4 D5 D6 D7 ] [ rclk_d reset_n_d d0_d d1_d
+ d2_d d3_d d4_d d5_d d6_d d7_d ] trim_adc

ATRIM [ rclk_d reset_n_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d ] [ cal_b_d
+ ready_b_d qen_b_d code0_b_d code1_b_d code2_b_d code3_b_d code4_b_d
+ code5_b_d code6_b_d code7_b_d code8_b_d code9_b_d code10_b_d code11_b_d
+ code12_b_d code13_b_d code14_b_d code15_b_d code16_b_d code17_b_d
+ code18_b_d code19_b_d code20_b_d code21_b_d code22_b_d code23_b_d
+ code24_b_d code25_b_d code26_b_d code27_b_d code28_b_d code29_b_d
+ code30_b_d code31_b_d code0_d code1_d code2_d code3_d code4_d code5_d
+ code6_d code7_d code8_d code9_d code10_d code11_d code12_d code13_d
+ code14_d code15_d code16_d code17_d code18_d code19_d code20_d code21_d
+ code22_d code23_d code24_d code25_d code26_d code27_d code28_d code29_d
+ code30_d code31_d ] trim_logic

AOUTPUT [ cal_b_d ready_b_d qen_b_d code0_b_d code1_b_d code2_b_d code3_b_d
+ code4_b_d code5_b_d code6_b_d code7_b_d code8_b_d code9_b_d code10_b_d
+ code11_b_d code12_b_d code13_b_d code14_b_d code15_b_d code16_b_d
+ code17_b_d code18_b_d code19_b_d code20_b_d code21_b_d code22_b_d
+ code23_b_d code24_b_d code25_b_d code26_b_d code27_b_d code28_b_d
+ code29_b_d code30_b_d code31_b_d code0_d code1_d code2_d code3_d code4_d
+ code5_d code6_d code7_d code8_d code9_d code10_d code11_d code12_d
+ code13_d code14_d code15_d code16_d code17_d code18_d code19_d code20_d
+ code21_d code22_d code23_d code24_d code25_d code26_d code27_d code28_d
+ code29_d code30_d code31_d ] [ cal_b ready_b qen_b code0_b code1_b code2_b
+ code3_b code4_b code5_b code6_b code7_b code8_b code9_b code10_b code11_b
+ code12_b code13_b code14_b code15_b code16_b code17_b code18_b code19_b
+ code20_b code21_b code22_b code23_b code24_b code25_b code26_b code27_b
+ code28_b code29_b code30_b code31_b code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ code17 code18 code19 code20 code21 code22 code23 code24 code25 code26
+ code27 code28 code29 code30 code31 ] trim_dac

.model trim_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model trim_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/dg_trim.vvp"] delay=20p
.model trim_dac   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

* --------------------------------------------------------------------------
*  Output inverters on VDDP
* --------------------------------------------------------------------------

* C and CN of one bit switch together, each from its own inverter.
XCAL   CAL   cal_b    VDDP VSS sg13g2_inv_2  $ eight write drivers, read timing and decoder
XREADY READY ready_b  VDDP VSS sg13g2_inv_1
XQEN   QEN   qen_b    VDDP VSS sg13g2_inv_1

XC0    C0    code0_b  VDDP VSS sg13g2_inv_1
XC1    C1    code1_b  VDDP VSS sg13g2_inv_1
XC2    C2    code2_b  VDDP VSS sg13g2_inv_1
XC3    C3    code3_b  VDDP VSS sg13g2_inv_1
XC4    C4    code4_b  VDDP VSS sg13g2_inv_1
XC5    C5    code5_b  VDDP VSS sg13g2_inv_1
XC6    C6    code6_b  VDDP VSS sg13g2_inv_1
XC7    C7    code7_b  VDDP VSS sg13g2_inv_1
XC8    C8    code8_b  VDDP VSS sg13g2_inv_1
XC9    C9    code9_b  VDDP VSS sg13g2_inv_1
XC10   C10   code10_b VDDP VSS sg13g2_inv_1
XC11   C11   code11_b VDDP VSS sg13g2_inv_1
XC12   C12   code12_b VDDP VSS sg13g2_inv_1
XC13   C13   code13_b VDDP VSS sg13g2_inv_1
XC14   C14   code14_b VDDP VSS sg13g2_inv_1
XC15   C15   code15_b VDDP VSS sg13g2_inv_1
XC16   C16   code16_b VDDP VSS sg13g2_inv_1
XC17   C17   code17_b VDDP VSS sg13g2_inv_1
XC18   C18   code18_b VDDP VSS sg13g2_inv_1
XC19   C19   code19_b VDDP VSS sg13g2_inv_1
XC20   C20   code20_b VDDP VSS sg13g2_inv_1
XC21   C21   code21_b VDDP VSS sg13g2_inv_1
XC22   C22   code22_b VDDP VSS sg13g2_inv_1
XC23   C23   code23_b VDDP VSS sg13g2_inv_1
XC24   C24   code24_b VDDP VSS sg13g2_inv_1
XC25   C25   code25_b VDDP VSS sg13g2_inv_1
XC26   C26   code26_b VDDP VSS sg13g2_inv_1
XC27   C27   code27_b VDDP VSS sg13g2_inv_1
XC28   C28   code28_b VDDP VSS sg13g2_inv_1
XC29   C29   code29_b VDDP VSS sg13g2_inv_1
XC30   C30   code30_b VDDP VSS sg13g2_inv_1
XC31   C31   code31_b VDDP VSS sg13g2_inv_1

XCN0   CN0   code0    VDDP VSS sg13g2_inv_1
XCN1   CN1   code1    VDDP VSS sg13g2_inv_1
XCN2   CN2   code2    VDDP VSS sg13g2_inv_1
XCN3   CN3   code3    VDDP VSS sg13g2_inv_1
XCN4   CN4   code4    VDDP VSS sg13g2_inv_1
XCN5   CN5   code5    VDDP VSS sg13g2_inv_1
XCN6   CN6   code6    VDDP VSS sg13g2_inv_1
XCN7   CN7   code7    VDDP VSS sg13g2_inv_1
XCN8   CN8   code8    VDDP VSS sg13g2_inv_1
XCN9   CN9   code9    VDDP VSS sg13g2_inv_1
XCN10  CN10  code10   VDDP VSS sg13g2_inv_1
XCN11  CN11  code11   VDDP VSS sg13g2_inv_1
XCN12  CN12  code12   VDDP VSS sg13g2_inv_1
XCN13  CN13  code13   VDDP VSS sg13g2_inv_1
XCN14  CN14  code14   VDDP VSS sg13g2_inv_1
XCN15  CN15  code15   VDDP VSS sg13g2_inv_1
XCN16  CN16  code16   VDDP VSS sg13g2_inv_1
XCN17  CN17  code17   VDDP VSS sg13g2_inv_1
XCN18  CN18  code18   VDDP VSS sg13g2_inv_1
XCN19  CN19  code19   VDDP VSS sg13g2_inv_1
XCN20  CN20  code20   VDDP VSS sg13g2_inv_1
XCN21  CN21  code21   VDDP VSS sg13g2_inv_1
XCN22  CN22  code22   VDDP VSS sg13g2_inv_1
XCN23  CN23  code23   VDDP VSS sg13g2_inv_1
XCN24  CN24  code24   VDDP VSS sg13g2_inv_1
XCN25  CN25  code25   VDDP VSS sg13g2_inv_1
XCN26  CN26  code26   VDDP VSS sg13g2_inv_1
XCN27  CN27  code27   VDDP VSS sg13g2_inv_1
XCN28  CN28  code28   VDDP VSS sg13g2_inv_1
XCN29  CN29  code29   VDDP VSS sg13g2_inv_1
XCN30  CN30  code30   VDDP VSS sg13g2_inv_1
XCN31  CN31  code31   VDDP VSS sg13g2_inv_1

.ends dg_trim_io
