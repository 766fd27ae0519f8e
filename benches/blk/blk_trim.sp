blk_trim: co-simulated trim search driven to known codes

* ==========================================================================
*  blk_trim.sp   dg_trim_io block testbench
* ==========================================================================

.include $ROOT/blocks/dg_trim_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
*  Supplies, clock and reset
* --------------------------------------------------------------------------

VVDDP VDDP 0 {vdd}
VVSS  VSS  0 0

* RCLK at 50 MHz, first rising edge at 10 ns
VRCLK rclk_pin 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
RRCLK rclk_pin RCLK 1k

VRST  reset_pin 0 PWL(0 0 33n 0 33.05n {vdd})
RRST  reset_pin RESET_N 1k

* --------------------------------------------------------------------------
*  Latch stand-ins
* --------------------------------------------------------------------------

* Column i answers D = 1 (RBL below the tap) while its code is above its
* target, so the search must end on the target. The targets of columns 0
* to 7 are 0, 15, 8, 7, 5, 10, 3 and 12.

BD0 d0_src 0 V={vdd}*u(u(v(C0)-0.5*{vdd}) + 2*u(v(C1)-0.5*{vdd})
+ + 4*u(v(C2)-0.5*{vdd}) + 8*u(v(C3)-0.5*{vdd}) - 0.5)
RD0 d0_src D0 1k
CD0 D0 VSS 5f

BD1 d1_src 0 V={vdd}*u(u(v(C4)-0.5*{vdd}) + 2*u(v(C5)-0.5*{vdd})
+ + 4*u(v(C6)-0.5*{vdd}) + 8*u(v(C7)-0.5*{vdd}) - 15.5)
RD1 d1_src D1 1k
CD1 D1 VSS 5f

BD2 d2_src 0 V={vdd}*u(u(v(C8)-0.5*{vdd}) + 2*u(v(C9)-0.5*{vdd})
+ + 4*u(v(C10)-0.5*{vdd}) + 8*u(v(C11)-0.5*{vdd}) - 8.5)
RD2 d2_src D2 1k
CD2 D2 VSS 5f

BD3 d3_src 0 V={vdd}*u(u(v(C12)-0.5*{vdd}) + 2*u(v(C13)-0.5*{vdd})
+ + 4*u(v(C14)-0.5*{vdd}) + 8*u(v(C15)-0.5*{vdd}) - 7.5)
RD3 d3_src D3 1k
CD3 D3 VSS 5f

BD4 d4_src 0 V={vdd}*u(u(v(C16)-0.5*{vdd}) + 2*u(v(C17)-0.5*{vdd})
+ + 4*u(v(C18)-0.5*{vdd}) + 8*u(v(C19)-0.5*{vdd}) - 5.5)
RD4 d4_src D4 1k
CD4 D4 VSS 5f

BD5 d5_src 0 V={vdd}*u(u(v(C20)-0.5*{vdd}) + 2*u(v(C21)-0.5*{vdd})
+ + 4*u(v(C22)-0.5*{vdd}) + 8*u(v(C23)-0.5*{vdd}) - 10.5)
RD5 d5_src D5 1k
CD5 D5 VSS 5f

BD6 d6_src 0 V={vdd}*u(u(v(C24)-0.5*{vdd}) + 2*u(v(C25)-0.5*{vdd})
+ + 4*u(v(C26)-0.5*{vdd}) + 8*u(v(C27)-0.5*{vdd}) - 3.5)
RD6 d6_src D6 1k
CD6 D6 VSS 5f

BD7 d7_src 0 V={vdd}*u(u(v(C28)-0.5*{vdd}) + 2*u(v(C29)-0.5*{vdd})
+ + 4*u(v(C30)-0.5*{vdd}) + 8*u(v(C31)-0.5*{vdd}) - 12.5)
RD7 d7_src D7 1k
CD7 D7 VSS 5f

* --------------------------------------------------------------------------
*  Device under test and loads
* --------------------------------------------------------------------------

XDUT RCLK RESET_N D0 D1 D2 D3 D4 D5 D6 D7 CAL READY QEN C0 C1 C2 C3 C4 C5 C6
+ C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25
+ C26 C27 C28 C29 C30 C31 CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 CN8 CN9 CN10 CN11
+ CN12 CN13 CN14 CN15 CN16 CN17 CN18 CN19 CN20 CN21 CN22 CN23 CN24 CN25 CN26
+ CN27 CN28 CN29 CN30 CN31 VDDP VSS dg_trim_io

* tap selector gates and wire on each code line, the CAL fan-out
CCAL   CAL   VSS 40f
CREADY READY VSS 10f
CQEN   QEN   VSS 10f
CC0    C0    VSS 20f
CC1    C1    VSS 20f
CC2    C2    VSS 20f
CC3    C3    VSS 20f
CC4    C4    VSS 20f
CC5    C5    VSS 20f
CC6    C6    VSS 20f
CC7    C7    VSS 20f
CC8    C8    VSS 20f
CC9    C9    VSS 20f
CC10   C10   VSS 20f
CC11   C11   VSS 20f
CC12   C12   VSS 20f
CC13   C13   VSS 20f
CC14   C14   VSS 20f
CC15   C15   VSS 20f
CC16   C16   VSS 20f
CC17   C17   VSS 20f
CC18   C18   VSS 20f
CC19   C19   VSS 20f
CC20   C20   VSS 20f
CC21   C21   VSS 20f
CC22   C22   VSS 20f
CC23   C23   VSS 20f
CC24   C24   VSS 20f
CC25   C25   VSS 20f
CC26   C26   VSS 20f
CC27   C27   VSS 20f
CC28   C28   VSS 20f
CC29   C29   VSS 20f
CC30   C30   VSS 20f
CC31   C31   VSS 20f
CCN0   CN0   VSS 20f
CCN1   CN1   VSS 20f
CCN2   CN2   VSS 20f
CCN3   CN3   VSS 20f
CCN4   CN4   VSS 20f
CCN5   CN5   VSS 20f
CCN6   CN6   VSS 20f
CCN7   CN7   VSS 20f
CCN8   CN8   VSS 20f
CCN9   CN9   VSS 20f
CCN10  CN10  VSS 20f
CCN11  CN11  VSS 20f
CCN12  CN12  VSS 20f
CCN13  CN13  VSS 20f
CCN14  CN14  VSS 20f
CCN15  CN15  VSS 20f
CCN16  CN16  VSS 20f
CCN17  CN17  VSS 20f
CCN18  CN18  VSS 20f
CCN19  CN19  VSS 20f
CCN20  CN20  VSS 20f
CCN21  CN21  VSS 20f
CCN22  CN22  VSS 20f
CCN23  CN23  VSS 20f
CCN24  CN24  VSS 20f
CCN25  CN25  VSS 20f
CCN26  CN26  VSS 20f
CCN27  CN27  VSS 20f
CCN28  CN28  VSS 20f
CCN29  CN29  VSS 20f
CCN30  CN30  VSS 20f
CCN31  CN31  VSS 20f

.control
set num_threads=1
save v(rclk) v(reset_n) v(cal) v(ready) v(qen) v(c0) v(c1) v(c2) v(c3)
+ v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14)
+ v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24)
+ v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31) v(cn0) v(cn1) v(cn2)
+ v(cn3) v(cn4) v(cn5) v(cn6) v(cn7) v(cn8) v(cn9) v(cn10) v(cn11) v(cn12)
+ v(cn13) v(cn14) v(cn15) v(cn16) v(cn17) v(cn18) v(cn19) v(cn20) v(cn21)
+ v(cn22) v(cn23) v(cn24) v(cn25) v(cn26) v(cn27) v(cn28) v(cn29) v(cn30)
+ v(cn31) vddp
tran 50p 300n

let supply = v(vddp)[0]
let half = 0.5*supply
let last = length(time) - 1
set threshold = $&half

* cycles from RESET_N rising, in 20 ns RCLK periods
meas tran t_reset when v(reset_n)=$threshold rise=1
meas tran t_cal_rise when v(cal)=$threshold rise=1
set after_cal = $&t_cal_rise
meas tran t_cal_fall when v(cal)=$threshold fall=1 td=$after_cal
meas tran t_ready when v(ready)=$threshold rise=1
meas tran t_qen when v(qen)=$threshold rise=1
let cycles_to_cal = (t_cal_rise - t_reset)/20n
let cycles_to_ready = (t_ready - t_reset)/20n
let cal_cycles = (t_cal_fall - t_cal_rise)/20n
echo "cycles_to_cal = $&cycles_to_cal"
echo "cycles_to_ready = $&cycles_to_ready"
echo "cal_cycles = $&cal_cycles"

* final codes, complements and levels at the end of the run
let failures = 0
let code0 = (v(c0)[last] gt half) + 2*(v(c1)[last] gt half) + 4*(v(c2)[last] gt half) + 8*(v(c3)[last] gt half)
let code1 = (v(c4)[last] gt half) + 2*(v(c5)[last] gt half) + 4*(v(c6)[last] gt half) + 8*(v(c7)[last] gt half)
let code2 = (v(c8)[last] gt half) + 2*(v(c9)[last] gt half) + 4*(v(c10)[last] gt half) + 8*(v(c11)[last] gt half)
let code3 = (v(c12)[last] gt half) + 2*(v(c13)[last] gt half) + 4*(v(c14)[last] gt half) + 8*(v(c15)[last] gt half)
let code4 = (v(c16)[last] gt half) + 2*(v(c17)[last] gt half) + 4*(v(c18)[last] gt half) + 8*(v(c19)[last] gt half)
let code5 = (v(c20)[last] gt half) + 2*(v(c21)[last] gt half) + 4*(v(c22)[last] gt half) + 8*(v(c23)[last] gt half)
let code6 = (v(c24)[last] gt half) + 2*(v(c25)[last] gt half) + 4*(v(c26)[last] gt half) + 8*(v(c27)[last] gt half)
let code7 = (v(c28)[last] gt half) + 2*(v(c29)[last] gt half) + 4*(v(c30)[last] gt half) + 8*(v(c31)[last] gt half)
let failures = failures + (code0 ne 0)
echo "code0 = $&code0"
let failures = failures + (code1 ne 15)
echo "code1 = $&code1"
let failures = failures + (code2 ne 8)
echo "code2 = $&code2"
let failures = failures + (code3 ne 7)
echo "code3 = $&code3"
let failures = failures + (code4 ne 5)
echo "code4 = $&code4"
let failures = failures + (code5 ne 10)
echo "code5 = $&code5"
let failures = failures + (code6 ne 3)
echo "code6 = $&code6"
let failures = failures + (code7 ne 12)
echo "code7 = $&code7"

* every code line and its complement at opposite rails
let k = 0
repeat 32
  let failures = failures + ((v(c$&k)[last] gt half) eq (v(cn$&k)[last] gt half))
  let failures = failures + (abs(v(c$&k)[last] - half) lt 0.4*supply)
  let k = k + 1
end

* CAL stays high for the uncounted strobe and four steps, and a dead co-simulation
* link leaves CAL low and the codes at reset
let failures = failures + (abs(cal_cycles - 5) gt 0.1) + (v(ready)[last] lt half) + (v(qen)[last] lt half)
echo "failures = $&failures"
.endc

.end
