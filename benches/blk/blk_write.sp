* blk_write: one column of sixteen cells written at once by dg_wdrv
* ==========================================================================
*  blk_write.sp   column write, read stack and calibration hold
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_wdrv.spice

* sequence
*   1 ns     all sixteen cells written from 0 to 1, G high
*   2.6 ns   word 0 read
*   4 ns     G falls, then at 5 ns all cells written back to 0
*   7 ns     G rises with WWL closed, so every cell must hold
*   8.5 ns   CAL high while G falls and rises

* supplies
VVDD   VDD   0  {vdd}
VVDDP  VDDP  0  {vdd}

* Gray bit and calibration, 1 kOhm and 50 ps edges
VG     GS    0  pwl(0 {vdd} 4n {vdd} 4.05n 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0 10.5n 0 10.55n {vdd})
RG     GS    G     1k
CG     G     0     5f
VCAL   CALS  0  pwl(0 0 8.5n 0 8.55n {vdd} 11.5n {vdd} 11.55n 0)
RCAL   CALS  CAL   1k

XDRV   G  CAL  WBL  WBLB  VDDP  0  dg_wdrv

* bitline wires
CWBL   WBL   0     12f
CWBLB  WBLB  0     12f
CRBL   RBL   0     10f
CRBLW  RBL   WBL   0.15f
CRBLWB RBL   WBLB  0.15f

* precharge, and the sense latch input and CAL switch as 4 fF
VPRE   PRES  0  pwl(0 0 2.4n 0 2.45n {vdd} 3.5n {vdd} 3.55n 0)
RPRE   PRES  PRE_N 1k
XPRE   RBL   PRE_N VDDP  VDDP  sg13_lv_pmos  w=1u  l=0.13u
CSA    RBL   0     4f

* all sixteen write wordlines at once
VWWL   WWLS  0  pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)
RWW0   WWLS  WWL0   1k
CWW0   WWL0   0     6f
RWW1   WWLS  WWL1   1k
CWW1   WWL1   0     6f
RWW2   WWLS  WWL2   1k
CWW2   WWL2   0     6f
RWW3   WWLS  WWL3   1k
CWW3   WWL3   0     6f
RWW4   WWLS  WWL4   1k
CWW4   WWL4   0     6f
RWW5   WWLS  WWL5   1k
CWW5   WWL5   0     6f
RWW6   WWLS  WWL6   1k
CWW6   WWL6   0     6f
RWW7   WWLS  WWL7   1k
CWW7   WWL7   0     6f
RWW8   WWLS  WWL8   1k
CWW8   WWL8   0     6f
RWW9   WWLS  WWL9   1k
CWW9   WWL9   0     6f
RWW10  WWLS  WWL10  1k
CWW10  WWL10  0     6f
RWW11  WWLS  WWL11  1k
CWW11  WWL11  0     6f
RWW12  WWLS  WWL12  1k
CWW12  WWL12  0     6f
RWW13  WWLS  WWL13  1k
CWW13  WWL13  0     6f
RWW14  WWLS  WWL14  1k
CWW14  WWL14  0     6f
RWW15  WWLS  WWL15  1k
CWW15  WWL15  0     6f

* read wordline of word 0, the others held low
VRWL   RWLS  0  pwl(0 0 2.6n 0 2.65n {vdd} 3.4n {vdd} 3.45n 0)
RRWL   RWLS  RWL0  1k
CRWL   RWL0  0     6f
VRWLX  RWLX  0  0

* column
XC0   WWL0   WBL  WBLB  RWL0  RBL  VDD  0 S0 SB0  dg_cell
XC1   WWL1   WBL  WBLB  RWLX  RBL  VDD  0 S1 SB1  dg_cell
XC2   WWL2   WBL  WBLB  RWLX  RBL  VDD  0 S2 SB2  dg_cell
XC3   WWL3   WBL  WBLB  RWLX  RBL  VDD  0 S3 SB3  dg_cell
XC4   WWL4   WBL  WBLB  RWLX  RBL  VDD  0 S4 SB4  dg_cell
XC5   WWL5   WBL  WBLB  RWLX  RBL  VDD  0 S5 SB5  dg_cell
XC6   WWL6   WBL  WBLB  RWLX  RBL  VDD  0 S6 SB6  dg_cell
XC7   WWL7   WBL  WBLB  RWLX  RBL  VDD  0 S7 SB7  dg_cell
XC8   WWL8   WBL  WBLB  RWLX  RBL  VDD  0 S8 SB8  dg_cell
XC9   WWL9   WBL  WBLB  RWLX  RBL  VDD  0 S9 SB9  dg_cell
XC10  WWL10  WBL  WBLB  RWLX  RBL  VDD  0 S10 SB10  dg_cell
XC11  WWL11  WBL  WBLB  RWLX  RBL  VDD  0 S11 SB11  dg_cell
XC12  WWL12  WBL  WBLB  RWLX  RBL  VDD  0 S12 SB12  dg_cell
XC13  WWL13  WBL  WBLB  RWLX  RBL  VDD  0 S13 SB13  dg_cell
XC14  WWL14  WBL  WBLB  RWLX  RBL  VDD  0 S14 SB14  dg_cell
XC15  WWL15  WBL  WBLB  RWLX  RBL  VDD  0 S15 SB15  dg_cell
.ic v(s0)=0  v(sb0)={vdd}
.ic v(s1)=0  v(sb1)={vdd}
.ic v(s2)=0  v(sb2)={vdd}
.ic v(s3)=0  v(sb3)={vdd}
.ic v(s4)=0  v(sb4)={vdd}
.ic v(s5)=0  v(sb5)={vdd}
.ic v(s6)=0  v(sb6)={vdd}
.ic v(s7)=0  v(sb7)={vdd}
.ic v(s8)=0  v(sb8)={vdd}
.ic v(s9)=0  v(sb9)={vdd}
.ic v(s10)=0  v(sb10)={vdd}
.ic v(s11)=0  v(sb11)={vdd}
.ic v(s12)=0  v(sb12)={vdd}
.ic v(s13)=0  v(sb13)={vdd}
.ic v(s14)=0  v(sb14)={vdd}
.ic v(s15)=0  v(sb15)={vdd}

.control
set words = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
tran 20p 12n
meas tran vsup avg v(vdd) from=0.5n to=1n
let half = vsup/2

* write time, from WWL rising to the last cell crossing
meas tran tw1 when v(wwl0)=half rise=1
meas tran tw0 when v(wwl0)=half rise=2
let last1 = 0
let last0 = 0
let write_errors = 0
foreach k $words
  meas tran tq1 when v(s$k)=half rise=1
  meas tran tq0 when v(s$k)=half fall=1
  let last1 = max(last1, tq1 - tw1)
  let last0 = max(last0, tq0 - tw0)
  meas tran qa find v(s$k) at=3.9n
  meas tran qb find v(s$k) at=8.4n
  if qa < 0.9*vsup
    let write_errors = write_errors + 1
  end
  if qb > 0.1*vsup
    let write_errors = write_errors + 1
  end
end
let write_ns = max(last1, last0)*1e9
let write_one_ns = last1*1e9
let write_zero_ns = last0*1e9

* low level of the bitline that pulls
meas tran wblb_peak max v(wblb) from=1n to=2n
meas tran wbl_peak  max v(wbl)  from=5n to=6n
let wbl_low_mv = max(wblb_peak, wbl_peak)*1e3
meas tran wbl_sag  min v(wbl)  from=1n to=2n
meas tran wblb_sag min v(wblb) from=5n to=6n
let wbl_high_sag_mv = (vsup - min(wbl_sag, wblb_sag))*1e3

* G to WBL
meas tran gwf trig v(g) val=half fall=1 targ v(wbl) val=half fall=1
meas tran gwr trig v(g) val=half rise=1 targ v(wbl) val=half rise=1
meas tran gbr trig v(g) val=half fall=1 targ v(wblb) val=half rise=1
meas tran gbf trig v(g) val=half rise=1 targ v(wblb) val=half fall=1
let g_to_wbl_ns = max(gwf, gwr)*1e9
let g_to_wblb_ns = max(gbr, gbf)*1e9

* read stack, RBL 260 mV below VDDP
let rbl_trip = vsup - 0.26
meas tran trwl when v(rwl0)=half rise=1
meas tran trbl when v(rbl)=rbl_trip fall=1
let rbl_ns = (trbl - trwl)*1e9

* bitlines held while CAL is high
meas tran wbl_top  max v(wbl)  from=9n to=11.4n
meas tran wbl_bot  min v(wbl)  from=9n to=11.4n
meas tran wblb_top max v(wblb) from=9n to=11.4n
meas tran wblb_bot min v(wblb) from=9n to=11.4n
let cal_move_mv = max(wbl_top - wbl_bot, wblb_top - wblb_bot)*1e3

echo "write_ns = $&write_ns"
echo "write_one_ns = $&write_one_ns"
echo "write_zero_ns = $&write_zero_ns"
echo "write_errors = $&write_errors"
echo "wbl_low_mv = $&wbl_low_mv"
echo "wbl_high_sag_mv = $&wbl_high_sag_mv"
echo "g_to_wbl_ns = $&g_to_wbl_ns"
echo "g_to_wblb_ns = $&g_to_wblb_ns"
echo "rbl_ns = $&rbl_ns"
echo "cal_move_mv = $&cal_move_mv"
.endc

.end
