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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads); no layout is drawn yet and there is no model yet. Rows that are not met or not built stand in signoff/pending, which CI prints.

Figures are the worst over each corner's runs, taken from one whole `signoff run signoff/timarc.toml` of this circuit (39 minutes of spec runs on 8 cores); "8 seeds" are fixed-seed mismatch samples.

| Row | Limit | Figure (tt, ss, ff) | Status |
|---|---|---|---|
| convert_typ | at most 2 LSB at tt | 1 LSB (codes 15, 1007, 641, 382 for 15, 1008, 641, 382) | met |
| convert_all | at most 4 LSB at every corner | 1, 1, 1 LSB (at ss and ff the trim is searched at the corner, see below) | met |
| mdac_gain | within 0.15% of two, 8 seeds | 0.082, 0.073, 0.113 % | met |
| offset_trimmed | at most 2 LSB, 8 seeds | 0.24, 0.38, 0.23 LSB | met |
| offset_untrimmed | reported, 8 seeds | 1.36, 1.25, 0.62 LSB | reported |
| ota_pm | at least 55 degrees in every feedback phase | 90.1, 24.5 (phases A and C), 87.8 degrees | pending |
| ota_cm_pm | at least 55 degrees | 84.7, 97.7, 85.8 degrees | met |
| first_code | at most 2 LSB from the settled code | 0, 0, 0 LSB | met |
| bias_startup | at most 2 us | 1.00, 1.00, 1.00 us (the 1 us supply ramp itself) | met |
| active_power | at most 2 mW at tt | 0.63 mW (0.58 analog, 0.037 logic, 0.006 references) | met |
| pd_current | at most 1 uA at ff | 0.035 uA | met |
| pd_logic_leakage | reported at ff | 0.035 uA | reported |
| model_match | within 1 LSB | model not built | pending |
| model_sndr, model_dnl | 56 dB, 0.9 LSB (stretch) | model not built | pending |
| seq_bench, seq_reset | 0 failures, 0 unknown outputs | not built | pending |
| seq_route, seq_setup_slack, seq_hold_slack | 0 violations, slack at least 0 | flow not run | pending |

Block figures, from the block benches run once with `signoff sim` at tt (signoff run does not run benches that no row uses): the OTA draws 304 uA and has 69.2 dB of DC gain at the swing ends (ota_dc), the comparators switch at +189 mV and -189 mV and decide in 1.05 ns (comparator), the bootstrapped switch settles 1 pF to 7.5e-5% in track (bootswitch), and the phase driver opens the summing side 0.89 ns before the output side with 2.5 ns of non-overlap (phases).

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
| trim[4:0] | digital in | offset trim, offset binary, code 16 adds nothing, 0.5 LSB a step |
| code[9:0] | digital out | result, held until the next valid |
| valid | digital out | high for one period when a code is new |

The first track phase starts 22 periods after en rises (two synchronizer periods and 20 start-up periods), and conversions then follow back to back. Periods 0 to 2 track the input, period 3 holds it and takes the first decision, and periods 4 to 39 are nine cycles of four phases. The code is (sum of Dk·2^(10-k) + 1024) >> 1, and it is ideal when the differential input is -Vref + (code + 0.5)·LSB with LSB = 1.5625 mV. The trim code is sampled at the start of every conversion.

The table gives the switch states of one side; the other side is its mirror with refp and refn exchanged. Each capacitor has an output-side plate (o, the MIM bottom plate) and a summing-side plate (s, the top plate), x is the summing node and out the OTA output. C1 and C2 are each two halves of two 125 fF units, and taps 2:2 put one half on refp and one on refn.

| Phase | C1 | C2 | C3 | x, OTA | Comparators |
|---|---|---|---|---|---|
| Track (0 to 2) | o on vs, s on vrefn | s on vrefn, o on taps 2:2 | o on vs, s on vrefn | x on vrefn, OTA stores its offset | |
| Hold (3) | holds | o on out, s on vrefn (load) | o on out, s on x | x released first, trim DAC steps | strobe at mid-period, D1 |
| A | o on out, s on vrefn | s on vrefn, o on taps 2:2 | feedback | | |
| B | s on x, o on taps set by Dk | o on out, s on x | floats | | |
| C | o on out, s on vrefn | floats | feedback | | |
| D | o on out, s on x | s on x, o on taps 2:2 | o on out, s on vrefn | | strobe at mid-period, Dk+1 |

The summing-side switches open 1 ns before the output-side switches at every edge, and no switch closes until 2.5 ns after the last one opened (phases bench). In hold, C2 only loads the output so that the loop keeps its phase margin; it is reset in A.

## Building and testing

The project needs signoff (installed at /opt/signoff), the project's sign-off command. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with d_cosim for Icarus Verilog, xschem, Icarus Verilog, Yosys and the sky130A PDK under $PDK_ROOT.

Convert at the typical corner (about 25 CPU minutes):

    make sim BENCH=convert CORNER=tt

Run the tests:

    make test

`make sim BENCH=NAME CORNER=tt|ss|ff` runs any bench at one corner, and `make signoff` runs the whole sign-off as CI does (.ci/run).

| Path | Contents |
|---|---|
| cells/ | xschem leaf schematics and the SPICE levels above them (MDAC core, phase driver, analog wiring, top) |
| rtl/ | the sequencer |
| benches/ | ngspice testbenches, the d_cosim wrapper of the sequencer and the convert bench's tester |
| scripts/ | the code-log reader of the convert bench and the switch-gate stimulus of the MDAC benches |
| synth/ | Yosys script and the netlist writer for the transistor-level sequencer |
| signoff/ | the sign-off configuration, the specification's limits (a locked copy) and the pending list |
| doc/ | design notes and the design review |

Build products go under build/. The xschem netlists, the sequencer images, the MDAC bench stimulus (written by scripts/phase_pwl.py) and the synthesized sequencer netlist (written by synth/netlist_spice.py) are all made there by `make all` and never committed.

## Benches

The convert bench runs the whole converter: every analog block as transistors, the phase driver and comparator loads as kit cells, and the sequencer RTL under d_cosim with Icarus, together with a tester in the same Icarus run. The input is driven through 1 kohm with 1 ns edges and the clock through a kit cell. The run starts in power-down with the clock stopped and the common-mode and hold capacitors discharged, raises en and the clock on one edge, converts +0.97 FS twice (first code and settled code) at trim 16, searches the trim code bit by bit over five conversions of a forced zero, and then converts codes 15, 1008, 641 and 382 and a forced zero at the trim code found. Because one ngspice run can hold only one Icarus simulation and cannot run it twice, the search runs at the corner's own supply and temperature; at tt this is 27 C and 1.8 V.

The mdac, offset and ota_stb benches drive the MDAC core's switch gates from the bench (scripts/phase_pwl.py), with the summing side opening 1 ns before the output side and every switch closing 3 ns after the edge. The offset bench finds the trim code at 27 C and 1.8 V from the offsets at trim 16 and trim 0 and holds it at the corner. The power and pdown benches run the sequencer synthesized to kit cells. The OTA, comparator and bootstrapped-switch benches are block benches; the OTA ones take their bias from a bench current source.

CPU minutes of the long benches, measured once on this machine: convert 26 minutes at tt for 12 conversions, offset about 1 minute a seed, power 34 minutes at tt, mdac about 0.5 minute a seed. A whole `signoff run` took 39 minutes of spec runs and 85 s for the fault on 8 cores.
