# Design notes

Each entry is a failure met while building the first transistor-level cut, with its cause and its fix. Figures are from the schematic at tt unless stated.

## Sequencer and co-simulation

**One clock edge counted twice.** The first converter runs converted in 20 periods instead of 40 and started after 11 periods instead of 22. The adc_bridge between the clock and the RTL had separate low and high thresholds, so each rising edge went 0, X, 1, and Icarus took both steps as posedges. The bridges into the RTL now use one threshold at half the supply.

**Two Icarus simulations in one ngspice run.** With the tester and the sequencer as two d_cosim instances, ngspice reported that the VVP simulation had already run, and the second instance got no ports. A Verilator build of the tester beside the Icarus sequencer crashed ngspice. The convert bench now compiles the sequencer and the tester into one Icarus top (benches/timarc_harness.sv), and the sequencer's pins reach that instance through global digital nodes of the subcircuit in benches/timarc_sequencer_cosim.spice.

**Two transient runs with d_cosim.** A second `tran` in the same deck reuses the finished VVP simulation and fails. The convert bench is therefore one transient, and its trim search runs at the corner's own supply and temperature rather than at 27 C and 1.8 V. This stays open in signoff/pending.

**Transient speed.** XSPICE devices lower the truncation-error tolerance to 1. With `.options xtrtol=7` the first 7.5 us of the convert bench took 3.3 minutes instead of 9.5 and gave the same first code (1011).

## Phase driver

**Kit delay cells are short.** dlygate4sd3_1 gave only 0.38 ns at tt (0.53 ns at ss, 0.30 ns at ff) with a buf_2 load. The blanking windows use chains of 7 and 14 such gates.

**Latch-based break-before-make was slow.** A first driver with a dlxtn_1 latch per switch (about 700 transistors) ran at 17 ms a time step. Each gate now is one o21a_2 (summing side) or an a21o_1 and an o21a_2 (output side) that feed their own output back, which halves the run time.

**Instance name clash.** Two instances named xbl (late blank buffer and comparator output load) made ngspice abort with "device already exists". The comparator loads were renamed.

**Comparator reset kick sampled by C3.** The first whole-converter runs read codes 12, 1010, 642 and 381 for 15, 1008, 641 and 382, an error of up to 3 LSB, while the mdac bench showed only 0.06% gain error. The strobe fell at each rising clock edge, so the comparators' reset kicked out 0.7 ns before C3's summing-side switch opened, and C3 sampled the kick, which follows the decision. The strobe now stays high until the end of the early blank, after the summing-side switches have opened, and the first code at +0.97 FS reads 1008 (convert, tt).

## Analog blocks

**OTA polarity.** outp - outn follows inp - inn in the folded cascode, so the MDAC core puts xp on inn and xn on inp for negative feedback.

**Output-side transmission gates too resistive.** The first core used nfet 2 um and pfet 4 um gates onto out, about 5.6 kohm at tt near 0.9 V from the transmission-gate study (2.8 kohm for 4 um and 8 um). They are now 6 um and 12 um. At ss the same study gives 19.6 kohm for 4 um and 8 um, so these switches still do not settle there (listed).

**Bias current low.** The first triode resistor (0.42 um by 3 um) gave 4.3 uA at the OTA pin against 10 uA. With L = 1.6 um the output is 10.2 uA at tt, 9.1 uA at ss and 11.2 uA at ff (bias bench).

**Hold-phase margin.** In hold only C3 closed the loop and the output carried little load, so the loop crossed at 404 MHz with 43 degrees of margin at tt and 6 degrees at ss (ota_stb). C2 now loads out in hold with its summing side on vrefn, the same load that C3 puts on it in D, and goes back to taps 2:2 in A, where it is reset before B. The hold margin is then 91 degrees at tt (ota_stb). At ss the A and C phases still have only 24.5 degrees, which stays open.

## Benches

**ngspice control language.** `option temp` given before `reset` is lost, so the offset bench sets the temperature after each reset. `meas ... find` of an expression fails, so the residue is a `let` vector first. Values kept across `destroy all` are held in `set` variables.

## Block helpers' notes

**Comparator.** A NAND latch loaded the StrongARM outputs according to its state and gave 17 mV of hysteresis; inverters and a NOR latch now isolate it. The quarter-width reference pair gave a 238 mV threshold because the refn device sits near its threshold, so the pairs are 5 fingers to 1. Minimum-length precharge devices leaked 0.22 uA at ff and are now 0.25 um long.

**Bootstrapped switch.** The top plate drained at turn-on until the gate starter was gated by the level-shifted drive. A strong top-plate switch pulled the input down at turn-off (-16 mV of injection) and was made weak. The bottom-plate reset now releases early and grounds late. The gate cascode reached 2.19 V across drain and source at turn-off and is now 1.90 V at tt but 1.91 V (12% over 1.7 V) at ss, which is still open.

**OTA.** Swapped pfet pins in the first netlist put the bias diode's source on ibias. The gain was 64 dB until the pair cascodes and longer mirrors were added. The offset-storage loop had 25 degrees of margin at ss because of an 83 kohm switch at 1.7 V and -20 C, now wider with degeneration (63.5 degrees).

## Attempts at missed rows

**ota_pm (55 degrees in every feedback phase).**

1. C2 loads out in hold (above). Result: 91 degrees in hold at tt, worst 24.5 degrees at ss in A and C (ota_stb).
2. Output-side transmission gates widened from 6 um and 12 um to 12 um and 24 um, tried on ota_stb alone. Result: worst 43.7 degrees at ss, in hold, A and C. Not kept in this cut, because the wider gates add junction capacitance on out and on the plates and the whole-converter runs were made with 6 um and 12 um. The cause is the resistance of the plain gates near mid-supply at ss, so the next attempt is bootstrapped output-side switches.
