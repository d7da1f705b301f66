Timarc noise and input bandwidth of the MDAC core's samples, for the real-number model

* Netlists of the core, input switches, comparators and bias
.include build/cells/timarc_mdac_core.spice
.include build/xschem/timarc_bootswitch.spice
.include build/xschem/timarc_comparator.spice
.include build/xschem/timarc_bias.spice

* Core in one phase at its operating point, loop closed through the 0 V break sources
.include benches/timarc_static_core.spice

.control
set num_threads=1
echo "model_sampling: noise of the MDAC core's netlist from .noise at one phase's operating point, an estimate of the sampled noise"

* Track: the plates of C3 through the input switches, integrated to 100 GHz
alterparam stb_phase = 0
reset
alter @vin[acmag] = 1
noise v(c3_op, c3_on) vin dec 10 1e3 100e9
echo "plot $curplot"
let noise_track_uv = onoise_total*1e6
echo "noise_track_uv = $&noise_track_uv"
destroy all

* Track: bandwidth from the input to the plates of C3
ac dec 20 1e6 1e11
let gain_track = abs(v(c3_op)/v(in_src))
meas ac track_f3db when gain_track=0.7071 fall=1
let track_switch_ns = 1e9/(2*pi*track_f3db)
echo "track_switch_ns = $&track_switch_ns"
destroy all

* D: the closed loop at the output that C3 samples
alterparam stb_phase = 5
reset
alter @vin[acmag] = 1
noise v(outp, outn) vin dec 10 1e3 100e9
echo "plot $curplot"
let noise_residue_uv = onoise_total*1e6
echo "noise_residue_uv = $&noise_residue_uv"
.endc
.end
