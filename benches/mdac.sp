Timarc MDAC residue gain and reference level

* Supplies, references through the source impedance of the specification, and bias on
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_src 0 1.3
vrefn vrefn_src 0 0.5
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50

* Five one-cycle conversions: -0.39 V and +0.39 V at Dk = 0, then 0 V at Dk = +1, 0 and -1
vdiff vdiff 0 pwl(0 0 1u 0 1.001u -0.39 1.8u -0.39 1.801u 0.39 2.6u 0.39 2.601u 0)
bp inp_src 0 V = 0.9 + 0.5*v(vdiff)
bn inn_src 0 V = 0.9 - 0.5*v(vdiff)
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* Time points at the five sample instants
* Without them a residue can be read across one long final step of a phase, which was seen to
* misread a settled residue by 15 mV.
vmark mark 0 pwl(0 0 1.795u 0 1.796u 1 2.595u 1 2.596u 0 3.395u 0 3.396u 1 4.195u 1 4.196u 0 4.995u 0 4.996u 1)

* Switch gates from the bench, summing side first
.include build/benches/mdac_phases.spice

* Analog blocks with bench-driven switch gates, comparator outputs loaded as in the macro
.include benches/timarc_analog_bench.spice

* Start of the transient, cmfb_ic set by benches/timarc_cm_start.spice
.param cmfb_ic=0.7
.ic v(xana.outp)=0.9 v(xana.outn)=0.9 v(xana.xcore.xota_cmfb)={cmfb_ic}
btemp temperature 0 V = temper
rtemp temperature 0 1meg

* KLU instead of the default Sparse solver: the same figures in less time (doc/design_notes.md, Time steps)
.options klu

.control
set num_threads=1
.include benches/timarc_cm_start.spice
save v(xana.outp) v(xana.outn) v(xana.xp) v(xana.xn)
* Steps of at most 5 ns between the switch edges: 1 ns and 2 ns gave the same figures within 0.002% of
* gain, and the default 0.5 ns took 2.6 times as long
tran 0.5n 5u 0 5n
echo "mdac: transistors, MDAC core as cells.spice gives it"
let residue = v(xana.outp) - v(xana.outn)
* Keep the residue for the datasheet's settling plot
wrdata residue.txt residue
* Residue at the end of each D phase
meas tran r_low find residue at=1.795u
meas tran r_high find residue at=2.595u
meas tran r_plus find residue at=3.395u
meas tran r_zero find residue at=4.195u
meas tran r_minus find residue at=4.995u
let gain = (r_high - r_low)/0.78
let gain_error_pct = abs(gain/2 - 1)*100
let ref_level = (r_minus - r_plus)/2
let ref_level_err_pct = (ref_level/0.8 - 1)*100
let zero_residue_mv = r_zero*1000

* OTA gain seen in D, from the summing-node step between the two large residues
let error = v(xana.xp) - v(xana.xn)
meas tran e_low find error at=1.795u
meas tran e_high find error at=2.595u
let ota_gain_db = db(abs((r_high - r_low)/(e_high - e_low)))
echo "residue_gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
echo "ref_level_v = $&ref_level"
echo "ref_level_err_pct = $&ref_level_err_pct"
echo "zero_residue_mv = $&zero_residue_mv"
echo "ota_gain_db = $&ota_gain_db"
.endc
.end
