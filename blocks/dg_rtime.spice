* ==========================================================================
*  dg_rtime.spice   self-timed read pulse and sense enable
* ==========================================================================

.subckt dg_rtime RCLK CAL RDY PRE_N RWLEN CALSW_N SAE VDDP VSS

* clock input, passed only while the search or reads run
* RCLK is gated by CAL or RDY, so no read pulse fires while the macro wakes
* up. The RCLK device sits at the output so that its edge sees a discharged
* stack.
XMI1N RCKB    RCLK GATE VSS  sg13_lv_nmos w=2u   l=0.13u  $ stacked, twice the former inverter width
XMI1C GATE    CAL  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ stacked, holds GATE low through the search
XMI1R GATE    RDY  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ stacked, holds GATE low once ready
XMI1P RCKB    RCLK VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ balanced with XMI1N
XMI1Q RCKB    CAL  ENP  VDDP sg13_lv_pmos w=1u   l=0.13u  $ idle path, not timed
XMI1S ENP     RDY  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ idle path, not timed
XMI2N CK      RCKB VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ fanout of three into replica and pulse gate
XMI2P CK      RCKB VDDP VDDP sg13_lv_pmos w=4u   l=0.13u  $ fast rise, RCLK to RWLEN path

* Sense enable waits for a replica bitline. A half-width copy of the cell
* read stack discharges a MOS capacitor, so the delay follows the cell
* current over process, supply and temperature.
XMR1P RB1     CK   VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ recharges RB1 within the low clock phase
XMR1A RB1     CK   RX1  VSS  sg13_lv_nmos w=0.3u l=0.13u  $ read select copy, half width
XMR1B RX1     VDDP VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  $ read driver copy, gate held as a stored 1
XMR1C VSS     RB1  VSS  VSS  sg13_lv_nmos w=2u   l=1.5u   $ about 45 fF, sets RWLEN to SAE near 1 ns at ss
XMS1N S       RB1  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ detects RB1 near VDDP/2
XMS1P S       RB1  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ balanced with XMS1N

* second replica, end of the pulse
XMR2P RB2     S    VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ as XMR1P
XMR2A RB2     S    RX2  VSS  sg13_lv_nmos w=0.3u l=0.13u  $ as XMR1A
XMR2B RX2     VDDP VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  $ as XMR1B
XMR2C VSS     RB2  VSS  VSS  sg13_lv_nmos w=2u   l=1.5u   $ about 45 fF, a 3 mV search input sets the SR latch before SAE falls

* read pulse, active low
XMQ1P PULN    CK   VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ ends the pulse on the falling clock too
XMQ2P PULN    RB2  VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ ends the pulse after the second replica
XMQ1N PULN    CK   NQ   VSS  sg13_lv_nmos w=3u   l=0.13u  $ stacked, drives three output gates
XMQ2N NQ      RB2  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u  $ stacked

* sense enable
XME1P SAEN    S    VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ NAND of S and RB2
XME2P SAEN    RB2  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ NAND of S and RB2
XME1N SAEN    S    NE   VSS  sg13_lv_nmos w=1u   l=0.13u  $ stacked
XME2N NE      RB2  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ stacked
XMEDN SAE     SAEN VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ drives eight latches and 20 fF
XMEDP SAE     SAEN VDDP VDDP sg13_lv_pmos w=4u   l=0.13u  $ sharp SAE edge for the latch

* CAL complement
XMCN  CALB    CAL  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ static while CAL is held
XMCP  CALB    CAL  VDDP VDDP sg13_lv_pmos w=1u   l=0.13u  $ static while CAL is held

* PRE_N and CALSW_N come from equal gates with equal loads, so that the
* precharge device and the CAL switch open with the same edge and leave
* the same charge on RBL.
XMP1P PRE_N   PULN VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ PRE_N edge equal to CALSW_N
XMP2P PRE_N   CALB VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ holds precharge off while CAL is high
XMP1N PRE_N   PULN NP   VSS  sg13_lv_nmos w=2u   l=0.13u  $ stacked
XMP2N NP      CALB VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ stacked

* read wordline enable, blocked while CAL is high
XMW1P NW      CAL  VDDP VDDP sg13_lv_pmos w=6u   l=0.13u  $ series pair, sixteen decoder inputs and 20 fF
XMW2P RWLEN   PULN NW   VDDP sg13_lv_pmos w=6u   l=0.13u  $ switching device next to the output for speed
XMW1N RWLEN   PULN VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ RWLEN low well before the address may move
XMW2N RWLEN   CAL  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u  $ static hold while CAL is high

* CAL switch drive, open during the pulse
XMK1P CALSW_N PULN VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ as XMP1P
XMK2P CALSW_N CAL  VDDP VDDP sg13_lv_pmos w=2u   l=0.13u  $ holds the switch open while CAL is low
XMK1N CALSW_N PULN NK   VSS  sg13_lv_nmos w=2u   l=0.13u  $ as XMP1N
XMK2N NK      CAL  VSS  VSS  sg13_lv_nmos w=2u   l=0.13u  $ as XMP2N

.ends dg_rtime
