* ==========================================================================
*  dg_cell.spice   8T storage cell with decoupled read port
* ==========================================================================

.subckt dg_cell WWL WBL WBLB RWL RBL VDD VSS Q QB

* Q and QB are ports only so that benches can name every storage node from
* the column level, where the extracted slice keeps the same names.

* storage core
XMN1  Q     QB   VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u   $ 0.20 um is the lowest-leakage NMOS width in this kit
XMN2  QB    Q    VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u   $ as XMN1
XMP1  Q     QB   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.50u   $ weak and long, for write margin and low leakage
XMP2  QB    Q    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.50u   $ as XMP1

* write port
XMA1  WBL   WWL  Q    VSS  sg13_lv_nmos  w=0.20u  l=0.13u   $ lowest leakage, still far stronger than the pull-up
XMA2  WBLB  WWL  QB   VSS  sg13_lv_nmos  w=0.20u  l=0.13u   $ as XMA1

* read stack
* The driver is narrower than the select device because its gate
* tunnels while Q is high and that sets part of the sleep current.
XMR1  RBL   RWL  RX   VSS  sg13_lv_nmos  w=0.30u  l=0.13u   $ 260 mV on RBL well inside 0.4 ns at ss
XMR2  RX    Q    VSS  VSS  sg13_lv_nmos  w=0.20u  l=0.13u   $ gate leakage against read current

.ends dg_cell
