* blk_oneshot: dg_oneshot on a real write wordline, arm and isolation cases
* ==========================================================================
*  blk_oneshot.sp   write pulse width, latency, arming and a mid-swing ARM
* ==========================================================================

.include $ROOT/blocks/dg_cell.spice
.include $ROOT/blocks/dg_oneshot.spice

VVDD   VDD   0  {vdd}
VVDDP  VDDP  0  {vdd}

* --------------------------------------------------------------------------
*  Edge cases, on fast ARM edges
* --------------------------------------------------------------------------

* stimulus, 1 kOhm and 50 ps edges
*   1 ns   armed edge
*   8 ns   edge while disarmed
*  13 ns   edge while disarmed, ARM rising 0.3 ns later, then a fresh edge at 18 ns
*  23 ns   armed edge, ARM falling 0.3 ns into the pulse
*  29 ns   armed edge under ISO
*  34 ns   armed edges with EVT high for 2 ns, then low for 2 ns
*  42 ns   armed edge with EVT high for 1 ns, under the 2 ns minimum, to time how soon a falling
*          EVT ends the pulse through the series device that holds SB low
VEVT   EVTS  0  pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0
+                13n 0 13.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 21n {vdd} 21.05n 0
+                23n 0 23.05n {vdd} 26n {vdd} 26.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0
+                34n 0 34.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0
+                42n 0 42.05n {vdd} 43n {vdd} 43.05n 0)
REVT   EVTS  EVT   1k
VARM   ARMS  0  pwl(0 {vdd} 6n {vdd} 6.05n 0 13.3n 0 13.35n {vdd} 23.3n {vdd} 23.35n 0 27n 0 27.05n {vdd})
RARM   ARMS  ARM   1k
VISO   ISOS  0  pwl(0 0 28n 0 28.05n {vdd} 32n {vdd} 32.05n 0)
RISO   ISOS  ISO   1k

XOS    EVT  ARM  ISO  WWL  VDDP  0  dg_oneshot

* wordline of eight cells
CWWL   WWL   0     6f
XC0  WWL  0  VDDP  0  0  VDD  0  S0 SB0  dg_cell
XC1  WWL  0  VDDP  0  0  VDD  0  S1 SB1  dg_cell
XC2  WWL  0  VDDP  0  0  VDD  0  S2 SB2  dg_cell
XC3  WWL  0  VDDP  0  0  VDD  0  S3 SB3  dg_cell
XC4  WWL  0  VDDP  0  0  VDD  0  S4 SB4  dg_cell
XC5  WWL  0  VDDP  0  0  VDD  0  S5 SB5  dg_cell
XC6  WWL  0  VDDP  0  0  VDD  0  S6 SB6  dg_cell
XC7  WWL  0  VDDP  0  0  VDD  0  S7 SB7  dg_cell

* --------------------------------------------------------------------------
*  Mid-swing case, an edge against a slow ARM
* --------------------------------------------------------------------------

* ARM rises at 1 ns through 1 kOhm into 1 pF, 1.6 ns from 50 to 90 %, slower
* than in the macro. The control loop moves the edge across it.
VSLOW  SLOWS 0  pwl(0 0 1n 0 1.05n {vdd})
RSLOW  SLOWS SLOW  1k
XSLOWC SLOW  0     cap_cmim  w=26u  l=26u
VEDGE  EDGES 0  pulse(0 {vdd} 2n 50p 50p 10n 20n)
REDGE  EDGES EDGE  1k
RISOM  ISOM  0     1k

XOSM   EDGE  SLOW  ISOM  WWLM  VDDP  0  dg_oneshot

* eight cells that a pulse writes from 1 to 0
CWWLM  WWLM  0     6f
XM0  WWLM  0  VDDP  0  0  VDD  0  SM0 SBM0  dg_cell
XM1  WWLM  0  VDDP  0  0  VDD  0  SM1 SBM1  dg_cell
XM2  WWLM  0  VDDP  0  0  VDD  0  SM2 SBM2  dg_cell
XM3  WWLM  0  VDDP  0  0  VDD  0  SM3 SBM3  dg_cell
XM4  WWLM  0  VDDP  0  0  VDD  0  SM4 SBM4  dg_cell
XM5  WWLM  0  VDDP  0  0  VDD  0  SM5 SBM5  dg_cell
XM6  WWLM  0  VDDP  0  0  VDD  0  SM6 SBM6  dg_cell
XM7  WWLM  0  VDDP  0  0  VDD  0  SM7 SBM7  dg_cell
.ic v(sm0)={vdd} v(sbm0)=0 v(sm1)={vdd} v(sbm1)=0 v(sm2)={vdd} v(sbm2)=0
+   v(sm3)={vdd} v(sbm3)=0 v(sm4)={vdd} v(sbm4)=0 v(sm5)={vdd} v(sbm5)=0
+   v(sm6)={vdd} v(sbm6)=0 v(sm7)={vdd} v(sbm7)=0

.control
tran 20p 47n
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

* EVT margin: a falling EVT ends the pulse cut_ns after its 50 % crossing, so an EVT high for the
* 2 ns minimum cuts it at 2 ns + cut_ns after the event; the margin is that less the natural close
meas tran tv6 when v(evt)=half fall=9
meas tran tf6 when v(wwl)=half fall=6
let cut_ns = (tf6 - tv6)*1e9
let evt_margin_ns = 2 + cut_ns - latency_ns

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
echo "cut_ns = $&cut_ns"
echo "evt_margin_ns = $&evt_margin_ns"

* --------------------------------------------------------------------------
*  Mid-swing sweep
* --------------------------------------------------------------------------

* Each run moves the edge and reads WWLM and two cells. A clean outcome is
* no pulse (under 10 %) with both cells still at 1, or a pulse over 90 %,
* at least 90 % of pulse_ns wide and closed within 6 ns, with both cells
* at 0. Anything else is partial. Loop state lives in shell variables, because each run makes a
* new plot and vectors of the last one are out of reach.
let full_width = 0.9*pulse_ns*1e-9
let low_rail = 0.1*vsup
let high_rail = 0.9*vsup
set full_width = "$&full_width"
set low_rail = "$&low_rail"
set high_rail = "$&high_rail"
set half = "$&half"
set vsup = "$&vsup"

* coarse sweep, 50 ps steps from ARM at 5 % to ARM at 95 %
set edge = 1.1e-9
set armed = 0
set disarmed = 0
set partial = 0
set shortest = 1
set latest = 0
set highest_runt = 0
set below = 0
set above = 0
set found = 0
repeat 61
  alter @vedge[pulse] = [ 0 $vsup $edge 50p 50p 10n 20n ]
  let stop_at = $edge + 6e-9
  tran 10p $&stop_at 0 50p
  let peak = vecmax(v(wwlm))
  let cells_high = (v(sm0)[length(time) - 1] gt $high_rail) & (v(sm7)[length(time) - 1] gt $high_rail)
  let cells_low = (v(sm0)[length(time) - 1] lt $low_rail) & (v(sm7)[length(time) - 1] lt $low_rail)
  let width = 0
  let closed = v(wwlm)[length(time) - 1] lt $low_rail
  if (peak gt $high_rail) & closed
    meas tran sweep_edge when v(edge)=$half rise=1
    meas tran sweep_rise when v(wwlm)=$half rise=1
    meas tran sweep_fall when v(wwlm)=$half fall=1
    let width = sweep_fall - sweep_rise
    let slowest = max(sweep_fall - sweep_edge, $latest)
    set latest = "$&slowest"
  end
  let off = (peak lt $low_rail) & cells_high
  let on = (peak gt $high_rail) & (width ge $full_width) & cells_low
  if off
    let count = $disarmed + 1
    set disarmed = "$&count"
    let runt = max(peak, $highest_runt)
    set highest_runt = "$&runt"
  end
  if on
    let count = $armed + 1
    set armed = "$&count"
    let narrow = min(width, $shortest)
    set shortest = "$&narrow"
  end
  if (off | on) eq 0
    let count = $partial + 1
    set partial = "$&count"
  end
  if (peak gt $half) & ($found eq 0)
    set above = $edge
    set found = 1
  end
  if $found eq 0
    set below = $edge
  end
  let next_edge = $edge + 50e-12
  set edge = "$&next_edge"
end

* bisection of the edge time where the latch changes its decision
repeat 14
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alter @vedge[pulse] = [ 0 $vsup $middle 50p 50p 10n 20n ]
  let stop_at = $middle + 6e-9
  tran 10p $&stop_at 0 50p
  if vecmax(v(wwlm)) gt $half
    set above = $middle
  else
    set below = $middle
  end
end
let boundary = ($below + $above)/2
set boundary = "$&boundary"
meas tran arm_at_edge find v(slow) when v(edge)=$half rise=1
let arm_trip_pct = 100*arm_at_edge/$vsup
set arm_trip_pct = "$&arm_trip_pct"

* outcomes 0.1, 1 and 10 ps either side of the decision
set near_partial = 0
set far_partial = 0
foreach distance -10e-12 -1e-12 -0.1e-12 0.1e-12 1e-12 10e-12
  let probe = $boundary + $distance
  alter @vedge[pulse] = [ 0 $vsup $&probe 50p 50p 10n 20n ]
  let stop_at = probe + 6e-9
  tran 10p $&stop_at 0 50p
  let peak = vecmax(v(wwlm))
  let cells_high = (v(sm0)[length(time) - 1] gt $high_rail) & (v(sm7)[length(time) - 1] gt $high_rail)
  let cells_low = (v(sm0)[length(time) - 1] lt $low_rail) & (v(sm7)[length(time) - 1] lt $low_rail)
  let width = 0
  let closed = v(wwlm)[length(time) - 1] lt $low_rail
  if (peak gt $high_rail) & closed
    meas tran probe_edge when v(edge)=$half rise=1
    meas tran probe_rise when v(wwlm)=$half rise=1
    meas tran probe_fall when v(wwlm)=$half fall=1
    let width = probe_fall - probe_rise
    let slowest = max(probe_fall - probe_edge, $latest)
    set latest = "$&slowest"
  end
  let clean = ((peak lt $low_rail) & cells_high) | ((peak gt $high_rail) & (width ge $full_width) & cells_low)
  if clean eq 0
    let far = abs($distance) gt 5e-12
    if far
      let count = $far_partial + 1
      set far_partial = "$&count"
    else
      let count = $near_partial + 1
      set near_partial = "$&count"
    end
  end
end

let mid_shortest_pulse_ns = $shortest*1e9
let mid_latency_ns = $latest*1e9
let mid_highest_runt_pct = 100*$highest_runt/$vsup
echo "mid_armed = $armed"
echo "mid_disarmed = $disarmed"
echo "mid_partial = $partial"
echo "mid_shortest_pulse_ns = $&mid_shortest_pulse_ns"
echo "mid_highest_runt_pct = $&mid_highest_runt_pct"
echo "mid_latency_ns = $&mid_latency_ns"
echo "arm_trip_pct = $arm_trip_pct"
echo "partial_within_1ps = $near_partial"
echo "partial_within_10ps = $far_partial"
.endc

.end
