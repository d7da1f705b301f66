Design review
=============

The plan had two reviews, the first transistor-level cut found two more cases, a third review (R7 to R14) read that cut's netlists and waveforms with the revised plan, and a fourth (R15 to R21) read the release with the drawn core. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. Results name the bench and corner that produced them and say whether the MDAC core was the schematic or the extracted layout. The first two tables keep the results of their time, on the schematic; the third gives the current ones.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Summing-side plates sampling the reference taps scale the reference by 1 + Cps/Cu, about 2% at -0.7 FS.
     - High
     - C1's output-side plates take the taps in B; the summing-side plates see only vrefn and x.
     - mdac bench, reference level from Dk = +1 and -1 at Vk = 0, 8 seeds: -0.086% to -0.081% at tt, -0.076% to -0.068% at ss, -0.164% to -0.143% at ff against Vref, outside the plan's 0.05% budget (signoff/pending). convert reads code 15 for code 15 at -0.97 FS at every corner.
   * - R2
     - A floating summing node in track lets the trim DAC move no charge and the railed OTA pull x below ground at hold.
     - High
     - x tied to vrefn in track and idle, released first; offset storage holds out near 0.9 V; trim DAC steps at hold.
     - offset bench gives the trim step from trim 16 and trim 0 (0.49 LSB a step, -7.87 LSB at trim 0, tt). make review-r2 of commit 34de27f (extracted core, tt): a forced zero converts to 504, 512 and 519 at trim 0, 16 and 31, shifts of -8 and +7 LSB against -8 and +7.5 LSB, met. The alternating +0.95 FS and -0.95 FS conversions at ff (trim 16, extracted core, same make target): the lowest summing node at any hold edge is 0.106 V (xn, after +0.95 FS), above the -0.1 V floor in all four conversions, so review_r2_failures = 0. The same run read code 991 for +0.76 V (ideal 998, -7 LSB) in both orders and 25 for -0.76 V (ideal 25): the comparator decided on an output common mode that the layout's common-mode wiring pulled 0.2 V low (doc/design_notes.md). With that wiring mended, the alternating part run again on the working tree (review_r2_alternate, ff, extracted core) reads 998, 25, 998 and 25, each ideal, with the lowest summing node at 0.157 V; the forced-zero part was not run again.
   * - R3
     - About five times the OTA offset reaches the input, 15 mV against a 12.5 mV trim span.
     - High
     - Offset storage in every track phase with an auxiliary pair and hold capacitors.
     - offset bench prints the untrimmed and trimmed offsets for 8 seeds at each corner. ota_offset prints the residual of a 3 mV input offset (0.17 mV at tt). The offset bench now prints, for each seed, the offset of a stand-alone copy of the OTA beside the converter's offsets (-6.8 to +2.5 mV at tt, -6.8 to +2.7 mV at ss, -6.7 to +2.2 mV at ff, .ci/run of commit 694a45a, against trimmed offsets of at most 0.22, 0.50 and 1.40 LSB; one ss copy had read 31.5 mV and 59 mV in earlier runs, an operating point found with the converter powered beside it, which the bench no longer does). That copy draws its own mismatch, not the one of the OTA inside the core, so the two are compared over the spread of the seeds and not seed by seed (signoff/pending). The real-number model adds the OTA offset in each of the four phases, four times a cycle at the input; its value comes from the mdac bench's one-cycle residue at Vk = 0 inside back-to-back conversions, and with it the model's four DC codes equal the transistors' at every corner (model_match, same run).
   * - R4
     - A sequencer that samples en on clk never idles when clk stops first.
     - High
     - en clears the sequencer at once, its rise passes a two-flop synchronizer, idle values are defined.
     - tests/sequencer/tb_restart.sv stops clk, lowers en, restarts clk and raises en on one edge: first valid on the 62nd rising clock edge that finds en high, idle levels checked, pass. The convert bench starts from a stopped clock. seq_bench around the real-number model, in Icarus and in Verilator: restart_stopped_clock stops the clock low in the middle of a conversion, lowers en, checks the idle levels, and restarts the clock and en on one edge (en 1 ns ahead), and en_low_mid_conversion lowers en in the middle of a conversion with the clock running. In both the first valid comes on the 62nd rising clock edge that finds en high, no valid comes from the interrupted conversion, and the first code is the ideal code. seq_reset clears the sequencer by rst_n and by en, with the clock running and stopped, and finds no unknown output. Both ran with 0 failures and 0 unknown outputs (`signoff sim` at tt, model of commit e7e0a66). The fault seq_sync_bypassed, which starts the count from the synchronizer's first flop, makes seq_bench report the first valid at 61 periods.
   * - R5
     - A plain folded cascode at 66 dB gives 0.18% gain error at the swing ends.
     - High
     - Gain-boosted cascodes, one single-ended booster on each cascode, inside 318 uA in all.
     - ota_dc prints the lowest gain over +-0.4 V a side: 69.2 dB tt, 70.3 dB ss, 64.8 dB ff for the first, plain cut, and 102.0 dB, 102.7 dB and 97.4 dB with the boosters (schematic). mdac uses residues of +-0.78 V; its worst gain error on the extracted core is 0.082% (ff, 8 seeds).
   * - R6
     - The long runs did not fit a 30-minute CI.
     - Medium
     - One convert run a corner, short offset runs, one power conversion.
     - CPU minutes measured once and listed in the README.
   * - Not taken
     - MIM mismatch in the taps estimated at 0.57 LSB of DNL.
     - Low
     - None: the kit's 0.47% over the root of the area gives about 0.1 LSB.
     - mdac bench prints the Dk = 0 residue at Vk = 0 for 8 seeds.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - Plain switches on vs and out stop conducting near mid-supply at ss, 1.7 V, -20 C.
     - High
     - Each sampling capacitor (C1a, C1b, C3 on each side) has its own bootstrapped input switch, so no plain switch carries vs. The switches onto out are still transmission gates.
     - tgate_deadzone: a 4 um and 8 um gate is 2.8 kohm at tt and 19.6 kohm at ss over 0.9 to 1.1 V. The out side is now bootstrapped too (R7).
   * - 2
     - The DC test inputs never take the OTA to its full swing.
     - High
     - convert inputs at codes 15 and 1008 (-0.97 FS and +0.97 FS) besides the two threshold inputs; mdac residues at +-0.78 V and +-0.8 V.
     - convert: worst error 1 LSB over the four inputs at tt, ss and ff; mdac_gain 0.113% worst (ff, 8 seeds).
   * - 3
     - The phase-margin rows leave out the offset-storage loop and any booster loops.
     - High
     - ota_stb reports hold, A, B, C and D; the storage loop is measured on the OTA block in track. There are no boosters yet.
     - ota_stb now measures the track phase with the storage loop inside its minimum (R9). ota_loop checks each booster loop in phase D and in track: at least 66 degrees (boost_pm_deg, schematic).
   * - 4
     - The common-mode loop is not clocked during the start-up wait, so leaked capacitors start the first conversion off level.
     - High
     - The sequencer toggles the common-mode clocks every period from the synchronizer output on; the convert bench starts with the loop and hold capacitors discharged.
     - convert: first code equal to the settled code (0 LSB) at tt, ss and ff.

Found in the first cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - H1
     - In hold only C3 closes the loop and out is nearly unloaded, so the loop crosses at 404 MHz with 43 degrees of margin at tt and 6 degrees at ss.
     - High
     - C2's output-side plates go on out in hold, its summing side staying on vrefn; C2 returns to taps 2:2 in A and is reset before B.
     - ota_stb: hold margin 91 degrees at tt after the change. At ss the A and C phases have 24.5 degrees (signoff/pending).
   * - H2
     - The comparator strobe fell at each rising clock edge, so the comparators' reset kick reached out before C3's summing-side switch opened, and C3 sampled a kick that follows the decision: codes 12 and 1010 for 15 and 1008.
     - High
     - The strobe stays high until the end of the early blank, after the summing-side switches have opened.
     - convert at tt: first code 1008 for 1008; phases bench prints the strobe end after the summing-side opening.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R7
     - At ss the transmission gates onto out sit in their dead zone (19.6 kohm), the loop crosses at 225 MHz and ota_stb reads 24.5 degrees in hold, A and C.
     - High
     - Every switch from an output-side plate onto out is a bootstrapped cell (timarc_bootswitch_out, 4 um main device for 275 ohm at ss); the tap switches stay transmission gates. The phase driver's early blank is nine delay gates, so the summing side still opens first.
     - ota_stb on the extracted core (signoff run of signoff/timarc_mdac_core.toml): worst margin 64.9 degrees over every phase and corner. phases (schematic, with the earlier 0.2 ns step cap): the summing side opens 1.78, 0.89 and 0.97 ns before the output side at tt, ss and ff, with 2.34, 1.38 and 1.83 ns of non-overlap, after two delay gates were added to the early blank. bootswitch prints each cell's worst stress: the output-side cell's gate cascode reaches 2.07 V at tt, 2.13 V at ss (25% over 1.7 V) and 2.06 V at ff, the input cell's devices 1.95 V, 1.91 V and 2.03 V (signoff/pending, against 10% over the corner's supply).
   * - R8
     - At the DC operating point a boot capacitor holds no charge, so a closed bootstrapped switch reads 0.8 V of drive and any small-signal margin is meaningless.
     - High
     - ota_stb sets each closed switch's boosted gate to its source plus vdda through a large inductor and prints every closed switch's gate-source voltage; under 90% of vdda fails the phase.
     - ota_stb prints 1.7, 1.8 and 1.9 V (vdda) at ss, tt and ff for every closed switch, input and output side (schematic and extracted core).
   * - R9
     - The common-mode sense and storage switches sensed the OTA outputs inside the loop break, so those loops stayed closed, and a phase whose measurement failed dropped out of the minimum.
     - High
     - The OTA senses beyond its loop-break pins (ota_outp and ota_outn are joined to outp and outn one level up). Each phase starts from a failing value, and a loop gain under 20 dB at 1 kHz or a positive loop fails the phase.
     - ota_stb reports track (with the storage loop), hold, A, B, C and D, differential and common mode, at every corner. ota_pm and ota_cm_pm are met on the extracted core (figures in the README). A false operating point (cmfb driven below ground by the ideal servo) and servo inductors too small for the boosted output's low common-mode pole were fixed in the bench.
   * - R10
     - The convert bench searched its trim code at the corner's own supply and temperature, not at 27 C and 1.8 V as the specification sets it.
     - High
     - convert runs the model's block benches at 27 C and 1.8 V with the corner's process, then the production search on the model (a forced zero, 32 codes averaged, the five trim pins searched, then the nearer of two codes), and converts on the transistors at the corner with that code held, the forced zero last.
     - convert on the extracted core (.ci/run of commit 694a45a): trim codes 16, 15 and 16 from the model's search at tt, ss and ff, forced-zero codes 512, 511 and 512 on the transistors, 0 LSB of worst error over the four DC inputs at every corner, and the first code equal to the settled code (1008). The search on short transistor MDAC runs that it replaced gave codes 16, 16 and 17 (.ci/run of commit d794f5c). The .ci/run of commit 34de27f had read the first code 14 LSB low at ff (991 against 1005); the cause was the layout's common-mode wiring (doc/design_notes.md).
   * - R11
     - convert, power, the extracted core and the faults would need well over 120 minutes on a 2-core machine.
     - High
     - Power is two parts summed; convert searches its code on short MDAC runs and now on the model; the faults aim at short benches or own checks.
     - .ci/run of commit 9454a5c, with the four analog leaves drawn and extracted and their own four configurations: 145.9 CPU-minutes and 26.1 minutes of wall time on 8 cores, within the budget of 180 (183.7 for the same circuits in the run of commit 295d592). .ci/run of commit 17132da: 148.8 CPU-minutes over the whole run and 25.5 minutes of wall time on 8 cores, within the budget of 180, of which convert 65.0 and power 11.8; runs of the same work on this machine differ by 12 to 36% a bench (184.6 CPU-minutes for commit 062ed4d, which lacked only the phases bench's truncation tolerance and the model's coarse comparator step cap, README). Earlier, .ci/run of commit 694a45a: 206.9 CPU-minutes over the whole run, over the 200 of the budget, and 179.9 for the same work in the run of commit ec4a612 (signoff/pending, cpu_budget), of which convert 89.3 (six conversions and the model's block runs at each corner) and power 26.9; the run of commit 429cd23, the same work less one own check, took 191.4, with every long bench about 9% quicker. The run of commit d794f5c, before the model, took 162.6. On the way: step caps raised to 5 ns, KLU in the long benches, the offset bench's trimmed run reused at code 16, the stand-alone OTA's operating point with the converter's sources at 0 V, and for the model a comparator bisection of 6 steps without the decision-time runs, a quarter of the sine in Icarus, and no corner offset or comparator run in convert (doc/design_notes.md).
   * - R12
     - A layout fault such as a unit without its via moves the ratio-free gain by far less than 0.01%, so a fault entry on mdac_gain is never caught.
     - Medium
     - The layout fault (tests/faults/array_unit_side.patch, a sampling unit's plates exchanged in the layout script) names lvs.
     - signoff run of signoff/timarc_mdac_core.toml: the fault fails lvs and is caught.
   * - R13
     - The sequencer passes trim to the DAC in every period, so a tester changing the pins mid-conversion moves charge onto x.
     - Medium
     - The sequencer registers trim[4:0] at the start of each track phase (the first one after the start-up wait included) and drives the DAC from that register from hold to the last D phase. Reset and en low clear the register to 16.
     - tests/sequencer/tb_trim.sv (Icarus, in make test) moves the pins in the start-up wait, mid-conversion, one period after and one period before a track start, and across an en restart, and checks trim_dac in every period: pass, and the sequencer before the change fails it. seq_bench's trim_register case moves the pins from 16 to 31 and from 31 to 0 in the middle of conversions and from 0 to 16 one period after a track start: each code equals the ideal code at the trim registered at its own track start, and the DAC changes only at the next hold, in Icarus and in Verilator (0 failures, `signoff sim` at tt, model of commit e7e0a66).
   * - R14
     - The references are ideal sources, which hides any reference-settling error.
     - Medium
     - convert and mdac drive vrefp and vrefn through 50 ohm.
     - mdac on the extracted core, 8 seeds (.ci/run of commit d794f5c): residue gain error at most 0.025% at tt, 0.016% at ss and 0.093% at ff; reference level -0.020% to +0.025% at tt and -0.008% to +0.019% at ff, within the 0.05% budget, and 0.023% to 0.130% low at ss (signoff/pending). Before the common-mode wiring fix (commit 34de27f) it was 0.034% to 0.172% low at every corner. convert: the convert figures of R10 are with the references through 50 ohm.

Review at the drawn core
------------------------

Every row of the specification was met when this review read the drawn core, so these findings are faults that no row of the specification sees. Results are from `signoff sim` of one bench at one corner on the nominal circuit unless they say otherwise, and name whether the core was extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R15
     - The output-side bootstrapped switch's gate cascode saw 2.13 V across drain and source at ss, and devices whose drain or gate sits on a boosted node had their bodies on vssa, past the 1.95 V the kit's 1.8 V devices are modelled for.
     - High
     - In both cells the devices on boosted nodes sit in a p-well on deep n-well whose body is the boot capacitor's bottom plate, the turn-off device in its own p-well with its body on drive. At turn-off the gate is taken down with the bottom plate, so it never falls more than vdda below the top plate, the bottom plate is held until drive has risen, and small capacitors slow the logic edges. The output-side cell is redrawn in the core with its two p-wells.
     - bootswitch prints stress_max_v, the worst |Vds|, |Vgs|, |Vgd| and body junction (forward bias weighted to the same 1.95 V) of every device of both cells, with the output-side cell closing across 0.8 V both ways; the own row bootswitch_stress holds it at or under 1.95 V. With the final 19 um by 27 um boot capacitor: 1.877, 1.929 and 1.946 V at tt, ss and ff, and 1.845, 1.940 and 1.781 V at ss 85 C, ff -20 C and ff 1.7 V 85 C with the 19 um capacitor (schematic). The phases bench reads non-overlap at the boosted gates: at least 1.105 ns at ss (.ci/run). Open: driven by the real phase driver at ff, the gate lines rise up to 67 mV over vddd, which puts the cells' control-inverter nfet at 1.967 V gate-source (a copy of the phases bench, schematic; signoff/pending).
   * - R16
     - The comparators' reset kick, which C3 must not sample, came from a strobe edge 0.32 ns after the summing-side switches opened at ss, on a separate delay path.
     - High
     - Each comparator resets itself once its decision has reached the SR latch, with the strobe's end as the backstop, and evaluates once a strobe. The strobe is set only after the second delay tap falls, and a request latch holds each strobe_en until its strobe has run, which also removed a runt strobe inside the early blank and a strobe lost to en falling in the first half of a period. The early blank has two more delay gates, so that the synthesized sequencer's outputs settle inside it.
     - phases prints strobe_clearance_ns at 1 mV of overdrive (43.2, 43.5 and 44.8 ns at tt, ss and ff in the .ci/run of commit 17132da; at least 43.1 ns at the crossings), the strobe count against strobe_en with en falling in the middle of D and rising with the clock stopped, extra evaluations and decisions lost before the sequencer samples them (0 at every corner), and the narrowest early blank (4.20, 2.93 and 3.27 ns, same run). Own rows hold each. The SDC gives every sequencer output an output delay of the period less 2.8 ns: seq_setup_slack 0.062 ns (`signoff sim` of seq_flow). At ss the bench resolves the thresholds only to about 1 mV, and two of the three strobes there decided against the 1 mV overdrive (printed, no row).
   * - R17
     - Stability and settling were read with the outputs at 0.9 V only, and the boosters' loops by ota_loop alone, which no row ran.
     - High
     - ota_stb holds the output difference at 0, +0.8 and -0.8 V with a servo on the summing nodes and reads hold, A, B, C and D at both swing ends; ota_loop reads the boosters at the swing ends too. No headroom change was made.
     - ota_pm_swing (own row) on the extracted core: 77.3 degrees at tt and 77.0 degrees at ss over the swing ends. booster_pm (own row, OTA schematic): 66.2, 67.6 and 65.1 degrees at tt, ss and ff over the balanced point and both swing ends. Open: mdac at ss, 1.7 V and 85 C (crossing, extracted core of the final layout) reads the reference level 0.64% high, where the full-swing D phases settle slowly (signoff/pending, full_swing_recovery).
   * - R18
     - MR's gate and pd and pdb came from kit cells on vddd, so the bias current moved 8 to 17% per 100 mV of vddd and took the sequencer's supply noise.
     - High
     - One power-down stage on vdda inside the bias cell takes en at vddd levels and makes pd and pdb, with a keeper that holds en low once pd is high, so the analog stays down when vddd is off. The phase driver's power-down buffers are gone, and the fault pd_buffers_exchanged now exchanges the stage's outputs.
     - Own rows bias_logic_supply (change per 100 mV of vddd, at most 1%: 4.9e-11% at tt) and bias_logic_off (vdda current with vddd off, at most 0.1 uA: 0.0017 uA at ff). Split supplies (review/timarc_review.toml): bias 9.00 to 11.64 uA with under 2e-10% per 100 mV; mdac gain error at most 0.0088% and reference level within 0.042%; convert at ss with vdda 1.9 V and vddd 1.7 V: 0 LSB, first code equal to the settled code. 50 mV of 10 MHz ripple on vddd moves the bias current by 0.05 ppm. The fault reads 272 uA in pdown at ff on a patched copy.
   * - R19
     - The core's layout script reads the netlist and gives every net a track, and the two halves are not mirrored.
     - Medium
     - The core is redrawn as two mirrored halves when the macro is assembled. The four analog leaves are drawn by scripts of their own that place every device and wire at stated coordinates from hand-written tables, share only the rectangle, wire and device helpers of layout/timarc_draw.tcl with the core, and mirror their differential halves.
     - The core: none yet (signoff/pending, review_r19_core_router). The leaves: layout/timarc_bootswitch.tcl, timarc_comparator.tcl, timarc_bias.tcl and timarc_trim.tcl, each signed off by its own configuration (.ci/run of commit 9454a5c: SIGNOFF PASS for all four, with zero DRC errors and an LVS match).
   * - R20
     - The 50-fold gap between ngspice's and the kit Liberty's logic leakage was put down to missing junction areas.
     - Low
     - The datasheet gives the Liberty's figure as the one to budget with, beside ngspice's, and says that the gap lies between the kit's hot Liberty corners and its ngspice models.
     - cell_leakage: an inv_1 at ff, 1.95 V and 100 C leaks within 1% alike with and without diffusion areas (doc/design_notes.md).
   * - R21
     - ota_stb set each closed bootstrapped switch's gate to its source plus vdda, so its 90% floor could not fail.
     - High
     - Each case first closes the switches in a 60 ns transient of the same deck and sets the operating point's gate levels from the gate-source voltages reached. That floor then failed on the drawn core (89.8% at tt and 88.1% at ff with the old cell, 82% with the first layout of the repaired cell), so the output-side cell's boosted gate was redrawn into one channel and its boot capacitor enlarged to 19 um by 27 um.
     - ota_stb on the extracted core: the output-side cells reach 93.7% of vdda at tt, 94.7% at ss and 92.7% at ff, the input cells about 93% (schematic). A copy with a smaller boot capacitor is the first layout of the repaired cell above, which failed the floor in every phase that closes an output-side switch.
   * - R22
     - Documents said 22 periods from the first edge with en high to the first track phase; the RTL takes 21.
     - Low
     - Documents corrected; RTL unchanged.
     - seq_bench: idle levels through edge 21, first valid on edge 62.
