* blk_saoffset: input offset of dg_sa by successive approximation on a floating RBL
* ==========================================================================
*  blk_saoffset.sp   sense latch input offset and latch time
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_pre.spice
.include $ROOT/blocks/dg_sa.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tm={vdd*5/6} period=10n first=2n
.csparam vdd={vdd}
.csparam period={period}
.csparam first={first}

* ==========================================================================
*  Latch under test
* ==========================================================================

VDD    VDD 0 {vdd}
VDDP   VDDP 0 {vdd}
VCALSW CALSW_N 0 {vdd}
VT8    T8S 0 {tm}
RT8    T8S T8 1k

* TAP fixed at TM. RBL is precharged to TM plus the estimate held on VOS
* and floats while SAE is high, as in a read; strobes 12, 13 and 14 then
* put it 60 mV above, below and above the trip point.
VTAP   TAPS 0 {tm}
RTAP   TAPS TAP 1k
BVPRE  VPRES 0 V = {tm} + v(vos) + v(ovd)
RVPRE  VPRES VPRE 1k
Xpre   RBL PRE_N VPRE VDDP dg_pre

* the column's RBL load: its wire estimate and sixteen cells that store 1
Cw_rbl RBL 0 10f
Xc0    0 0 VDD 0 RBL VDD 0 S0 SB0 dg_cell
Xc1    0 0 VDD 0 RBL VDD 0 S1 SB1 dg_cell
Xc2    0 0 VDD 0 RBL VDD 0 S2 SB2 dg_cell
Xc3    0 0 VDD 0 RBL VDD 0 S3 SB3 dg_cell
Xc4    0 0 VDD 0 RBL VDD 0 S4 SB4 dg_cell
Xc5    0 0 VDD 0 RBL VDD 0 S5 SB5 dg_cell
Xc6    0 0 VDD 0 RBL VDD 0 S6 SB6 dg_cell
Xc7    0 0 VDD 0 RBL VDD 0 S7 SB7 dg_cell
Xc8    0 0 VDD 0 RBL VDD 0 S8 SB8 dg_cell
Xc9    0 0 VDD 0 RBL VDD 0 S9 SB9 dg_cell
Xc10   0 0 VDD 0 RBL VDD 0 S10 SB10 dg_cell
Xc11   0 0 VDD 0 RBL VDD 0 S11 SB11 dg_cell
Xc12   0 0 VDD 0 RBL VDD 0 S12 SB12 dg_cell
Xc13   0 0 VDD 0 RBL VDD 0 S13 SB13 dg_cell
Xc14   0 0 VDD 0 RBL VDD 0 S14 SB14 dg_cell
Xc15   0 0 VDD 0 RBL VDD 0 S15 SB15 dg_cell
.ic v(s0)={vdd}  v(sb0)=0  v(s1)={vdd}  v(sb1)=0  v(s2)={vdd}  v(sb2)=0
.ic v(s3)={vdd}  v(sb3)=0  v(s4)={vdd}  v(sb4)=0  v(s5)={vdd}  v(sb5)=0
.ic v(s6)={vdd}  v(sb6)=0  v(s7)={vdd}  v(sb7)=0  v(s8)={vdd}  v(sb8)=0
.ic v(s9)={vdd}  v(sb9)=0  v(s10)={vdd} v(sb10)=0 v(s11)={vdd} v(sb11)=0
.ic v(s12)={vdd} v(sb12)=0 v(s13)={vdd} v(sb13)=0 v(s14)={vdd} v(sb14)=0
.ic v(s15)={vdd} v(sb15)=0

* SAE high for 2 ns of each period, from a kit inverter; PRE_N high from
* 0.5 ns before SAE rises to 0.5 ns after it falls
VSAEN  SAEN 0 PULSE({vdd} 0 {first} 50p 50p 2n {period})
Xsaed  SAE SAEN VDDP 0 sg13g2_inv_4
Cw_sae SAE 0 20f
VPREB  PREB 0 PULSE({vdd} 0 {first-0.5n} 50p 50p 3n {period})
Xpred  PRE_N PREB VDDP 0 sg13g2_inv_2
Cw_pre PRE_N 0 20f

Xdut   RBL TAP T8 CALSW_N SAE D VDDP 0 dg_sa

* D drives the converter, two XOR inputs
Xx0    Y0 D 0 VDDP 0 sg13g2_xor2_1
Xx1    Y1 D 0 VDDP 0 sg13g2_xor2_1
Cw_d   D 0 5f

* ==========================================================================
*  Successive approximation
* ==========================================================================

* After strobe k, 5 ns after SAE rises, VOS moves by 64 mV / 2^k: up when
* D = 1 (RBL read as below TAP), down when D = 0. Twelve strobes leave a
* resolution of 0.03 mV over +-128 mV.
Cvos   VOS 0 1p
Rvos   VOS 0 1e12
VWIN   WIN 0 PULSE(0 1 {first+5n} 50p 50p 1n {period})
Bstep  0 VOS I = (time < {first+12*period-3n} ? 1 : 0)*1p*v(win)*0.064*pow(0.5, floor((time-{first})/{period}))/1.05n*(v(d) > {vdd/2} ? 1 : -1)
.ic v(vos)=0
VOVD   OVD 0 PWL(0 0 {first+12*period-3n} 0 {first+12*period-2.95n} 60m {first+13*period-3n} 60m {first+13*period-2.95n} -60m {first+14*period-3n} -60m {first+14*period-2.95n} 60m)

.option method=gear

.control
save v(vos) v(d) v(sae) v(rbl) v(xdut.tapin) v(xdut.sr) v(xdut.st)
tran 10p 150n 0 50p
let half = vdd/2

* input offset: RBL less the latch's tap input at the last search strobe
let tlast = first + 11*period - 1n
meas tran tsae when v(sae)=$&half rise=1 from=$&tlast
meas tran rbl_sae find v(rbl) at=$&tsae
meas tran tap_sae find v(xdut.tapin) at=$&tsae
let tend = first + 12*period - 3n
meas tran vos_end find v(vos) at=$&tend
let offset_mv = (rbl_sae - tap_sae)*1000
let precharge_offset_mv = vos_end*1000
print offset_mv precharge_offset_mv

* 60 mV of input either way: SAE to the latch output buffer, then to D
let t14 = first + 13*period - 1n
let t15 = first + 14*period - 1n
meas tran tl1 trig v(sae) val=$&half rise=1 td=$&t14 targ v(xdut.st) val=$&half rise=1 td=$&t14
meas tran ts1 trig v(xdut.st) val=$&half rise=1 td=$&t14 targ v(d) val=$&half rise=1 td=$&t14
meas tran tl0 trig v(sae) val=$&half rise=1 td=$&t15 targ v(xdut.sr) val=$&half rise=1 td=$&t15
meas tran ts0 trig v(xdut.sr) val=$&half rise=1 td=$&t15 targ v(d) val=$&half fall=1 td=$&t15
let latch_ns = max(tl1, tl0)*1e9
let sr_ns    = max(ts1, ts0)*1e9
print latch_ns sr_ns
.endc

.end
