bias start-up and loop stability
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* supply ramp, then a power-down pulse
vdda vdda 0 pwl(0 0 100n {vdd})
vpd pdrive 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
rpd pdrive pd 50
xbias iout pd vdda 0 bias
vmeas iout ibias 0
vcm cmdrive 0 {vcm}
rcm cmdrive cm 100
xpre cm cm outp outn ibias vdda 0 preamp

* open loop at the degenerated gate
* The open core's gate follows the same node of a closed copy, so both sit at
* one operating point, and a second open core loads the return node with the
* gate it would drive.
vddl vddl 0 {vdd}
xref iref 0 vddl 0 bias
vinject inject 0 dc 0 ac 1
egate gate inject xref.gate 0 1
xloop iloop 0 vddl 0 gate return bias_core
xload iload 0 vddl 0 return spare bias_core
xpreref cm cm qp qn iref vddl 0 preamp
xpreloop cm cm lp ln iloop vddl 0 preamp
xpreload cm cm rp rn iload vddl 0 preamp

.save i(vmeas) v(gate) v(return) v(vdda) v(xbias.xcore.pull) v(xbias.xcore.stack) v(xbias.xcore.kick)

* Gear integration, because trapezoidal steps ring in the ammeter current by
* about 1% long after the nodes have settled.
.options method=gear

.control
ac dec 20 10 10g
let ratio = mag(v(return)/v(gate))
let peak = vecmax(db(ratio))
echo "loop_gain_db = $&peak"

tran 0.5n 5u 0 1n
wrdata bias_current.txt i(vmeas)

* start-up time
* The time of the last sample more than 1% off the final current, counted
* from the end of the ramp and from the power-down release.
let current = i(vmeas)
let ramp_window = (time gt 1.9u) * (time lt 2u)
let pd_window = time gt 4.9u
let ramp_final = mean(current * ramp_window) / mean(ramp_window)
let pd_final = mean(current * pd_window) / mean(pd_window)
let ramp_late = (time - 100n) * (time gt 100n) * (time lt 2u) * (abs(current / ramp_final - 1) gt 0.01)
let pd_late = (time - 3u) * (time gt 3u) * (abs(current / pd_final - 1) gt 0.01)
let ramp_ns = vecmax(ramp_late) * 1e9
let pd_ns = vecmax(pd_late) * 1e9
let worst = ramp_ns
if pd_ns > ramp_ns
  let worst = pd_ns
end
let iout_ua = pd_final * 1e6
echo "startup_ns = $&worst"
echo "startup_ramp_ns = $&ramp_ns"
echo "startup_pd_ns = $&pd_ns"
echo "iout_ua = $&iout_ua"

* start-up nodes beyond the rails
* From just before power-down entry to 500 ns after release. Samples outside the window count as
* zero, which is also the floor, so the figure is how far any node went above VDDA or below VSSA.
let pd_span = (time gt 1.99u) * (time lt 3.5u)
let beyond = 0
foreach node xbias.xcore.pull xbias.xcore.stack xbias.xcore.kick
  let above = vecmax((v($node) - v(vdda)) * pd_span)
  let below = vecmax(-v($node) * pd_span)
  if above > beyond
    let beyond = above
  end
  if below > beyond
    let beyond = below
  end
end
let rail_excursion_mv = beyond * 1e3
echo "rail_excursion_mv = $&rail_excursion_mv"
.endc
.end
