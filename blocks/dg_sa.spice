* ==========================================================================
*  dg_sa.spice   StrongARM sense latch with SR latch and CAL switch
* ==========================================================================

.subckt dg_sa RBL TAP T8 CALSW_N SAE D VDDP VSS

* clocked input pair
XMT   TAIL SAE     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ weak tail lowers pair overdrive, more gain, less kick
XMIR  XR   RBL     TAIL VSS  sg13_lv_nmos w=2u   l=0.3u  ng=2  $ 0.6 um2 for offset, small enough to keep kickback moderate
XMIT  XT   TAPIN   TAIL VSS  sg13_lv_nmos w=2u   l=0.3u  ng=2  $ separate instance, own mismatch draw

* tap sample switch and its dummy
* TAPIN is cut from the tap selector while SAE is high. Through the selector
* the tap recovered from the kick within the decision while RBL could not,
* and the difference reversed small inputs. Both inputs now float, so equal
* capacitance gives equal kicks. The dummy gives RBL the turn-off charge
* that the switch leaves on TAPIN.
XMTS  TAPIN SAE    TAP  VDDP sg13_lv_pmos w=0.3u l=0.13u   $ settles TAPIN with the selector well within a search step
XMRD  RBL  SAE     RBL  VDDP sg13_lv_pmos w=0.15u l=0.13u  $ half of XMTS, both ends on RBL

* regenerative core
XMNR  OR   OT      XR   VSS  sg13_lv_nmos w=1u   l=0.4u  ng=2  $ narrow, so the output dip stays above VDDP/2 at ss
XMNT  OT   OR      XT   VSS  sg13_lv_nmos w=1u   l=0.4u  ng=2  $ matches XMNR
XMPR  OR   OT      VDDP VDDP sg13_lv_pmos w=4u   l=0.13u  ng=2  $ strong, holds the losing output above VDDP/2
XMPT  OT   OR      VDDP VDDP sg13_lv_pmos w=4u   l=0.13u  ng=2  $ matches XMPR

* reset while SAE is low
XMRR  OR   SAE     VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u   $ restores OR within the 17 ns precharge phase
XMRT  OT   SAE     VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u   $ matches XMRR
XMSR  XR   SAE     VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u   $ clears XR so no decision is remembered
XMST  XT   SAE     VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u   $ matches XMSR

* The SR latch hangs on inverters, not on OR and OT directly. A gate input
* whose charge depends on the held state gave the latch several millivolts
* of memory of its last decision.
XMIN1 SR   OR      VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u   $ threshold below the common-mode dip of OR and OT
XMIP1 SR   OR      VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u   $ light load on OR
XMIN2 ST   OT      VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u   $ same load on OT
XMIP2 ST   OT      VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u   $ same load on OT

* SR latch, D set by ST and cleared by SR
XMD1  D    SR      VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ clears D in one stage
XMD2  D    DB      VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ hold
XMD3  D    DB      PD   VDDP sg13_lv_pmos w=2u   l=0.13u   $ series pull-up drives the converter input
XMD4  PD   SR      VDDP VDDP sg13_lv_pmos w=2u   l=0.13u   $ series pull-up
XMB1  DB   ST      VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ sets D through DB
XMB2  DB   D       VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u   $ hold
XMB3  DB   D       PB   VDDP sg13_lv_pmos w=2u   l=0.13u   $ series pull-up
XMB4  PB   ST      VDDP VDDP sg13_lv_pmos w=2u   l=0.13u   $ series pull-up

* CAL switch and its companions
* The dummy gives RBL, on the CALSW_N edge that opens the switch, the charge
* that a rising RWL couples into RBL in a read, so the search sees the read
* level. Its length also makes up for what only the search has, the
* turn-off charge of the eight CAL switches on T8, which leaves the taps
* higher at SAE than in a read, and on the drawn column a low offset of
* about 4 mV that the extraction holds besides.
XMC   RBL  CALSW_N T8   VDDP sg13_lv_pmos w=0.15u l=0.13u  $ same as the precharge device, equal turn-off charge
XMCD  RBL  CALSW_N RBL  VDDP sg13_lv_pmos w=0.15u l=0.26u  $ centres the trim residuals at tt on the extracted column, CAL gates joined on poly

* tap balancing capacitor
* TAPIN must carry the capacitance of RBL, so that both inputs take the
* same kick. Its length follows the extracted RBL of the drawn column:
* blk_colkick of dg_column.toml prints the kick difference.
XMCT  VSS  TAPIN   VSS  VSS  sg13_lv_nmos w=2u   l=0.8u  ng=2  $ kick difference within 6 mV on the extracted column at tt

.ends dg_sa
