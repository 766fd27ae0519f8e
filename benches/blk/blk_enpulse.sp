* blk_enpulse: dg_power sleep decision over EN low pulses of many widths
* Written by benches/gen_benches.py; edit the generator, not this deck.

.include $ROOT/blocks/dg_power.spice
.include $ROOT/blocks/dg_oneshot.spice
.include $ROOT/blocks/dg_g2b.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==========================================================================
*  Sequencer, the periphery that its outputs drive, and supply
* ==========================================================================

Vdd VDD 0 {vdd}
Xdut EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY ARM ISO RESET_N VDDP VDD 0 dg_power
Xg2b D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 ISO VDDP 0 dg_g2b
* whole one-shots, each wordline with the 6 fF wire of blk_oneshot's CWWL
Xshot0 0 ARM ISO WWL0 VDDP 0 dg_oneshot
Cwwl0 WWL0 0 6f
Xshot1 0 ARM ISO WWL1 VDDP 0 dg_oneshot
Cwwl1 WWL1 0 6f
Xshot2 0 ARM ISO WWL2 VDDP 0 dg_oneshot
Cwwl2 WWL2 0 6f
Xshot3 0 ARM ISO WWL3 VDDP 0 dg_oneshot
Cwwl3 WWL3 0 6f

* the ARM and ISO gates of the other one-shots, and the wire to them
Cshots_arm ARM 0 27f
Cshots_iso ISO 0 87f

* ladder and periphery leakage on VDDP, and the trim logic not ready
Rload VDDP 0 30k
XRDYI RDYI VDD VDDP 0 sg13g2_inv_1
XQEN  QEN  VDD VDDP 0 sg13g2_inv_1
XD0 D0 VDD VDDP 0 sg13g2_inv_1
XD1 D1 VDD VDDP 0 sg13g2_inv_1
XD2 D2 VDD VDDP 0 sg13g2_inv_1
XD3 D3 VDD VDDP 0 sg13g2_inv_1
XD4 D4 VDD VDDP 0 sg13g2_inv_1
XD5 D5 VDD VDDP 0 sg13g2_inv_1
XD6 D6 VDD VDDP 0 sg13g2_inv_1
XD7 D7 VDD VDDP 0 sg13g2_inv_1

Cl_q0 Q0 0 10f
Cl_q1 Q1 0 10f
Cl_q2 Q2 0 10f
Cl_q3 Q3 0 10f
Cl_q4 Q4 0 10f
Cl_q5 Q5 0 10f
Cl_q6 Q6 0 10f
Cl_q7 Q7 0 10f
Cl_ready READY 0 10f

* ==========================================================================
*  EN through 1 kOhm with 50 ps edges, awake at the start
* ==========================================================================

Ven EN_in 0 PWL(0.0000n {vdd} 9.9750n {vdd} 10.0250n 0 159.9750n 0 160.0250n {vdd} 259.9750n {vdd} 260.0250n 0
+ 260.9750n 0 261.0250n {vdd} 360.9750n {vdd} 361.0250n 0 362.9750n 0 363.0250n {vdd} 462.9750n
+ {vdd} 463.0250n 0 465.9750n 0 466.0250n {vdd} 565.9750n {vdd} 566.0250n 0 569.9750n 0 570.0250n
+ {vdd} 669.9750n {vdd} 670.0250n 0 674.0750n 0 674.1250n {vdd} 774.0750n {vdd} 774.1250n 0
+ 778.2750n 0 778.3250n {vdd} 878.2750n {vdd} 878.3250n 0 882.5750n 0 882.6250n {vdd} 982.5750n
+ {vdd} 982.6250n 0 986.9750n 0 987.0250n {vdd} 1086.9750n {vdd} 1087.0250n 0 1091.4750n 0
+ 1091.5250n {vdd} 1191.4750n {vdd} 1191.5250n 0 1196.0750n 0 1196.1250n {vdd} 1296.0750n {vdd}
+ 1296.1250n 0 1300.7750n 0 1300.8250n {vdd} 1400.7750n {vdd} 1400.8250n 0 1405.5750n 0 1405.6250n
+ {vdd} 1505.5750n {vdd} 1505.6250n 0 1510.4750n 0 1510.5250n {vdd} 1610.4750n {vdd} 1610.5250n 0
+ 1615.4750n 0 1615.5250n {vdd} 1715.4750n {vdd} 1715.5250n 0 1720.5750n 0 1720.6250n {vdd}
+ 1820.5750n {vdd} 1820.6250n 0 1825.7750n 0 1825.8250n {vdd} 1925.7750n {vdd} 1925.8250n 0
+ 1931.0750n 0 1931.1250n {vdd} 2031.0750n {vdd} 2031.1250n 0 2036.4750n 0 2036.5250n {vdd}
+ 2136.4750n {vdd} 2136.5250n 0 2141.9750n 0 2142.0250n {vdd} 2241.9750n {vdd} 2242.0250n 0
+ 2247.5750n 0 2247.6250n {vdd} 2347.5750n {vdd} 2347.6250n 0 2353.2750n 0 2353.3250n {vdd}
+ 2453.2750n {vdd} 2453.3250n 0 2459.0750n 0 2459.1250n {vdd} 2559.0750n {vdd} 2559.1250n 0
+ 2564.9750n 0 2565.0250n {vdd} 2664.9750n {vdd} 2665.0250n 0 2670.9750n 0 2671.0250n {vdd}
+ 2770.9750n {vdd} 2771.0250n 0 2777.0750n 0 2777.1250n {vdd} 2877.0750n {vdd} 2877.1250n 0
+ 2883.2750n 0 2883.3250n {vdd} 2983.2750n {vdd} 2983.3250n 0 2989.5750n 0 2989.6250n {vdd}
+ 3089.5750n {vdd} 3089.6250n 0 3095.9750n 0 3096.0250n {vdd} 3195.9750n {vdd} 3196.0250n 0
+ 3202.4750n 0 3202.5250n {vdd} 3302.4750n {vdd} 3302.5250n 0 3309.4750n 0 3309.5250n {vdd}
+ 3409.4750n {vdd} 3409.5250n 0 3416.9750n 0 3417.0250n {vdd} 3516.9750n {vdd} 3517.0250n 0
+ 3524.9750n 0 3525.0250n {vdd} 3624.9750n {vdd} 3625.0250n 0 3633.9750n 0 3634.0250n {vdd}
+ 3733.9750n {vdd} 3734.0250n 0 3743.9750n 0 3744.0250n {vdd} 3843.9750n {vdd} 3844.0250n 0
+ 3855.9750n 0 3856.0250n {vdd} 3955.9750n {vdd} 3956.0250n 0 3970.9750n 0 3971.0250n {vdd}
+ 4070.9750n {vdd} 4071.0250n 0 4090.9750n 0 4091.0250n {vdd} 4190.9750n {vdd} 4191.0250n 0
+ 4215.9750n 0 4216.0250n {vdd})
Ren EN_in EN 1k

.option method=gear trtol=1 reltol=5e-4 cshunt=1e-17
.control
save v(vdd) v(en) v(iso) v(reset_n) v(vddp) v(xdut.sleep_ramp) v(xdut.release_ramp)
tran 0.1n 4316.0n 0 1.0n
set wr_singlescale
set wr_vecnames
wrdata blk_enpulse.dat v(vdd) v(en) v(iso) v(reset_n) v(vddp) v(xdut.sleep_ramp) v(xdut.release_ramp)
.endc
.end
