* blk_saoffset: input offset of dg_sa by successive approximation on RBL
* ==========================================================================
*  blk_saoffset.sp   sense latch input offset and latch time
* ==========================================================================

.include $ROOT/blocks/dg_sa.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tm={vdd*5/6} period=8n first=2n
.csparam vdd={vdd}

* ==========================================================================
*  Latch under test
* ==========================================================================

VDDP   VDDP 0 {vdd}
VCALSW CALSW_N 0 {vdd}
VT8    T8S 0 {tm}
RT8    T8S T8 1k

* TAP fixed at TM, RBL at TM plus the estimate held on VOS, then 60 mV
* above, below and above the trip point for strobes 12, 13 and 14
VTAP   TAPS 0 {tm}
RTAP   TAPS TAP 1k
BRBL   RBLS 0 V = {tm} + v(vos) + v(ovd)
RRBL   RBLS RBL 1k
Crbl   RBL 0 20f

* SAE from a kit inverter, one strobe per period
VSAEN  SAEN 0 PULSE({vdd} 0 {first} 50p 50p 3n {period})
Xsaed  SAE SAEN VDDP 0 sg13g2_inv_4
Cw_sae SAE 0 20f

Xdut   RBL TAP T8 CALSW_N SAE D VDDP 0 dg_sa

* D drives the converter, two XOR inputs
Xx0    Y0 D 0 VDDP 0 sg13g2_xor2_1
Xx1    Y1 D 0 VDDP 0 sg13g2_xor2_1
Cw_d   D 0 5f

* ==========================================================================
*  Successive approximation
* ==========================================================================

* After strobe k, 3 ns after D settles, VOS moves by 64 mV / 2^k: up when
* D = 1 (RBL read as below TAP), down when D = 0. Twelve strobes leave a
* resolution of 0.03 mV over +-128 mV.
Cvos   VOS 0 1p
Rvos   VOS 0 1e12
VWIN   WIN 0 PULSE(0 1 {first+5n} 50p 50p 1n {period})
Bstep  0 VOS I = (time < 97n ? 1 : 0)*1p*v(win)*0.064*pow(0.5, floor((time-{first})/{period}))/1.05n*(v(d) > {vdd/2} ? 1 : -1)
.ic v(vos)=0
VOVD   OVD 0 PWL(0 0 97n 0 97.05n 60m 105n 60m 105.05n -60m 113n -60m 113.05n 60m)

.control
save v(vos) v(d) v(sae) v(xdut.sr) v(xdut.st)
tran 10p 120n
meas tran vos_end find v(vos) at=97n
let offset_mv = vos_end*1000
print offset_mv

* 60 mV of input either way: SAE to the latch output buffer, then to D
let half = vdd/2
meas tran tl1 trig v(sae) val=$&half rise=14 targ v(xdut.st) val=$&half rise=1 td=105n
meas tran ts1 trig v(xdut.st) val=$&half rise=1 td=105n targ v(d) val=$&half rise=1 td=105n
meas tran tl0 trig v(sae) val=$&half rise=15 targ v(xdut.sr) val=$&half rise=1 td=113n
meas tran ts0 trig v(xdut.sr) val=$&half rise=1 td=113n targ v(d) val=$&half fall=1 td=113n
let latch_ns = max(tl1, tl0)*1e9
let sr_ns    = max(ts1, ts0)*1e9
print latch_ns sr_ns
.endc

.end
