* ==========================================================================
*  dg_pre.spice   read bitline precharge
* ==========================================================================

.subckt dg_pre RBL PRE_N VPRE VDDP
XMP   RBL  PRE_N   VPRE VDDP sg13_lv_pmos w=0.15u l=0.13u  $ restores a full discharge in 7 ns at ss, equal to the CAL switch
.ends dg_pre
