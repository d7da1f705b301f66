* Timarc transient start from the common-mode loop's own levels
* For the control block of a deck that holds the .ic card of cmfb_ic and a temperature node. The deck
* names the extracted core's inner nets as Magic writes that flat netlist (xcore.xota_vbn), so it runs
* on the drawn core only.
* A DC solution leaves the switched common-mode loop and the hold nodes far from the levels that the
* clocked loop keeps (hold nodes at 0.26 V against 0.89 V at ff and 27 C), and they take about three
* conversions to settle. The transient therefore starts with the outputs at 0.9 V and cmfb at the
* bias level vbn, where the refresh capacitors move no charge.
op
let cmfb_start = v(xana.xcore.xota_vbn)
let run_temp = v(temperature)
alterparam cmfb_ic = $&cmfb_start
set run_temp = "$&run_temp"
destroy all
reset
option temp = $run_temp
