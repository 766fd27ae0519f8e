* blk_oneshot: dg_oneshot on a real write wordline, arm and isolation cases
* ==========================================================================
*  blk_oneshot.sp   write pulse width, latency and arming
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_oneshot.spice

VVDD   VDD   0  {vdd}
VVDDP  VDDP  0  {vdd}

* stimulus, 1 kOhm and 50 ps edges
*   1 ns   armed edge
*   8 ns   edge while disarmed
*  13 ns   edge while disarmed, ARM rising 0.3 ns later, then a fresh edge at 18 ns
*  23 ns   armed edge, ARM falling 0.3 ns into the pulse
*  29 ns   armed edge under ISO
*  34 ns   armed edges with EVT high for 2 ns, then low for 2 ns
VEVT   EVTS  0  pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0
+                13n 0 13.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 21n {vdd} 21.05n 0
+                23n 0 23.05n {vdd} 26n {vdd} 26.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0
+                34n 0 34.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0)
REVT   EVTS  EVT   1k
VARM   ARMS  0  pwl(0 {vdd} 6n {vdd} 6.05n 0 13.3n 0 13.35n {vdd} 23.3n {vdd} 23.35n 0 27n 0 27.05n {vdd})
RARM   ARMS  ARM   1k
VISO   ISOS  0  pwl(0 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
RISO   ISOS  ISO   1k

XOS    EVT  ARM  ISO  WWL  VDDP  0  dg_oneshot

* wordline of eight cells
CWWL   WWL   0     6f
XC0  WWL  0  VDDP  0  0  VDD  0 S0 SB0 dg_cell
XC1  WWL  0  VDDP  0  0  VDD  0 S1 SB1 dg_cell
XC2  WWL  0  VDDP  0  0  VDD  0 S2 SB2 dg_cell
XC3  WWL  0  VDDP  0  0  VDD  0 S3 SB3 dg_cell
XC4  WWL  0  VDDP  0  0  VDD  0 S4 SB4 dg_cell
XC5  WWL  0  VDDP  0  0  VDD  0 S5 SB5 dg_cell
XC6  WWL  0  VDDP  0  0  VDD  0 S6 SB6 dg_cell
XC7  WWL  0  VDDP  0  0  VDD  0 S7 SB7 dg_cell
.control
tran 20p 42n
meas tran vsup avg v(vddp) from=0.5n to=1n
let half = vsup/2

* armed edge
meas tran te1 when v(evt)=half rise=1
meas tran tr1 when v(wwl)=half rise=1
meas tran tf1 when v(wwl)=half fall=1
let pulse_ns = (tf1 - tr1)*1e9
let latency_ns = (tf1 - te1)*1e9
let rise_ns = (tr1 - te1)*1e9

* no pulse while disarmed, before the fresh edge, or under ISO
meas tran wwl_off  max v(wwl) from=7n  to=12n
meas tran wwl_late max v(wwl) from=12n to=17n
meas tran wwl_iso  max v(wwl) from=28n to=33n
let disarmed_wwl_mv = wwl_off*1e3
let rearm_wwl_mv = wwl_late*1e3
let iso_wwl_mv = wwl_iso*1e3

* fresh edge after ARM rose, and ARM falling inside a pulse
meas tran tr2 when v(wwl)=half rise=2
meas tran tf2 when v(wwl)=half fall=2
meas tran tr3 when v(wwl)=half rise=3
meas tran tf3 when v(wwl)=half fall=3
let rearm_pulse_ns = (tf2 - tr2)*1e9
let armfall_pulse_ns = (tf3 - tr3)*1e9
meas tran wwl_top max v(wwl) from=23n to=26n
let armfall_top_pct = 100*wwl_top/vsup

* shortest EVT high and low times
meas tran tr4 when v(wwl)=half rise=4
meas tran tf4 when v(wwl)=half fall=4
meas tran tr5 when v(wwl)=half rise=5
meas tran tf5 when v(wwl)=half fall=5
let short_high_pulse_ns = (tf4 - tr4)*1e9
let short_low_pulse_ns = (tf5 - tr5)*1e9

echo "pulse_ns = $&pulse_ns"
echo "latency_ns = $&latency_ns"
echo "rise_ns = $&rise_ns"
echo "disarmed_wwl_mv = $&disarmed_wwl_mv"
echo "rearm_wwl_mv = $&rearm_wwl_mv"
echo "iso_wwl_mv = $&iso_wwl_mv"
echo "rearm_pulse_ns = $&rearm_pulse_ns"
echo "armfall_pulse_ns = $&armfall_pulse_ns"
echo "armfall_top_pct = $&armfall_top_pct"
echo "short_high_pulse_ns = $&short_high_pulse_ns"
echo "short_low_pulse_ns = $&short_low_pulse_ns"
.endc

.end
