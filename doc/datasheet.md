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
| en | digital in | enable; low powers the analog down and clears the sequencer at once, clock or not |
| trim[4:0] | digital in | offset trim, offset binary, code 16 adds nothing, about 0.5 LSB a step |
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
clk        _|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_ ...
en         __|‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ...
period       | sync 2 | start-up 20 | T T T H | A B C D | ... | A B C D | T T T H ...
             |        |             |<------------- conversion n (40) ---->|
valid      __________________________________________________________|‾|_____
code[9:0]  =====================================================X== code n ==
trim[4:0]  sampled at the start of each track (T) phase
```

en is taken through a two-flop synchronizer, then a start-up count of 20 periods (2 us) lets the bias and the OTA settle, so the first track phase starts 22 periods after the first clock edge with en high. valid rises for one period at the start of the next conversion's first track period, and code[9:0] holds that result until the next valid. Lowering en clears the sequencer at once, with or without the clock, and a conversion during which en fell never raises valid. The trim pins are registered at the start of each track phase, so a change on them reaches the trim DAC only in the next conversion.

## Transfer function

The code is (sum of Dk·2^(10-k) + 1024) >> 1 over the ten decisions Dk in {-1, 0, +1}. After the production trim, code c is centred on the differential input -Vref + (c + 0.5) LSB, with Vref = 0.8 V and LSB = 1.5625 mV. A decision error of up to Vref/4 in any cycle is absorbed by the redundancy, which is why the comparator thresholds (at about +-Vref/4) need no trim.

## Offset trim

The tester forces a differential zero (both inputs at 0.9 V), averages 32 codes, and binary-searches the five trim pins from the most significant bit, keeping a bit where the average is at most 511.5. It then compares the code found with the next one up and keeps the one whose average lies nearer 511.5, which places the 511/512 transition on zero. Do the search at 27 C and 1.8 V and hold the code on the pins; the offset storage of the OTA, refreshed in every track phase, removes its drift with temperature.

## Performance

TABLE

## Curves

PLOTS

## What was not run

NOTRUN
