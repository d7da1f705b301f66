Design review
=============

The plan had two reviews, and the first transistor-level cut found two more cases. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. Results name the bench and corner that produced them, all on the schematic.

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
     - offset bench gives the trim step from trim 16 and trim 0 (0.49 LSB a step, -7.87 LSB at trim 0, tt). The converter runs at trim 0, 16 and 31 and the alternating -0.95 FS and +0.95 FS runs at ff were not run yet (signoff/pending).
   * - R3
     - About five times the OTA offset reaches the input, 15 mV against a 12.5 mV trim span.
     - High
     - Offset storage in every track phase with an auxiliary pair and hold capacitors.
     - offset bench prints the untrimmed and trimmed offsets for 8 seeds at each corner. ota_offset prints the residual of a 3 mV input offset (0.17 mV at tt). The OTA's own offset for each seed is not printed yet (signoff/pending).
   * - R4
     - A sequencer that samples en on clk never idles when clk stops first.
     - High
     - en clears the sequencer at once, its rise passes a two-flop synchronizer, idle values are defined.
     - tests/sequencer/tb_restart.sv stops clk, lowers en, restarts clk and raises en on one edge: first valid after 2 + 20 + 40 periods, idle levels checked, pass. The convert bench starts from a stopped clock.
   * - R5
     - A plain folded cascode at 66 dB gives 0.18% gain error at the swing ends.
     - High
     - Gain-boosted cascodes are planned; this cut is plain.
     - ota_dc prints the lowest gain over +-0.4 V a side: 69.2 dB tt, 70.3 dB ss, 64.8 dB ff (block run), below the 76 dB budget. mdac bench uses residues of +-0.78 V.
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
     - tgate_deadzone: a 4 um and 8 um gate is 2.8 kohm at tt and 19.6 kohm at ss over 0.9 to 1.1 V. Still open for the out side (signoff/pending).
   * - 2
     - The DC test inputs never take the OTA to its full swing.
     - High
     - convert inputs at codes 15 and 1008 (-0.97 FS and +0.97 FS) besides the two threshold inputs; mdac residues at +-0.78 V and +-0.8 V.
     - convert: worst error 1 LSB over the four inputs at tt, ss and ff; mdac_gain 0.113% worst (ff, 8 seeds).
   * - 3
     - The phase-margin rows leave out the offset-storage loop and any booster loops.
     - High
     - ota_stb reports hold, A, B, C and D; the storage loop is measured on the OTA block in track. There are no boosters yet.
     - ota_stb: worst 43.3 degrees in hold at tt. ota_loop: az_pm_deg 86.9 tt, 63.5 ss, 86.9 ff (block run), not yet inside the ota_stb minimum (signoff/pending).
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
