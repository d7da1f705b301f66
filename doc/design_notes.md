# Design notes

Each entry is a failure met while building the converter, with its cause and its fix. Figures are from the schematic at tt unless stated. Figures marked extracted come from the Magic netlist of the drawn MDAC core (layout/timarc_mdac_core.tcl).

## Sequencer and co-simulation

**One clock edge counted twice.** The first converter runs converted in 20 periods instead of 40 and started after 11 periods instead of 22. The adc_bridge between the clock and the RTL had separate low and high thresholds, so each rising edge went 0, X, 1, and Icarus took both steps as posedges. The bridges into the RTL now use one threshold at half the supply.

**Two Icarus simulations in one ngspice run.** With the tester and the sequencer as two d_cosim instances, ngspice reported that the VVP simulation had already run, and the second instance got no ports. A Verilator build of the tester beside the Icarus sequencer crashed ngspice. The convert bench now compiles the sequencer and the tester into one Icarus top (benches/timarc_harness.sv), and the sequencer's pins reach that instance through global digital nodes of the subcircuit in benches/timarc_sequencer_cosim.spice.

**Two transient runs with d_cosim.** A second `tran` in the same deck reuses the finished VVP simulation and fails. The first convert bench was therefore one transient, and its trim search ran at the corner's own supply and temperature. It is now a command bench of two ngspice processes a corner: short bench-driven MDAC runs at 27 C and 1.8 V find the code, and the converter runs at the corner with the code held.

**Transient speed.** XSPICE devices lower the truncation-error tolerance to 1. With `.options xtrtol=7` the first 7.5 us of the convert bench took 3.3 minutes instead of 9.5 and gave the same first code (1011).

**Port order of the synthesized sequencer.** Yosys's write_spice connects each cell by the port order of its module. The cells that dfflibmap and abc place have no module in the design, so write_spice would guess their order, and the kit's Verilog models list the pins in another order than its SPICE subcircuits. synth/timarc_sequencer.tcl therefore runs the synthesis script synth/timarc_sequencer.ys, declares every kit cell as a blackbox with the pin order of its .subckt line, ties VPWR and VPB of every cell to a vddd port and VGND and VNB to a vssd port, and buffers the output ports that share a net, because write_spice would join them with a 0 V source. The synthesis script splits every bus into bits and write_spice lists them from bit 0, while the d_cosim wrapper takes trim, trim_dac and code from the top bit, so the hand-written wrapper synth/timarc_sequencer_pins.spice gives the netlist the wrapper's pin order. Compared cell by cell with the netlist of the writer that this replaced, the circuit is the same except for one pair of outputs: the register now drives c3o_in and the port buffer drives c1o_in, where before it was the other way round (c2s_x and store are still the buffered ones). The pdown bench at ff reads the same currents with both netlists (analog 0.03612 uA, logic 0.037485 uA, `signoff sim` of pdown before and after). The power bench at tt, run once with the write_spice netlist of commit c529351 (the same cells, with the register on c1o_in as before), reads 0.6624 mW in all and 0.0185 mW for the sequencer, and the replay's code equals the analog part's (768), against 0.662 mW and 0.018 mW in the .ci/run of commit d794f5c, before the trim register. It took 23.1 CPU-minutes.

## Phase driver

**Kit delay cells are short.** dlygate4sd3_1 gave only 0.38 ns at tt (0.53 ns at ss, 0.30 ns at ff) with a buf_2 load. The blanking windows use chains of 7 and 14 such gates.

**Latch-based break-before-make was slow.** A first driver with a dlxtn_1 latch per switch (about 700 transistors) ran at 17 ms a time step. Each gate now is one o21a_2 (summing side) or an a21o_1 and an o21a_2 (output side) that feed their own output back, which halves the run time.

**Instance name clash.** Two instances named xbl (late blank buffer and comparator output load) made ngspice abort with "device already exists". The comparator loads were renamed.

**Comparator reset kick sampled by C3.** The first whole-converter runs read codes 12, 1010, 642 and 381 for 15, 1008, 641 and 382, an error of up to 3 LSB, while the mdac bench showed only 0.06% gain error. The strobe fell at each rising clock edge, so the comparators' reset kicked out 0.7 ns before C3's summing-side switch opened, and C3 sampled the kick, which follows the decision. The strobe now stays high until the end of the early blank, after the summing-side switches have opened, and the first code at +0.97 FS reads 1008 (convert, tt).

**Comparators reset themselves.** The strobe's end and the summing-side opening came from two delay paths only 0.32 ns apart at ss, so a drawn macro could put the reset kick back inside C3's sample. Each comparator now ends its own evaluation once its decision has reached its SR latch: a check gate (set with q, reset with qb) marks the decision, a done latch holds it until the strobe falls, and the internal clock is the strobe gated by that latch. The comparator therefore evaluates once a strobe, stays reset for the rest of it, and the latch keeps the result until the next strobe. The strobe's end now resets only a comparator that has not decided. At 1 mV of overdrive the reset comes 1.6 to 2.2 ns (tt), 2.6 to 3.3 ns (ss) and 1.3 to 1.7 ns (ff) after the strobe rises, so the kick lands at least 43.95 ns (tt), 43.44 ns (ss) and 45.35 ns (ff) before the next rising clock edge (phases, strobe_clearance_ns, schematic, nominal). The comparator bench reads a decision time of 1.42, 2.09 and 1.12 ns, thresholds of 189.86, 208.12 and 178.67 mV and at most 0.014 uA of static current at tt, ss and ff, and pdown at ff still reads 0.036 uA on vdda.

**Runt strobe at the start of hold and D.** The sequencer changes strobe_en inside the early blank, where clk_early is still low, so the old strobe gate gave a strobe of 2.4 ns about 1.6 ns after every edge that starts hold or D, besides the strobe at mid-period (a driver-only deck at tt with strobe_en from a PWL source, run by hand). C3 samples out through the whole of D, so that kick did not reach the codes, but each comparator evaluated twice a decision. The strobe is now set only after d2, two delay gates behind the clock, has fallen, and d2 rises again only after the early blank has taken over the hold at the next edge.

**en falling before the strobe.** With the strobe gated by strobe_en alone, en falling in the first half of hold or D cleared strobe_en and that period had no strobe (same deck). A request latch now keeps each strobe_en period until the next early blank, so every strobe_en period gives one whole strobe, and a strobe that has started when the clock stops low stays high until the clock runs again (the comparators have reset themselves by then). The request powers up in either state and the first rising clock edge clears it, so the phases bench counts strobes from the end of the first early blank.

**Thresholds in the phases bench.** The phases bench can run only one transient, because of d_cosim, so it finds the thresholds on two copies of the comparator inside that transient. The copies strobe on the clock's edges during the start-up wait, the transient stops after each strobe, the control script moves the copies' input by one bisection step (14 steps over 0.1 to 0.3 V) and resumes, and the last step sets the comparators on the driver's strobe 1 mV past those thresholds. The copies read 195.2 mV at tt with the references through 50 ohm, against 189.9 mV in the comparator bench, whose references come through 1 kohm, and 214.2 mV at ss against 208.1 mV. The bench's steps (at most 1 ns, set by the truncation error) resolve a threshold only to about 1 mV: moving the copies' strobe by 50 ns moved it by 1.4 mV at tt, and at ss both comparators on the driver's strobe decided against the 1 mV overdrive in two of their three strobes. Their resets still came 2.6 to 3.3 ns after the strobe rose, so the clearance holds, but the overdrive in this bench is 1 mV only within that resolution. decision_errors counts only decisions that the latches lose before the next rising edge.

**Run time of the phases bench.** The bench's time goes with the clock edges (about 8 s a period at tt) and with each comparator evaluation. `.options xtrtol=7` took 3.4 minutes instead of 9.3, but moved the switch edges by up to 0.34 ns, read the threshold as 210.6 mV and let two decisions come out wrong (decision_errors 2), and `.options klu` needed source stepping for the operating point and ran over 18 minutes, so neither is used. A 25 MHz clock through the start-up wait saved nothing. The bench takes 486, 427 and 473 CPU seconds at tt, ss and ff, against 265 s at tt before the comparators and the en sequence were added.

**Sequencer outputs inside the early blank.** The output-side gates hold their switches closed through the early blank and the summing-side gates open as the level falls, so every sequencer output must have settled before the early blank ends, or the output side opens first. The early blank is narrowest at ss (2.377 ns, against 3.445 ns at tt and 2.682 ns at ff, phases, schematic), which is also why the summing side leads by least there. flow/timarc_sequencer.sdc gives every output an output delay of the period less 2.3 ns, and the row blank_early_min holds the blank at or above that value at every corner. With that delay the routed sequencer misses setup by 0.413 ns on the path from the level[7] register to its port (ss_n40C_1v60, 0.832 ns of it in the clock tree, 2.463 ns of arrival against 2.05 ns; `signoff sim` of seq_flow, hold slack 0.174 ns, no routing violation). With 2.6 ns (a first try from the ff blank) it read -0.107 ns. The synthesized sequencer therefore does not settle inside the early blank at the slow Liberty corner, and either the early blank or the sequencer's output paths must become faster or longer (open).

## Analog blocks

**OTA polarity.** outp - outn follows inp - inn in the folded cascode, so the MDAC core puts xp on inn and xn on inp for negative feedback.

**Output-side transmission gates too resistive.** The first core used nfet 2 um and pfet 4 um gates onto out, about 5.6 kohm at tt near 0.9 V from the transmission-gate study (2.8 kohm for 4 um and 8 um). They are now 6 um and 12 um. At ss the same study gives 19.6 kohm for 4 um and 8 um, so these switches did not settle there. They are now bootstrapped (timarc_bootswitch_out), 275 ohm at ss (bootswitch).

**Bias current low.** The first triode resistor (0.42 um by 3 um) gave 4.3 uA at the OTA pin against 10 uA. With L = 1.6 um the output is 10.2 uA at tt, 9.1 uA at ss and 11.2 uA at ff (bias bench).

**Hold-phase margin.** In hold only C3 closed the loop and the output carried little load, so the loop crossed at 404 MHz with 43 degrees of margin at tt and 6 degrees at ss (ota_stb). C2 now loads out in hold with its summing side on vrefn, the same load that C3 puts on it in D, and goes back to taps 2:2 in A, where it is reset before B. The hold margin is then 91 degrees at tt (ota_stb). At ss the A and C phases still had only 24.5 degrees until the switches onto out were bootstrapped (attempts below).

**Cascode gain at the swing ends.** The plain folded cascode gave 69.2 dB at tt, 70.3 dB at ss and 64.8 dB at ff at the swing ends (ota_dc), so the finite-gain part of the residue gain error alone was 0.07% to 0.11% on the schematic. Each cascode now has its own single-ended booster referred to the bias replica nodes (nb1 for the folding nodes, pb1 for the top sources): a five-transistor amplifier on the NMOS cascodes and a small folded cascode on the PMOS ones, 6 uA a side in all. The gain at the swing ends is 102.0 dB at tt, 102.7 dB at ss and 97.4 dB at ff at 312 to 318 uA (ota_dc, schematic), and each booster loop has 66 to 78 degrees of margin (ota_loop, boost_pm_deg).

**Booster sizing.** L = 2 um mirrors in the boosters put a pole near 70 MHz and left 57 degrees in the booster loop, so the mirrors are 0.5 um long. A 4 uA tail in the NMOS-cascode booster made slew recovery worse: while the OTA slews, the folding node rises to about 1.2 V, the booster drives the cascode gate to its rail and the gate has to climb back (77 mV off 25 ns into phase D at ss). A 1 uA tail leaves 47 uV 45 ns into the phase.

**ota_dc read low with leaky storage switches.** At 10 Hz the open offset-storage switches leak the output onto the hold node and close the storage loop, so ota_dc read 79 dB at ff with the boosters. The off copies of the storage switches (below) cancel that path differentially, and the bench reads 97.4 dB.

## MDAC core layout

The first extracted core missed mdac_gain at tt by a wide margin (0.19%, against 0.083% on the schematic; mdac, nominal). Each finding below was located by editing the coupling capacitors of the extracted netlist and rerunning the mdac bench at tt, then by measuring facing wire lengths in the GDS.

**Output coupled onto the hold nodes.** The offset-storage switches put about 3 fF between each output and its own hold node, in their source and drain strips and the stubs down to the channel. Through the auxiliary pair this acts like a loss of loop gain: the effective gain read from x fell from 72 to 59 dB, worth about 0.3% of residue gain. Off copies of the storage switches (SDpN, SDpP, SDnN, SDnP, gates on the rails), drawn beside the real ones, now couple the opposite output equally: 2.89 fF and 2.65 fF onto hp, 3.12 fF and 3.11 fF onto hn (extracted). The hold capacitors are also four times larger, which divides what is left.

**Hold tracks beside the common-mode control.** The hold nodes ran to spines at the right-hand edge, 180 um beside cmfb in the channel above the OTA capacitors (hn to cmfb 17 fF). They are now the nearest tracks to their rows, two empty tracks from any other, and are joined left of the rows, which cut hn to cmfb to 0.8 fF.

**The common-mode loop's own wiring.** The switched-capacitor common-mode loop sets the output common mode to 0.9 V only while its control node cmfb takes no charge but that of its reference capacitors. In the drawn core the nets of that loop, all named xota_c..., sat side by side in every channel and among the spines at the right-hand edge, because tracks and spines are sorted by name. The bottom plate of one reference capacitor (crna, which swings between vrefp and outn at every refresh) coupled 16.6 fF onto cmfb, one capacitor's top plate 18.1 fF onto another's bottom plate on the other side (crnt to crpa), and two top plates 16.5 fF and 21.2 fF onto their own bottom plates, against 22 fF reference capacitors (extracted, commit 34de27f). cmfb then took a kick of about 7 fC at each refresh that grew with the residue, and the loop held the output 40 to 200 mV low (first code at ff, below). cmfb and the six reference-capacitor nets now keep two empty tracks from any other wire, in the channels and among the spines, the six reference nets are joined left of the rows like the hold nodes, and cmfb lies next to its row between vssa and vdda. The couplings onto cmfb are now 0.28 fF and less from the reference capacitors' bottom plates, 3.5 fF and 1.5 fF from their top plates (which sit at vbn or on cmfb itself), 3.2 fF and 3.4 fF from outp and outn, and the largest between reference plates is 4.4 fF (extracted). The output common mode stays within 0.877 V to 0.911 V over every residue at tt and ff after start-up, the residue's reference level moves from -0.058% to +0.015% at tt and from -0.081% to +0.011% at ff, and the core grows to 245.5 x 460.7 um, 1.131e5 um2, from 1.029e5 um2 (GDS bounding box; the figures are from mdac, nominal, extracted, `signoff sim` of the working tree).

**Summing plates beside other plates.** Adjacent metal2 tracks under the array and adjacent metal3 tracks in its gaps put 3 to 7 fF between summing plates of different capacitors and of the two sides, and about 2 fF from summing plates onto other capacitors' output-side plates. The summing-plate tracks now keep two empty tracks from any other wire, and each gap holds its output-side tracks before its summing-side ones.

**Shields made it worse.** An earlier layout put vrefn and vssa shields beside every sensitive track. That removed the cross coupling but added ground capacitance to the summing plates and left the output-to-hold coupling, and the gain error rose to 0.57% (mdac, tt, extracted). Spacing replaced the shields.

**What the wiring still costs.** With every hold coupling removed from the extracted netlist, the plain OTA still read 0.16% to 0.18% at tt, against 0.083% on the schematic. The summing plates' capacitance to ground and vrefn (about 11 to 14 fF each) accounts for about 0.06% of that, mostly on C3. With the boosted OTA the whole extracted core reads 0.042% at tt, 0.011% at ss and 0.040% at ff (mdac, nominal, extracted).

**Wire loads.** The estimated wire loads of the first cut (15 fF on out, 10 fF on x) were far low: the extracted core carries 263 fF on outp, 65 fF of it to outn, and 22 fF on xp. The estimates are gone and every core bench runs on the extracted netlist.

**Kit generator traps.** The device generator merges the parameters of a reused cell name, so each parameter set gets a fresh name. The generated cell's fixed bounding box is smaller than its geometry, so items are placed by their drawn extent. Multi-finger devices shorter than 0.26 um put their gate contacts on alternate sides, so they are drawn as single fingers side by side. Unrelated metal3 must keep 1.34 um from a MIM plate (capm.11). The guard ring's corner contacts stop short of the corners to keep the tap and li enclosures. A Tcl procedure named snap replaces one of Magic's own commands and breaks the script.

**Inner probes on the extracted core.** signoff maps a probe such as v(xcore.xsp.xb1a.gate) onto the extracted netlist only where the name is written out in the deck, so ota_stb names each boosted gate on its own line rather than building the name in a loop. `signoff sim` of the analog configuration does not run the match, so its extracted netlist keeps Magic's net names and ota_stb cannot reach the inner nodes there; `signoff run` matches first.

**Output-side switch's boosted gate loaded by its wiring.** With the row-and-channel builder the output-side cell ran every net to a metal3 spine at its right-hand edge, sorted by name, so the boosted gate ran in five channels and a 90 um spine between drive and in. The gate node carried about 45 fF of wiring (14.7 fF to drive, 9.0 fF to pass_gate, 8.0 fF to vssa) and the top plate about 21 fF to fixed nets, and the cell reached 1.464 to 1.484 V at tt (81 to 82% of vdda), 1.418 to 1.452 V at ss and 1.506 to 1.513 V at ff (ota_stb, extracted, commit ab107cd). Removing coupling capacitors from that extracted netlist and rerunning ota_stb at tt located the loss: without any wiring on the cell's inner nets it read 1.736 V, as the schematic does, without the gate's wiring alone 1.560 V, and without drive's alone 1.609 V. Drive carried 61 fF of wiring, 22.8 fF of it to ctl_n. Drive slowed by that load costs as much gate-source voltage as the gate's own wiring.

**Redrawn output-side switch.** The cell is now placed in four rows: the logic, the two p-wells (flipped so that their pins face up), the main switches M1 and M2 flipped with M5, M3 and M4 beside them, and the boot capacitor flipped so that its top-plate contact lies over M4's source. The gate is then in one channel only, 20 um long and with no spine, and the top plate and pass_gate join their two channels through short spines placed between the devices. Gate, top plate, drive and pass_gate keep two empty tracks from any other wire. The gate node's wiring fell to about 12 fF (4.2 fF to vssa, 2.3 fF to pass_gate, 2.1 fF to drive) and drive's to about 22 fF. The cell reached 1.646 to 1.655 V at tt (91.4 to 92.0%), 1.576 to 1.591 V at ss (92.7 to 93.6%) and 1.712 to 1.714 V at ff (90.1 to 90.2%), and the worst margin rose to 76.8 degrees at tt and 63.1 degrees at ss (ota_stb, extracted, signoff run of commit 996b28d). The cell grows from 43.4 x 103.1 um to 53.3 x 91.1 um, and the core from 267.3 x 551.1 um to 317.0 x 527.1 um, because the output-side switches set the core's width.

**Larger output-side boot capacitor.** Wiring alone left ff short of 92%, so the boot capacitor is now 19 um by 27 um (about 1.05 pF), drawn taller so that the cell keeps its width. It reaches 1.687 to 1.694 V at tt (93.7 to 94.1% of vdda), 1.610 to 1.621 V at ss (94.7 to 95.3%) and 1.762 to 1.763 V at ff (92.7 to 92.8%), with the worst margin 76.8 degrees at tt, 63.1 degrees at ss and 77.0 degrees at ff (ota_stb, extracted, signoff run). The stress print reads 1.877 V at tt, 1.929 V at ss and 1.946 V at ff (bootswitch, schematic), so the capacitor cannot grow much further. A 19 um by 29 um capacitor reached 1.770 V at ff but read 1.950 V of stress there, and its hold phase at ff found an operating point with no loop gain (ota_stb, extracted). The core is 317.0 x 543.1 um.

## Leaf layouts

Each analog leaf is drawn by its own script in layout/, from the kit's device generators, with its devices in rows, metal2 tracks in the channels and metal3 spines. The figures below are from each leaf's own configuration (`signoff run signoff/timarc_LEAF.toml`) or from `signoff sim` runs of its bench on the extracted leaf.

**Bias.** The first run of the script created the top cell before the devices were generated. The device generator leaves its own cell loaded, so the wiring went into the last device and the top cell could not be saved; the top cell is now created after every device. The schematic's wire loads on ibias, pd, pdb (run to the OTA) and en (from the pin) belong to the wiring between blocks, which a leaf's extraction does not hold, so they moved to cells/timarc_analog.spice and to the bias bench, and the loads on the internal nets n1 and pg were dropped. The comparators' output loads moved to the analog top the same way.

**Bootstrapped input switch.** The first floorplan met DRC and LVS but lost gate drive: benches/bootswitch.sp on the extracted cell read vgs_err_pct 10.65, 9.31 and 12.45% at tt, ss and ff, against 5.57% on the schematic at tt, and a run with the extracted wiring capacitance deleted came back to the schematic's figure. The gate net had about 46 um of track and spine. Deleting only the gate and top wiring left 9.52% at ff, so the layout alone could not reach the 10% budget with margin. The cell was redrawn with every device on gate facing one channel (16.5 um of gate track, no spine) and the boot capacitor directly above the top track, and the boot capacitor grew from 14 um to 18 um square: 6.38, 5.54 and 7.52% extracted. With the larger capacitor the schematic, which lacks the drawn gate's wiring, boosts harder and reaches 1.984 V on XM1's gate-source voltage at ff against 1.9235 V for the extracted cell, so the converter simulates the extracted cell. On the way, a via2 on the boot capacitor's own via3 pad over the vssa track shorted drive to vssa, lone 0.4 um via2 pads broke the metal3 area rule (now 0.5 um), the gate wire sat 0.77 um from the boot capacitor's edge (capm.11, now 2.1 um), and moving M8 to the minimum deep n-well spacing put its tap drop on M15's drain pad (drive shorted to bottom).

**Comparator.** One wiring left drain_n with 2.6 fF more than drain_p, which read as 11 mV of systematic offset (163.7 and -185.6 mV at tt, extracted). The two drains now share one track where their pins fall on opposite halves, the track order is swapped between the two rows of the input pair, and the latch tracks are shielded by supply tracks: 175.4 and -173.8 mV. refp and refn first shared one track across the centre line, so that the planted fault (their gates exchanged) became a short, and clk coupled twice as much onto refp as onto refn; each now has its own track between vssa shields. The done logic first spread over the whole row, which gave clk 46 fF, q 31 fF and a decision time of 3.30 ns at tt; with the check gate and clock driver at the centre and the clk spine on the centre line, 31 fF, 20 fF and 2.78 ns. The drawn comparator still decides in 2.78 ns against 1.42 ns on the schematic and reads its thresholds about 20 mV nearer zero (173.4 mV against 193.4 mV at tt, 162.6 mV against 182.4 mV at ff), from the wiring on the drains (16 fF each), tail (24 fF) and latch nodes (13 fF each); the threshold row and the phases rows are met.

**Comparator reference pair.** The reference pair is one finger of the main pair's unit on each side (W 1 um, L 0.4 um), so that the ratio of the two pairs, which sets the threshold at Vref/4, holds by construction. The two fingers sit side by side about the centre line between dummies, and are not common-centroid: splitting each into two half-width fingers would make them so, but half-width fingers no longer match the main pair's unit. Their centres lie 2.76 um apart.

**Faults in drawn blocks.** Once the bias and the comparator were extracted in the converter's configuration, the faults pd_buffers_exchanged and comparator_reference_pair, which patched their schematics, no longer reached the simulated netlist: the .ci/run of commit 295d592 met every row and failed both faults. The same slips are now made in the layout scripts (the power-down stage's outputs exchanged in the bias's device table, the reference pair drawn as one 5 um finger), and the .ci/run of commit 9454a5c catches both (pd_current 291.7 uA at ff, model DNL 250.52 LSB).

**Trim DAC.** The kit's MIM generator draws no side under 2 um, so the 1.2 um units and 1.9 um bridges of the schematic became 2 um, and the step grew to 0.650, 0.681 and 0.619 LSB at tt, ss and ff (signoff/pending, trim_step_size); about 0.60 LSB of it comes from the sizes and the rest from 1.4 fF between tp and xp that adds to the bridge. A plate reaches x through the bridge at about 1/32, so a femtofarad from a plate track straight onto x swings a step by hundreds of percent: the bridge's xp track beside the dp0 track (2.3 fF) did that until the bridge moved to the outer column, and plate tracks beside and across the tp tracks made the code-16 step 49% large until tp was kept three empty slots from every other track, with its bus at the foot of the band (19%, then 7%). Metal4 missed its via3 enclosure at the finger ends (now a 0.6 um pad), and the dp4 and dn4 via pads sat 0.2 um apart on the centre line (widened by 0.3 um). At ngspice's default reltol the array's floating nodes scattered the steps by up to 50%, so the trim_steps bench runs at 1e-4, within 1% of a run at 1e-5 on the extracted netlist.

## Benches

**ngspice control language.** `option temp` given before `reset` is lost, so the offset bench sets the temperature after each reset. `meas ... find` of an expression fails, so the residue is a `let` vector first. Values kept across `destroy all` are held in `set` variables.

**Upper-case paths.** ngspice lowers the case of the deck, the path of a d_cosim image included, so a checkout under a folder with capital letters gives vvp a path that does not exist. vvp then prints 'Unable to open input file' and ngspice goes on: in the power bench the converter sat in power-down and no valid came (power, tt, a copy under /tmp/wB). The command benches now fail on that line; the project must be checked out under a path in lower case.

**The stand-alone OTA's operating point in the offset bench.** The offset bench ends with a DC operating point of its stand-alone OTA copy, and until now it solved that point with the converter's blocks powered beside it. At ss and -20 C that took ngspice through gmin and source stepping: 796 s for sample 2 alone in the .ci/run of commit e1e51a6 (read again by hand with a time stamp after each analysis), against 21 s to 40 s for each of the bench's transients, and three of the 8 ss seeds finished 15 minutes after the others. That point also read 59 mV, an unphysical offset. The converter's sources are now all at 0 V for that run (main_on = 0, vdd and vddd at 0, the copy on its own supply ota_vdd): the same seed solves in 1.4 s and reads 2.7 mV, and the trimmed and untrimmed offsets of ss samples 1 to 3 are unchanged (`signoff sim` of offset, ss, 3 seeds, 316 CPU seconds in all). The copy's operating point is not unique: ss sample 1 read +2.53 mV with the converter powered and -4.52 mV without, so the stand-alone figure stays a spread, not a per-seed value (signoff/pending, review_r3_ota_offset).

**Time steps.** Each transient bench capped its step at its print step (0.5 ns for mdac and offset, 1 ns for convert and power, 0.2 ns for phases), and most of the time points of mdac and offset were forced by that cap: 11529 points over 5 us. A cap of 5 ns (1 ns for phases) gave the same figures within 0.002% of gain (mdac), 0.003 LSB of offset against caps of 1 ns and 2 ns, the same codes (convert, two conversions) and edge times within 25 ps (phases), in 38%, 48%, 81% and 55% of the time. The convert bench's steps are set by the switch edges and by the truncation error instead. Gear integration took twice as long with four times the rejected steps, and trtol and itl4 changed nothing while XSPICE devices are present. ngspice 45 solves with Sparse unless told otherwise (every sign-off log says "Using SPARSE 1.3"); `.options klu` gave the same figures in 12% less time on the trim search deck (67 s against 76 s, ff), in 53% less on the first 3.5 us of the synthesized sequencer's replay (525 s against 1119 s, tt, sequencer_mw 0.01720 against 0.01724 mW) and in 2% less on two conversions of the convert deck (956 s against 977 s, ff, same codes), and mdac read the same residues within 0.01 mV (tt and ff, nominal). The benches with long transients now ask for KLU.

**Nodes that only leakage holds.** The convert bench's transistor run took about twice as long after the overstress repair, and the first 6.9 us alone took 1765 CPU seconds against 445 s for the circuit before it (a hand copy of the tt deck with `rusage`, stopped after the first code). Newton needed 17 iterations a time point there against 8, and in the first 0.3 us, with the converter powered down and the clock stopped, 36 iterations a point with steps of 0.2 to 1.3 ns where nothing moved. Swapping circuits between the two releases in that window put it on the bootstrapped cells: the old input cells with the old extracted core ran in 15 s, either new one with the rest old in about 240 s, and each single change of the input cell added to the old one ran in 15 to 40 s. A 1 Tohm shunt from every node to ground (`.options rshunt=1e12`) ran the same window in 8 s and its operating point in 57 iterations instead of about 7800 by gmin stepping. Saved node voltages with and without the shunt differ only on nodes that nothing drives in power-down: the OTA's bias and folding nodes (up to 1.1 V apart), the input-side sampling plates (0.22 V) and the pass_mid node of every bootstrapped cell (26 mV). The convert bench now carries the shunt. Its six conversions at tt took 1380 CPU seconds against 5240 s in the same session and gave the same six codes, each valid edge within 0.3 ns (hand copy of the `signoff sim` deck of convert at tt, extracted core). The shunt draws at most 1.9 pA from a node, a few uV over a conversion on a summing node, which is why it stays out of the benches that read gain or current: on one mdac seed it moved the gain error from 0.0179% to 0.0174% and saved only 13% of the time (tt, extracted core). The phases bench, whose edges it moves by 15 ps at most, carries it too (Attempts, CPU, 10).

**ota_stb servos.** With the boosted OTA the output's common-mode pole falls below 1 kHz, where the 1e9 H servo inductors still acted, and the common-mode loop read as positive at 1 kHz in every phase. The servo inductors are 1e15 H. The ideal common-mode servo also drove cmfb below ground in hold at tt and in B at ff, the refresh switch then pulled vbn negative and turned off the folding sinks, so the servo source is floored at ground.

**Stability bench on the drawn core.** An operating point that could not be found (ss) turned out to be inner nodes that did not exist: in `signoff sim` of the analog configuration the extracted netlist keeps Magic's net names, so the servo inductors hung on new floating nodes. `signoff run` matches the layout first and the names resolve.

**Where the seed spread of the residue gain comes from.** On the plain OTA the gain error spread about 0.025% over 8 seeds while the reference level spread 0.005%. With the boosted OTA on the extracted core the spread is still 0.021% at tt (0.025% to 0.047%, mdac, 8 seeds), while the effective gain read from x stays between 85 and 94 dB, a finite-gain part of at most 0.01%. An offset source of plus or minus 2 mV in series with the OTA input moved the gain by only +0.004% (mdac, tt, schematic, nominal). The reference level is measured with the input at zero and does not see the spread, so it enters with the sampled input: the per-seed mismatch of the six input switches and of the summing-side switches that open at the sampling instant is what remains. These two were not separated further.

**A seed that rings at full swing.** In one of the 8 seeds at ss (sample 5 of the mdac run), the last D phase, which drives the residue to +0.8 V with outn at 0.455 V, overshot to +0.93 V and was still 10 mV high at the sample, with x 4 mV off (mdac, extracted core, read again from that seed's deck with a waveform dump). The output common mode had sagged to 0.86 V, which takes outn below the 0.5 V swing end, where the NMOS cascode leaves saturation and its booster rails before it recovers. The gain rows, taken at +-0.78 V, do not see it, but the reference level of that seed reads 0.84% high. It is not mended yet (signoff/pending).

**Offset drift to the hot fast corner.** In the sign-off run of the first drawn core with the gain-boosted OTA, the forced-zero offset at trim 16 was -1.2 to -2.1 LSB at 27 C and 1.8 V with the ff process and -5.1 to -5.8 LSB at ff (1.9 V, 85 C), in every one of the 8 seeds, so the code found at 27 C left 3.3 to 4.7 LSB at ff against the 2 LSB of offset_trimmed (offset, extracted core). The nominal circuit shows it alone: -1.60 LSB at 27 C and -4.96 LSB at 85 C and 1.8 V on the extracted core, 0.00 LSB at 27 C and at 85 C and 1.9 V on the core's schematic (offset deck of `signoff sim`, ff, no mismatch, run again by hand at each temperature; the 85 C figures below are magnitudes, as the bench prints them). Deleting groups of the extracted capacitors from that deck isolated it: without the capacitors that touch a switch gate or clock the offset was 0.09 and 0.41 LSB, without those of the gates that switch at the end of track (x tie, the three summing-side reference switches, az) 0.14 and 0.34 LSB, and without those of the x tie's gate alone -1.02 and 2.63 LSB; the hold nodes' own capacitors did not matter. The x tie's gate ran beside one drain of the input pair for the width of the row, 8.15 fF against 0.38 fF to the other drain. Its edge, which comes with the opening of the offset storage, kicked one side of the OTA, and the storage kept part of the kick, more at 85 C where the OTA is slower. The fix is in the layout: the input pair's drains and the tail now lie nearest their row, so that the summing-side gates cross both drains alike, and the drains and the x tie's gate keep two empty tracks from other wires. The same nominal decks then give 0.005 LSB at 27 C and 0.54 LSB at 85 C and 1.8 V, and `signoff sim` of the offset bench with 8 seeds gives at most 1.03 LSB trimmed at ff and 0.23 LSB at ss (extracted core). The x tie's gate now couples 0.53 fF and less to each drain, and the largest gate-to-signal asymmetries left in the extraction are on the output side (g_c1o_out onto the C3 plates, 4.37 fF against 1.35 fF; g_c3o_out onto outn and outp, 3.75 fF against 2.11 fF), where the OTA drives the nodes.

**Common-mode clock phase of the bench-driven stimulus.** The MDAC benches' switch gates were written from a copy of the phase table in Python, which toggled the common-mode clocks from the first idle period, so that cm1 was closed in the first track period. The sequencer toggles cm_clock from the synchronizer output on, and cm_clock (which cm1 follows in the phase driver) is low in every track start. The stimulus is now the sequencer's own levels, logged in Icarus, and every gate source is unchanged except that cm1 and cm2 are exchanged in every period. At tt the mdac bench then reads a residue gain error of 0.005% to 0.024% and a reference level of +0.001% to +0.032% over 8 seeds, against 0.015% to 0.025% and -0.020% to +0.025% before. The offset bench reads an untrimmed offset of 0.22 and 0.20 LSB for seeds 1 and 2, against 0.41 and 0.54 LSB before, so the trim code found at 27 C and 1.8 V is 16 instead of 17 (`signoff sim` of mdac and offset at tt before and after the change, MDAC core as `signoff sim` supplies it). The convert bench finds its trim code with the same stimulus and was not run again.

**Settling of the offset bench.** The offset bench idles 10 periods before its track phase. With 3 idle periods the nominal offset at trim 16 read -0.96 LSB instead of 0.01 LSB, and with 20 it read 0.06 LSB and the trimmed offset at ff 0.28 LSB instead of 0.62 LSB (offset, ff, nominal, extracted core, decks edited by hand). The common-mode and storage loops are still settling after 1 us from the operating point, so the bench's figure at ff is about 0.3 LSB pessimistic; the converter itself runs its conversions back to back after 20 start-up periods.

**Phase order at ss and ff.** With bootstrapped switches onto out, the summing side opened only 0.41 ns (ss) and 0.38 ns (ff) before the output side, against 0.5 ns, and at ss the comparator strobe ended 0.22 ns before C3's summing side opened. Two more delay gates in the early blank give 1.78, 0.89 and 0.97 ns at tt, ss and ff, the strobe then ends 1.35, 0.32 and 0.61 ns after the summing side, and the non-overlap stays 2.34, 1.38 and 1.83 ns (phases, schematic).

**Runs outside CI: crossings.** `make crossings` on the working tree of commit 34de27f (nominal circuit, MDAC core extracted, other blocks schematic), at ss 1.7 V 85 C (ss_hot), ff 1.9 V -20 C (ff_cold), ff 1.7 V 85 C (ff_low_hot), and tt with slow and with fast passives:

| Bench | ss_hot | ff_cold | ff_low_hot | tt slow passives | tt fast passives |
|---|---|---|---|---|---|
| bias, settle_us (at most 2) | 0.99 | 1.00 | 3.33, missed | 1.00 | 1.00 |
| bootswitch, gate-source error % (in, out) | 3.8, 3.5 | 4.3, 4.1 | 4.8, 4.4 | 3.6, 3.3 | 4.6, 4.3 |
| bootswitch, worst on-resistance ohm (in, out) | 746, 351 | 400, 198 | 578, 284 | 532, 260 | 538, 263 |
| ota_dc, gain at the swing ends dB | 91.6 | 103.7 | 91.9 | 102.0 | 102.0 |
| comparator | decides both ways | decides both ways | decides both ways | decides both ways | decides both ways |
| offset, trimmed LSB (trim code) | 0.05 (16) | 0.13 (16) | 0.49 (16) | 0.13 (16) | 0.22 (16) |
| phases, summing side first / non-overlap / strobe end after sum, ns | 1.22 / 1.65 / 0.64 | 0.74 / 1.70 / 0.40 | 1.63 / 2.24 / 1.20 | 1.80 / 2.34 / 1.35 | 1.79 / 2.34 / 1.34 |
| mdac, gain error % / reference level % | 0.033 / +0.348 | 0.020 / -0.060 | 0.013 / -0.116 | 0.008 / -0.060 | 0.018 / -0.068 |

Every row and block budget holds except two. bias_startup misses at ff_low_hot: the bias block's own nodes and the current of its output sink settle within 0.1 us of enable there (read by hand from the bench's deck with device currents saved), while the current that the bench reads through the load's supply source creeps by 2.5% for 3 us; what carries that slow current is not found, so the row stays listed (signoff/pending, crossings). The reference level at ss_hot is 0.35% high, the signature of the full-swing ringing seen at ss on the earlier layout (signoff/pending).

**Runs outside CI: crossings of this release.** Each block's shortest bench was run again with `signoff sim review/timarc_review.toml BENCH --corner ss_hot,ff_cold,ff_low_hot,tt_slow_passives,tt_fast_passives --samples 0` on the working tree before the release run (nominal circuit, MDAC core extracted from its final layout, other blocks schematic). The phases runs had the output-side cell with its earlier 19 um square boot capacitor; every other bench ran on the final circuit.

| Bench | ss_hot | ff_cold | ff_low_hot | tt slow passives | tt fast passives |
|---|---|---|---|---|---|
| bias, settle_us (at most 2) | 0.99 | 1.00 | 1.00 | 0.99 | 0.99 |
| bootswitch, stress_max_v (at most 1.95) | 1.863 | 1.957, missed | 1.803 | 1.877 | 1.878 |
| bootswitch, gate-source error % (in, out) | 6.9, 2.5 | 7.9, 2.9 | 8.7, 3.2 | 6.8, 2.5 | 7.8, 2.8 |
| bootswitch, worst on-resistance ohm (in, out) | 781, 347 | 414, 196 | 607, 281 | 553, 258 | 560, 259 |
| ota_dc, gain at the swing ends dB | 91.6 | 103.6 | 91.9 | 102.0 | 102.0 |
| comparator, threshold mV / decision ns | 174.8 / 1.80 | 206.7 / 1.12 | 182.9 / 1.35 | 189.9 / 1.42 | 189.9 / 1.42 |
| offset, trimmed LSB (trim code) | 0.09 (16) | 0.12 (16) | 0.13 (16) | 0.02 (16) | 0.01 (16) |
| phases, summing side first / non-overlap / strobe clearance / early blank, ns | 2.18 / 1.34 / 43.1 / 3.30 | 1.42 / 1.57 / 45.0 / 3.04 | 2.54 / 2.13 / 43.7 / 4.03 | 2.78 / 2.12 / 43.2 / 4.19 | 2.70 / 2.18 / 43.3 / 4.19 |
| mdac, gain error % / reference level % | 0.027 / +0.640 | 0.017 / +0.051 | 0.011 / +0.023 | 0.011 / -0.052 | 0.001 / -0.019 |

Every row and block budget holds but three, each listed in signoff/pending. The bootstrapped cells' worst device reaches 1.957 V at ff and -20 C (bootswitch_stress_ff_cold), the reference level reads 0.64% high at ss and 85 C (full_swing_recovery), and it is 0.001% to 0.002% past the 0.05% budget at ff -20 C and at tt with slow passives (mdac_reference_level). The bias now settles in 1.00 us at ff, 1.7 V and 85 C, where it read 3.33 us (Supply domains, above).

**Runs outside CI: crossings with the leaves drawn.** `make crossings CROSSING_JOBS=5` on commit 8a29334 (nominal circuit, the MDAC core and the four analog leaves extracted, the output-side switch on its schematic in the bootswitch and phases benches) read:

| Bench | ss_hot | ff_cold | ff_low_hot | tt slow passives | tt fast passives |
|---|---|---|---|---|---|
| bias, settle_us (at most 2) | 1.03 | 0.99 | 1.00 | 1.00 | 1.00 |
| bootswitch, stress_max_v (at most 1.95; in, out) | 1.753, 1.861 | 1.931, 1.958, missed | 1.726, 1.803 | 1.835, 1.877 | 1.834, 1.878 |
| bootswitch, gate-source error % (in, out) | 6.0, 2.5 | 7.0, 2.9 | 7.7, 3.2 | 5.9, 2.5 | 6.9, 2.8 |
| bootswitch, worst on-resistance ohm (in, out) | 697, 347 | 337, 196 | 526, 281 | 474, 258 | 481, 259 |
| ota_dc, gain at the swing ends dB | 91.6 | 103.6 | 91.9 | 102.0 | 102.0 |
| comparator, threshold mV / decision ns | 168.3 / 3.58 | 176.8 / 2.14 | 164.2 / 2.61 | 173.4 / 2.77 | 173.4 / 2.77 |
| offset, trimmed LSB (trim code) | 0.11 (16) | 0.08 (16) | 0.09 (16) | 0.04 (16) | 0.04 (16) |
| phases, summing side first / non-overlap / strobe clearance / early blank, ns | 2.16 / 1.39 / 40.0 / 3.34 | 1.43 / 1.60 / 43.3 / 3.06 | 2.58 / 2.13 / 42.2 / 4.04 | 2.85 / 2.13 / 41.9 / 4.21 | 2.76 / 2.19 / 41.9 / 4.22 |
| mdac, gain error % / reference level % | 0.029 / +0.700 | 0.015 / +0.049 | 0.013 / +0.002 | 0.007 / -0.042 | 0.000 / -0.012 |

The same two items as before stay open: the output-side cell's 1.958 V at ff and -20 C (bootswitch_stress_ff_cold) and the reference level 0.70% high at ss and 85 C (full_swing_recovery). The reference level now stays inside its 0.05% budget at ff -20 C and at tt with slow passives. The drawn comparator decides in 2.1 to 3.6 ns at 1 mV of overdrive, within the plan's 10 ns, and `make crossings` exits with an error because of the stress row at ff_cold.

**Runs outside CI: R2.** `make review-r2` on the same tree: a forced zero converts to 504, 512 and 519 at trim 0, 16 and 31 (tt), shifts of -8 and +7 LSB against -8 and +7.5 LSB. The alternating +0.95 FS and -0.95 FS conversions at ff keep both summing nodes at 0.106 V or above at every hold edge, but read code 991 for +0.76 V (ideal 998) in both orders and 25 for -0.76 V (ideal 25). After the common-mode wiring fix the alternating part was run again (`signoff sim` of review_r2_alternate at ff on the working tree, extracted core): codes 998, 25, 998 and 25, each the ideal code, and the lowest summing node 0.157 V. The forced-zero part was not run again.

**First code at ff: the comparator decided on a sagging common mode.** In the .ci/run of commit 34de27f the first conversion after enable at ff read 991 for the centre of code 1008 and the second 1005, 14 LSB apart against 2; the R2 run read the same 991 for +0.76 V. A two-conversion copy of that run's deck with the residue, the summing nodes and the comparator outputs written out (ff, extracted core of commit 34de27f) showed why. In the fourth cycle of the first conversion the residue was +0.574 V, far above the +Vref/4 threshold, and the high comparator still decided low, so the next residue left the range and the code saturated near 991. The output common mode at that strobe was 0.684 V instead of 0.9 V, which puts outn at 0.40 V; the comparator alone, fed 0.574 V at ff, decides right at a common mode of 0.64 V and above and wrong at 0.62 V and below (a sweep of the comparator's schematic at ff, one strobe at each common mode). The output common mode sagged by 0.1 to 0.2 V whenever the residue was large and positive (0.81 to 0.86 V at rest, 0.67 to 0.72 V at the D strobes), while the core's schematic holds it at 0.905 V within 3 mV over every residue (mdac, tt, schematic). The cause was in the layout (MDAC core layout above, the common-mode loop's own wiring). With it mended, the first code reads 1008 and the settled code 1008 at ff (convert, extracted core, nominal, `signoff sim` of the working tree).

**Hand-run decks need the sign-off's ngspice init file.** Copies of the convert deck run by hand had given yet other codes (959, then 767). Those runs lacked the init file that signoff hands ngspice (`set ngbehavior=hsa` among others): without it ngspice does not apply the option scale of 1e-6 that the kit's standard-cell netlists rely on (the sign-off log prints "option SCALE: Scale is set to 1e-06", the hand run does not), so the clock gate and the sequencer's cells were drawn a million times too large. With the init file copied beside the deck the hand run reads the sign-off run's codes exactly (991, 1005). The earlier finding that `xtrtol=14` misread a code came from such a hand run.

**The MDAC benches started from a DC solution of a clocked loop.** The offset bench read its forced zero about twice as large at ff and 85 C as one cycle inside back-to-back conversions of the mdac bench (-1.30 LSB against -0.62 LSB, offset_idle_history). The bench's transient started from a DC operating point, where the switched-capacitor common-mode loop has no defined charge, so the outputs and the hold nodes sat far from the levels that the clocked loop keeps. A hand run of the offset deck at the ff process, 27 C and trim 16 (nominal, extracted core, five back-to-back forced-zero conversions of five cycles each) read the hold nodes' common mode at 0.262, 0.850, 0.887, 0.889 and 0.889 V at the end of each conversion, and the forced-zero residue at +0.0447, -0.0092, -0.0168, -0.0172 and -0.0172 V, so the first three conversions after the bench's start were still settling. The hold nodes take the output common mode at the end of each track, and the output common mode of a track settles over about three conversions from that start. The converter does not see this start: the tester averages 32 back-to-back codes, and a conversion after power-down starts from discharged loop capacitors and the 2 us wait, which the convert bench runs. Reading the offset after ten idle periods with the storage closed, after one leading conversion of one cycle, and after one and two leading conversions of five cycles gave -0.865, -0.894, -0.583 and -0.554 LSB at 85 C and 1.9 V, so the time since the start set the reading, not the history. The mdac, offset and trim-search benches now start each transient with the outputs at 0.9 V and cmfb at the bias level vbn (an .ic card, benches/timarc_cm_start.spice), the level at which the refresh capacitors move no charge, as ota_stb already holds it. The first conversion then reads -0.01734 V at 27 C against -0.01720 V after five conversions, and the hold nodes' common mode 0.890 V against 0.889 V. An .ic on cmfb alone put the outputs at 1.63 V at the start and read -0.0199 V, because the sense capacitors then start charged to the wrong level. With the new start the nominal offset at ff reads -0.347 LSB at 27 C and 0.553 LSB at 85 C and 1.9 V (trim code 17 held, 0.110 LSB after trim), and 8 seeds at ff read at most 0.417 LSB after trim and 1.304 LSB before it (`signoff sim` of offset, extracted core). Starting after two idle periods instead of ten, which would shorten each run, read 0.035 LSB further from the settled level, so the ten periods stay. These decks name the extracted core's inner nets as Magic writes them (xana.xcore.xota_cmfb), because signoff left xana.xcore.xota.cmfb unmapped in these decks (the run deck kept it, and the node was new and floating), while it maps xcore.xota.hp where the core is placed at the deck's top. The operating points of the offset bench now converge by gmin stepping, and none takes ngspice's transient fallback (8 seeds at ff).

**Operating points that only the transient fallback finds.** In the .ci/run of commit ab19d95, signoff noted that an operating point of mdac converged only by ngspice's transient fallback. The logs show it in mdac and offset at ss for seeds 3 and 6, and each time it is the operating point that benches/timarc_cm_start.spice solves only to read the bias level vbn: the switched loops have no DC state there, and the bias node it reads is fixed by the bias alone. The transients themselves start from the .ic card, and their operating points converge by gmin stepping in the same logs. The comparator bench's runs inside convert and model show the fallback too, at tt, and were not examined further.

**The OTA offset inside the core.** The offset bench printed the offset of a stand-alone copy of the OTA, which drew its own mismatch. It now solves one more operating point of the same run and draw, with the storage switches held open (their sources' DC values set low), the hold nodes tied to 0.9 V, cmfb at its no-charge level and a servo on the summing nodes that nulls the outputs. The ties are resistors of 1 ohm in that run and 1e15 ohm in the transients. At ff the 8 seeds read -8.34 to +8.19 mV, against trimmed offsets of at most 0.42 LSB, so the storage removes about 99% of the OTA offset (offset, extracted core).

**ota_stb set the boosted gates itself.** The stability bench set each closed bootstrapped switch's gate to its source plus vdda and then checked that level against the 90% floor, which could never fail. Each case now first runs a 60 ns transient of the same deck in which the bootstrapped switches close at 10 ns (their gate sources carry their DC level for the operating point and the AC runs, and a PWL that starts open for the transient), reads the gate-source voltage that each closed cell reaches, and sets the operating point's gate level from it. The 1e15 H inductors that hold the operating point made the transient's first step fail, so they are 1 H for the transient only. On the drawn core of commit 3a1409a the output-side cells reached only 1.616 to 1.650 V at tt (89.8 to 91.7% of vdda), 1.541 V at ss (90.6%) and 1.673 V at ff (88.1%), against 4.6% below vdda in the bootswitch bench's schematic cell, because the extracted gate wiring loads the boot capacitor. B and D at tt and most phases at ff failed the floor. The input cells reached 1.742 V at tt. The redesigned cell of the overstress repair read still less on its first layout (1.464 to 1.484 V at tt, 81 to 82%), because its boosted gate and drive carried long wires. The gate was redrawn into one channel and the boot capacitor enlarged to 19 um by 27 um (MDAC core layout, above), and the cell now reaches 93.7% of vdda at tt, 94.7% at ss and 92.7% at ff on the extracted core (ota_stb).

**Stability at the swing ends.** ota_stb and ota_loop held the outputs at 0.9 V only. Both now hold the output difference with a servo on the summing-node inductors (the summing nodes take the difference that holds the outputs at 0, +0.8 or -0.8 V, within 0.01 V, which the bench checks), and ota_stb reads hold, A, B, C and D at both swing ends. On the drawn core of commit 3a1409a the swing ends read at least 77.3 degrees at tt and 78.1 degrees at ss, a degree or less from the balanced point (ota_stb, transient gate levels). ota_loop's booster loops read at least 66.2, 67.6 and 65.1 degrees at tt, ss and ff over the balanced point and both swing ends (OTA schematic), where the balanced point alone read 67.4, 69.2 and 66.3 degrees. The common-mode loop is read at the balanced point only.
## Supply domains

The analog blocks see en only through the bias cell. Its power-down stage sits on vdda and takes en straight from the macro's pin, at vddd levels: an input inverter (MEN, MEP) makes pd, a second inverter (MON, MOP) makes pdb from it, and a weak keeper (MEK) holds en low while pd is high. pd and pdb therefore swing between vssa and vdda whatever vddd does, and they drive MR's gate, the bias's clamps and start-up enable, and the OTA's clamps inside the MDAC core. The phase driver still makes its own pd and pdb on vddd, but they are left open at the top.

| Pin of timarc_bias | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply |
| en | in | enable from the macro's pin, at vddd levels |
| pd, pdb | out | power-down (high when en is low) and its complement, on vdda levels, to the MDAC core |
| ibias | out | bias current into the OTA's input diode |

The input inverter switches at 0.68 V to 0.76 V at tt (1.8 V) and at ss and ff with vdda at 1.7 V and at 1.9 V (DC sweep of the inverter alone), far from either level of en. With en at 1.7 V and vdda at 1.9 V its pull-up leaks under 10 pA (ff, 85 C), so the stage draws only leakage in either state. When vddd is off, en sits at 0 V or floats behind the unpowered driver. The input inverter then drives pd high, and the keeper holds en low from then on, so the analog stays powered down. A driven en overrides the keeper (6 uA to 8 uA at full gate drive), and the keeper lets go as soon as pd falls.

The bias bench steps vddd by 100 mV once the bias has settled, then turns vddd off with the driver's input still high, and finally ramps vdda again with vddd off. Rows bias_logic_supply (at most 1% for 100 mV on vddd) and bias_logic_off (at most 0.1 uA of vdda with vddd off) hold those two cases. The split-supply corners are in review/timarc_review.toml (tt_vdda_low and ss_vdda_low with vdda at 1.7 V and vddd at 1.9 V, tt_vddd_low and ss_vddd_low the reverse). Every figure below is from `signoff sim` of the working tree on the nominal circuit, with the bias as its schematic and, where a bench contains it, the MDAC core extracted:

| Corner | settle_us (at most 2) | bias_out_ua | bias_vddd_pct | vdda with vddd off, uA |
|---|---|---|---|---|
| tt | 0.996 | 10.21 | 4.9e-11 | 0.00019 |
| ss | 0.995 | 9.08 | 1.6e-11 | 0.00018 |
| ff | 0.995 | 11.17 | 9.9e-12 | 0.0017 |
| ff_low_hot | 0.996 | 8.96 | 4.7e-10 | 0.0015 |
| tt_vdda_low | 0.996 | 9.00 | 2.6e-11 | 0.00019 |
| tt_vddd_low | 0.995 | 11.43 | 3.5e-11 | 0.00019 |
| ss_vdda_low | 0.995 | 9.08 | 1.1e-10 | 0.00018 |
| ss_vddd_low | 0.994 | 11.64 | 1.9e-10 | 0.00018 |

The mdac bench (`--samples 0`) and one convert run at the split corners:

| Corner | mdac gain error, % | mdac reference level, % | convert |
|---|---|---|---|
| tt_vdda_low | 0.0040 | -0.004 | not run |
| tt_vddd_low | 0.0028 | +0.042 | not run |
| ss_vdda_low | 0.0088 | +0.003 | not run |
| ss_vddd_low | 0.0045 | +0.041 | 0 LSB (codes 1008, 15, 641 and 382 for the same centres, first code 1008, trim code 15, model_diff_lsb 0, 28.7 CPU-minutes) |

The convert run is at ss_vddd_low because there the stage's input high lies 0.2 V below its own supply, in the slow and cold corner, and the phase driver's switch gates reach only 1.7 V in an analog domain at 1.9 V.

The bias current now depends on vdda alone, and moves by about 27% between 1.7 V and 1.9 V (9.00 uA and 11.43 uA at tt). mdac's reference level reads +0.042% and +0.041% with vddd at 1.7 V under vdda at 1.9 V, within the 0.05% budget but nearer to it than with the supplies the other way round (-0.004% and +0.003%). The bench drives the switch gates at vddd levels, and the cause was not examined further. With 50 mV peak to peak of 10 MHz ripple on vddd (review/bias_ripple.sp, en through a kit buffer on the rippling supply) the bias current moves 0.05 ppm peak to peak at tt, ss and ff, and its mean by about 1e-5 ppm. The pdown bench reads 0.036 uA on vdda and 0.037 uA on vddd at ff, as before.

**The bias followed the logic supply.** MR's gate sat on pdb, a buf_2 on vddd, so the bias current moved 9.8%, 10.7% and 8.6% for 100 mV on vddd at tt, ss and ff, and 50 mV peak to peak of 10 MHz ripple on vddd moved it 3.8% peak to peak at tt (the bias bench and the ripple bench run by hand on the previous cell, with pd and pdb from kit inverters on vddd). With vddd off both pd and pdb fell to 0 V, which turned MR off while the pfet clamp held pg high and the start-up device pulled it low, so the cell drew 44 uA, 9.6 uA and 58 uA from vdda at tt, ss and ff. The stage above replaced the kit cells.

**The output pull-up leaked.** MOP at the minimum length leaked 32 nA with its gate at vdda (ff, 85 C, DC operating point of the stage alone), which was as much as the whole analog power-down figure. At L = 0.25 um it leaks 6 pA, and the bias cell draws 1.7 nA from vdda in power-down at ff (bias).

**Settling read 3.33 us at ff, 1.7 V and 85 C.** The bias's nodes settled within 0.1 us of enable there, while the current that the bench read through the load's supply crept by about 1% for 3 us. Splitting the load's current into its gate and drain branches with 0 V sources showed the cause. The gate branch carried about 0.09 uA that changed sign at every time step, which is the undamped mode of trapezoidal integration on the load's capacitance, while every node stayed within 0.1 uV. The average current was right, but the settling measure took the alternation for a creep. The bias bench now integrates with Gear, and it reads 0.07 us from power-down and 0.996 us from the supply ramp (the 1 us ramp itself) at ff_low_hot (bias, schematic).

**The power-down fault moved with the buffers.** tests/faults/pd_buffers_exchanged.patch now exchanges the outputs of the stage in the bias cell. On a patched copy the pdown bench reads 272.2 uA on vdda at ff against the 1 uA of pd_current, and 0.036 uA without the patch.

**Logic leakage at ss is not understood.** The pdown bench reads 1.40 uA on vddd at ss, against 0.0042 uA at tt and 0.037 uA at ff, and the tree before this change reads the same 1.3979 uA there, so the bias cell's stage is not its cause. A 0 V source in the sequencer's supply (a hand-run copy of the ss deck) puts 2.8 nA of it in the synthesized sequencer, so the rest flows in the phase driver, and the current alternates by about 1 uA from one time step to the next. A copy that ramps the supplies from 0 V reads the same 1.40 uA, and a copy run with Gear solved another operating point (3.44 uA on vdda, 2.30 uA on vddd), so the circuit in power-down at ss has more than one state. The pd rows are judged at ff, where both currents stay constant over the whole transient. The cell that draws the current is not located yet.

## Sequencer flow

**Sign-off Liberty.** The flow repairs and the script judges at ss_n40C_1v60 and ff_n40C_1v95. At 1.6 V the kit's cells are slower cold than hot (an inv_1 takes 0.092 ns cold and 0.075 ns hot at the same slew and load), and at 1.95 V the flops are fastest cold (dfrtp_1 clock to Q 0.200 ns cold and 0.213 ns hot), which sets the short paths. The routed sequencer, read with the project's SDC, its SPEF and a 5% derate, confirms the choice. The figures come from OpenSTA on the 6_final.odb of `signoff sim signoff/timarc.toml seq_flow --corner tt`, with each Liberty read alone:

| Liberty | Worst setup slack | Worst hold slack |
|---|---|---|
| ss_n40C_1v60 | 7.708 ns | 0.505 ns |
| ss_100C_1v60 | 8.201 ns | 0.556 ns |
| ff_n40C_1v95 | 9.320 ns | 0.178 ns |
| ff_100C_1v95 | 9.330 ns | 0.195 ns |

The worst setup slack is the 10 ns bound that the SDC puts on the release of the asynchronous clears (en through its input buffer to the set pin of a level register). The tightest clocked path, from cmp_high to code[9], has 35.7 ns of slack at ss_n40C_1v60.

**Slow pin access.** Pin access on sky130hd takes 57 s of the 59 s of global routing, and again 57 s of the 91 s of detailed routing, for 89 unique instances. The flow is left stock, so the whole bench takes about 200 CPU seconds.

## Logic leakage against the kit's Liberty

The pdown bench reads 0.035 uA on vddd (ff, 1.9 V, 85 C), which feeds the synthesized sequencer and the phase driver. The kit's ff_100C_1v95 Liberty gives the same 280-cell netlist 1.734 uA in the power-down state, and ff_n40C_1v95 gives it 0.995 nA (seq_flow, OpenSTA's report_power on the project's own Yosys netlist, before the trim register). With the trim register the netlist has 295 cells, and the .ci/run of commit 694a45a reads 0.037 uA in pdown against 1.832 uA and 1.06 nA from the two Liberty files. The gap is already there in single cells. One dfrtp_1 in reset and two inv_1 leak 0.35 nA in ngspice at ff, 1.95 V and 85 C, while the ff_100C_1v95 Liberty gives them 25.9 nA.

To find the cause, benches/cell_leakage.sp holds one dfrtp_1 in reset, one holding a 1, and an inv_1 with its input low and one with it high, each on its own supply, and takes the currents from a transient. It runs from review/timarc_review.toml at four corners that match the kit's Liberty, for example `signoff sim review/timarc_review.toml cell_leakage --corner ff_lib_hot`. The table gives the supply power in nW (the current times the supply), with the Liberty's leakage_power entry of the same state beside it:

| Corner | Reset flop, ngspice | Reset flop, Liberty | Flop holding 1, ngspice | Flop holding 1, Liberty | inv_1 input high, ngspice | inv_1 input high, Liberty | inv_1 input low, ngspice | inv_1 input low, Liberty |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 0.062 | 0.0138 | 0.075 | 0.0057 | 0.0060 | 0.0105 | 0.0035 | 0.00020 |
| ff, 1.95 V, -40 C | 0.096 | 0.0167 | 0.105 | 0.0089 | 0.0133 | 0.0063 | 0.0038 | 0.000017 |
| ff, 1.95 V, 85 C | 0.506 | | 0.397 | | 0.137 | | 0.043 | |
| ff, 1.95 V, 100 C | 1.205 | 35.3 | 0.817 | 26.3 | 0.374 | 14.6 | 0.079 | 0.70 |

Two effects were then tested by hand, on copies of the bench's run.sp with the sign-off's .spiceinit beside them:

- ngspice's default gmin of 1e-12 S sets a floor at 25 C and below. With `.option gmin=1e-15` the reset flop reads 0.0105 nA at tt and 25 C (0.019 nW against the Liberty's 0.0138 nW) and 0.0232 nA at ff and -40 C, while at ff and 100 C it moves only from 0.618 nA to 0.591 nA.
- The kit's cell netlists carry no junction areas. With ad, as, pd and ps drawn for a 0.29 um diffusion on every device, the reset flop reads 0.635 nA instead of 0.618 nA at ff and 100 C, so junction leakage is not the cause.

Once gmin is lowered, ngspice and the Liberty agree within a factor of 6 either way at 25 C and -40 C (1.2 to 5.7 over the four states and both corners). At ff and 100 C the Liberty is 9 times (inv_1, input low) to 39 times (inv_1, input high) above ngspice, and 29 times for the reset flop. At tt and 100 C, with gmin lowered, the gap is 64 times and 178 times (0.063 nW against the tt_100C_1v80 Liberty's 4.05 nW, and 0.013 nW against 2.30 nW). From -40 C to 100 C at ff, the Liberty's reset flop grows 2100 times, while ngspice grows 25 times. The gap is therefore in the temperature dependence of the kit's hot Liberty corners, against the kit's ngspice models as signoff sets them up (libs.tech/combined, continuous models with the corner's parameters). What the hot corners were characterized with stays unexplained. The Liberty files do not record their models or netlists, and their headers differ only in name and operating conditions. The pd_logic_leakage row reports the transistor figure, and the Liberty figure is printed beside it by seq_flow only for comparison.

## Block notes

**Comparator.** A NAND latch loaded the StrongARM outputs according to its state and gave 17 mV of hysteresis; inverters and a NOR latch now isolate it. The quarter-width reference pair gave a 238 mV threshold because the refn device sits near its threshold, so the pairs are 5 fingers to 1. Minimum-length precharge devices leaked 0.22 uA at ff and are now 0.25 um long. Each comparator resets itself once its decision has reached the latch, and its own strobe gate keeps it from evaluating again before the strobe falls (Phase driver, above).

**Bootstrapped switch.** Both cells (timarc_bootswitch at the input, timarc_bootswitch_out onto out) use one circuit. When the switch is off, M15 holds the bottom plate at ground, M3 charges the top plate to vdda, and M8 and M16 hold the gate at ground. As ctl rises, M6 and its cascode M7 take the M4 gate (pass_gate) to the bottom plate, drive rises and lifts the gate through M8, and the reset inverter releases the bottom plate once drive has risen. M2 then carries the bottom plate to the input and M4 puts the top plate on the gate. At turn-off drive falls slowly through M12 and M8 pulls the gate below the top plate. M5 then lifts pass_gate onto the top plate, which opens M4, and M16 takes the gate down to the bottom plate, which still sits on the input. The reset grounds the bottom plate last, and the gate and the top plate follow it, so the gate never falls more than vdda below the top plate. M6, M7 and M16 sit in one p-well on deep n-well with their bodies on the bottom plate, and M8 sits in its own with its body on drive. Two earlier fixes still hold. The top plate drained at turn-on until the gate starter was gated, and a strong top-plate switch pulled the input down at turn-off (-16 mV of injection) and was made weak.

The bootswitch bench judges every device of both cells at every time point of its run. scripts/bootswitch_stress.py reads the transistors from the run's own netlists and takes |Vds|, |Vgs|, |Vgd|, the reverse voltage of both body junctions, and |Vgb| where the channel is off (its gate less than 0.4 V beyond either end). A forward junction voltage is multiplied by 6.5, so that the kit's 0.3 V reads as 1.95 V. The output-side cell also closes across 0.8 V each way (X6, the plate at 0.5 V and out at 1.3 V, then the reverse). The row bootswitch_stress holds the worst at 1.95 V. The bench takes 8 to 12 CPU seconds a corner, of which about 2 s are the check.

| bootswitch, schematic, nominal | tt | ss | ff | ss_hot | ff_cold | ff_low_hot |
|---|---|---|---|---|---|---|
| stress_max_v, input cell | 1.839 | 1.847 | 1.936 | 1.774 | 1.940 | 1.736 |
| stress_max_v, output-side cell | 1.859 | 1.914 | 1.936 | 1.845 | 1.940 | 1.781 |
| gate-source error % (in, out) | 7.2, 3.7 | 6.3, 3.2 | 8.5, 4.6 | 6.9, 3.5 | 7.9, 4.1 | 8.7, 4.5 |
| output-side on-resistance, ohm | 261 | 274 | 259 | 351 | 198 | 285 |
| output-side delay on, off, ns | 0.92, 0.36 | 1.32, 0.52 | 0.70, 0.27 | 1.25, 0.54 | 0.71, 0.25 | 0.85, 0.31 |
| injection at 0.9 V, mV | -7.36 | -5.60 | -9.61 | -5.54 | -9.68 | -7.95 |
| charge from a 1.3 V input a cycle, fC | 33.8 | 32.2 | 36.3 | 33.1 | 34.7 | 33.5 |

The circuit before this change read 3.04, 2.95 and 3.13 V at tt, ss and ff, 261, 275 and 258 ohm, delays of 1.10 and 0.18, 1.63 and 0.24, 0.80 and 0.14 ns, -7.35, -5.47 and -9.81 mV of injection and 24.0, 24.5 and 24.0 fC (same bench and check). Tracking stays within 0.002% and droop is unchanged. The output-side turn-off is slower because of the capacitors on ctl_n and drive, and the non-overlap at ss falls from 1.38 ns to 1.105 ns while the summing side opens 1.21 ns ahead of the output side, against 0.89 ns (phases, ss, schematic). The input cell's gate-source error (8.7% at worst, against 10%) and the charge it draws from the input are larger, because its bootstrap capacitor is larger and the bottom plate is held at ground until drive has risen.

**What the old stress print missed.** The print compared some node pairs and never a body. With every pair judged, the output-side cell read 3.04 V at tt (bootswitch, schematic). Its M8 had its drain on the boosted gate and its body on vssa. M6 and M7 had their drains on pass_gate, which follows the top plate to about 3 V at turn-off, and their bodies on vssa. The input cell's M8, with its body on drive, forward-biased its gate-side junction by 0.34 V at turn-on (0.40 V at ss), because the gate lagged drive by a threshold. The edges of ctl also pushed drive 0.15 V above vdda at turn-off. The devices on boosted nodes now sit in the two p-wells, and the gate rises from the top plate as well as from drive.

**A gate clamp that deadlocked.** The first cut added M16 and kept M6 on drive, with the bottom plate released as ctl rose. In the off state pass_gate sits on the top plate, so M16 tied the gate to the floating bottom plate, both rose as drive lifted the gate, and M5 held pass_gate on the top plate. The switch never closed (0.8 V of gate-source at 0.5 V in, tt). M6 is now on ctl, and the reset is taken from drive alone, so that the bottom plate stays grounded until drive has risen and the kick of ctl through M6 lands on a held node.

**The top plate dragged down at turn-off.** A device with its gate on the gate held pass_gate on the bottom plate until the gate had fallen within a threshold of it. M4 stayed on, M8 pulled the top plate down with the gate, and once M2 had opened, the bottom plate was dragged below ground. With 0.5 V in, the bottom plate reached -0.31 V at tt, and at ss the top plate fell 0.35 V below vdda (2.30 V on the body figure, output-side cell). That device is gone, M5 is 0.42/0.15 so that M4 opens early, M4 is 0.3 um long, and the output-side M2 is 1 um so that it holds the bottom plate on the input while the gate starts to fall. The input cell keeps a minimum M2 for its injection.

**Kicks past the rails at ff.** At 1.9 V the inner logic nodes have 50 mV before a pair passes 1.95 V. The edges of ctl kicked ctl_n and drive 0.07 to 0.12 V past the rails through the inverters' gate-drain capacitance (M11 2.02 V and M12 2.00 V at ff), and the kick reached the gate through M8 (M3 2.02 V). A 2 um MIM capacitor on each of ctl_n and drive (about 9.5 fF) and a 0.84 um M9 bring the worst to 1.936 V at ff and 1.940 V at ff_cold. The margin there is 10 mV, and a faster ctl edge than the bench's buf_2 gives would use it up.

**The gate lines overshoot at ff (open).** The same check run by hand on a copy of the phases bench, where the phase driver drives every switch, reads 1.943 V to 1.967 V at ff (schematic, nominal). Each gate line rises 43 mV to 67 mV above vddd (g_c3o_out 1.967 V), so the nfet of the control inverter (M10, gate on ctl, source on vssa) passes 1.95 V on the driver's overshoot alone, and the same voltage stands across the drain junction of the driver's own output nfet. The bootswitch bench's buf_2 gives a smaller overshoot and reads 1.936 V. A fix belongs to the phase driver's output stage or to the load on its lines, which this change leaves alone.

**Boost.** Held at ground until drive has risen, and loaded by M16 and the wider M2, the output-side gate reached 5.0% below vdda at ss with a 15 um capacitor, which gives 282 ohm. The output-side bootstrap capacitor was then made 19 um square (about 740 fF, from 300 fF) for 274 ohm at ss, and is now 19 um by 27 um for the drawn core's gate wiring (MDAC core layout, Larger output-side boot capacitor), and the input cell's is 14 um (about 400 fF).

**Layout of the output-side cell.** The core script draws the cell with its two p-wells (build_cell of M6, M7 and M16 as timarc_bootswitch_out_bottom, and M8 alone), each on deep n-well inside an n-well ring that overlaps the deep n-well's edge by 0.4 um outside and 1.03 um inside and is tapped to vdda on its lower side. A well item keeps 3.2 um of room, which with the 1.4 um between items keeps every other n-well 4.5 um from the deep n-well. The ring's contact sits at the right-hand end of the tap, because a contact at the middle shorted the stubs that leave M8 downwards to vdda (lvs, first try). The cell is 42.9 by 102.3 um, and the core grows from 245.5 by 460.7 um to 280.3 by 548.8 um (1.538e5 um2, from 1.131e5 um2, the GDS's bounding box). `signoff run signoff/timarc_mdac_core.toml` passes with no DRC error in Magic or in the kit's KLayout deck, an LVS match of 358 devices, core_ota_pm 78.4, 63.1 and 78.3 degrees at tt, ss and ff, and the array_unit_side fault caught by lvs. On that extracted core the mdac bench reads 0.010% of gain error and a reference level 0.034% low at tt (nominal).

**OTA.** Swapped pfet pins in the first netlist put the bias diode's source on ibias. The gain was 64 dB until the pair cascodes and longer mirrors were added. The offset-storage loop had 25 degrees of margin at ss because of an 83 kohm switch at 1.7 V and -20 C, now wider with degeneration (63.5 degrees).

## Model

**The transfer is a quarter LSB off the plan's.** With every parameter ideal, the model gave codes one above floor((vin + Vref)/LSB) for a quarter of a ramp. The last decision takes the final residue to within Vref/4 of zero either way, so the sum of the decisions is round(2 vin/LSB), and the code (sum + 1024) >> 1 spans -Vref + (c - 0.25) LSB to -Vref + (c + 0.75) LSB. The plan's centres, -Vref + (c + 0.5) LSB, lie a quarter LSB from the upper edge. The production search aims at an average forced-zero code of 511.5, which puts the 511/512 transition on zero and moves the whole transfer by that quarter, so that each code is centred where the plan puts it. The transistor search it replaces nulled the analog offset and left the quarter in.

**A binary search leaves half a step.** The plain search keeps the highest code whose average is at most 511.5, which leaves up to one step (0.5 LSB) below the target: at tt it stopped at trim 15 (average 511.06) where trim 16 gave 511.75 (convert, tt, extracted core). The search now ends by comparing the code found with the next one up and keeping the nearer average.

**The model's offset at ff.** With its OTA offset taken from the offset bench (a forced zero held after ten idle periods, five cycles at Dk = 0), the model read the four DC codes 1 to 2 LSB below the transistors at ff (14, 640, 381 against 16, 642, 383 at trim 17, model_diff_lsb 2; `signoff sim` of convert at ff, extracted core). The offset bench read -1.30 LSB there at trim 16, while the mdac bench's residue at Vk = 0 and Dk = 0, one cycle inside back-to-back conversions, gave -0.97 mV, which is -0.62 LSB at the input by the model's weights. At tt the two agree within 4% (-0.122 LSB against -0.19 mV). So at ff and 85 C the offset after a long idle differs from the offset inside back-to-back conversions, which is how the converter runs. The model now takes its OTA offset from the mdac bench's one-cycle residue, and the offset bench gives only the trim step. Replayed on the logs of the same runs, the model then reads 15, 641, 382 and 512 at trim 17 (model_diff_lsb 1) and its search gives trim 16 at ff; tt and ss are unchanged. The cause of the difference after idle is not found yet, and offset_trimmed, which the offset bench holds, is read under that idle history.

**A fault on a stretch row.** The comparator reference-pair fault first named spec:model_dnl. In the .ci/run of commit 429cd23 its faulted run ended in 0 s with "the check judged nothing", because signoff judges no stretch row in a fault run, and the faults check failed. The one binding row of the model, model_match, is judged by the convert bench, whose three corners would add about 80 CPU-minutes as a fault. The fault now names an own check, scripts/model_dnl_check.py, which runs the model_comparator bench (the comparator bench's thresholds in the model, every other parameter ideal, a Verilator ramp of 32 samples a code) and fails where the DNL exceeds model_dnl's limit. By hand on a patched copy it read 250.52 LSB, against 0 LSB on the clean tree, in 42 CPU seconds each.

**The noise deck on the extracted core.** The .noise run of the track and D phases solved no operating point inside the model bench, while the same deck ran as a plain deck bench. signoff renames inner nets such as xcore.xota.hp onto the extracted core for its own decks, but not for the decks that a command bench composes, so the hold and common-mode servos hung on new, floating nodes. The command benches now rename them the way Magic writes the flat core (xcore.xota_hp).

**Comparator steps for the model.** The model needs only the thresholds, so it bisects over the whole residue range (0 to 0.8 V, 3 mV steps) and skips the decision-time runs. A 40 ps step cap, tried to make those runs shorter, misread the latch and put the threshold at the top of the range (tt, nominal); 100 ps read 218 mV against 189 mV at 20 ps. Every run keeps 20 ps.

**Header at 27 C.** The convert bench writes the corner's header at 27 C and 1.8 V for the search's block runs, and compares it with the original to see whether the corner is already there. A pattern that ended in \s* took the header's last newline with it, so the two never compared equal and the tt corner ran its block benches twice. The pattern now stops at the end of the line.

## Attempts at missed rows

**ota_pm (55 degrees in every feedback phase).**

1. C2 loads out in hold (above). Result: 91 degrees in hold at tt, worst 24.5 degrees at ss in A and C (ota_stb).
2. Output-side transmission gates widened from 6 um and 12 um to 12 um and 24 um, tried on ota_stb alone. Result: worst 43.7 degrees at ss, in hold, A and C. Not kept in this cut, because the wider gates add junction capacitance on out and on the plates and the whole-converter runs were made with 6 um and 12 um. The cause is the resistance of the plain gates near mid-supply at ss, so the next attempt is bootstrapped output-side switches.
3. Bootstrapped switches onto out (timarc_bootswitch_out, 4 um main device). Result: met, worst 65.1 degrees at ss in track on the schematic (ota_stb, plain OTA), and 64.9 degrees over every phase and corner on the extracted core with the boosted OTA (signoff run of signoff/timarc_mdac_core.toml).

**mdac_gain on the extracted core (at most 0.15%).**

1. Shields beside every summing-plate and hold track (vrefn and vssa). Result: 0.57% at tt (mdac, nominal, extracted), worse than the unshielded 0.19%, because the shields added ground capacitance and left the output-to-hold coupling.
2. Spacing instead of shields, off copies of the storage switches, hold tracks short and joined left of the rows. Result: 0.16% to 0.20% at tt (mdac, nominal, extracted), with the hold couplings cancelled; the plain OTA's finite gain and the summing plates' ground capacitance were left.
3. Gain-boosted cascodes (97 to 103 dB at the swing ends) and hold capacitors four times larger, on the layout of attempt 2. Result: met, 0.042% at tt, 0.011% at ss and 0.040% at ff (mdac, nominal, extracted), and at most 0.046% (tt), 0.035% (ss) and 0.082% (ff) over 8 seeds at each corner in the sign-off run.

**offset_trimmed at ff (at most 2 LSB).**

1. Layout: the input pair's drains and the tail nearest their row, the drains and the x tie's gate spread from other wires (above). Result: met, at most 1.03 LSB at ff and 0.23 LSB at ss over 8 seeds (offset, extracted core, `signoff sim`), against 4.67 LSB at ff before; the sign-off run's figures are in the README.
2. The offset bench's transients started from the common-mode loop's own levels (Benches, above). Result: met, at most 0.417 LSB after trim and 1.304 LSB before it at ff over 8 seeds (`signoff sim` of offset at ff, extracted core of commit 3a1409a), where the .ci/run of commit 694a45a read 1.40 and 1.85 LSB.

**The whole CI run under 200 CPU-minutes.**

1. Step caps raised to 5 ns (1 ns for phases) and the settled conversion of the convert bench made to double as its DC input near the top, five conversions instead of six. Result: mdac from 166 s to 91 s a sample at tt, offset from 390 s to 163 s at ff (`signoff sim`, nominal), the converter run of convert 19% and 17% shorter. The .ci/run of commit 3f8f16e then took 205.2 CPU-minutes, of which convert 76.1 and power 34.6 (README).
2. `xtrtol=14` in the convert bench. Result: 37% less time for two conversions, but code 767 for 1007, so not kept. That run lacked the sign-off's ngspice init file (Benches, hand-run decks), so its codes do not count; run again with the init file (ff, extracted core of the working tree, KLU), the settled conversion read 1007 where `xtrtol=7` reads 1008, so xtrtol stays 7.
3. Gear integration, the Sparse solver, trtol=14, itl4=30, and abstol=1e-10 with vntol=1e-5 on the first 3 us of the convert bench. Result: 1.9 times, 1.14 times, 1.0 times, 1.0 times and 1.0 times the time of the default; none kept. Still left: the synthesized sequencer's replay in the power bench takes 31 CPU-minutes for 7 us (tt) whatever the step cap, and the 8 seeds of offset at ss and ff run four transients each. These runs also lacked the sign-off's init file, and ngspice's own default is Sparse, so the 1.14 is not a comparison with KLU.
4. KLU in the benches with long transients (Time steps, above), and the offset bench's trimmed run left out where the code held is 16, since that run is then the untrimmed run at the same corner. Result: the .ci/run of commit e1e51a6 took 227.7 CPU-minutes, more than before, because three of the 8 offset seeds at ss spent up to 796 s each on the stand-alone OTA's operating point (Benches, above); convert took 77.4 and power 23.7 CPU-minutes there.
5. The stand-alone OTA's operating point solved with the converter's sources at 0 V. Result: met, the .ci/run of commit d794f5c took 162.6 CPU-minutes and 40.0 minutes of wall time (README).
6. The model and the rest of the specification added the model bench at three corners, the model's block runs in convert (mdac, the comparator, the forced-zero search runs and the .noise runs at 27 C, and an mdac run at ss and ff), a sixth conversion for the forced zero, the flow, the sequencer benches and two faults. The model's comparator runs bisect in 6 steps (12.5 mV, which the redundancy makes harmless) and skip the decision-time runs (47 s to about 25 s at tt); Icarus converts only the first quarter of the sine; the convert bench keeps the search's comparator thresholds at the corner and runs no offset run there; a 40 ps step cap on the comparator misread the latch and a 10 ns cap on the sequencer's replay was only 7% quicker with sequencer_mw 2% off, and neither was kept. Result: not met. The .ci/run of commit 429cd23 took 191.4 CPU-minutes and that of commit 694a45a, the same work with the model fault's own check, 206.9; every long bench ran about 9% longer in the second, and a third run of the same work (commit ec4a612) took 179.9, so the machine's own spread is about 15%. Still left to try: the ten idle periods at the start of the mdac and offset stimulus (20% and 29% of those runs, which together take over 40 CPU-minutes), the phase driver in the replay, and the offset bench's untrimmed run at ss and ff.
7. The sequencer replay of the power bench with the phase driver's blanking clock held low, so that the driver's delay chains stand still while its cells still load the sequencer's outputs, and the sequencer clocked through a buffer of the driver's own clock cell. Result: 348 CPU seconds for the 7 us replay at tt against 947 s, with 0.018317 mW against 0.018316 mW from the same decisions (hand runs of the replay deck with fixed decisions). The phase driver alone took two thirds of the replay's time: without it the first 0.8 us took 41 s against 115 s, and a relative tolerance of 3e-3 took 73 s.
8. This release, measured. Result: not met, the .ci/run of commit 33ade90 took 256.0 CPU-minutes against 180, of which convert 159.7 (89.3 in the run of commit 694a45a). The converter's transistor runs take about twice as long with the self-resetting comparators, the strobe request latch and the repaired bootstrapped switches; which of them sets the time steps has not been examined. ota_stb's swing ends and transient gate levels, the phases bench's comparators (about 460 s a corner against 265 s) and the bootswitch stress check add about 16 CPU-minutes, and the held replay saves about 15 (354.5 s against 1230.3 s).
9. The cause of attempt 8 found in the nodes that only leakage holds while the converter is powered down (Benches, above), and the convert bench given a 1 Tohm shunt on every node. Result: not met. The convert deck took 1521, 1522 and 1330 CPU seconds at tt, ss and ff in the .ci/run of commit 5052163, against 3573.6, 2832.5 and 3174.9 s for the whole bench before, with every code of the four DC inputs and the first code unchanged; the forced zero at ss read 512 instead of 511, both sides of the mid-scale boundary that a zero input sits on. That run took 197.8 CPU-minutes. During a conversion the shunted deck takes 4257 time points a 3.6 us window against 4086 for the circuit before the overstress repair, so the conversions cost what they did then, and the rest of the run has grown (phases 31.1, offset 24.9, mdac 15.6, power 13.7, ota_stb 8.7 and model 7.4 CPU-minutes, summed from the run folders' file times). Tried on hand copies of that run's decks and not kept: reltol 2e-3 (first code 689) and chgtol 1e-13 (first codes 980 and 972) in convert, which shows how closely its codes depend on charge accuracy; a 10 ns step cap in convert (no faster, three codes checked); the shunt in the power bench's analog part (393 s against 379 s), in one offset seed (5% less time, trimmed offset 0.414 against 0.418 LSB) and in one mdac seed (13% less, gain error 0.0174% against 0.0179%); KLU in ota_stb (slower); reltol 3e-3 in the power bench's sequencer replay (sequencer_mw 0.0154 against 0.0185 mW and every code bit low); a 2 ns step cap in phases (5% less); and device bypass (`.options bypass=1`), which took 38% less time on the first conversion with the same code and 46% less on phases, but moved one mdac seed's gain error from 0.0179% to 0.0228% and the OTA offset that the offset bench solves inside the core from -4.24 mV to +0.15 mV, so no sign-off bench uses it.
10. KLU and the same shunt in the phases bench, whose bootstrapped cells drive only small plates. Result: 463 CPU seconds against 627 s at tt (run side by side), with edge times within 15 ps and strobe_clearance_ns 43.36 against 43.41 ns; KLU alone took 638 s. The .ci/run of commit 6e8b7a9 then failed strobe_count at tt with the value 99, which the bench prints for a run with fewer than three strobe_en periods, while its log counted 3 of each. The counts were means times lengths, and on that run's time steps the strobe_en count came out just under 3; the hand run had read the same 99 and it went unnoticed there. The counts are now rounded. The same .ci/run took 221.6 CPU-minutes, and every bench that it shares unchanged with the run of commit 5052163 took longer (convert 1732.6, 1762.0 and 1591.5 CPU seconds against 1521, 1522 and 1330; offset 33.8 against 24.9 minutes summed from file times; the power bench's analog part 488.2 s against 379.2 s), so two runs of the same work on this machine differ by 12 to 36% a bench, and phases took 26.3 against 31.1 minutes. With the counts rounded, the .ci/run of commit 062ed4d passed and took 184.6 CPU-minutes (README), still 4.6 over the budget, with convert at 1391.7, 1408.8 and 1223.1 CPU seconds and phases at 20.4 minutes.

11. The remaining time looked up in hand copies of the run decks of commit 062ed4d, profiled with ngspice's `rusage`. The phases bench resolved every clock edge at about 40 ps steps for 8 ns, while the phase driver's 18 delay cells switch in turn, and spent 69% of its time before its first conversion, in the sequencer's start-up wait. Its sequencer under d_cosim had cut the truncation-error tolerance to 1, because the bench set no xtrtol (convert and power set 7). With xtrtol at 2 the bench took 262 s against 336 s at tt (hand runs three at a time), and its edge figures stayed as near a run at a 0.2 ns step cap as they were at 1: narrowest blank 4.197 ns against 4.197 ns (4.194 ns at 1), non-overlap 2.134 ns against 2.165 ns (2.148 ns), summing side first 2.755 ns against 2.749 ns (2.729 ns), strobe end after the summing side 2.198 ns against 2.124 ns (2.200 ns); the strobe clearance moved further, 43.179 ns against 43.316 ns (43.359 ns). xtrtol 3 took 214 s and moved the narrowest blank by 48 ps, and 7 took 136 s and moved it by 170 ps, so 2 is kept; at ss the bench then read a narrowest blank of 2.926 ns and a strobe clearance of 43.499 ns (`signoff sim` of phases). The model's comparator bisection, six steps of 12.5 mV in the convert and model benches, ran each 200 ns transient at the comparator bench's 20 ps step cap (42 s at tt); at a truncation tolerance of 1 and a 0.2 ns cap it takes 8 s and reads the same 193.75 mV, and the bench's own 15-step bisection read 190.77 mV that way against 189.86 mV at 20 ps and 189.70 mV at 5 ps, so the full bisection keeps 20 ps. Measured and not kept: two idle periods instead of ten in the offset bench (51 s against 54 s for one seed at ff, the untrimmed offset 0.464 LSB against 0.418 LSB), the shunt in one mdac seed (6% less), and itl1=400 in ota_stb (223 s against 167 s at tt), whose operating points take 683 Newton iterations each for a reason not found. The convert deck takes 6.6 Newton iterations a time point while the clock runs, against 3.6 in an offset transient, and a 10 Gohm shunt, gmin 1e-10, itl4 30 and xmu 0.3 changed neither count nor time. Run alone, one mdac seed took 29 s and the model's mdac run at tt 25.5 s, against about 48 s and 42.8 s inside the sign-off run, where eight simulations share the machine's cache, so the sum of a run depends on the machine's load as much as on the work. Result: met. The .ci/run of commit 17132da took 148.8 CPU-minutes and 25.5 minutes of wall time (README), with phases at 14.8 minutes and the model's comparator runs at 5.7 to 7.3 CPU seconds; mdac and offset, unchanged, took 11.5 and 20.9 minutes against 17.5 and 25.9 in the run of commit 062ed4d, so most of the drop from 184.6 is the machine's spread, and these two changes saved about 10 CPU-minutes.
