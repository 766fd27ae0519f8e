* blk_rtime: read pulse, sense enable and CAL timing of dg_rtime
* ==========================================================================
*  blk_rtime.sp   read pulse, sense enable and CAL timing
* ==========================================================================

.include $ROOT/blocks/dg_rtime.spice
.include $ROOT/blocks/dg_pre.spice
.include $ROOT/blocks/dg_sa.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tm={vdd*5/6}
.csparam vdd={vdd}

* ==========================================================================
*  Supplies and inputs
* ==========================================================================

VDDP   VDDP 0 {vdd}
* TAP and T8 from 1 kOhm sources, about the ladder's output resistance, so kickback moves them
VTAP   TAPS 0 {tm}
RTAP   TAPS TAP 1k
VT8    T8S  0 {tm+vdd/240}
RT8    T8S  T8  1k

* RCLK at 50 MHz, first edge at 5 ns, from a 1 kOhm source
VCK    RCKS 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
RCK    RCKS RCLK 1k

* CAL rises and falls on falling RCLK edges, three cycles high
VCAL   CALS 0 PWL(0 0 35n 0 35.05n {vdd} 95n {vdd} 95.05n 0)
RCAL   CALS CAL 1k

Xdut   RCLK CAL VDDP PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime

* ==========================================================================
*  Loads: eight columns, decoder inputs and wires
* ==========================================================================

* eight precharge devices and eight latches with their CAL switches
Xpre0  RBL0 PRE_N VDDP VDDP dg_pre
Xpre1  RBL1 PRE_N VDDP VDDP dg_pre
Xpre2  RBL2 PRE_N VDDP VDDP dg_pre
Xpre3  RBL3 PRE_N VDDP VDDP dg_pre
Xpre4  RBL4 PRE_N VDDP VDDP dg_pre
Xpre5  RBL5 PRE_N VDDP VDDP dg_pre
Xpre6  RBL6 PRE_N VDDP VDDP dg_pre
Xpre7  RBL7 PRE_N VDDP VDDP dg_pre
Xsa0   RBL0 TAP T8 CALSW_N SAE D0 VDDP 0 dg_sa
Xsa1   RBL1 TAP T8 CALSW_N SAE D1 VDDP 0 dg_sa
Xsa2   RBL2 TAP T8 CALSW_N SAE D2 VDDP 0 dg_sa
Xsa3   RBL3 TAP T8 CALSW_N SAE D3 VDDP 0 dg_sa
Xsa4   RBL4 TAP T8 CALSW_N SAE D4 VDDP 0 dg_sa
Xsa5   RBL5 TAP T8 CALSW_N SAE D5 VDDP 0 dg_sa
Xsa6   RBL6 TAP T8 CALSW_N SAE D6 VDDP 0 dg_sa
Xsa7   RBL7 TAP T8 CALSW_N SAE D7 VDDP 0 dg_sa
Crbl0  RBL0 0 20f
Crbl1  RBL1 0 20f
Crbl2  RBL2 0 20f
Crbl3  RBL3 0 20f
Crbl4  RBL4 0 20f
Crbl5  RBL5 0 20f
Crbl6  RBL6 0 20f
Crbl7  RBL7 0 20f

* RWLEN gates the last stage of the decoder. Sixteen kit NAND2 inputs stand
* in for it, one of them on the selected word.
Xdec0  Y0  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec1  Y1  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec2  Y2  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec3  Y3  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec4  Y4  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec5  Y5  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec6  Y6  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec7  Y7  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec8  Y8  RWLEN VDDP VDDP 0 sg13g2_nand2_1
Xdec9  Y9  RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec10 Y10 RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec11 Y11 RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec12 Y12 RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec13 Y13 RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec14 Y14 RWLEN 0 VDDP 0 sg13g2_nand2_1
Xdec15 Y15 RWLEN 0 VDDP 0 sg13g2_nand2_1

* global wires
Cw_pre   PRE_N   0 20f
Cw_sae   SAE     0 20f
Cw_calsw CALSW_N 0 20f
Cw_rwlen RWLEN   0 20f

* ==========================================================================
*  Measurements
* ==========================================================================

.control
save v(rclk) v(cal) v(pre_n) v(rwlen) v(calsw_n) v(sae) v(rbl0)
tran 5p 120n
let half = vdd/2

* read cycle, RCLK rising at 5 ns
meas tran rwlen_rise trig v(rclk) val=$&half rise=1 targ v(rwlen) val=$&half rise=1
meas tran rwlen_fall trig v(rclk) val=$&half rise=1 targ v(rwlen) val=$&half fall=1
meas tran pre_off    trig v(rclk) val=$&half rise=1 targ v(pre_n) val=$&half rise=1
meas tran pre_on     trig v(rclk) val=$&half rise=1 targ v(pre_n) val=$&half fall=1
meas tran sae_rise   trig v(rclk) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran sae_fall   trig v(rclk) val=$&half rise=1 targ v(sae) val=$&half fall=1
meas tran calsw_max  max v(calsw_n) from=0 to=30n
let rclk_to_rwlen_ns = rwlen_rise*1e9
let rwlen_low_ns     = rwlen_fall*1e9
let pulse_ns         = (rwlen_fall-rwlen_rise)*1e9
let rclk_to_sae_ns   = sae_rise*1e9
let rwlen_to_sae_ns  = (sae_rise-rwlen_rise)*1e9
let sae_width_ns     = (sae_fall-sae_rise)*1e9
let precharge_off_ns = pre_off*1e9
let precharge_on_ns  = pre_on*1e9
print rclk_to_rwlen_ns pulse_ns rwlen_low_ns rclk_to_sae_ns rwlen_to_sae_ns sae_width_ns precharge_off_ns precharge_on_ns

* CAL cycles, RCLK rising at 45, 65 and 85 ns
meas tran cal_pre_min   min v(pre_n)   from=36n to=94n
meas tran cal_rwlen_max max v(rwlen)   from=36n to=94n
meas tran calsw_open    trig v(rclk) val=$&half rise=3 targ v(calsw_n) val=$&half rise=1
meas tran calsw_close   trig v(rclk) val=$&half rise=3 targ v(calsw_n) val=$&half fall=2
meas tran cal_sae_rise  trig v(rclk) val=$&half rise=3 targ v(sae) val=$&half rise=3
meas tran cal_sae_fall  trig v(rclk) val=$&half rise=3 targ v(sae) val=$&half fall=3
meas tran calsw_before  find v(calsw_n) at=44.9n
let cal_pre_n_min_frac  = cal_pre_min/vdd
let cal_rwlen_max_mv    = cal_rwlen_max*1000
let cal_calsw_open_ns   = calsw_open*1e9
let cal_calsw_close_ns  = calsw_close*1e9
let cal_calsw_before_mv = calsw_before*1000
let cal_sae_ns          = cal_sae_rise*1e9
let cal_sae_width_ns    = (cal_sae_fall-cal_sae_rise)*1e9
let read_calsw_max_frac = calsw_max/vdd
print cal_pre_n_min_frac cal_rwlen_max_mv cal_calsw_open_ns cal_calsw_close_ns cal_calsw_before_mv cal_sae_ns cal_sae_width_ns read_calsw_max_frac
.endc

.end
