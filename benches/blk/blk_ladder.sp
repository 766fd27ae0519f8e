* blk_ladder: tap voltages, step, TM and current of dg_ladder under its loads
* ==========================================================================
*  blk_ladder.sp   reference ladder under its tap and CAL loads
* ==========================================================================

.include $ROOT/blocks/dg_ladder.spice
.include $ROOT/blocks/dg_tapsel.spice
.include $ROOT/blocks/dg_pre.spice

.csparam vdd={vdd}

* ==========================================================================
*  Supply and ladder
* ==========================================================================

* VDDP ramps up as the header turns on, then CAL loads eight bitlines
* onto T8 at 200 ns and every code changes at 300 ns, as in a search step
VDDP   VDDP 0 PWL(0 0 5n 0 25n {vdd})
VIL    VDDP LTOP 0
Xdut   LTOP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder

* ==========================================================================
*  Loads: eight tap selectors, eight CAL switches, tap wires
* ==========================================================================

* Every code bit flips at 300 ns. B01 rises and B10 falls, each from a
* 1 kOhm source.
VB01   B01S 0 PWL(0 0 300n 0 300.05n {vdd})
VB10   B10S 0 PWL(0 0 5n 0 25n {vdd} 300n {vdd} 300.05n 0)
RB01   B01S B01 1k
RB10   B10S B10 1k

* selector 0: code 8 then 7
Xsel0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B01 B01 B01 B10 B10 B10 B10 B01 TAP0 VDDP 0 dg_tapsel
* selector 1: code 7 then 8
Xsel1 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B10 B10 B10 B01 B01 B01 B01 B10 TAP1 VDDP 0 dg_tapsel
* selector 2: code 9 then 6
Xsel2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B10 B01 B01 B10 B01 B10 B10 B01 TAP2 VDDP 0 dg_tapsel
* selector 3: code 6 then 9
Xsel3 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B01 B10 B10 B01 B10 B01 B01 B10 TAP3 VDDP 0 dg_tapsel
* selector 4: code 10 then 5
Xsel4 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B01 B10 B01 B10 B10 B01 B10 B01 TAP4 VDDP 0 dg_tapsel
* selector 5: code 5 then 10
Xsel5 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B10 B01 B10 B01 B01 B10 B01 B10 TAP5 VDDP 0 dg_tapsel
* selector 6: code 11 then 4
Xsel6 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B10 B10 B01 B10 B01 B01 B10 B01 TAP6 VDDP 0 dg_tapsel
* selector 7: code 4 then 11
Xsel7 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B01 B01 B10 B01 B10 B10 B01 B10 TAP7 VDDP 0 dg_tapsel

* each TAP carries the latch input and its matching capacitor
Ctap0 TAP0 0 20f
Ctap1 TAP1 0 20f
Ctap2 TAP2 0 20f
Ctap3 TAP3 0 20f
Ctap4 TAP4 0 20f
Ctap5 TAP5 0 20f
Ctap6 TAP6 0 20f
Ctap7 TAP7 0 20f

* eight bitlines, precharged to VDDP, that the CAL switches pull to T8
VPRE_N PRE_NS   0 PWL(0 0 200n 0 200.05n {vdd})
RPRE_N PRE_NS   PRE_N   1k
VCSW   CALSW_NS 0 PWL(0 0 5n 0 25n {vdd} 200n {vdd} 200.05n 0)
RCSW   CALSW_NS CALSW_N 1k
Xpre0  RBL0 PRE_N VDDP VDDP dg_pre
Xpre1  RBL1 PRE_N VDDP VDDP dg_pre
Xpre2  RBL2 PRE_N VDDP VDDP dg_pre
Xpre3  RBL3 PRE_N VDDP VDDP dg_pre
Xpre4  RBL4 PRE_N VDDP VDDP dg_pre
Xpre5  RBL5 PRE_N VDDP VDDP dg_pre
Xpre6  RBL6 PRE_N VDDP VDDP dg_pre
Xpre7  RBL7 PRE_N VDDP VDDP dg_pre
XMcal0 RBL0 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal1 RBL1 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal2 RBL2 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal3 RBL3 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal4 RBL4 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal5 RBL5 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal6 RBL6 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XMcal7 RBL7 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
Crbl0  RBL0 0 40f
Crbl1  RBL1 0 40f
Crbl2  RBL2 0 40f
Crbl3  RBL3 0 40f
Crbl4  RBL4 0 40f
Crbl5  RBL5 0 40f
Crbl6  RBL6 0 40f
Crbl7  RBL7 0 40f

* tap wires
Cw_t0  T0   0 15f
Cw_t1  T1   0 15f
Cw_t2  T2   0 15f
Cw_t3  T3   0 15f
Cw_t4  T4   0 15f
Cw_t5  T5   0 15f
Cw_t6  T6   0 15f
Cw_t7  T7   0 15f
Cw_t8  T8   0 15f
Cw_t9  T9   0 15f
Cw_t10 T10  0 15f
Cw_t11 T11  0 15f
Cw_t12 T12  0 15f
Cw_t13 T13  0 15f
Cw_t14 T14  0 15f
Cw_t15 T15  0 15f

* ==========================================================================
*  Measurements
* ==========================================================================

.control
save v(vddp) i(vil) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(tap0)
tran 20p 400n

meas tran t0_v find v(t0) at=190n
meas tran t1_v find v(t1) at=190n
meas tran t2_v find v(t2) at=190n
meas tran t3_v find v(t3) at=190n
meas tran t4_v find v(t4) at=190n
meas tran t5_v find v(t5) at=190n
meas tran t6_v find v(t6) at=190n
meas tran t7_v find v(t7) at=190n
meas tran t8_v find v(t8) at=190n
meas tran t9_v find v(t9) at=190n
meas tran t10_v find v(t10) at=190n
meas tran t11_v find v(t11) at=190n
meas tran t12_v find v(t12) at=190n
meas tran t13_v find v(t13) at=190n
meas tran t14_v find v(t14) at=190n
meas tran t15_v find v(t15) at=190n
meas tran vddp_v find v(vddp) at=190n
meas tran ladder_a find i(vil) at=190n
let current_ua  = ladder_a*1e6
let step_mv     = (t15_v-t0_v)/15*1000
let step_min_mv = 1000
let step_max_mv = 0
let s = (t1_v-t0_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t2_v-t1_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t3_v-t2_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t4_v-t3_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t5_v-t4_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t6_v-t5_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t7_v-t6_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t8_v-t7_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t9_v-t8_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t10_v-t9_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t11_v-t10_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t12_v-t11_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t13_v-t12_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t14_v-t13_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let s = (t15_v-t14_v)*1000
if s < step_min_mv
  let step_min_mv = s
end
if s > step_max_mv
  let step_max_mv = s
end
let tm_v             = (t7_v+t8_v)/2
let tm_below_mv      = (vddp_v-tm_v)*1000
let t8_above_tm_mv   = (t8_v-tm_v)*1000
let step_at_1v2_mv   = step_mv*1.2/vddp_v
let tm_below_1v2_mv  = tm_below_mv*1.2/vddp_v
print t0_v t1_v t2_v t3_v t4_v t5_v t6_v t7_v t8_v t9_v t10_v t11_v t12_v t13_v t14_v t15_v
print tm_v step_mv step_min_mv step_max_mv t8_above_tm_mv tm_below_mv step_at_1v2_mv tm_below_1v2_mv current_ua

* settling to 0.5 mV of T8: after the supply ramp, after CAL loads the
* bitlines and after every selector changes code
let t8_error = abs(v(t8)-t8_v)
meas tran tup  when t8_error=0.5m fall=last from=25n to=190n
meas tran tcal when t8_error=0.5m fall=last from=200n to=299n
meas tran tcode when t8_error=0.5m fall=last from=300n to=399n
let power_up_settle_ns = (tup-25n)*1e9
let cal_settle_ns      = (tcal-200n)*1e9
let code_settle_ns     = (tcode-300n)*1e9
meas tran t8_dip min v(t8) from=200n to=210n
meas tran t8_11 find v(t8) at=211n
meas tran t8_31 find v(t8) at=231n
let cal_dip_mv   = (t8_dip-t8_v)*1000
let cal_11ns_mv  = (t8_11-t8_v)*1000
let cal_31ns_mv  = (t8_31-t8_v)*1000
print power_up_settle_ns cal_settle_ns code_settle_ns cal_dip_mv cal_11ns_mv cal_31ns_mv
.endc

.end
