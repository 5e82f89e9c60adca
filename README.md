# Gilrest

Gilrest is a 1.5 V low-dropout regulator IP on SKY130 for the pixel-readout and column-ADC supply of an image sensor. It runs from a DC-DC converter at 1.75 to 1.95 V, delivers up to 10 mA into a 1 uF off-chip capacitor, and rejects the converter's ripple from 1 to 10 MHz on 120 uA of quiescent current (tt), with 192 nV/rtHz of output noise at 1 kHz. A usual LDO loses rejection above its error amplifier's pole, because the pass gate follows only part of the ripple. Gilrest adds a negative capacitance at the pass gate: a non-inverting amplifier A_N (gain about +2.95) drives C_FB, whose top plate is on the gate, and so cancels most of the gate-drain and parasitic capacitance that holds the gate back.

Every block is transistor-level SPICE on the 1.8 V devices of the kit, and every block is drawn in Magic from its script in layout/. layout/gilrest.tcl assembles the nine blocks with the wires between them and the five pins, and writes a LEF abstract beside the GDS. Every whole-circuit bench simulates all nine blocks from their extracted layouts, and sees the assembled wiring through the capacitances that tools/wire_loads.py writes into gilrest_core from the whole regulator's extraction. The whole extracted regulator is simulated too, for its worst PSR. A Verilog-A model, fitted from the blocks at each corner, agrees with the transistors' PSR at 1 MHz within 0.4 dB but misses a null near 10 MHz by 12.8 dB (pending). The IP has no digital logic, so there is no logic testbench, no reset test and no OpenROAD flow. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
                        VIN feeds every block and the pass source
        +-----+       +-----+      +-----+            +--------+
VREF -->|+    |       |     |      |     |    gate    |  pass  |
        | OTA |--eo-->| A1  |-a1o->| A2  |-----+----->|  PMOS  |--+--> VOUT
  fb -->|-    |       | inv |      | non |     |      |300 x 10|  |
        +-----+       +-----+      +-----+     |      +--------+  |
           ^                                   +--> A_N (+2.95)   |
           |                                          |           |
           |                          gate <--||--||--+ an_out    |
           |                             MIM 1.3 pF in series     |
           |                             with a 0.38 pF MOS cap   |
           |                             (C_FB, about 0.29 pF)    |
           +------------ fb <---- divider 30k/120k with C_FF <----+
                                  (10 uA, C_FF 9.8 pF)
IBIAS --> bias: mirrors with RC filters --> every block
          pb reaches the OTA, A1 and A2 through 100 kOhm local filters
gate pull-up, released by bias-good: holds the pass device off while IBIAS is absent,
          and until then drives settle, which shorts the first section of pb's filter
```

All nine blocks are drawn and extracted. The assembled regulator is 394.5 by 314 um (0.124 mm2, signoff's area figure for the top):

![Gilrest layout](doc/img/layout_gilrest.png)

The front end sits in the upper row (bias, error amplifier, A1, divider), the negative-capacitance path and the pass array in the lower row (C_FB, A_N, pull-up, A2, pass array). The pins are on the macro's edges, in um from its lower-left corner:

| pin | layer | position |
|---|---|---|
| VIN | metal4 | bottom edge, x 254 to 288 (the pass array's source spine) |
| VOUT | metal4 | bottom edge, x 335.7 to 369.7 (the drain spine) |
| GND | metal5 | bottom edge, x 3.6 to 43.6 |
| VREF | metal5 | left edge, y 171.2 to 172.8 |
| IBIAS | metal3 | left edge, y 211.3 to 212.7 |

| port | direction | range |
|---|---|---|
| VIN | supply | 1.75 to 1.95 V, carries the converter ripple |
| VOUT | output | 1.5 V, 0 to 10 mA, 1 uF with 20 mOhm ESR behind 1 nH |
| VREF | input | 1.2 V |
| IBIAS | input | 2 uA sourced into the pin |
| GND | supply | 0 V |

## Results

All figures below come from one run, `make signoff JOBS=8` on 2026-12-25 at commit abb2ca1, which runs `signoff run signoff/gilrest.toml -j 8` (the command that CI runs, at the three locked corners: tt at 1.8 V and 27 C, ss_cold at 1.75 V and -40 C, ff_hot at 1.95 V and 85 C) and every block configuration beside it. Every whole-circuit bench simulates all nine blocks from their extracted layouts and the assembled wiring through gilrest_core's generated loads, so every figure is **extracted** unless it says **model**. The worst value over the corners that a row covers is given.

| figure | limit | result | bench | corners | from |
|---|---|---|---|---|---|
| worst PSR, 1 to 10 MHz, 10 mA | at most -40 dB | -58.2 dB | psr | all, VIN 1.8 and 1.95 V | extracted |
| the same on the whole extracted regulator | at most -40 dB | -58.0 dB | psr_top | all, VIN 1.8 V | extracted regulator |
| PSR gain over the peer at 5 MHz | at least 6 dB | 8.6 dB | peer | tt | extracted |
| PSR at 10 MHz (stretch) | at most -55 dB | -74.0 dB | psr | all | extracted |
| main-loop phase margin, 0 / 1 / 10 mA | at least 45 deg | 90.0 / 82.5 / 51.5 deg | loop | all | extracted |
| A_N local-loop margin | at least 45 deg | no unity crossing; peak loop gain -12.2 dB | anloop | all | extracted |
| start-up to within 1 %, timed from the start of the 10 us VIN ramp | at most 50 us | 41.2 us, and 44.2 us with mismatch | startup, nominal and 20 fixed-seed samples a corner | all | extracted |
| undershoot, 0 to 10 mA step | at most 40 mV | 15.4 mV | load_step | all | extracted |
| mean VOUT through the replay | 1.485 to 1.515 V | 1.4928 to 1.4931 V | regulate | all | extracted |
| peak deviation through the replay | at most 40 mV | 7.8 mV | regulate | tt | extracted |
| VOUT with mismatch, untrimmed, VIN 1.75 V | 1.4625 to 1.5375 V | 1.4853 to 1.4965 V | dc, 20 samples | all | extracted |
| quiescent current | at most 150 uA | 120.4 uA | iq | tt | extracted |
| quiescent current (stretch) | at most 80 uA | 120.4 uA, missed (three attempts reached 77 uA, not landed) | iq | tt | extracted |
| model PSR at 10 MHz against the transistors | at most 3 dB | 12.8 dB, missed (pending) | model | tt | model and extracted |

The whole extracted regulator (signoff/gilrest_top.toml) gives -59.23, -59.25 and -58.03 dB at tt, ss_cold and ff_hot, against -59.68, -59.56 and -58.20 dB from the models configuration at VIN 1.8 V: the leaves with generated wire loads read 0.2 to 0.45 dB better than the whole extraction.

The project's own rows hold the block budgets of the architecture, the design review's fixes and the fault cases. Seven of them are missed and stand in the pending list with their figures.

| budget | limit | result over the corners | bench | from |
|---|---|---|---|---|
| output noise density at 1 kHz, 10 mA | at most 250 nV/rtHz | 171 (ss_cold) to 224 (ff_hot), 192 at tt | noise | extracted, .noise estimate |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 30 uV | 20.8 to 27.8 | noise | extracted, .noise estimate |
| recovery after a 60 us short of VOUT | at most 50 us | 17.7 to 19.8 us | short | extracted |
| VIN ripple on a mirrored nb current, 1 to 10 MHz | at most 1 %/V | 0.37 %/V at ff_hot | bias_ripple | extracted block |
| VIN ripple on a mirrored pb current, 1 to 10 MHz | at most 1 %/V | 1.11 to 1.36 %/V, missed | bias_ripple | extracted block |
| gate pole, 10 mA | 1.5 to 3 MHz | 2.39 to 2.50 MHz | a2_gate | extracted |
| chain gain fb_amp to gate | 36 to 40 dB | 36.1 to 43.5 dB, missed at ss_cold | a2_gate | extracted |
| pass gm/gds at 10 mA, VSD = VIN - 1.5 V | at least 16 | 23.5 | pass_dev | extracted block |
| pass current, gate at 0.1 V | at least 70 mA | 97 mA at ss_cold | pass_dev | extracted block |
| A_N signed gain at 5 MHz | +2.6 to +3.2 | +2.92 to +2.98 | an_gain | extracted |
| VIN to an_out, an_in at AC ground, 1 to 10 MHz | at most 0.1 | 0.053 | an_gain | extracted |
| A2 shunt-feedback loop margin, 0 / 1 / 10 mA | at least 45 deg | 72.7 deg | a2_loop | extracted |
| A_N follower loop margin, all of C_FB on its output | at least 45 deg | 56.0 deg | an_loop | extracted |
| A_N positive loop, peak \|T\| over the sweep | at most -6 dB | -12.2 dB | anloop | extracted |
| gate error \|1 - gate/VIN\|, loop open, 0.1 to 10 MHz | at most 0.5 | 0.165 | vin_share | extracted |
| conductive gate error through A2 at 5 MHz | at most 0.05 | 0.044 (ff_hot) to 0.0502 (tt), missed at tt | vin_share | extracted |
| the same with mismatch, 20 fixed-seed samples at tt and ss_cold | at most 0.05 | 0.045 to 0.081 at tt, 0.046 to 0.078 at ss_cold, missed | vin_share | extracted |
| C_FB cancellation at 5 MHz, VIN 1.8 and 1.95 V | at least 0.9 | 1.05 (ff_hot) to 2.72 (ss_cold) | vin_share | extracted |
| the same, at most one | at most 1 | 1.05 to 2.72, missed at every corner | vin_share | extracted |
| PSR gain over the peer at 5 MHz, every corner, VIN 1.8 V | at least 6 dB | 6.15 (ff_hot), 6.25 (ss_cold), 8.59 (tt) | peer | extracted |
| A_N signed gain at 5 MHz with mismatch, 20 fixed-seed samples at tt | +2.6 to +3.2 | +2.86 to +3.04 | an_gain | extracted |
| the gain over the peer with mismatch, 20 fixed-seed samples a corner | at least 6 dB | 6.78 to 8.65 dB at tt, 1.60 to 8.64 at ss_cold, 5.29 to 6.28 at ff_hot, 22 of 60 under 6 | peer | extracted |
| VOUT with IBIAS absent, weak or late, no load | at most 1.515 V | 1.500 (ss_cold) to 1.595 V (ff_hot), missed at tt and ff_hot | ibias_absent | extracted |

The short bench also prints the current while VOUT is shorted: 97 mA at tt, 104 mA at ss_cold and 95 mA at ff_hot (no current limit, see the design review). The cancellation figure counts eo's and A2's quadrature share of the gate's VIN error as negative capacitance, so it reads above one where the gain over the peer still rises with C_FB (design notes).

Each block has its own analog configuration, which runs DRC, LVS and extraction on its layout and judges one row on the extracted netlist at tt, ss_cold and ff_hot. The assembled regulator has one too. Every one ends SIGNOFF PASS except the error amplifier's, which ends SIGNOFF OPEN on its gain at ss_cold (pending):

| configuration | block | row on the extracted block | planted layout fault |
|---|---|---|---|
| signoff/bias.toml | bias, its input diode and copies in one row with dummies, pb and pc chains on a well tied to VIN, and the switch that settle closes across pb's first filter section | a 2/1 nfet's current on nb, 1.8 to 2.2 uA | none |
| signoff/ota.toml | error amplifier, input pair common-centroid in two ABBA rows, folding sources and mirror interdigitated with dummies | gain with the output at A1's level, 20 to 24 dB (24.61 at ss_cold, pending) | none |
| signoff/a1.toml | A1 | current it sets in a copy of A2's input device, 6 to 13 uA | none |
| signoff/a2.toml | A2 with its cascoded input device | output pole into a 4 pF stand-in for the gate, 1.5 to 3 MHz | none |
| signoff/an.toml | A_N, degenerated unit devices in common-centroid rows with dummies | signed gain at 5 MHz into C_FB, 2.6 to 3.2 | none |
| signoff/cfb.toml | C_FB, MIM top plate on the gate, MOS capacitor on an_out | series capacitance at 5 MHz, 220 to 292 fF | C_FB's plates swapped, caught by LVS |
| signoff/pass.toml | pass array, four rows of 75 fingers of 10 um | current with the gate at 0.1 V, at least 70 mA | a row's gate strap missing, caught by LVS |
| signoff/pullup.toml | gate pull-up, bias-good and its inverse settle | IBIAS at which the pull-up lets go of the gate, 0.2 to 1.0 uA | none |
| signoff/fbdiv.toml | divider, five segments in common-centroid order with dummies, C_FF as six MIM units | fb/vout at DC, 0.8 within 0.2 % | the top resistor 36 um in the schematic only, caught by LVS |
| signoff/gilrest_top.toml | the assembled regulator, LVS against gilrest.spice and a LEF abstract | worst PSR 1 to 10 MHz at 10 mA and VIN 1.8 V on the whole extracted regulator, at most -40 dB | none |

`make wire-check`, which CI runs, extracts the top and the leaves and prints how far the loads written into gilrest_core are from the current extraction (0.00 fF at commit abb2ca1); `make wire-loads` writes them again. The assembled gate net holds 24 fF to ground and 1.3 fF to VIN beyond the leaves' own, and 0.03 fF to an_out past a grounded shield.

Block benches outside CI, at the crossings of the specification's ranges, are in [doc/crossings.md](doc/crossings.md). The layouts are pictured in doc/img.

Only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN: every miss is listed with its figure in [signoff/pending](signoff/pending).

## Model

model/gilrest.va writes each block as the admittances that its bench measures with every port held at the regulated operating point: the error amplifier, A1, A2 and A_N as transconductances with their poles, output and VIN admittances, the pass device as a square law matched to its gm and gds with C_GS, C_GD and C_P, C_FB, the divider with C_FF, and the output network. The bench `model` (tools/model_bench.py) finds the operating point at 10 mA, holds each block alone at it through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the error amplifier, A1 and A2 behind their local pb filters, as in gilrest_core), fits the parameters, compiles the model with OpenVAF and prints its PSR at 10 MHz beside the transistors' and its replay deviation. In the run above it gives -67.7 dB at tt against the transistors' -80.6 dB at 10 MHz, a null that its one-lag supply admittances do not hold, and -60.0 dB against -59.7 dB at 1 MHz; its replay deviation is 7.63 mV against 7.80 mV from regulate. `make model-records` runs the model's PSR sweeps at every corner and a 200 us replay into [doc/model_records.md](doc/model_records.md).

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, which draws its layouts again before the row reruns. In the run above all four were caught.

| fault | slip | caught by |
|---|---|---|
| an_inverting_input | A_N's input on eo, which the main loop inverts from the gate | psr_peer_5m, -4.5 dB at tt |
| an_input_gate_strap | in A_N's layout, one input unit's gate strap left off | an_gain, 3.23 to 3.27 |
| divider_dummy_splice | in the divider's layout, the right-hand dummy spliced into the bottom string, so beta is 5/6 | regulate, 1.4331 to 1.4334 V |
| ota_mirror_dummy | in the error amplifier's layout, the mirror's right-hand dummy wired as a third output unit | regulate, 1.4655 to 1.4761 V |

The analog configurations of C_FB, the pass array and the divider hold three more faults, each caught by LVS; the divider's is the former fault of the top resistor at 36 um in the schematic, which the models configuration no longer sees since it simulates the drawn divider.

## Set-up and use

The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. ngspice, Magic, Netgen, KLayout, OpenVAF, the SKY130 kit under `$PDK_ROOT` and Python 3 with its venv module (Debian's python3-venv) are needed too. `make deps` creates a virtual environment under build/venv and installs NumPy, pytest and matplotlib there, and every script of the project runs from it. On a fresh machine these two commands do all the set-up and the work:

```
make deps signoff    # gm/ID tables, the drawn layouts, then signoff run on every configuration in signoff/
make deps test       # the tests of the project's own measurements
```

While designing, one bench runs at one corner with `make sim BENCH=psr CORNER=tt`. `make layouts` draws the nine blocks and the assembled regulator into build/layout, `make wire-loads` writes the assembled wiring into gilrest_core and `make wire-check` compares it with the extraction, `make pictures` renders the layouts into doc/img, `make plots` draws the datasheet's curves from a sign-off run, `make datasheet` runs the datasheet's own benches, `make model-records` the model's long runs, `make crossings` the block benches at the crossings, `make tables` writes the gm/ID tables under build/gmid, and `make pending` prints the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, `gilrest_core` with its loop-break ports, and `gilrest` with five ports |
| layout/ | one Magic script a block, gilrest.tcl for the assembled regulator, and the drawing helpers they share |
| benches/ | plain ngspice decks and the shared fixture (supply, reference, bias, load and output network) |
| signoff/ | the configurations, the project's copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| model/ | the Verilog-A model and the netlist that wires its blocks |
| datasheet/ | the configuration of the datasheet's benches, outside CI |
| tools/ | gm/ID table sweep, phase margin over every crossing, settling time, the model's fit and records, plots, layout pictures, the assembled wire loads |
| tests/ | tests of the tools and of the bench measurements on circuits with known answers; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, crossings, model records, pictures |
