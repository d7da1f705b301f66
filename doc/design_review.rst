Design review
=============

The plan had two reviews, the first transistor-level cut found two more cases, and a third review (R7 to R14) read that cut's netlists and waveforms with the revised plan. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. Results name the bench and corner that produced them and say whether the MDAC core was the schematic or the extracted layout. The first two tables keep the results of their time, on the schematic; the third gives the current ones.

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
     - tests/sequencer/tb_restart.sv stops clk, lowers en, restarts clk and raises en on one edge: first valid after 2 + 20 + 40 periods, idle levels checked, pass. The convert bench starts from a stopped clock. seq_bench around the real-number model, in Icarus and in Verilator: restart_stopped_clock stops the clock low in the middle of a conversion, lowers en, checks the idle levels, and restarts the clock and en on one edge (en 1 ns ahead), and en_low_mid_conversion lowers en in the middle of a conversion with the clock running. In both the first valid comes 62 periods after en rises, no valid comes from the interrupted conversion, and the first code is the ideal code. seq_reset clears the sequencer by rst_n and by en, with the clock running and stopped, and finds no unknown output. Both ran with 0 failures and 0 unknown outputs (`signoff sim` at tt, model of commit e7e0a66). The fault seq_sync_bypassed, which starts the count from the synchronizer's first flop, makes seq_bench report the first valid at 61 periods.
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
     - .ci/run of commit 694a45a: 206.9 CPU-minutes over the whole run, over the 200 of the budget, and 179.9 for the same work in the run of commit ec4a612 (signoff/pending, cpu_budget), of which convert 89.3 (six conversions and the model's block runs at each corner) and power 26.9; the run of commit 429cd23, the same work less one own check, took 191.4, with every long bench about 9% quicker. The run of commit d794f5c, before the model, took 162.6. On the way: step caps raised to 5 ns, KLU in the long benches, the offset bench's trimmed run reused at code 16, the stand-alone OTA's operating point with the converter's sources at 0 V, and for the model a comparator bisection of 6 steps without the decision-time runs, a quarter of the sine in Icarus, and no corner offset or comparator run in convert (doc/design_notes.md).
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
