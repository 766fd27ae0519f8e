* ==========================================================================
*  dg_oneshot.spice   armed edge detector and write wordline driver
* ==========================================================================

.subckt dg_oneshot EVT ARM ISO WWL VDDP VSS

* event inverter, also clocks the arm latch
XMP1  EVTB   EVT    VDDP  VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ fast, so the latch closes with the edge
XMN1  EVTB   EVT    VSS   VSS   sg13_lv_nmos  w=0.4u  l=0.13u  $ as XMP1

* pulse delay
XMP2  EVTD   EVTB   VDDP  VDDP  sg13_lv_pmos  w=0.3u  l=1.2u   $ long channel sets the WWL width
XMN2  EVTD   EVTB   VSS   VSS   sg13_lv_nmos  w=0.3u  l=1.2u   $ as XMP2
XMP3  EVTDB  EVTD   VDDP  VDDP  sg13_lv_pmos  w=0.3u  l=1.2u   $ as XMP2
XMN3  EVTDB  EVTD   VSS   VSS   sg13_lv_nmos  w=0.3u  l=1.2u   $ as XMP2

* arm latch
* ARML is dynamic and floats while EVT is high. It only has to hold for
* the pulse, because the edge window is closed once EVTDB has fallen.
XMN4  ARML   EVTB   ARM   VSS   sg13_lv_nmos  w=0.3u  l=0.13u  $ open while EVT is low
XMP4  ARML   EVT    ARM   VDDP  sg13_lv_pmos  w=0.3u  l=0.13u  $ full swing, cancels the NMOS charge injection

* edge gate, PB low for EVT and EVTDB and ARML
XMP5  PB     EVT    VDDP  VDDP  sg13_lv_pmos  w=0.5u  l=0.13u  $ ends the pulse
XMP6  PB     EVTDB  VDDP  VDDP  sg13_lv_pmos  w=0.5u  l=0.13u  $ ends the pulse
XMP7  PB     ARML   VDDP  VDDP  sg13_lv_pmos  w=0.5u  l=0.13u  $ as XMP5
XMN5  PB     EVT    Y1    VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ EVT on top, it arrives last
XMN6  Y1     EVTDB  Y2    VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ three in series
XMN7  Y2     ARML   VSS   VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ three in series

* WWL driver with isolation clamp
XMP8  Y3     ISO    VDDP  VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ cut while ISO is high, so the clamp never fights
XMP9  WWL    PB     Y3    VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ eight cells and 6 fF, edge far shorter than the write
XMN8  WWL    PB     VSS   VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ closes the write
XMN9  WWL    ISO    VSS   VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ isolation clamp

.ends dg_oneshot
