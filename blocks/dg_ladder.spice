* ==========================================================================
*  dg_ladder.spice   rppd reference string with sixteen taps
* ==========================================================================

* The step resistors are wide so that their contacts stay a few percent of
* their value. The long end resistors then scale with the sheet resistance
* in nearly the same ratio, and the taps hold their ratio to VDDP at every
* resistor corner and temperature.

.subckt dg_ladder VDDP VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* top, VDDP to T15
XRTOP  VDDP T15 VSS rppd w=1u l=15.94u    $ 12.5 steps, T15 125 mV below VDDP at 1.2 V

* fifteen equal steps
XRS15  T15  T14 VSS rppd w=4u l=4.88u     $ 333 ohm, 10 mV at 30 uA
XRS14  T14  T13 VSS rppd w=4u l=4.88u     $ step
XRS13  T13  T12 VSS rppd w=4u l=4.88u     $ step
XRS12  T12  T11 VSS rppd w=4u l=4.88u     $ step
XRS11  T11  T10 VSS rppd w=4u l=4.88u     $ step
XRS10  T10  T9  VSS rppd w=4u l=4.88u     $ step
XRS9   T9   T8  VSS rppd w=4u l=4.88u     $ step
XRS8   T8   T7  VSS rppd w=4u l=4.88u     $ step, TM at its middle
XRS7   T7   T6  VSS rppd w=4u l=4.88u     $ step
XRS6   T6   T5  VSS rppd w=4u l=4.88u     $ step
XRS5   T5   T4  VSS rppd w=4u l=4.88u     $ step
XRS4   T4   T3  VSS rppd w=4u l=4.88u     $ step
XRS3   T3   T2  VSS rppd w=4u l=4.88u     $ step
XRS2   T2   T1  VSS rppd w=4u l=4.88u     $ step
XRS1   T1   T0  VSS rppd w=4u l=4.88u     $ step

* bottom, T0 to VSS
XRBOT  T0   VSS VSS rppd w=1u l=119.8u    $ 92.5 steps, T0 at 925 mV at 1.2 V

.ends dg_ladder
