* ==========================================================================
*  dg_oneshot.spice   armed edge detector and write wordline driver
* ==========================================================================

.subckt dg_oneshot EVT ARM ISO WWL VDDP VSS

* event inverter, clocks the arm latch
XMP1  EVTB   EVT    VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ fast, so the latch closes with the edge
XMN1  EVTB   EVT    VSS   VSS   sg13_lv_nmos  w=0.4u  l=0.13u  $ as XMP1

* arm latch, transparent while EVT is low
* Once EVT is high the feedback gate closes the loop of two inverters, so
* an ARM level caught mid-swing regenerates to a rail.
XMN4  ARML   EVTB   ARM   VSS   sg13_lv_nmos  w=0.3u  l=0.13u  $ open while EVT is low
XMP4  ARML   EVT    ARM   VDDP  sg13_lv_pmos  w=0.3u  l=0.13u  $ full swing, cancels the NMOS charge injection
XMP10 ARMLB  ARML   VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ loop gain over the switch loads, same ratio in all three
XMN10 ARMLB  ARML   VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMP10
XMP11 ARMR   ARMLB  VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ as XMP10
XMN11 ARMR   ARMLB  VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMP10
XMN12 ARML   EVT    ARMR  VSS   sg13_lv_nmos  w=0.3u  l=0.13u  $ feedback, open while EVT is high
XMP12 ARML   EVTB   ARMR  VDDP  sg13_lv_pmos  w=0.3u  l=0.13u  $ feedback, full swing
XMP13 ARMRB  ARML   VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ copy of XMP10 outside the loop
XMN13 ARMRB  ARML   VSS   VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ sinks the SB discharge

* armed event, SB low for EVT and a resolved ARMR
* XMN15 has its source on ARMRB, so it conducts only once ARMR and ARMRB
* stand a threshold apart. A latch still resolving leaves SB high, and the
* pulse delay starts from SB, so a late decision delays the pulse but
* never gives a partial one. At ss, -20 C an edge within 1 ps of the
* balance point delays the pulse by up to 3 ns (blk_oneshot).
XMP14 SB     EVT    VDDP  VDDP  sg13_lv_pmos  w=0.4u  l=0.13u  $ rise is not timed
XMP15 SB     ARMR   VDDP  VDDP  sg13_lv_pmos  w=0.4u  l=0.13u  $ holds SB high while ARMR is low or mid
XMN14 SB     EVT    Y4    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ three in series into the delay gates
XMN15 Y4     ARMR   ARMRB VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ three in series into the delay gates
XMP16 S      SB     VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ drives the edge gate
XMN16 S      SB     VSS   VSS   sg13_lv_nmos  w=0.4u  l=0.13u  $ drives the edge gate

* pulse delay
XMP2  SD     SB     VDDP  VDDP  sg13_lv_pmos  w=0.3u  l=1.35u  $ long channel sets the WWL width
XMN2  SD     SB     VSS   VSS   sg13_lv_nmos  w=0.3u  l=1.35u  $ as XMP2
XMP3  SDB    SD     VDDP  VDDP  sg13_lv_pmos  w=0.3u  l=1.35u  $ as XMP2
XMN3  SDB    SD     VSS   VSS   sg13_lv_nmos  w=0.3u  l=1.35u  $ as XMP2

* edge gate, PB low for S and SDB
XMP5  PB     S      VDDP  VDDP  sg13_lv_pmos  w=0.5u  l=0.13u  $ as XMP6
XMP6  PB     SDB    VDDP  VDDP  sg13_lv_pmos  w=0.5u  l=0.13u  $ ends the pulse
XMN5  PB     S      Y1    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ S on top, it arrives last
XMN6  Y1     SDB    VSS   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ two in series

* WWL driver with isolation clamp
XMP8  Y3     ISO    VDDP  VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ cut while ISO is high, so the clamp never fights
XMP9  WWL    PB     Y3    VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ eight cells and 6 fF, edge far shorter than the write
XMN8  WWL    PB     VSS   VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ closes the write
XMN9  WWL    ISO    VSS   VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ isolation clamp

.ends dg_oneshot
