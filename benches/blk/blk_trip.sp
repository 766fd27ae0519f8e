* blk_trip: latch trip point in a read and in a search strobe, column read path
* ==========================================================================
*  blk_trip.sp   read trip against search trip on one column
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

* RCLK at 50 MHz, rising at 5 ns + 20 ns k
VCK    RCKS 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
RCK    RCKS RCLK 1k

* reads of word 1 (stores 0) at cycles 0 to 8, CAL from 175 ns on
VSEL1  SEL1S 0 PWL(0 {vdd} 175n {vdd} 175.05n 0)
RSEL1  SEL1S SEL1 1k
VCAL   CALS 0 PWL(0 0 175n 0 175.05n {vdd})
RCAL   CALS CAL 1k

* code 8 throughout
VHI    HIS 0 {vdd}
VLO    LOS 0 0
RHI    HIS HI 1k
RLO    LOS LO 1k

* precharge level and CAL switch source, each T8 plus a step set by the
* control loop; the CAL switch source carries the 19 fF of a tap line
VTRA   TRA 0 0
VTRB   TRB 0 0
BVPRE  VPRES 0 V = v(t8) + v(tra)
RVPRE  VPRES VPRE 1k
BCSRC  CSRCS 0 V = v(t8) + v(trb)
RCSRC  CSRCS CSRC 1k
Cw_csrc CSRC 0 19f

* write bitlines held still
VWBL   WBLS  0 0
VWBLB  WBLBS 0 {vdd}
RWBL   WBLS  WBL  1k
RWBLB  WBLBS WBLB 1k

* ==========================================================================
*  Column under test
* ==========================================================================

Xc0    0 WBL WBLB 0    RBL VDD 0 S0 SB0 dg_cell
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
.ic v(s0)={vdd}  v(sb0)=0  v(s1)=0  v(sb1)={vdd}
.ic v(s2)={vdd}  v(sb2)=0  v(s3)={vdd}  v(sb3)=0  v(s4)={vdd}  v(sb4)=0
.ic v(s5)={vdd}  v(sb5)=0  v(s6)={vdd}  v(sb6)=0  v(s7)={vdd}  v(sb7)=0
.ic v(s8)={vdd}  v(sb8)=0  v(s9)={vdd}  v(sb9)=0  v(s10)={vdd} v(sb10)=0
.ic v(s11)={vdd} v(sb11)=0 v(s12)={vdd} v(sb12)=0 v(s13)={vdd} v(sb13)=0
.ic v(s14)={vdd} v(sb14)=0 v(s15)={vdd} v(sb15)=0

Xpre   RBL PRE_N VPRE VDDP dg_pre
Xsel   T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 LO LO LO HI HI HI HI LO TAP VDDP 0 dg_tapsel
Xsa    RBL TAP CSRC CALSW_N SAE D VDDP 0 dg_sa
Xlad   VDDP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder
Xrt    RCLK CAL VDDP PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime

Xdn1   RWLN1 RWLEN SEL1 VDDP 0 sg13g2_nand2_1
Xdi1   RWL1 RWLN1 VDDP 0 sg13g2_inv_2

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
Cw_rwl1     RWL1 0    6f
Cw_pre      PRE_N   0 20f
Cw_sae      SAE     0 20f
Cw_calsw    CALSW_N 0 20f
Cw_rwlen    RWLEN   0 20f
Cw_d        D       0 5f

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

XLsae1  0    SAE     0    0    sg13_lv_nmos w=2.8u l=0.13u
XLsae2  VDDP SAE     VDDP VDDP sg13_lv_pmos w=17.15u l=0.13u
XLpre   VDDP PRE_N   VDDP VDDP sg13_lv_pmos w=2.1u l=0.13u
XLdec1  0    RWLEN   0    0    sg13_lv_nmos w=10.4u l=0.13u
XLdec2  VDDP RWLEN   VDDP VDDP sg13_lv_pmos w=15.7u l=0.13u

* seven other bitlines, loaded to T8 through their CAL switches while CAL
* is high, so that T8 takes their turn-off charge as in the core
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
*  Successive approximation, read then search
* ==========================================================================

* Gear steps at a tighter tolerance, as in blk_kick, whose code changes
* stopped the default steps at ss.
.option method=gear reltol=1e-4

.control
save v(d)
let lsb = 0.5m
let base = -84m
let half = vdd/2

* read trip: VPRE = T8 + base + code lsb, eight reads at 25 to 165 ns
let k = 1
while k < 18
  let when = 5n + 20n*k + 6n
  stop when time = $&when
  let k = k + 1
end
alter vtra dc = base + 128*lsb
alter vtrb dc = base + 128*lsb
tran 2p 356n 0 50p
let code = 128
let bit = 128
let step = 0
while step < 8
  if step > 0
    resume
  end
  let last = length(time) - 1
  if v(d)[last] < half
    let code = code - bit
  end
  let bit = bit/2
  let code = code + bit
  alter vtra dc = base + code*lsb
  let step = step + 1
end
let trip_read_mv = (base + code*lsb)*1000

* search trip: CAL switch source = T8 + base + code lsb, strobe at 185 ns
* not counted, eight strobes at 205 to 345 ns
resume
let code = 128
let bit = 128
let step = 0
while step < 8
  resume
  let last = length(time) - 1
  if v(d)[last] < half
    let code = code - bit
  end
  let bit = bit/2
  let code = code + bit
  alter vtrb dc = base + code*lsb
  let step = step + 1
end
resume
let trip_search_mv = (base + code*lsb)*1000
* positive when the search sees RBL higher than a read does
let search_trip_error_mv = trip_read_mv - trip_search_mv
print trip_read_mv trip_search_mv search_trip_error_mv
.endc

.end
