# Timarc datasheet

Timarc is a 10-bit, 250 kS/s cyclic analog-to-digital converter, delivered as a hard macro for sky130A with 1.8 V devices only. It is meant as the readout converter of duty-cycled sensor chips: you hold it in power-down between bursts, raise en, and the first conversion starts 2 us later. One fully differential switched-capacitor MDAC resolves 1.5 bits a cycle with the ratio-independent multiply-by-two of "A 12-bit CMOS Ratio-Independent Algorithmic Analog-to-Digital Converter" (section 2), so the residue gain depends on no capacitor ratio. A 5-bit offset trim is set once by a production tester at 27 C and 1.8 V and then held.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | input, 0.9 V common mode, full scale +-0.8 V differential |
| vrefp, vrefn | analog in | references, 1.3 V and 0.5 V (0.8 V differential); vrefn is also the OTA's input common mode |
| vdda, vssa | supply | analog, 1.7 to 1.9 V |
| vddd, vssd | supply | sequencer and phase driver, 1.7 to 1.9 V |
| clk | digital in | 10 MHz |
| rst_n | digital in | asynchronous reset of the sequencer, active low |
| en | digital in | enable, at vddd levels and taken onto vdda inside the macro; low powers the analog down and clears the sequencer at once, clock or not, and the analog also stays down while vddd is off |
| trim[4:0] | digital in | offset trim, offset binary, code 16 adds nothing, 0.62 to 0.68 LSB a step (0.5 LSB in the specification, see Performance) |
| code[9:0] | digital out | result, held until the next valid |
| valid | digital out | high for one clock period when a new code is on code[9:0] |

## Operating conditions

| Quantity | Range |
|---|---|
| vdda, vddd | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| clk | 10 MHz |
| Input common mode | 0.9 V |
| Input source | up to 1 kohm a side (the benches drive the input through 1 kohm with 1 ns edges) |
| References | 1.3 V and 0.5 V, up to 50 ohm each (the benches' source impedance) |

## Timing

A conversion is 40 clock periods (4 us). Periods 0 to 2 track the input, period 3 holds it and takes the first decision, and periods 4 to 39 are nine cycles of four phases. Conversions follow back to back while en is high.

```
clk        _|‾|_|‾|_|‾|_|‾|_ ... |‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... |‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
en         ____|‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
edge            1       3            22                                                   62
period          |sync 2 |start-up 19 |T   T   T   H   A   B   C   D   ...  A   B   C   D  |T   T
                                     |<------------ conversion 1, 40 periods ------------>|
valid      _________________ ... ____________________________________ ... ________________|‾‾‾|___
code[9:0]  ================= ... ==================================== ... ================X code 1 ====
trim[4:0]  sampled at the start of each track (T) phase
```

The edge numbers count the rising clock edges that find en high. en is taken through a two-flop synchronizer, which fills on edges 1 and 2, and a start-up count then steps on edges 3 to 21 while the bias and the OTA settle, so the first track phase starts on the 22nd rising clock edge that finds en high, 21 periods after the first such edge (21 to 22 periods after en rises). valid rises for one period at the start of the next conversion's first track period, on edge 62 for the first conversion, and code[9:0] holds that result until the next valid. Lowering en clears the sequencer at once, with or without the clock, and a conversion during which en fell never raises valid. The trim pins are registered at the start of each track phase, so a change on them reaches the trim DAC only in the next conversion.

## Transfer function

The code is (sum of Dk·2^(10-k) + 1024) >> 1 over the ten decisions Dk in {-1, 0, +1}. After the production trim, code c is centred on the differential input -Vref + (c + 0.5) LSB to within about half a trim step, with Vref = 0.8 V and LSB = 1.5625 mV. A decision error of up to Vref/4 in any cycle is absorbed by the redundancy, which is why the comparator thresholds (at about +-Vref/4) need no trim.

## Offset trim

The tester forces a differential zero (both inputs at 0.9 V), averages 32 codes, and binary-searches the five trim pins from the most significant bit, keeping a bit where the average is at most 511.5. It then compares the code found with the next one up and keeps the one whose average lies nearer 511.5, which places the 511/512 transition on zero. Do the search at 27 C and 1.8 V and hold the code on the pins; the offset storage of the OTA, refreshed in every track phase, removes its drift with temperature.

## Performance

Each figure names its source: transistors with the MDAC core, the input-side bootstrapped switches, the comparators, the bias and the trim DAC extracted from their drawn layouts and the phase driver as the netlist of its kit cells, or the real-number model with parameters from block benches on those netlists at the same corner. A figure marked schematic comes from a block that the run simulates from its schematic. Every figure comes from one `signoff run signoff/timarc.toml`, the .ci/run of commit 9454a5c on a clean clone. The corners are tt (1.8 V, 27 C), ss (1.7 V, -20 C, slow resistors and capacitors) and ff (1.9 V, 85 C, fast resistors and capacitors), and "8 seeds" are fixed-seed mismatch samples at each corner.

| Quantity | Condition | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|---|
| DC error after trim, worst of four inputs | codes 15, 382, 641, 1008 | 0 LSB | 0 LSB | 0 LSB | 2 LSB at tt, 4 LSB | transistors, nominal |
| First code after en against the settled code | clock started with en | 0 LSB | 0 LSB | 0 LSB | 2 LSB | transistors, nominal |
| Trim code found by the production search | 27 C, 1.8 V, the corner's process | 15 | 15 | 16 | | model search, confirmed on transistors |
| Forced-zero code at that trim code | at the corner | 511 | 511 | 512 | 511 or 512 | transistors, nominal |
| Model against transistors, four DC codes | | 1 LSB | 1 LSB | 0 LSB | 1 LSB | model and transistors |
| Residue gain error, worst of 8 seeds | one cycle, +-0.39 V | 0.048% | 0.102% | 0.029% | 0.15% | transistors |
| Offset after trim, worst of 8 seeds | code found at 27 C and held | 0.23 LSB | 0.28 LSB | 0.33 LSB | 2 LSB | transistors |
| Offset before trim, worst of 8 seeds | trim code 16 | 0.23 LSB | 0.28 LSB | 0.33 LSB | reported | transistors |
| OTA phase margin, worst feedback phase | loop broken at the pins, balanced and at the +-0.8 V swing ends | 76.7 deg | 63.1 deg | 77.3 deg | 55 deg | transistors |
| OTA common-mode phase margin | | 85.0 deg | 81.5 deg | 87.1 deg | 55 deg | transistors |
| Bias settling after en and after a supply ramp | | 1.00 us | 1.01 us | 1.01 us | 2 us | transistors |
| SNDR | 49.96 kHz, -0.22 dBFS, 8192 samples | 59.5 dB | 59.9 dB | 59.2 dB | 56 dB (goal) | model, noise estimated from .noise |
| Peak DNL | ramp, 32 samples a code | 0.031 LSB | 0.031 LSB | 0.031 LSB | 0.9 LSB (goal) | model, noise draws off |
| Peak INL, end-point line | same ramp | 0.026 LSB | 0.056 LSB | 0.031 LSB | | model, noise draws off |
| Active power | one conversion, sequencer included | 0.696 mW | | | 2 mW | transistors |
| Analog supply current in power-down | en low, clock stopped | | | 0.036 uA | 1 uA | transistors |
| Logic supply leakage in power-down | en low, clock stopped | | | 0.037 uA | reported | transistors; budget with the kit Liberty's 1.832 uA (below) |
| Worst device voltage of the bootstrapped switches | every pair and body junction | 1.878 V | 1.930 V | 1.946 V | 1.95 V (kit) | transistors (output side from its schematic, input side extracted: 1.834, 1.826, 1.924 V) |
| Bias current change against vddd | per 100 mV | 9.4e-12% | 2.1e-12% | 8.3e-12% | | transistors |
| Trim step at the input | charge into a held x | 0.650 LSB | 0.681 LSB | 0.619 LSB | 0.5 LSB (specification) | transistors, trim DAC alone |
| Comparator threshold against Vref/4 | 8-step bisection | 27.7 mV | 7.4 mV | 38.7 mV | 60 mV (plan) | transistors, comparator alone |

Active power at tt splits into 0.653 mW of analog supply (the OTA, bias, comparators and switches), 0.002 mW from the references, 0.023 mW in the phase driver and 0.019 mW in the synthesized sequencer. The MDAC core measures 317.0 um by 543.1 um, the input-side bootstrapped switch 34.1 um by 46.1 um, the comparator 36.2 um by 89.0 um, the bias 57.2 um by 41.1 um and the trim DAC 111.0 um by 64.3 um.

Budget the logic supply's power-down leakage with the kit Liberty's figure, 1.832 uA at ff, 1.95 V and 100 C for the synthesized sequencer, not with ngspice's 0.037 uA. The two differ because the kit's hot Liberty corners grow with temperature far faster than the kit's ngspice models do (an inv_1 leaks 0.80 nA in ngspice and 7.5 nA in the Liberty with its input high), not because the cells' netlists lack junction areas: adding them changes the ngspice figure by under 1% (doc/design_notes.md). The analog power-down figure stands on the same ngspice models, so treat it with the same caution.

The sequencer, taken through the kit's stock OpenROAD flow on sky130hd, routes with no violation and has 0.062 ns of setup slack and 0.169 ns of hold slack with a 5% derate over the ss_n40C_1v60 and ff_n40C_1v95 Liberty, where every output must settle within 2.8 ns of the clock, inside the phase driver's early blank.

## Curves

The curves are drawn by doc/plots.py (`make datasheet-plots`) from the run folders of the same sign-off run.

![DNL and INL](timarc_dnl.png)

DNL and INL of the model at tt, from the code density of a ramp with the noise draws off. The comparator thresholds and the residue gain come from the block benches at tt. At tt the peaks are one sample in 32, the ramp's own resolution, and the INL's sawtooth is the ramp's rounding of its sample count to whole samples a code.

![Spectrum](timarc_spectrum.png)

Spectrum of 8192 codes of the model at tt with a 49.96 kHz input, with the seeded noise draws whose size comes from .noise runs of the core. The SNDR is from a sine fit at the known frequency.

![Residue gain](timarc_residue_gain.png)

Residue gain error of the MDAC, 8 mismatch seeds at each corner, with the core and the leaves extracted. The multiply-by-two does not depend on a capacitor ratio, so the seeds spread by at most a tenth of a percent, the widest at ss.

![Settling](timarc_settling.png)

One cycle of the residue on the transistors at tt (seed 1, core and leaves extracted): hold, then A, B, C and D with Vk = 0 and Dk = +1, which drive the residue to -0.8 V. The comparators strobe at mid-period of hold and D.

![MDAC core layout](timarc_mdac_core_layout.png)

The drawn MDAC core, 317.0 um by 543.1 um.

![Analog leaves](timarc_leaves_layout.png)

The drawn analog leaves, from left to right: the input-side bootstrapped switch, the comparator, the bias and the trim DAC.

## What was not run

- SNDR, DNL and INL come from the model only. ngspice has no periodic noise analysis and its devices are silent in a transient, so the model's noise is an estimate from .noise runs of the core at the track and D phases' operating points, and no transistor run shows noise.
- The MDAC core and the four analog leaves are drawn and extracted one by one. The phase driver is the SPICE netlist of its kit cells, the wiring between blocks is an estimated load in the analog top, and there is no layout of the analog top or of the whole macro.
- The converter runs on transistors at the nominal circuit only. Mismatch is run on the mdac and offset benches (8 seeds at each corner), not on the whole converter.
- The gain boosters' loops are judged on the OTA's schematic, because the extracted core holds them flat.
- The reference level (half the residue step between Dk = +1 and -1) spreads to 0.27% over the mismatch seeds, past the design's 0.05% budget, and reads 0.64% high at ss, 1.7 V and 85 C, where the full-swing D phases settle slowly (signoff/pending). The residue gain rows are met.
- At ff and -20 C, a crossing outside the three corners, one device of the bootstrapped switches reaches 1.957 V against the 1.95 V that the kit's 1.8 V devices are modelled for, and the phase driver's gate lines overshoot vddd by up to 67 mV at ff (signoff/pending).
- The routed sequencer gets no LVS or DRC of its own, because the flow's make lvs fails as installed.
