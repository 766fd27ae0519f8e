* blk_colkick: kickback of dg_sa on RBL and TAPIN in the extracted dg_column
* ==========================================================================
*  blk_colkick.sp   latch kickback on the drawn column slice
* ==========================================================================

.include $ROOT/blocks/dg_pre.spice
.include $ROOT/blocks/dg_ladder.spice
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

* strobe  0       1       2       3       4
* mode    read 0  search  search  search  search
* code    8       8       9       10      7
* CAL rises at 15 ns, so strobe 1 is the one that the search does not count.
VSEL1  SEL1S 0 PWL(0 {vdd} 15n {vdd} 15.05n 0)
RSEL1  SEL1S SEL1 1k
VCAL   CALS 0 PWL(0 0 15n 0 15.05n {vdd})
RCAL   CALS CAL 1k

VC0    C0S  0 PWL(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd})
VC1    C1S  0 PWL(0 0 55n 0 55.05n {vdd})
VC2    C2S  0 PWL(0 0 75n 0 75.05n {vdd})
VC3    C3S  0 PWL(0 {vdd} 75n {vdd} 75.05n 0)
VCN0   CN0S 0 PWL(0 {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
VCN1   CN1S 0 PWL(0 {vdd} 55n {vdd} 55.05n 0)
VCN2   CN2S 0 PWL(0 {vdd} 75n {vdd} 75.05n 0)
VCN3   CN3S 0 PWL(0 0 75n 0 75.05n {vdd})
RC0    C0S  C0  1k
RC1    C1S  C1  1k
RC2    C2S  C2  1k
RC3    C3S  C3  1k
RCN0   CN0S CN0 1k
RCN1   CN1S CN1 1k
RCN2   CN2S CN2 1k
RCN3   CN3S CN3 1k

VPRES  VPRES 0 {vdd}
RVPRE  VPRES VPRE 1k

* G held high, so the column's own driver keeps WBL high and WBLB low
VG     GS   0 {vdd}
RG     GS   G    1k

* ==========================================================================
*  Column under test
* ==========================================================================

* Word 1 stores 0 and keeps RBL high when read, the other fifteen store 1.
Xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ G CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 VPRE D VDD VDDP 0 dg_column
.ic v(xdut.s0)={vdd}  v(xdut.sb0)=0  v(xdut.s1)=0  v(xdut.sb1)={vdd}
.ic v(xdut.s2)={vdd}  v(xdut.sb2)=0  v(xdut.s3)={vdd}  v(xdut.sb3)=0
.ic v(xdut.s4)={vdd}  v(xdut.sb4)=0  v(xdut.s5)={vdd}  v(xdut.sb5)=0
.ic v(xdut.s6)={vdd}  v(xdut.sb6)=0  v(xdut.s7)={vdd}  v(xdut.sb7)=0
.ic v(xdut.s8)={vdd}  v(xdut.sb8)=0  v(xdut.s9)={vdd}  v(xdut.sb9)=0
.ic v(xdut.s10)={vdd} v(xdut.sb10)=0 v(xdut.s11)={vdd} v(xdut.sb11)=0
.ic v(xdut.s12)={vdd} v(xdut.sb12)=0 v(xdut.s13)={vdd} v(xdut.sb13)=0
.ic v(xdut.s14)={vdd} v(xdut.sb14)=0 v(xdut.s15)={vdd} v(xdut.sb15)=0

Xlad   VDDP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder
Xrt    RCLK CAL VDDP PRE_N RWLEN CALSW_N SAE VDDP 0 dg_rtime

* stand-in for the read decoder, a kit NAND2 and inverter on VDDP
Xdn1   RWLN1 RWLEN SEL1 VDDP 0 sg13g2_nand2_1
Xdi1   RWL1 RWLN1 VDDP 0 sg13g2_inv_2

* D drives the converter, two XOR inputs
Xx0    Y0 D 0 VDDP 0 sg13g2_xor2_1
Xx1    Y1 D 0 VDDP 0 sg13g2_xor2_1

* ==========================================================================
*  Wires outside the slice and the other seven columns
* ==========================================================================

* RWL1 gates of the other seven columns and its wire between them
XLr1   0 RWL1 0 0 sg13_lv_nmos w=2.1u l=0.13u
Cw_rwl1     RWL1    0 6f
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

* Strobe 0 reads word 1, strobes 1 to 4 are search strobes at codes 8, 9,
* 10 and 7. For each: the input at SAE (RBL less the latch's tap input),
* the kick of RBL and of the tap input (lowest level within 1 ns of SAE
* less the level at SAE), their difference, the half-supply crossings of
* OR and OT while SAE is high (1 for a clean decision) and the decision
* (1 when RBL was read below the tap).

* Gear steps at a tighter tolerance: at ss the default stopped with a time
* step too small where all four code bits switch at 75 ns.
.option method=gear reltol=1e-4

.control
save v(sae) v(xdut.rbl) v(xdut.xsa.tapin) v(xdut.xsa.or) v(xdut.xsa.ot) v(d)
tran 2p 92n 0 20p
let half = vdd/2
let n = length(time)
let orhigh = v(xdut.xsa.or) gt half
let othigh = v(xdut.xsa.ot) gt half
let orflip = orhigh[1,n-1] ne orhigh[0,n-2]
let otflip = othigh[1,n-1] ne othigh[0,n-2]
let later = time[1,n-1]

let k = 0
while k < 5
  let edge = k + 1
  meas tran tsae when v(sae)=$&half rise=$&edge
  meas tran tend when v(sae)=$&half fall=$&edge
  let tkick = tsae + 1n
  let tlate = tsae + 5n
  meas tran rbls find v(xdut.rbl) at=$&tsae
  meas tran taps find v(xdut.xsa.tapin) at=$&tsae
  meas tran rblk min v(xdut.rbl) from=$&tsae to=$&tkick
  meas tran tapk min v(xdut.xsa.tapin) from=$&tsae to=$&tkick
  meas tran dlate find v(d) at=$&tlate
  let inside = (later gt tsae) and (later lt tend)
  let input_mv = (rbls - taps)*1000
  let kick_rbl_mv = (rblk - rbls)*1000
  let kick_tap_mv = (tapk - taps)*1000
  let kick_diff_mv = kick_rbl_mv - kick_tap_mv
  let crossings = mean((orflip + otflip)*inside)*length(inside)
  let decision = dlate/vdd gt 0.5
  echo input_mv_s$&k = $&input_mv
  echo kick_rbl_mv_s$&k = $&kick_rbl_mv
  echo kick_tap_mv_s$&k = $&kick_tap_mv
  echo kick_diff_mv_s$&k = $&kick_diff_mv
  echo crossings_s$&k = $&crossings
  echo decision_s$&k = $&decision
  let k = k + 1
end
.endc

.end
