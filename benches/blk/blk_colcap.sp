* blk_colcap: RBL and TAPIN capacitance of one column while the latch decides
* ==========================================================================
*  blk_colcap.sp   input capacitance of both latch inputs
* ==========================================================================

.include $ROOT/blocks/dg_ladder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Precharge on and CAL switch open, so RBL sits at VPRE as before a read.
* Latch reset and code 1000, so TAPIN follows T8 through the sample switch
* and TAP. An AC current of 1 A into each input in turn gives its
* admittance, and C = Im(Y)/w. At 10 GHz the precharge device, the sample
* switch and all behind them drop out, and only the local load remains.
*
* The latch is measured in reset because TAPIN has no DC level while SAE
* is high. With the switch off the gates on TAPIN leak more than the
* switch, and TAPIN settled at 0.26 V, where the MOS capacitor is depleted.
* The input pair loads both inputs alike in either state, so the difference
* of the two figures holds for the decision too.

VDD   VDD  0 {vdd}
VDDP  VDDP 0 {vdd}
VHI   HI   0 {vdd}
Rpre  0    PRE_N   1k
Rcal  HI   CALSW_N 1k
Rsae  0    SAE     1k
Rg    0    G       1k
Rcl   0    CAL     1k
Rvp   VDDP VPRE    1k
Rc0   0    C0      1k
Rc1   0    C1      1k
Rc2   0    C2      1k
Rc3   HI   C3      1k
Rn0   HI   CN0     1k
Rn1   HI   CN1     1k
Rn2   HI   CN2     1k
Rn3   0    CN3     1k
Cd    D    0       5f

* word lines held low
Rw0  0 WWL0  1k
Rw1  0 WWL1  1k
Rw2  0 WWL2  1k
Rw3  0 WWL3  1k
Rw4  0 WWL4  1k
Rw5  0 WWL5  1k
Rw6  0 WWL6  1k
Rw7  0 WWL7  1k
Rw8  0 WWL8  1k
Rw9  0 WWL9  1k
Rw10 0 WWL10 1k
Rw11 0 WWL11 1k
Rw12 0 WWL12 1k
Rw13 0 WWL13 1k
Rw14 0 WWL14 1k
Rw15 0 WWL15 1k
Rr0  0 RWL0  1k
Rr1  0 RWL1  1k
Rr2  0 RWL2  1k
Rr3  0 RWL3  1k
Rr4  0 RWL4  1k
Rr5  0 RWL5  1k
Rr6  0 RWL6  1k
Rr7  0 RWL7  1k
Rr8  0 RWL8  1k
Rr9  0 RWL9  1k
Rr10 0 RWL10 1k
Rr11 0 RWL11 1k
Rr12 0 RWL12 1k
Rr13 0 RWL13 1k
Rr14 0 RWL14 1k
Rr15 0 RWL15 1k

Xdut WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ G CAL PRE_N CALSW_N SAE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ C0 C1 C2 C3 CN0 CN1 CN2 CN3 VPRE D VDD VDDP 0 dg_column
Xlad VDDP 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dg_ladder

* half the words store 1
.ic v(xdut.s0)={vdd} v(xdut.s1)=0 v(xdut.s2)={vdd} v(xdut.s3)=0

Irbl 0 xdut.rbl      DC 0 AC 1
Itap 0 xdut.xsa.tapin DC 0 AC 0

.control
op
let rbl_v = v(xdut.rbl)
let tapin_v = v(xdut.xsa.tapin)
echo "rbl_v = $&rbl_v"
echo "tapin_v = $&tapin_v"
ac lin 3 0.1g 10g
let crbl = imag(1/v(xdut.rbl))/(2*pi*frequency)
let rbl_ff = crbl[2]*1e15
let rbl_slow_ff = crbl[0]*1e15
echo "rbl_ff = $&rbl_ff"
echo "rbl_slow_ff = $&rbl_slow_ff"
set rbl_value = "$&rbl_ff"
alter Irbl ac = 0
alter Itap ac = 1
ac lin 3 0.1g 10g
let ctap = imag(1/v(xdut.xsa.tapin))/(2*pi*frequency)
let tapin_ff = ctap[2]*1e15
let tapin_slow_ff = ctap[0]*1e15
let diff_ff = $rbl_value - tapin_ff
echo "tapin_ff = $&tapin_ff"
echo "tapin_slow_ff = $&tapin_slow_ff"
echo "diff_ff = $&diff_ff"
.endc

.end
