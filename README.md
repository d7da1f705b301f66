# Timarc

Timarc is a 10-bit, 250 kS/s cyclic ADC hard macro for SKY130 (sky130A, 1.8 V devices, 1.7 to 1.9 V, -20 to 85 C). It is the readout converter of duty-cycled sensor chips: it powers down between bursts, converts 2 us after enable, and carries a 5-bit offset trim that a production tester sets. One fully differential switched-capacitor MDAC resolves 1.5 bits a cycle with the ratio-independent multiply-by-two of "A 12-bit CMOS Ratio-Independent Algorithmic Analog-to-Digital Converter" (section 2), so the residue gain of two depends on no capacitor ratio. A conversion takes 40 periods of a 10 MHz clock.

```
 vinp/vinn --1k--> [bootswitch x6] --plates--> +--------- timarc_mdac_core ---------+
                                               | C1a C1b C2a C2b C3, switches, OTA   |--out--> [comparator +Vref/4]--+
 vrefp/vrefn --------------------------------> | folded cascode, SC common-mode loop |--out--> [comparator -Vref/4]--+
 trim[4:0] -> [sequencer] -> [trim DAC] --x--> +-------------------------------------+                               |
 en --> [bias] --> OTA                                 ^ switch gates                                                |
 clk --> [sequencer (SystemVerilog)] --> [phase driver (kit cells)] ---------------------------- high/low <---------+
                        \--> code[9:0], valid
```

## Results

Every figure below comes from one whole `signoff run signoff/timarc.toml` (the .ci/run of commit 9454a5c on a clean clone, 2026-12-25), in which the MDAC core (the OTA, C1 to C3 and their switches) and the four analog leaves (the input-side bootstrapped switches, the comparators, the bias and the trim DAC) are their drawn layouts, extracted by Magic with wiring capacitance, and the phase driver is the SPICE netlist of its kit cells. Rows judged on a schematic say so. Rows from the model say so; the model's parameters come from block benches on the same netlists at the same corner. Open items stand in signoff/pending, which CI prints. "8 seeds" are fixed-seed mismatch samples. The datasheet (doc/datasheet.md) gives the same figures as a user guide, with curves.

| Row | Limit | Figure (tt, ss, ff) | Status |
|---|---|---|---|
| convert_typ | at most 2 LSB at tt | 0 LSB (codes 1008, 15, 641, 382 for 1008, 15, 641, 382, trim code 15) | met |
| convert_all | at most 4 LSB at every corner | 0, 0, 0 LSB (trim codes 15, 15, 16 from the production search on the model at 27 C and 1.8 V with the corner's process; forced zero 511, 511, 512) | met |
| mdac_gain | within 0.15% of two, 8 seeds | 0.048, 0.102, 0.029 % (worst of 8 seeds) | met |
| offset_trimmed | at most 2 LSB, 8 seeds | 0.23, 0.28, 0.33 LSB (worst of 8 seeds) | met |
| offset_untrimmed | reported, 8 seeds | 0.23, 0.28, 0.33 LSB (worst of 8 seeds, each of which holds trim code 16; the OTA's own offset inside the core -4.6 to +2.4, -4.9 to +2.6 and -4.2 to +2.1 mV) | reported |
| ota_pm | at least 55 degrees in every phase | 76.7, 63.1, 77.3 degrees (every phase at the balanced point and both swing ends) | met |
| ota_pm_swing (own row) | at least 55 degrees at the swing ends | 76.7, 77.1, 77.7 degrees | met |
| ota_cm_pm | at least 55 degrees | 85.0, 81.5, 87.1 degrees | met |
| booster_pm (own row) | at least 55 degrees, OTA schematic | 66.2, 67.6, 65.1 degrees (balanced point and both swing ends) | met |
| first_code | at most 2 LSB from the settled code | 0, 0, 0 LSB (first and settled code 1008 at each corner) | met |
| bias_startup | at most 2 us | 1.00, 1.01, 1.01 us (the 1 us supply ramp itself) | met |
| bias_logic_supply, bias_logic_off (own rows) | at most 1% per 100 mV of vddd; at most 0.1 uA on vdda with vddd off | 9.4e-12, 2.1e-12, 8.3e-12 %; 0.00026, 0.00017, 0.0017 uA | met |
| bootswitch_stress (own row) | at most 1.95 V on any device pair or body junction | 1.878, 1.930, 1.946 V (input side extracted 1.834, 1.826, 1.924 V; output side on its schematic 1.878, 1.930, 1.946 V) | met |
| strobe_clearance (own row) | at least 20 ns from a comparator's reset to the next clock edge | 41.1, 39.9, 43.0 ns | met |
| strobe_count, comparator_evaluations, comparator_decisions_held (own rows) | 0 | 0, 0, 0 at every corner | met |
| blank_early_min (own row) | at least 2.8 ns, the SDC's bound | 4.20, 2.91, 3.26 ns | met |
| active_power | at most 2 mW at tt | 0.696 mW (analog 0.653, references 0.002, phase driver 0.023, synthesized sequencer 0.019 mW) | met |
| pd_current | at most 1 uA at ff | 0.036 uA | met |
| pd_logic_leakage | reported at ff | 0.037 uA in ngspice; the kit's ff_100C_1v95 Liberty gives the same 295-cell netlist 1.832 uA, which is the figure to budget with | reported |
| model_match | within 1 LSB of the transistors on the four DC codes | 1, 1, 0 LSB (the model reads 14 for the transistors' 15 at tt and ss, and the same four codes at ff) | met |
| model_sndr | at least 56 dB at 50 kHz (stretch) | 59.5, 59.9, 59.2 dB (model) | met |
| model_dnl | within 0.9 LSB (stretch) | 0.031, 0.031, 0.031 LSB (model; INL 0.026, 0.056, 0.031 LSB) | met |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | 0 failures over 40 conversions in Icarus and in Verilator, 0 unknown output bits at 164 points | met |
| seq_route, seq_setup_slack, seq_hold_slack | 0 violations, slack at least 0 | 0 violations, setup 0.062 ns (every output against the early blank of 2.8 ns), hold 0.169 ns, 5% derate | met |

Five planted faults are caught in the same run: pd_buffers_exchanged (the outputs of the bias's power-down stage exchanged in its layout script, pd_current fails), seq_sync_bypassed (the start-up count taken from the synchronizer's first flop, seq_bench fails), comparator_reference_pair (each comparator's reference pair drawn at the width of the whole main pair, one 5 um finger instead of 1 um, which moves the thresholds to the top of the residue range and the model's DNL from 0 to 250.52 LSB), and two that the match catches in the drawn blocks' own configurations: array_unit_side in signoff/timarc_mdac_core.toml (a sampling unit's plates exchanged) and comparator_reference_gates in signoff/timarc_comparator.toml (the reference pair's gates exchanged). The bias and comparator faults were slips in the schematics until those blocks were drawn; since the converter now simulates their extracted layouts, the same slips are made in the layout scripts. signoff judges no stretch row in a fault run (the first try, with fails = "spec:model_dnl", ended in "the check judged nothing"), and model_match, the one binding row of the model, is judged by the convert bench, which would cost about 80 CPU-minutes more as a fault. The comparator fault is therefore caught by an own check, scripts/model_dnl_check.py, which runs the model_comparator bench (the comparator bench's thresholds, every other model parameter ideal, a ramp of 32 samples a code in Verilator) and fails where the model's DNL exceeds model_dnl's limit.

The drawn core alone is signed off by `signoff run signoff/timarc_mdac_core.toml`: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, and the OTA's worst differential margin over every phase at the balanced point on the extracted core (row core_ota_pm, 76.8, 63.1 and 77.0 degrees at tt, ss and ff, same .ci/run). The core is 317.0 um by 543.1 um (signoff's area figure 1.785e5 um2).

![MDAC core layout](doc/timarc_mdac_core_layout.png)

The layout is drawn by layout/timarc_mdac_core.tcl from the kit's device generators in Magic, in rows with metal2 channels and metal3 spines. The 24 sampling units of both sides sit in one common-centroid array inside a ring of dummies tied to vrefn (top of the picture's middle), the OTA rows and its hold and common-mode capacitors lie below it, and the reference taps and the ten bootstrapped switches onto out lie above it. Each of those switches puts the devices on its boosted nodes in two p-wells on deep n-well, keeps its boosted gate in one channel, and has a 19 um by 27 um boot capacitor. The summing-plate and hold tracks, the input pair's drains, the x tie's gate, the common-mode control node and the nets of its reference capacitors keep two empty tracks from any other wire, in the channels and among the spines; the pair's drains lie nearest their row so that the summing-side gates cross both alike, the hold and reference-capacitor nets are joined left of the rows where their tracks stay short, and off copies of the offset-storage switches cancel their coupling onto the hold nodes (doc/design_notes.md).

### Drawn leaves

![Analog leaves](doc/timarc_leaves_layout.png)

The four analog leaves, from left to right in the picture: the input-side bootstrapped switch, the comparator, the bias and the trim DAC. Each is drawn by its own script in layout/ from the kit's device generators, with every device and wire at a stated place and no track assigned from a netlist, and each is signed off on its own by a configuration of kind analog: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, and one row on the extracted leaf at tt, ss and ff (same .ci/run).

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Matching and placement | Row | Figure (tt, ss, ff) |
|---|---|---|---|---|---|---|
| timarc_bootswitch | 34.1 x 46.1 | 1569 | 127 | the devices on the boot capacitor's bottom plate and on drive in two p-wells on deep n-well, every device on the boosted gate facing one channel, the 18 um boot capacitor directly above it | bootswitch_in_stress: at most 1.95 V on any device pair or body junction | 1.834, 1.822, 1.923 V |
| timarc_comparator | 36.2 x 89.0 | 3218 | 293 | the input pair as a checkerboard of one-finger units with dummies, the reference pair about the centre line between dummies, both latches mirrored about it | comparator_threshold: within 60 mV of Vref/4 | 27.7, 7.4, 38.7 mV |
| timarc_bias | 57.2 x 41.1 | 2188 | 177 | the multiplier and its mirror interdigitated between dummies (M5 M2 M2 M1 M2 M2 M5), the pfet mirror as M3 M4 M4 M3 | leaf_bias_startup: at most 2 us | 1.005, 1.009, 1.006 us |
| timarc_trim | 111.0 x 64.3 | 7096 | 350 | both sides' units and bridge capacitors in one 10 x 10 MIM array with a ring of dummies tied to vrefn, each bit facing a unit of the same bit through its half's centre, the two halves mirrored | trim_step_error: every step of the charge into a held x within 20% of the mean step, monotonic | 7.4, 6.1, 8.3 % |

The drawn comparator's thresholds lie about 20 mV nearer zero than the schematic's (173 mV against 193 mV at tt) and it decides in 2.8 ns against 1.4 ns at 1 mV of overdrive, from the wiring on its drains, tail and latch nodes. The trim DAC's units are the kit generator's smallest MIM, 2 um square, so each step moves the input by 0.650, 0.681 and 0.619 LSB at tt, ss and ff instead of 0.5 LSB (signoff/pending, trim_step_size). The layout fault comparator_reference_gates, the reference pair's gates exchanged in the comparator's script, is caught by the match in signoff/timarc_comparator.toml. Each leaf's layout failures and their fixes are in doc/design_notes.md.

Block figures from the block benches, run once with `signoff sim` on the schematic (signoff run does not run benches that no row uses): the gain-boosted OTA draws 316 uA and has 102.0 dB (tt), 102.7 dB (ss) and 97.4 dB (ff) of DC gain at the swing ends (ota_dc), the bootstrapped switches hold their gate-source voltage within 8.7% (input side) and 4.6% (output side) of vdda in the cell bench, and on the extracted core the output-side switches reach 93.7%, 94.7% and 92.7% of vdda at tt, ss and ff (ota_stb), the output-side switch has at most 271 ohm (bootswitch, ss), the comparators decide within 2.1 ns at 1 mV of overdrive with thresholds of 190, 208 and 179 mV (comparator), and the phase driver opens the summing side at least 1.66 ns before the output side with at least 1.11 ns of non-overlap at every corner (phases, same .ci/run).

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | input, 0.9 V common mode, full scale +-0.8 V differential |
| vrefp, vrefn | analog in | 1.3 V and 0.5 V (0.8 V differential); vrefn is also the OTA input common mode |
| vdda, vssa | supply | analog, 1.7 to 1.9 V |
| vddd, vssd | supply | sequencer and phase driver, same range |
| clk | digital in | 10 MHz |
| rst_n | digital in | asynchronous reset |
| en | digital in | enable; low powers the analog down and clears the sequencer at once, clock or not |
| trim[4:0] | digital in | offset trim, offset binary, code 16 adds nothing, 0.62 to 0.68 LSB a step against the specification's 0.5 LSB (signoff/pending) |
| code[9:0] | digital out | result, held until the next valid |
| valid | digital out | high for one period when a code is new |

The first track phase starts 21 to 22 periods after en rises (on the 22nd rising clock edge that finds en high), and conversions then follow back to back. Periods 0 to 2 track the input, period 3 holds it and takes the first decision, and periods 4 to 39 are nine cycles of four phases. The code is (sum of Dk·2^(10-k) + 1024) >> 1, and it is ideal when the differential input is -Vref + (code + 0.5)·LSB with LSB = 1.5625 mV. The trim code is sampled at the start of every conversion.

The table gives the switch states of one side; the other side is its mirror with refp and refn exchanged. Each capacitor has an output-side plate (o, the MIM bottom plate) and a summing-side plate (s, the top plate), x is the summing node and out the OTA output. C1 and C2 are each two halves of two 125 fF units, and taps 2:2 put one half on refp and one on refn.

| Phase | C1 | C2 | C3 | x, OTA | Comparators |
|---|---|---|---|---|---|
| Track (0 to 2) | o on vs, s on vrefn | s on vrefn, o on taps 2:2 | o on vs, s on vrefn | x on vrefn, OTA stores its offset | |
| Hold (3) | holds | o on out, s on vrefn (load) | o on out, s on x | x released first, trim DAC steps | strobe at mid-period, D1 |
| A | o on out, s on vrefn | s on vrefn, o on taps 2:2 | feedback | | |
| B | s on x, o on taps set by Dk | o on out, s on x | floats | | |
| C | o on out, s on vrefn | floats | feedback | | |
| D | o on out, s on x | s on x, o on taps 2:2 | o on out, s on vrefn | | strobe at mid-period, Dk+1 |

The summing-side switches open at least 1.67 ns before the output-side switches at every edge and corner (ff), and no switch closes until at least 1.08 ns after the last one opened (ss), both read at the switches' gates (phases bench). Each comparator resets itself once its decision has reached its latch, at least 42 ns before the next clock edge. In hold, C2 only loads the output so that the loop keeps its phase margin; it is reset in A.

## Building and testing

The project needs signoff (installed at /opt/signoff), the project's sign-off command. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim for Icarus Verilog, xschem, Icarus Verilog, Verilator (5.046 here, for the model and seq_bench), Yosys, Magic, netgen, KLayout, OpenROAD with OpenSTA and the stock OpenROAD-flow-scripts under $FLOW_HOME (for seq_flow), and the sky130A PDK under $PDK_ROOT. The datasheet's plots also need Python's matplotlib and numpy, which CI does not use. Check the project out under a path in lower case: ngspice lowers the case of the deck, the d_cosim image's path included (doc/design_notes.md).

Build everything and run the tests:

    make all
    make test

`make sim BENCH=NAME CORNER=tt|ss|ff` runs any bench at one corner, and `make signoff` runs the sign-off of signoff/timarc.toml; .ci/run runs `signoff run` on every configuration in signoff/ as CI does. `make doc/timarc_mdac_core_layout.png` and `make doc/timarc_leaves_layout.png` redraw the layout pictures from the GDS with KLayout's Python, and `make datasheet-plots` redraws the datasheet's curves (doc/timarc_*.png) with doc/plots.py from the run folders of the last `signoff run` (SIGNOFF_RUN=build/signoff/timarc). Two make targets run outside CI, from review/timarc_review.toml, and their results are recorded in doc/design_notes.md: `make review-r2` converts a forced zero at trim 0, 16 and 31 and alternates -0.95 FS and +0.95 FS at ff, and `make crossings` runs each block's shortest bench at ss 85 C, ff -20 C, ff 1.7 V 85 C and tt with slow and with fast passives. The same file holds the cell_leakage bench, which compares the leakage of kit cells in ngspice with the kit's Liberty at the Liberty's own corners (`signoff sim review/timarc_review.toml cell_leakage --corner ff_lib_hot`, results in doc/design_notes.md).

| Path | Contents |
|---|---|
| cells/ | xschem leaf schematics and the SPICE levels above them (MDAC core, phase driver, analog wiring, top) |
| layout/ | the Magic scripts that draw the MDAC core and the four analog leaves, their shared rectangle, wire and device helpers, and the picture writer |
| rtl/ | the sequencer |
| model/ | the real-number model of the MDAC, comparators and trim DAC, with the sequencer at its top |
| benches/ | ngspice testbenches, the d_cosim wrapper of the sequencer, the convert bench's tester, and the sequencer's own benches (switch-level log, reset test, bench around the model) |
| scripts/ | the command benches (convert, model, power, seq_reset, seq_bench), their deck helpers, the model's parameters and runs, the code-log reader, the model's DNL check of the comparator fault, the R2 runs and the switch-gate stimulus of the MDAC benches |
| synth/ | the Yosys synthesis script, the script that writes its result as kit cells with write_spice, and the pin wrapper of that netlist |
| flow/ | the sequencer's configuration and SDC for the stock OpenROAD flow, and the script that runs and judges it |
| signoff/ | the sign-off configurations (the converter, the drawn MDAC core and each drawn leaf), the specification's limits (a locked copy) and the pending list |
| review/ | the configuration of the runs outside CI (crossing corners, R2) |
| doc/ | the datasheet, design notes, the design review, the plots and their generator |

Build products go under build/. The xschem netlists, the sequencer images, the MDAC bench stimulus (the sequencer's switch levels logged by benches/timarc_phase_stimulus.sv and written as PWL sources by scripts/phase_pwl.py), the synthesized sequencer netlist (synthesized by synth/timarc_sequencer.ys, written by Yosys's write_spice from synth/timarc_sequencer.tcl and joined to the hand-written pin wrapper synth/timarc_sequencer_pins.spice) and the core's .mag and GDS (written by layout/timarc_mdac_core.tcl) are all made there by `make all` and never committed.

## Benches

The model of model/ is a real-number SystemVerilog model of the MDAC, the comparators and the trim DAC, timed on the 10 MHz clock, with the sequencer RTL at its top. It decodes each period's phase from the switches that the sequencer closes and settles the output at mid-period, where the comparators strobe. Each cycle's residue is (1 - epsilon)(2 Vk - Dk Vr), with epsilon = (3.5 + Cp/2C)/A plus the gain error that the finite gain leaves unexplained, Vr the reference level, and the OTA offset added in each of the four phases (four times a cycle at the input, as in the charge equations). The hold adds the trim DAC's charge on C3, the input is tracked through the switches' time constant, and kT/C and OTA noise are seeded Gaussian draws whose rms comes from a .noise run of the core at the track and D phases' operating points (an estimate, since ngspice has no periodic noise analysis). The model bench (scripts/model_bench.py) runs mdac, the comparator bench (thresholds only, bisected over 0 to 0.8 V in 12.5 mV steps), the forced-zero offset at trim 16 and trim 0 (benches/model_offset.sp) and the noise and track bandwidth (benches/model_sampling.sp) at the corner, derives the model's parameters from them (scripts/model_params.py), and prints them. The OTA offset is a quarter of mdac's one-cycle residue at Vk = 0 and Dk = 0, inside back-to-back conversions as in the converter, and the two offset runs give only the trim step (doc/design_notes.md, Model). Verilator then converts a coherent 49.96 kHz sine of 8192 samples for sndr_db, from a sine fit at the known frequency, and a ramp 4 LSB past each end at 32 samples a code without the noise draws for dnl_lsb and inl_lsb (end-point line). Icarus converts the first 2048 samples of the same sine, and any code that differs between the two simulators fails the bench.

The convert bench is a command bench (scripts/convert_bench.py). It first runs the model's block benches at 27 C and 1.8 V with the corner's process, and the production trim search on the model with those parameters: a forced zero, 32 codes averaged, the five trim pins searched from the top bit for an average of at most 511.5, then the nearer of the code found and the next one up. Then the whole converter runs on the transistors at the corner's supply and temperature with that code held: every analog block as transistors (the MDAC core extracted), the phase driver and comparator loads as kit cells, and the sequencer RTL under d_cosim with Icarus, together with a tester in the same Icarus run. The run starts in power-down with the clock stopped and the common-mode and hold capacitors discharged, raises en and the clock on one edge, converts the centre of code 1008 (+0.97 FS) twice, for the first code and the settled code, which is also that input's DC conversion, then the centres of codes 15, 641 and 382, and last the forced zero, whose code confirms the search. The input is driven through 1 kohm with 1 ns edges, the references through 50 ohm and the clock through a kit cell. The model then converts the same six inputs at the same code, its parameters from an mdac run at the corner (at tt, the search's own runs) with the search's trim step and comparator thresholds, without noise draws, and model_diff_lsb is the worst difference from the transistors' codes over the four DC inputs.

The power bench (scripts/power_bench.py) sums two parts over one conversion: the analog blocks and the phase driver with the sequencer RTL under d_cosim (vdda, vddd and reference currents), and the synthesized sequencer alone as kit-cell transistors, replaying the same clock and comparator decisions into its phase-driver load. In the replay the phase driver's blanking clock is held low, so that its delay chains stand still, and the sequencer takes its clock from a buffer of the same cell: with the same decisions over 7 us at tt the sequencer read 0.018317 mW against 0.018316 mW with the driver clocked, in 37% of the time (hand runs of the replay deck). The replay's code must equal the analog part's.

The mdac, offset and ota_stb benches drive the MDAC core's switch gates from the bench, with the summing side opening 1 ns before the output side and every switch closing 3 ns after the edge; mdac drives the references through 50 ohm. The switch levels of each period come from the sequencer RTL itself: an Icarus bench (benches/timarc_phase_stimulus.sv) runs timarc_sequencer with forced comparator decisions and logs its level, cm_clock, strobe_en and trim_dac outputs, and scripts/phase_pwl.py writes them as PWL sources. The phase table therefore exists only in the RTL. The offset stimulus is logged at trim 15, whose every bit differs from the rest code 16, so that each DAC bit shows where the deck's trim parameters apply. The mdac, offset and trim-search transients start with the outputs at 0.9 V and the common-mode control at the bias level vbn (benches/timarc_cm_start.spice), the levels that the clocked common-mode loop keeps; from a plain DC solution the hold nodes took about three conversions to settle (doc/design_notes.md). The offset bench finds the trim code at 27 C and 1.8 V from the offsets at trim 16 and trim 0, holds it at the corner, and prints for each seed the OTA's own offset inside the core, from one more operating point of the same run with the storage held open and a servo on the summing nodes. ota_stb breaks every loop at the loop-break pins ota_outp and ota_outn in each phase, holds the summing nodes, hold nodes and common-mode control at their operating levels through large inductors, with a servo that holds the output difference at 0 V and, for hold, A, B, C and D, at +0.8 V and -0.8 V, and fails a phase whose margin cannot be read. Each case first closes the bootstrapped switches in a 60 ns transient of the same deck, reads the gate-source voltage that each closed cell reaches (under 90% of vdda fails the phase), and sets the operating point's boosted gates from it. ota_loop reads the gain boosters' loops on the OTA's schematic at the balanced point and both swing ends. The bootswitch bench (scripts/bootswitch_stress.py) prints the worst |Vds|, |Vgs|, |Vgd| and body junction of every device of both bootstrapped cells at every instant as stress_max_v. The phases bench drives two comparators 1 mV past their thresholds from the phase driver's strobe and prints the time from each comparator's reset to the next clock edge, the strobe count against strobe_en with en falling in the middle of D and rising with the clock stopped, and the narrowest early blank. The pdown bench runs the sequencer synthesized to kit cells. The OTA, comparator, bootstrapped-switch and phase-driver benches are block benches on the schematic.

The seq_reset bench (scripts/seq_reset.py) compiles the sequencer RTL with benches/timarc_seq_reset.sv in Icarus. Four copies of the sequencer start from power-up with every register unknown. Each is cleared by rst_n low or by en low, with its clock running or stopped, released, and then cleared again in the middle of a conversion. The 36 output bits (level, cm_clock, strobe_en, trim_dac, code and valid) are read at 40 or 42 points of each copy, while the clear is held and up to 110 periods after its release, and the bench prints the number of bits that are x or z as unknown_outputs.

The seq_bench bench (scripts/seq_bench.py) runs benches/timarc_seq_bench.sv around the real-number model (model/timarc_model.sv with its ideal default parameters, which holds the sequencer RTL) in Icarus and in Verilator, and prints the sum of both simulators' failures. Each failure is printed with its case, what was seen and the time. A monitor checks every period: valid is high for one period, 40 periods after the one before and, the first time, on the 62nd rising clock edge that finds en high, the code holds between valids, the switch levels are idle through the start-up wait, and the trim DAC holds the trim pins registered at the last track start from hold to the last D phase and rests at 16 otherwise. With ideal parameters code c spans -0.8 V + (c - 0.25) LSB to -0.8 V + (c + 0.75) LSB, because the last 1.5-bit decision rounds, and each trim step adds 0.5 LSB at the input.

| Case | What it checks |
|---|---|
| dc_codes | 20 DC inputs back to back: beyond and near both ends of the range, at and 0.1 mV and 1 mV either side of both comparator thresholds, and around zero |
| back_to_back | 12 conversions of changing inputs, each at the middle of a code drawn from a fixed seed |
| trim_register | trim pins moved mid-conversion (16 to 31, 31 to 0) and one period after a track start (0 to 16): each code and the DAC follow the pins registered at the track start |
| en_low_mid_conversion | en low 25 periods into a conversion with the clock running: idle outputs at once and for 30 periods, no valid from that conversion, and a correct first code on the 62nd rising clock edge that finds en high again |
| restart_stopped_clock | clock stopped low mid-conversion, then en low: idle outputs; then the clock and en back on one edge (en 1 ns ahead of it), the first valid on the 62nd rising clock edge that finds en high and its code correct |

The seq_flow bench (flow/seq_flow.py) takes rtl/timarc_sequencer.sv as it stands through the stock OpenROAD-flow-scripts of $FLOW_HOME on sky130hd, from synthesis to finish, on one thread. The flow's own folders go under the run folder (or build/flow by hand), so nothing is written into $FLOW_HOME. The flow repairs at ss_n40C_1v60 and ff_n40C_1v95 with a hold margin of 0.2 ns. On the routed design with its SPEF, OpenSTA then reads each of those two Liberty files alone with a 5% early and late derate, and the bench prints the worst setup and hold slack over both, with routing violations as the detailed router's DRC count plus the nets that check_antennas flags. It also synthesizes the sequencer as synth/timarc_sequencer.ys does and prints the kit Liberty's leakage of that netlist in power-down (liberty_leakage_ua at ff_100C_1v95, liberty_leakage_cold_na at ff_n40C_1v95). The flow's `make lvs` fails as installed, so it is left out, and the routed sequencer gets no LVS or DRC of its own. A run takes about 200 CPU seconds, more than half of it in the router's pin access, which runs once in global and once in detailed routing.

## CPU time of CI

The .ci/run of commit 9454a5c on a clean clone (8 cores, 2026-12-25, the machine otherwise idle) ended with SIGNOFF PASS for each of the six configurations (signoff/timarc.toml, signoff/timarc_mdac_core.toml and the four leaves' signoff/timarc_bootswitch.toml, timarc_comparator.toml, timarc_bias.toml and timarc_trim.toml), and exited 0. It took 26.1 minutes of wall time and 145.9 CPU-minutes summed over every process it ran (144.9 minutes user and 1.0 minute system, from `times` at the end of the log), within the budget of 180 CPU-minutes that keeps a 2-core machine inside 120 minutes. `signoff run signoff/timarc.toml` took 1447 s of wall time, signoff/timarc_mdac_core.toml 71 s, and the four leaves 4 to 14 s each. The benches summed from the run folders' file times: convert 63.8, offset 20.9, phases 13.5, power 11.6 (analog part 310.5 s, the replay 382.9 s), mdac 10.9, ota_stb 7.4, model 4.5, seq_flow 3.1 and pdown 1.6 minutes; the convert deck took 1226.5, 1231.8 and 1077.7 CPU seconds at tt, ss and ff. The .ci/run of commit 295d592, with the same circuits and benches (it failed the two faults that still patched schematics, doc/design_notes.md), took 183.7 CPU-minutes, with convert at 77.0, offset at 29.3 and mdac at 17.5 minutes, so two runs of the same work on this machine still differ by about 25%. A hand run of one mdac seed with every leaf extracted took 24.8 CPU seconds, and one before the leaves were drawn 29.5 s under a heavier load, so the drawn leaves add little to the mdac and offset benches. The .ci/run of commit 444239e, whose only changes to 9454a5c are a shared via helper (the same GDS) and a shared search for extracted blocks, gave the same figures in every row, ended with SIGNOFF PASS for all six configurations and exit 0, and took 31.1 minutes of wall time and 178.6 CPU-minutes (177.4 user and 1.2 system) with `signoff run signoff/timarc.toml` at 1746 s, so the budget holds with under 1% to spare in a slow run of this machine. The .ci/run of commit 3fb1914, whose changes to 444239e are to the documents and one test comment only, gave the same figures as the datasheet's in each of its rows from signoff/timarc.toml, ended with SIGNOFF PASS for all six configurations and exit 0 (8 cores, 2026-12-26, the machine otherwise idle), and took 37.9 minutes of wall time and 222.2 CPU-minutes (219.8 user and 2.3 system, from `time` around .ci/run), over the budget of 180, with `signoff run signoff/timarc.toml` at 2137 s and convert at 96.0 minutes summed from its three run folders' file times (first file to last), against 63.8 in the run of 9454a5c; the budget is therefore open again in signoff/pending (cpu_budget).

Earlier runs, for comparison:

The .ci/run of commit 17132da on a clean clone (8 cores, 2026-12-25, the machine otherwise idle) ended with SIGNOFF PASS for signoff/timarc.toml and SIGNOFF PASS for signoff/timarc_mdac_core.toml, and exited 0. It took 25.5 minutes of wall time and 148.8 CPU-minutes summed over every process it ran (147.8 minutes user and 1.0 minute system, from `times` at the end of the log), within the budget of 180 CPU-minutes. `signoff run signoff/timarc.toml` took 1450 s of wall time and `signoff run signoff/timarc_mdac_core.toml` 70 s. The benches summed from the run folders' file times: convert 65.0, offset 20.9, phases 14.8, power 11.8 (analog part 328.7 s, the replay 379.1 s), mdac 11.5, ota_stb 7.5, model 5.2, seq_flow 3.5 and pdown 1.7 minutes; the convert deck took 1260.1, 1241.9 and 1119.2 CPU seconds at tt, ss and ff. Against the run of commit 062ed4d below, the phases bench now sets the XSPICE truncation tolerance to 2 and the model's coarse comparator bisection runs at a 0.2 ns step cap (42 s to about 7 s a run), which together save about 10 CPU-minutes; the rest of the difference is the machine's own spread, since mdac and offset, unchanged, took 11.5 and 20.9 minutes here against 17.5 and 25.9 there (doc/design_notes.md, CPU attempt 11). Run alone, an mdac seed takes about 29 CPU seconds against about 48 s when eight simulations share the machine, so a machine with fewer cores spends fewer CPU-minutes on the same work.

The .ci/run of commit 062ed4d on a clean clone (8 cores, 2026-12-25, the machine otherwise idle) ended with SIGNOFF PASS for signoff/timarc.toml and SIGNOFF PASS for signoff/timarc_mdac_core.toml, and exited 0. It took 30.8 minutes of wall time and 184.6 CPU-minutes summed over every process it ran (183.4 minutes user and 1.2 minutes system, from `times` at the end of the log), over the budget of 180 CPU-minutes. `signoff run signoff/timarc.toml` took 1746 s of wall time and `signoff run signoff/timarc_mdac_core.toml` 83 s. The convert deck now shunts every node by 1 Tohm, which holds the nodes that only leakage held while the converter is powered down, and took 1391.7, 1408.8 and 1223.1 CPU seconds at tt, ss and ff against 3573.6, 2832.5 and 3174.9 s for the whole bench before; the phases bench carries the same shunt and KLU. The benches summed from the run folders' file times: convert 76.0, offset 25.9, phases 20.4, mdac 17.5, power 13.0 (analog part 382.9 s, the replay 397.5 s), ota_stb 8.4, model 7.9, seq_flow 3.9 and pdown 2.0 minutes. Runs of the same benches on this machine differ by 12 to 36% a bench from one run to the next: the .ci/run of commit 6e8b7a9, the same work but for the phases bench's rounding (strobe_count failed there at tt), took 221.6 CPU-minutes, and that of commit 5052163, with the shunt in convert only, 197.8 (doc/design_notes.md, CPU attempts 9 and 10).

The .ci/run of commit 33ade90 on a clean clone (8 cores, 2026-12-25) ended with SIGNOFF PASS for signoff/timarc.toml and SIGNOFF PASS for signoff/timarc_mdac_core.toml, and exited 0. It took 66.2 minutes of wall time and 256.0 CPU-minutes summed over every process it ran (254.4 minutes user and 1.6 minutes system, from `times` at the end of the log), far over the budget of 180 CPU-minutes that keeps a 2-core machine inside 120 minutes (signoff/pending, cpu_budget). For its first 25 minutes the .ci/run of the previous commit was finishing on the same machine. `signoff run signoff/timarc.toml` took 3880 s of wall time and `signoff run signoff/timarc_mdac_core.toml` 75 s. The long benches, read from the same run's command logs: convert 159.7 CPU-minutes (3573.6, 2832.5 and 3174.9 CPU seconds at tt, ss and ff), against 89.3 in the run of commit 694a45a; power 11.2 CPU-minutes (analog part 317.6 s, the replay 354.5 s, against 1230.3 s before the replay held the driver's blanking clock); model 6.5 CPU-minutes. The converter's transistor runs take about twice as long as before this release, with the self-resetting comparators, the strobe request latch and the repaired bootstrapped switches, and the cause has not been examined. The .ci/run of commit ab19d95, the same circuits with the replay not yet aligned (power failed there), took 255.9 CPU-minutes while other simulations shared the machine.

The .ci/run of commit 694a45a on a clean clone (8 cores, 2026-12-24, the machine otherwise idle) ended with SIGNOFF PASS for signoff/timarc.toml, whose pending rows are all the project's own, and SIGNOFF PASS for signoff/timarc_mdac_core.toml, and exited 0. It took 44.9 minutes of wall time and 206.9 CPU-minutes summed over every process it ran (205.7 minutes user and 1.3 minutes system, from `times` at the end of the log), which is over the budget of 200 CPU-minutes that keeps a 2-core machine inside 120 minutes (signoff/pending, cpu_budget). `signoff run signoff/timarc.toml` took 2592 s of wall time and `signoff run signoff/timarc_mdac_core.toml` 83 s. The long benches, read from the same run's command logs: convert 89.3 CPU-minutes (1750.7, 1875.0 and 1730.3 CPU seconds at tt, ss and ff, each with the block runs of the model and six conversions on the transistors), power 26.9 CPU-minutes (analog part 381.4 s, the synthesized sequencer's replay 1230.3 s), model 7.3 CPU-minutes (138.9, 158.1 and 138.5 s), seq_flow 234 s and the faults 158 s of wall time. The remaining CPU-minutes are mostly the 24 offset and 24 mdac runs, whose logs carry no CPU time.

The .ci/run of commit ec4a612, the same circuits and benches with only the documents changed, ended with SIGNOFF PASS for both configurations and took 38.3 minutes of wall time and 179.9 CPU-minutes (178.8 user and 1.1 system), with convert at 1575.2, 1695.7 and 1564.6 CPU seconds and the replay at 1071.8 s.

The .ci/run of commit 429cd23, the same work but for the comparator fault's check (which then ended in an error) and two bisection steps more in each model comparator run, took 191.4 CPU-minutes, and each long bench took about 9% less than in the run of 694a45a (convert 1590.1, 1694.2 and 1553.7 s, the replay 1106.2 s, seq_flow 198 s). Runs of the same work on this machine therefore vary by about 15% (179.9 to 206.9 CPU-minutes over three runs), so the whole run is not kept under the budget with any margin. The .ci/run of commit d794f5c, before the model, the forced-zero conversion, the flow and the sequencer benches, took 162.6 CPU-minutes.
