blk_power: dg_power wake-up, sleep order, droop and leakage

* ==========================================================================
*  blk_power.sp   dg_power block testbench
* ==========================================================================

.include $ROOT/blocks/dg_power.spice
.include $ROOT/blocks/dg_oneshot.spice
.include $ROOT/blocks/dg_cell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* --------------------------------------------------------------------------
*  Supplies and EN pin
* --------------------------------------------------------------------------

VVDD  VDD 0 {vdd}
VVSS  VSS 0 0

* wake, sleep at 320 ns, then EN low for 20 ns, 50 ns and 300 ns
VEN   en_pin 0 PWL(0 0 10n 0 10.05n {vdd}
+ 320n {vdd} 320.05n 0 340n 0 340.05n {vdd}
+ 460n {vdd} 460.05n 0 510n 0 510.05n {vdd}
+ 640n {vdd} 640.05n 0 940n 0 940.05n {vdd})
REN   en_pin EN 1k

* --------------------------------------------------------------------------
*  Periphery stand-ins on VDDP
* --------------------------------------------------------------------------

* Bench resistor in place of the ladder string and periphery leakage (40 uA).
RLOAD VDDP VSS 30k

* Bench current sources in place of a read (0.4 pC in 2 ns) and sixteen
* captures at once (1 pC in 1 ns).
IREAD    VDDP VSS PWL(0 0 200n 0 201n 0.4m 202n 0)
ICAPTURE VDDP VSS PWL(0 0 260n 0 260.5n 2m 261n 0)

* RDYI, QEN and B0 to B7 come from VDDP logic in the macro.
VRDY  rdy_in 0 PWL(0 {vdd} 150n {vdd} 150.05n 0)
VQEN  qen_in 0 PWL(0 {vdd} 160n {vdd} 160.05n 0)
VB0   b0_in  0 PWL(0 {vdd} 170n {vdd} 170.05n 0 180n 0 180.05n {vdd})
XIRDY RDYI rdy_in VDDP VSS sg13g2_inv_1
XIQEN QEN  qen_in VDDP VSS sg13g2_inv_1
XIB0  B0   b0_in  VDDP VSS sg13g2_inv_1
XIB1  B1   VDD    VDDP VSS sg13g2_inv_1
XIB2  B2   VDD    VDDP VSS sg13g2_inv_1
XIB3  B3   VDD    VDDP VSS sg13g2_inv_1
XIB4  B4   VDD    VDDP VSS sg13g2_inv_1
XIB5  B5   VDD    VDDP VSS sg13g2_inv_1
XIB6  B6   VDD    VDDP VSS sg13g2_inv_1
XIB7  B7   VDD    VDDP VSS sg13g2_inv_1

* --------------------------------------------------------------------------
*  Sixteen one-shots on ARM and ISO
* --------------------------------------------------------------------------

* Word 0 sees an event 0.2 ns before EN falls at 320 ns, and its pulse must
* end before ISO rises. The other words keep EVT low.
VEVT0 evt0_in 0 PWL(0 0 319.775n 0 319.825n {vdd} 323n {vdd} 323.05n 0)
REVT0 evt0_in EVT0 1k
REVT  EVT_LOW VSS 1k
XSHOT0  EVT0    ARM ISO WWL0  VDDP VSS dg_oneshot
XSHOT1  EVT_LOW ARM ISO WWL1  VDDP VSS dg_oneshot
XSHOT2  EVT_LOW ARM ISO WWL2  VDDP VSS dg_oneshot
XSHOT3  EVT_LOW ARM ISO WWL3  VDDP VSS dg_oneshot
XSHOT4  EVT_LOW ARM ISO WWL4  VDDP VSS dg_oneshot
XSHOT5  EVT_LOW ARM ISO WWL5  VDDP VSS dg_oneshot
XSHOT6  EVT_LOW ARM ISO WWL6  VDDP VSS dg_oneshot
XSHOT7  EVT_LOW ARM ISO WWL7  VDDP VSS dg_oneshot
XSHOT8  EVT_LOW ARM ISO WWL8  VDDP VSS dg_oneshot
XSHOT9  EVT_LOW ARM ISO WWL9  VDDP VSS dg_oneshot
XSHOT10 EVT_LOW ARM ISO WWL10 VDDP VSS dg_oneshot
XSHOT11 EVT_LOW ARM ISO WWL11 VDDP VSS dg_oneshot
XSHOT12 EVT_LOW ARM ISO WWL12 VDDP VSS dg_oneshot
XSHOT13 EVT_LOW ARM ISO WWL13 VDDP VSS dg_oneshot
XSHOT14 EVT_LOW ARM ISO WWL14 VDDP VSS dg_oneshot
XSHOT15 EVT_LOW ARM ISO WWL15 VDDP VSS dg_oneshot

* word 0 with its eight cells, on their own supply so that i(vvdd) stays the
* sequencer's, and the other words as their wire
VCELL  VCELL VSS {vdd}
CWWL0  WWL0  VSS 6f
XCELL0 WWL0 VSS VDDP VSS VSS VCELL VSS S0 SB0 dg_cell
XCELL1 WWL0 VSS VDDP VSS VSS VCELL VSS S1 SB1 dg_cell
XCELL2 WWL0 VSS VDDP VSS VSS VCELL VSS S2 SB2 dg_cell
XCELL3 WWL0 VSS VDDP VSS VSS VCELL VSS S3 SB3 dg_cell
XCELL4 WWL0 VSS VDDP VSS VSS VCELL VSS S4 SB4 dg_cell
XCELL5 WWL0 VSS VDDP VSS VSS VCELL VSS S5 SB5 dg_cell
XCELL6 WWL0 VSS VDDP VSS VSS VCELL VSS S6 SB6 dg_cell
XCELL7 WWL0 VSS VDDP VSS VSS VCELL VSS S7 SB7 dg_cell
CWWL1  WWL1  VSS 6f
CWWL2  WWL2  VSS 6f
CWWL3  WWL3  VSS 6f
CWWL4  WWL4  VSS 6f
CWWL5  WWL5  VSS 6f
CWWL6  WWL6  VSS 6f
CWWL7  WWL7  VSS 6f
CWWL8  WWL8  VSS 6f
CWWL9  WWL9  VSS 6f
CWWL10 WWL10 VSS 6f
CWWL11 WWL11 VSS 6f
CWWL12 WWL12 VSS 6f
CWWL13 WWL13 VSS 6f
CWWL14 WWL14 VSS 6f
CWWL15 WWL15 VSS 6f

* --------------------------------------------------------------------------
*  Device under test and pin loads
* --------------------------------------------------------------------------

XDUT EN RDYI QEN B0 B1 B2 B3 B4 B5 B6 B7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ READY ARM ISO RESET_N VDDP VDD VSS dg_power

CREADY READY VSS 10f
CISO   ISO   VSS 10f
CRESET RESET_N VSS 10f
CQ0    Q0    VSS 10f
CQ1    Q1    VSS 10f
CQ2    Q2    VSS 10f
CQ3    Q3    VSS 10f
CQ4    Q4    VSS 10f
CQ5    Q5    VSS 10f
CQ6    Q6    VSS 10f
CQ7    Q7    VSS 10f

.control
set num_threads=1

* asleep from the operating point, VDDP discharged
op
let half_supply = 0.5*v(vdd)
let top_supply = 0.95*v(vdd)
let arm_top_level = 0.9*v(vdd)
set half = $&half_supply
set top = $&top_supply
set top90 = $&arm_top_level

* header channel current, the rest of the supply current is the control's
let header_leak = @n.xdut.xheader.nsg13_hv_pmos[ids]
let header_leak_na = 1e9*abs(header_leak)
let control_leak_na = 1e9*abs(i(vvdd)) - header_leak_na
echo "header_leak_na = $&header_leak_na"
echo "control_leak_na = $&control_leak_na"

save v(en) v(vddp) v(iso) v(reset_n) v(arm) v(ready) v(rdyi) v(b0) v(q0) v(wwl0) v(xdut.header_gate) i(vvdd)
tran 50p 1060n

* release after each EN rise
meas tran t_release1 when v(reset_n)=$half rise=1
meas tran t_release2 when v(reset_n)=$half rise=2
meas tran t_release3 when v(reset_n)=$half rise=3
meas tran t_release4 when v(reset_n)=$half rise=4
meas tran t_iso1 when v(iso)=$half fall=1
meas tran t_iso2 when v(iso)=$half fall=2
meas tran t_iso3 when v(iso)=$half fall=3
meas tran t_iso4 when v(iso)=$half fall=4
meas tran t_ramp when v(vddp)=$top rise=1
let release_ns = 1e9*(t_release1 - 10n)
let ramp_ns = 1e9*(t_ramp - 10n)
echo "release_ns = $&release_ns"
meas tran inrush min i(vvdd) from=10n to=60n
let inrush_ma = -1000*inrush
echo "inrush_ma = $&inrush_ma"
echo "vddp_ramp_ns = $&ramp_ns"

let t1 = min(t_release1, t_iso1)
let t2 = min(t_release2, t_iso2)
let t3 = min(t_release3, t_iso3)
let t4 = min(t_release4, t_iso4)
meas tran vddp_at_release1 find v(vddp) at=$&t1
meas tran vddp_at_release2 find v(vddp) at=$&t2
meas tran vddp_at_release3 find v(vddp) at=$&t3
meas tran vddp_at_release4 find v(vddp) at=$&t4
echo "wake from reset"
echo "vddp_at_release_v = $&vddp_at_release1"
echo "after EN low for 20 ns"
echo "vddp_at_release_v = $&vddp_at_release2"
echo "after EN low for 50 ns"
echo "vddp_at_release_v = $&vddp_at_release3"
echo "after EN low for 300 ns"
echo "vddp_at_release_v = $&vddp_at_release4"

* droop against the level just before each charge pulse
meas tran v_read_before avg v(vddp) from=195n to=200n
meas tran v_read_min min v(vddp) from=200n to=215n
meas tran v_capture_before avg v(vddp) from=255n to=260n
meas tran v_capture_min min v(vddp) from=260n to=275n
let droop_read = 1000*(v_read_before - v_read_min)
let droop_capture = 1000*(v_capture_before - v_capture_min)
echo "read, 0.4 pC in 2 ns"
echo "droop_mv = $&droop_read"
echo "sixteen captures, 1 pC in 1 ns"
echo "droop_mv = $&droop_capture"

* output gate, B0 to Q0 both ways
meas tran t_b0_rise when v(b0)=$half rise=1
meas tran t_q0_rise when v(q0)=$half rise=1
meas tran t_b0_fall when v(b0)=$half fall=1
meas tran t_q0_fall when v(q0)=$half fall=1
let q_gate_ns = 1e9*max(t_q0_rise - t_b0_rise, t_q0_fall - t_b0_fall)
echo "q_gate_ns = $&q_gate_ns"

* READY against ARM after RDYI rises at 150 ns
meas tran t_rdyi_rise when v(rdyi)=$half rise=1
meas tran t_ready_rise when v(ready)=$half rise=1
meas tran t_arm_half when v(arm)=$half rise=1
meas tran t_arm_top when v(arm)=$top90 rise=1
meas tran arm_at_ready find v(arm) at=t_ready_rise
let ready_delay_ns = 1e9*(t_ready_rise - t_rdyi_rise)
let arm_rise_ns = 1e9*(t_arm_top - t_arm_half)
let arm_at_ready_pct = 50*arm_at_ready/$half
echo "ready_delay_ns = $&ready_delay_ns"
echo "arm_rise_ns = $&arm_rise_ns"
echo "arm_at_ready_pct = $&arm_at_ready_pct"

* sleep order after EN falls at 320 ns
meas tran t_en_fall when v(en)=$half fall=1
meas tran t_arm_fall when v(arm)=$half fall=1
meas tran t_iso_rise when v(iso)=$half rise=1
meas tran t_ready_fall when v(ready)=$half fall=1
meas tran t_header_off when v(xdut.header_gate)=$half rise=1
let arm_fall_ns = 1e9*(t_arm_fall - t_en_fall)
let iso_delay_ns = 1e9*(t_iso_rise - t_en_fall)
let ready_fall_ns = 1e9*(t_ready_fall - t_en_fall)
let header_after_iso_ns = 1e9*(t_header_off - t_iso_rise)
meas tran t_wwl0_fall when v(wwl0)=$half fall=1
let iso_after_wwl_ns = 1e9*(t_iso_rise - t_wwl0_fall)
echo "arm_fall_ns = $&arm_fall_ns"
echo "iso_delay_ns = $&iso_delay_ns"
echo "ready_fall_ns = $&ready_fall_ns"
echo "header_after_iso_ns = $&header_after_iso_ns"
echo "iso_after_wwl_ns = $&iso_after_wwl_ns"

* VDDP below 0.1 V after the long sleep from 640 ns
meas tran vddp_low when v(vddp)=0.1 fall=1 td=640n
let discharge_ns = 1e9*(vddp_low - 640n)
echo "discharge_ns = $&discharge_ns"
.endc

.end
