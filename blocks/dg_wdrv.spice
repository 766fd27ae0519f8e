* ==========================================================================
*  dg_wdrv.spice   write bitline driver with calibration hold
* ==========================================================================

.subckt dg_wdrv G CAL WBL WBLB VDDP VSS

* input gate, S = NOT G unless CAL
* CAL forces S low, so WBL sits high and WBLB low through the whole
* search and no Gray bus edge reaches the bitlines.
XMP1  X     G    VDDP  VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  ng=2  $ series pull-up, drives the WBL stage gate
XMP2  S     CAL  X     VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  ng=2  $ next to S, so G edges stay off S during CAL
XMN1  S     G    VSS   VSS   sg13_lv_nmos  w=1.5u  l=0.13u        $ fanout 4 into the WBL stage
XMN2  S     CAL  VSS   VSS   sg13_lv_nmos  w=0.3u  l=0.13u        $ static clamp, speed not needed

* WBL stage
XMP3  WBL   S    VDDP  VDDP  sg13_lv_pmos  w=8.0u  l=0.13u  ng=4  $ high side must stay up to drive the WBLB stage
XMN3  WBL   S    VSS   VSS   sg13_lv_nmos  w=10.0u l=0.13u  ng=5  $ WBL below 100 mV with sixteen cells flipping, every corner

* WBLB stage
XMP4  WBLB  WBL  VDDP  VDDP  sg13_lv_pmos  w=8.0u  l=0.13u  ng=4  $ as XMP3
XMN4  WBLB  WBL  VSS   VSS   sg13_lv_nmos  w=10.0u l=0.13u  ng=5  $ as XMN3

.ends dg_wdrv
