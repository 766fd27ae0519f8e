* blk_sense: one column read path, reads of 1 and 0 and one CAL sequence
* ==========================================================================
*  blk_sense.sp   column read path with the real blocks
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_pre.spice
.include $ROOT/blocks/dg_tapsel.spice
.include $ROOT/blocks/dg_ladder.spice
.include $ROOT/blocks/dg_sa.spice
.include $ROOT/blocks/dg_rtime.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd}

* ==========================================================================
*  Supplies and inputs
* ==========================================================================

VDD    VDD  0 {vdd}
VDDP   VDDP 0 {vdd}

* RCLK at 50 MHz, rising at 5 ns + 20 ns k, from a 1 kOhm source
VCK    RCKS 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
RCK    RCKS RCLK 1k

* cycle  0   1   2   3   4   5        6    7    8
* word   1   0   1   0   1   1        CAL  CAL  CAL
* code   8   8   8   7   7   7        12   8    3
* VPRE   VDDP ...............  T8     VDDP ......
* Every input changes on a falling RCLK edge.
VSEL0  SEL0S 0 PWL(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
VSEL1  SEL1S 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd} 115n {vdd} 115.05n 0)
RSEL0  SEL0S SEL0 1k
RSEL1  SEL1S SEL1 1k

VCAL   CALS 0 PWL(0 0 115n 0 115.05n {vdd} 175n {vdd} 175.05n 0)
RCAL   CALS CAL 1k

VC0    C0S  0 PWL(0 0 55n 0 55.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd})
VC1    C1S  0 PWL(0 0 55n 0 55.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd})
VC2    C2S  0 PWL(0 0 55n 0 55.05n {vdd} 135n {vdd} 135.05n 0)
VC3    C3S  0 PWL(0 {vdd} 55n {vdd} 55.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0)
VCN0   CN0S 0 PWL(0 {vdd} 55n {vdd} 55.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0)
VCN1   CN1S 0 PWL(0 {vdd} 55n {vdd} 55.05n 0 115n 0 115.05n {vdd} 155n {vdd} 155.05n 0)
VCN2   CN2S 0 PWL(0 {vdd} 55n {vdd} 55.05n 0 135n 0 135.05n {vdd})
VCN3   CN3S 0 PWL(0 0 55n 0 55.05n {vdd} 115n {vdd} 115.05n 0 155n 0 155.05n {vdd})
RC0    C0S  C0  1k
RC1    C1S  C1  1k
RC2    C2S  C2  1k
RC3    C3S  C3  1k
RCN0   CN0S CN0 1k
RCN1   CN1S CN1 1k
RCN2   CN2S CN2 1k
RCN3   CN3S CN3 1k

* VPRE follows T8 in cycle 5 only, so that the precharge device opens from
* the level that the CAL switch opens from
VPSEL  PSEL 0 PWL(0 0 95n 0 95.05n 1 115n 1 115.05n 0)
BVPRE  VPRES 0 V = v(vddp) + v(psel)*(v(t8) - v(vddp))
RVPRE  VPRES VPRE 1k
CVPRE  VPRE 0 1p

* write bitlines held still, as the write driver does between G edges
VWBL   WBLS  0 0
VWBLB  WBLBS 0 {vdd}
RWBL   WBLS  WBL  1k
RWBLB  WBLBS WBLB 1k

* ==========================================================================
*  Column under test
* ==========================================================================

* Word 0 stores 1 and word 1 stores 0. The other fourteen store 1, the
* state that leaks most from RBL while word 1 is read.
Xc0    0 WBL WBLB RWL0 RBL VDD 0 S0 SB0 dg_cell
Xc1    0 WBL WBLB RWL1 RBL VDD 0 S1 SB1 dg_cell
Xc2    0 WBL WBLB 0    RBL VDD 0 S2 SB2 dg_cell
Xc3    0 WBL WBLB 0    RBL VDD 0 S3 SB3 dg_cell
Xc4    0 WBL WBLB 0    RBL VDD 0 S4 SB4 dg_cell
Xc5    0 WBL WBLB 0    RBL VDD 0 S5 SB5 dg_cell
Xc6    0 WBL WBLB 0    RBL VDD 0 S6 SB6 dg_cell
Xc7    0 WBL WBLB 0    RBL VDD 0 S7 SB7 dg_cell
Xc8    0 WBL WBLB 0    RBL VDD 0 S8 SB8 dg_cell
Xc9    0 WBL WBLB 0    RBL VDD 0 S9 SB9 dg_cell
Xc10   0 WBL WBLB 0    RBL VDD 0 S10 SB10 dg_cell
Xc11   0 WBL WBLB 0    RBL VDD 0 S11 SB11 dg_cell
Xc12   0 WBL WBLB 0    RBL VDD 0 S12 SB12 dg_cell
Xc13   0 WBL WBLB 0    RBL VDD 0 S13 SB13 dg_cell
Xc14   0 WBL WBLB 0    RBL VDD 0 S14 SB14 dg_cell
Xc15   0 WBL WBLB 0    RBL VDD 0 S15 SB15 dg_cell
.ic v(s0)={vdd} v(sb0)=0 v(s1)=0 v(sb1)={vdd}
.ic v(s2)={vdd}  v(sb2)=0  v(s3)={vdd}  v(sb3)=0  v(s4)={vdd}  v(sb4)=0
.ic v(s5)={vdd}  v(sb5)=0  v(s6)={vdd}  v(sb6)=0  v(s7)={vdd}  v(sb7)=0
.ic v(s8)={vdd}  v(sb8)=0  v(s9)={vdd}  v(sb9)=0  v(s10)={vdd} v(sb10)=0
.ic v(s11)={vdd} v(sb11)=0 v(s12)={vdd} v(sb12)=0 v(s13)={vdd} v(sb13)=0
.ic v(s14)={vdd} v(sb14)=0 v(s15)={vdd} v(sb15)=0

Xpre   RBL PRE_N VPRE VDDP dg_pre
Xsel   T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 C0 C1 C2 C3 CN0 CN1 CN2 CN3 TAP VDDP 0 dg_tapsel
Xsa    RBL TAP T8 CALSW_N SAE D VDDP 0 dg_sa
Xlad   VDDP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder
Xrt    RCLK CAL VDDP PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime

* Stand-in for the read decoder, which is not part of this bench: RWL is
* driven from RWLEN through a kit NAND2 and a kit inverter on VDDP.
Xdn0   RWLN0 RWLEN SEL0 VDDP 0 sg13g2_nand2_1
Xdi0   RWL0 RWLN0 VDDP 0 sg13g2_inv_2
Xdn1   RWLN1 RWLEN SEL1 VDDP 0 sg13g2_nand2_1
Xdi1   RWL1 RWLN1 VDDP 0 sg13g2_inv_2

* D drives the converter, two XOR inputs
Xx0    Y0 D 0 VDDP 0 sg13g2_xor2_1
Xx1    Y1 D 0 VDDP 0 sg13g2_xor2_1

* ==========================================================================
*  Wire estimates and the other seven columns
* ==========================================================================

Cw_rbl      RBL  0    10f
Cw_rbl_wbl  RBL  WBL  0.15f
Cw_rbl_wblb RBL  WBLB 0.15f
Cw_wbl      WBL  0    12f
Cw_wblb     WBLB 0    12f
Cw_rwl0     RWL0 0    6f
Cw_rwl1     RWL1 0    6f
Cw_pre      PRE_N   0 20f
Cw_sae      SAE     0 20f
Cw_calsw    CALSW_N 0 20f
Cw_rwlen    RWLEN   0 20f
Cw_d        D       0 5f

* tap lines with 15 fF of wire and the other seven selectors' junctions
Cw_t0  T0  0 19f
Cw_t1  T1  0 19f
Cw_t2  T2  0 19f
Cw_t3  T3  0 19f
Cw_t4  T4  0 19f
Cw_t5  T5  0 19f
Cw_t6  T6  0 19f
Cw_t7  T7  0 19f
Cw_t8  T8  0 19f
Cw_t9  T9  0 19f
Cw_t10 T10 0 19f
Cw_t11 T11 0 19f
Cw_t12 T12 0 19f
Cw_t13 T13 0 19f
Cw_t14 T14 0 19f
Cw_t15 T15 0 19f

* gate loads of the other seven columns and fourteen decoder inputs
XLsae1  0    SAE     0    0    sg13_lv_nmos w=2.8u l=0.13u
XLsae2  VDDP SAE     VDDP VDDP sg13_lv_pmos w=17.15u l=0.13u
XLpre   VDDP PRE_N   VDDP VDDP sg13_lv_pmos w=2.1u l=0.13u
XLdec1  0    RWLEN   0    0    sg13_lv_nmos w=10.4u l=0.13u
XLdec2  VDDP RWLEN   VDDP VDDP sg13_lv_pmos w=15.7u l=0.13u

* seven other bitlines, loaded to T8 through their CAL switches while CAL
* is high (their latches and dummies are left out)
Xob1   OB1 PRE_N VDDP VDDP dg_pre
Xob2   OB2 PRE_N VDDP VDDP dg_pre
Xob3   OB3 PRE_N VDDP VDDP dg_pre
Xob4   OB4 PRE_N VDDP VDDP dg_pre
Xob5   OB5 PRE_N VDDP VDDP dg_pre
Xob6   OB6 PRE_N VDDP VDDP dg_pre
Xob7   OB7 PRE_N VDDP VDDP dg_pre
XLk1   OB1 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk2   OB2 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk3   OB3 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk4   OB4 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk5   OB5 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk6   OB6 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
XLk7   OB7 CALSW_N T8 VDDP sg13_lv_pmos w=0.15u l=0.13u
Cob1   OB1 0 30f
Cob2   OB2 0 30f
Cob3   OB3 0 30f
Cob4   OB4 0 30f
Cob5   OB5 0 30f
Cob6   OB6 0 30f
Cob7   OB7 0 30f

* ==========================================================================
*  Measurements
* ==========================================================================

.control
save v(rclk) v(sae) v(d) v(rbl) v(xsa.tapin) v(t7) v(t8) v(vddp) v(vpre) v(pre_n) v(calsw_n) v(rwlen) v(rwl0)
tran 5p 180n
let half = vdd/2

* TM from the ladder itself
meas tran t7a find v(t7) at=24n
meas tran t8a find v(t8) at=24n
let tm = (t7a+t8a)/2

* read of 1, word 0, code 8, RCLK rising at 25 ns
meas tran sae1 trig v(rclk) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran dv1  trig v(rclk) val=$&half rise=2 targ v(d) val=$&half rise=1 td=25n
meas tran tsae1 when v(sae)=$&half rise=2
meas tran rbl1 find v(rbl) at=$&tsae1
let read1_margin_mv = (tm-rbl1)*1000
let read1_sae_ns    = sae1*1e9
let read1_d_ns      = dv1*1e9

* slack left for the real decoder, from RBL passing TM - 60 mV to SAE,
* with RWL from the stand-in gates
let past = tm - 60m
meas tran tpast when v(rbl)=$&past fall=1 from=25n
meas tran trwl0 when v(rwl0)=$&half rise=1 from=25n
meas tran trwlen when v(rwlen)=$&half rise=2
let bitline_ns     = (tpast-trwl0)*1e9
let standin_ns     = (trwl0-trwlen)*1e9
let sae_slack_ns   = (tsae1-tpast)*1e9
let rwlen_to_sae_ns = (tsae1-trwlen)*1e9
print bitline_ns standin_ns sae_slack_ns rwlen_to_sae_ns

* precharge after that read, to within 1 mV of VPRE
meas tran tpon when v(pre_n)=$&half fall=2
meas tran vpre1 find v(vpre) at=44n
let lvl = vpre1 - 1m
meas tran trest when v(rbl)=$&lvl rise=1 from=$&tpon
let restore_ns = (trest-tpon)*1e9

* read of 0, word 1, code 8, RCLK rising at 45 ns
meas tran sae0 trig v(rclk) val=$&half rise=3 targ v(sae) val=$&half rise=3
meas tran dv0  trig v(rclk) val=$&half rise=3 targ v(d) val=$&half fall=1 td=45n
meas tran tsae0 when v(sae)=$&half rise=3
meas tran rbl0 find v(rbl) at=$&tsae0
let read0_margin_mv = (rbl0-tm)*1000
let read0_sae_ns    = sae0*1e9
let read0_d_ns      = dv0*1e9
print read1_margin_mv read1_sae_ns read1_d_ns read0_margin_mv read0_sae_ns read0_d_ns restore_ns

* code 7, read of 1 at 65 ns and of 0 at 85 ns
meas tran tsae3 when v(sae)=$&half rise=4
meas tran rbl3 find v(rbl) at=$&tsae3
meas tran tsae4 when v(sae)=$&half rise=5
meas tran rbl4 find v(rbl) at=$&tsae4
meas tran d3 find v(d) at=84n
meas tran d4 find v(d) at=104n
let code7_read1_margin_mv = (tm-rbl3)*1000
let code7_read0_margin_mv = (rbl4-tm)*1000
let code7_read1_d = d3/vdd
let code7_read0_d = d4/vdd
print code7_read1_margin_mv code7_read0_margin_mv code7_read1_d code7_read0_d

* settling of the latch's tap input after code 8 to 7, which switches all
* four selector levels
let tap_error = abs(v(xsa.tapin)-v(t7))
meas tran tset when tap_error=0.5m fall=last from=55n to=64n
let tap_settle_ns = (tset-55n)*1e9
print tap_settle_ns

* read of 0 with VPRE at T8, RBL just before SAE against its start
let early = vdd/10
meas tran vpre5 find v(vpre) at=104.5n
meas tran tsae5 when v(sae)=$&early rise=6
meas tran rbl5 find v(rbl) at=$&tsae5
let read_step_mv = (rbl5-vpre5)*1000

* CAL, RBL loaded to T8, then pulses at codes 12, 8 and 3
meas tran rblc find v(rbl) at=124.5n
meas tran t8c  find v(t8)  at=124.5n
meas tran tsae6 when v(sae)=$&early rise=7
meas tran rbl6 find v(rbl) at=$&tsae6
meas tran tapc find v(xsa.tapin) at=144.5n
meas tran tsae7 when v(sae)=$&early rise=8
meas tran tap7 find v(xsa.tapin) at=$&tsae7
meas tran d6 find v(d) at=144n
meas tran d8 find v(d) at=174n
let cal_load_mv      = (rblc-t8c)*1000
let cal_step_mv      = (rbl6-t8c)*1000
let search_error_mv  = read_step_mv - cal_step_mv
let cal_tap8_step_mv = (tap7-tapc)*1000
let cal_code12_d     = d6/vdd
let cal_code3_d      = d8/vdd
print cal_load_mv read_step_mv cal_step_mv search_error_mv cal_tap8_step_mv cal_code12_d cal_code3_d
.endc

.end
