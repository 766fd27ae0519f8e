* ==========================================================================
*  dg_power.spice   periphery power gate and wake-up sequencer
* ==========================================================================

.subckt dg_power EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 READY ARM ISO RESET_N VDDP VDD VSS

* --------------------------------------------------------------------------
*  Power switch
* --------------------------------------------------------------------------

XHEADER    VDDP header_gate VDD VDD              sg13_hv_pmos  w=800u  l=0.45u ng=80  $ thick oxide, 7 nA off at ff, 33 ohm on at ss
XDECAP     VSS VDDP VSS VSS                      sg13_lv_nmos  w=1200u l=2u    ng=120 $ 30 pF, 22 mV for 1 pC in 1 ns at ss
XDISCHARGE VDDP header_gate VSS VSS              sg13_hv_nmos  w=30u   l=0.45u ng=6   $ VDDP below 0.1 V in about 50 ns

* --------------------------------------------------------------------------
*  Sleep delay and decision
* --------------------------------------------------------------------------

* sleep_ramp charges through a resistor after EN falls, so ISO rises only
* after the last write pulse has closed.
XSLEEPP    sleep_charge EN VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ on while asleep, resistor sets the rate
XSLEEPR    sleep_charge sleep_ramp VSS           rppd          w=0.5u l=40u           $ 20 kohm, poly for a stable delay
XSLEEPC    VDD sleep_ramp VDD VDD                sg13_lv_pmos  w=4u   l=4u            $ 0.2 pF, inverted over the ramp, unbiased asleep
XSLEEPN    sleep_ramp EN VSS VSS                 sg13_lv_nmos  w=0.3u l=3u            $ slow discharge holds a decision while the release ramp clears

* The decision is a Schmitt trigger, so it is either not taken or taken
* in full. Once taken it holds until sleep_ramp has fallen back through the
* lower threshold after EN rises, which outlasts the clearing of the
* release ramp. An EN low pulse therefore either leaves the release
* untouched or restarts the whole delay.
XHOLDP1    hold_high sleep_ramp VDD VDD          sg13_lv_pmos  w=0.5u l=0.13u         $ stacked, off asleep
XHOLDP2    enable_held sleep_ramp hold_high VDD  sg13_lv_pmos  w=0.5u l=0.13u         $ stacked, off asleep
XHOLDP3    hold_high enable_held VSS VDD         sg13_lv_pmos  w=1u   l=0.13u         $ lower threshold near 0.31 VDD
XHOLDN1    hold_low sleep_ramp VSS VSS           sg13_lv_nmos  w=1u   l=0.13u         $ wide, decision near 0.59 VDD
XHOLDN2    enable_held sleep_ramp hold_low VSS   sg13_lv_nmos  w=1u   l=0.13u         $ as XHOLDN1, sinks the release resistor
XHOLDN3    hold_low enable_held VDD VSS          sg13_lv_nmos  w=0.5u l=0.13u         $ off asleep

XSLEEPIP   sleep enable_held VDD VDD             sg13_lv_pmos  w=1u   l=0.13u         $ drives the clear gate
XSLEEPIN   sleep enable_held VSS VSS             sg13_lv_nmos  w=0.5u l=0.13u         $ off asleep

* --------------------------------------------------------------------------
*  Release delay
* --------------------------------------------------------------------------

XRELEASER  enable_held release_ramp VSS          rppd          w=0.5u l=270u          $ 140 kohm, 46 ns at the fastest corner
XRELEASEM  release_ramp VSS                      cap_cmim      w=18u  l=18u           $ 0.5 pF, no gate leakage while cleared
XCLEAR     release_ramp sleep VSS VSS            sg13_lv_nmos  w=2u   l=0.13u         $ 0.5 pF to a few millivolts within the hold

XRAMPP     release_bar release_ramp VDD VDD      sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XRAMPN     release_bar release_ramp VSS VSS      sg13_lv_nmos  w=0.3u l=0.13u         $ narrow, off asleep

XRESETP    RESET_N release_bar VDD VDD           sg13_lv_pmos  w=1u   l=0.5u          $ long, off asleep
XRESETN    RESET_N release_bar VSS VSS           sg13_lv_nmos  w=0.5u l=0.13u         $ trim reset and four gate inputs

XISOP      ISO RESET_N VDD VDD                   sg13_lv_pmos  w=2u   l=0.13u         $ sixteen WWL clamps
XISON      ISO RESET_N VSS VSS                   sg13_lv_nmos  w=0.3u l=0.13u         $ narrow, off asleep, release is not timed

* --------------------------------------------------------------------------
*  Header driver
* --------------------------------------------------------------------------

* header_gate rises only once RESET_N is low as well, so the header opens
* after ISO. The pull-downs are thick oxide because they sit off with the
* full supply across them while asleep.
XDRIVEP1   drive_mid enable_held VDD VDD         sg13_lv_pmos  w=2u   l=0.13u         $ header turn-off is not timed
XDRIVEP2   header_gate RESET_N drive_mid VDD     sg13_lv_pmos  w=2u   l=0.13u         $ header turn-off is not timed
XDRIVEN1   header_gate enable_held VSS VSS       sg13_hv_nmos  w=10u  l=0.45u         $ header on within a few ns of EN rising
XDRIVEN2   header_gate RESET_N VSS VSS           sg13_hv_nmos  w=1u   l=0.45u         $ only holds the gate low

* --------------------------------------------------------------------------
*  Output gates
* --------------------------------------------------------------------------

XENBP      enable_bar EN VDD VDD                 sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XENBN      enable_bar EN VSS VSS                 sg13_lv_nmos  w=0.3u l=0.13u         $ narrow, off asleep

XREADYP1   ready_bar RDYI VDD VDD                sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XREADYP2   ready_bar RESET_N VDD VDD             sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XREADYP3   ready_bar EN VDD VDD                  sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XREADYN1   ready_bar RDYI ready_mid VSS          sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XREADYN2   ready_mid RESET_N ready_low VSS       sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XREADYN3   ready_low EN VSS VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep

* ARM falls straight from EN, ahead of ISO.
XARMP1     arm_mid enable_bar VDD VDD            sg13_lv_pmos  w=3u   l=0.3u          $ sixteen arm latches, 50 to 90 % in 1.3 ns at ss, stacked, off asleep
XARMP2     ARM ready_bar arm_mid VDD             sg13_lv_pmos  w=3u   l=0.3u          $ as XARMP1
XARMN1     ARM enable_bar VSS VSS                sg13_lv_nmos  w=1u   l=0.13u         $ sixteen one-shot latches in 0.3 ns
XARMN2     ARM ready_bar VSS VSS                 sg13_lv_nmos  w=1u   l=0.13u         $ sixteen one-shot latches

* READY follows ARM through a Schmitt trigger whose upper threshold lies
* well above the trip of the one-shot arm latches, so READY rises only once
* every latch sees ARM restored, and an event after READY is always armed.
* READY falls after ARM, still ahead of ISO.
XSCHMP1    schmitt_high ARM VDD VDD              sg13_lv_pmos  w=0.5u l=0.13u         $ on asleep
XSCHMP2    arm_low ARM schmitt_high VDD          sg13_lv_pmos  w=0.5u l=0.13u         $ on asleep
XSCHMP3    schmitt_high arm_low VSS VDD          sg13_lv_pmos  w=0.3u l=0.5u          $ lowers the falling threshold, long, off asleep
XSCHMN1    schmitt_low ARM VSS VSS               sg13_lv_nmos  w=0.3u l=0.13u         $ narrow against XSCHMN3, off asleep
XSCHMN2    arm_low ARM schmitt_low VSS           sg13_lv_nmos  w=0.3u l=0.13u         $ stacked, off asleep
XSCHMN3    schmitt_low arm_low VDD VSS           sg13_lv_nmos  w=1u   l=0.13u         $ strong against XSCHMN1, raises the rising threshold
XREADYOP   READY arm_low VDD VDD                 sg13_lv_pmos  w=1u   l=0.5u          $ long, off asleep, READY is not timed
XREADYON   READY arm_low VSS VSS                 sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

* Q drops straight from EN, so it is low from EN falling, ahead of ISO.
XQENP1     q_enable_bar QEN VDD VDD              sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQENP2     q_enable_bar RESET_N VDD VDD          sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQENP3     q_enable_bar EN VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQENN1     q_enable_bar QEN q_enable_mid VSS     sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQENN2     q_enable_mid RESET_N q_enable_low VSS sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQENN3     q_enable_low EN VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQENOP     q_enable q_enable_bar VDD VDD         sg13_lv_pmos  w=1u   l=0.5u          $ long, off asleep, QEN is not timed
XQENON     q_enable q_enable_bar VSS VSS         sg13_lv_nmos  w=0.5u l=0.13u         $ eight NAND inputs

* Each Q output: B to Q in 0.26 ns at ss into the 10 fF pin, under 1 nA asleep.
XQ0P1      q_bar0 B0 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ0P2      q_bar0 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ0N1      q_bar0 B0 q_mid0 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ0N2      q_mid0 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ0OP      Q0 q_bar0 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ0ON      Q0 q_bar0 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ1P1      q_bar1 B1 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ1P2      q_bar1 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ1N1      q_bar1 B1 q_mid1 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ1N2      q_mid1 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ1OP      Q1 q_bar1 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ1ON      Q1 q_bar1 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ2P1      q_bar2 B2 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ2P2      q_bar2 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ2N1      q_bar2 B2 q_mid2 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ2N2      q_mid2 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ2OP      Q2 q_bar2 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ2ON      Q2 q_bar2 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ3P1      q_bar3 B3 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ3P2      q_bar3 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ3N1      q_bar3 B3 q_mid3 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ3N2      q_mid3 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ3OP      Q3 q_bar3 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ3ON      Q3 q_bar3 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ4P1      q_bar4 B4 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ4P2      q_bar4 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ4N1      q_bar4 B4 q_mid4 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ4N2      q_mid4 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ4OP      Q4 q_bar4 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ4ON      Q4 q_bar4 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ5P1      q_bar5 B5 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ5P2      q_bar5 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ5N1      q_bar5 B5 q_mid5 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ5N2      q_mid5 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ5OP      Q5 q_bar5 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ5ON      Q5 q_bar5 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ6P1      q_bar6 B6 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ6P2      q_bar6 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ6N1      q_bar6 B6 q_mid6 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ6N2      q_mid6 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ6OP      Q6 q_bar6 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ6ON      Q6 q_bar6 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

XQ7P1      q_bar7 B7 VDD VDD                     sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ7P2      q_bar7 q_enable VDD VDD               sg13_lv_pmos  w=0.5u l=0.13u         $ minimum, on asleep
XQ7N1      q_bar7 B7 q_mid7 VSS                  sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ7N2      q_mid7 q_enable VSS VSS               sg13_lv_nmos  w=0.5u l=0.13u         $ stacked, off asleep
XQ7OP      Q7 q_bar7 VDD VDD                     sg13_lv_pmos  w=1u   l=0.3u          $ off asleep, l=0.3u keeps the 0.4 ns budget
XQ7ON      Q7 q_bar7 VSS VSS                     sg13_lv_nmos  w=0.5u l=0.13u         $ 10 fF pin

.ends dg_power
