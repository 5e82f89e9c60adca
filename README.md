# Gilrest

Gilrest is a 1.5 V low-dropout regulator IP on SKY130 for the pixel-readout and column-ADC supply of an image sensor. It runs from a DC-DC converter at 1.75 to 1.95 V, delivers up to 10 mA into a 1 uF off-chip capacitor, and rejects the converter's ripple from 1 to 10 MHz on 120 uA of quiescent current (tt), with 192 nV/rtHz of output noise at 1 kHz. A usual LDO loses rejection above its error amplifier's pole, because the pass gate follows only part of the ripple. Gilrest adds a negative capacitance at the pass gate: a non-inverting amplifier A_N (gain about +2.95) drives C_FB, whose top plate is on the gate, and so cancels most of the gate-drain and parasitic capacitance that holds the gate back.

Every block is transistor-level SPICE on the 1.8 V devices of the kit. The negative-capacitance path (A_N, C_FB, A2 and the pass array) is drawn in Magic from the scripts in layout/ and is simulated from its extracted netlist in every whole-circuit bench; the bias, the error amplifier (OTA), A1, the gate pull-up and the feedback divider are simulated from their schematics. A Verilog-A model, fitted from the blocks at each corner, agrees with the transistors' PSR at 10 MHz within 0.8 dB. The IP has no digital logic, so there is no logic testbench, no reset test and no OpenROAD flow. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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
           |                             MIM 1.2 pF in series     |
           |                             with a 0.35 pF MOS cap   |
           |                             (C_FB, about 0.27 pF)    |
           +------------ fb <---- divider 30k/120k with C_FF <----+
                                  (10 uA, C_FF 2.6 pF)
IBIAS --> bias: mirrors with RC filters --> every block
gate pull-up, released by bias-good: holds the pass device off while IBIAS is absent
```

Drawn and extracted: A_N, C_FB, A2, pass. Schematic: bias, OTA, A1, pull-up, divider.

| port | direction | range |
|---|---|---|
| VIN | supply | 1.75 to 1.95 V, carries the converter ripple |
| VOUT | output | 1.5 V, 0 to 10 mA, 1 uF with 20 mOhm ESR behind 1 nH |
| VREF | input | 1.2 V |
| IBIAS | input | 2 uA sourced into the pin |
| GND | supply | 0 V |

## Results

All figures below come from one run, `signoff run signoff/gilrest.toml -j 8` on 2026-12-25 at commit 31c04d9 (the command that CI runs, at the three locked corners: tt at 1.8 V and 27 C, ss_cold at 1.75 V and -40 C, ff_hot at 1.95 V and 85 C). It ended with every locked row met and the project's rows below pending, so CI reads it as SIGNOFF OPEN. The worst value over the corners that a row covers is given.

Where a figure comes from: **model** means the Verilog-A model, **extracted** means the drawn path (A_N, C_FB, A2 and the pass array) is simulated from its extracted layout and the other blocks from their schematics, which is every whole-circuit bench; **extracted block** means the bench holds only drawn blocks; **schematic** means the bench holds a block that is not drawn.

| figure | limit | result | bench | corners | from |
|---|---|---|---|---|---|
| worst PSR, 1 to 10 MHz, 10 mA | at most -40 dB | -57.1 dB | psr | all, VIN 1.8 and 1.95 V | extracted |
| PSR gain over the peer at 5 MHz | at least 6 dB | 9.6 dB | peer | tt | extracted |
| PSR at 10 MHz (stretch) | at most -55 dB | -61.7 dB | psr | all | extracted |
| main-loop phase margin, 0 / 1 / 10 mA | at least 45 deg | 90.0 / 86.9 / 48.3 deg | loop | all | extracted |
| A_N local-loop margin | at least 45 deg | no unity crossing; peak loop gain -7.6 dB | anloop | all | extracted |
| start-up to within 1 % | at most 50 us | 41.2 us | startup | all | extracted |
| undershoot, 0 to 10 mA step | at most 40 mV | 16.3 mV | load_step | all | extracted |
| mean VOUT through the replay | 1.485 to 1.515 V | 1.4928 to 1.4933 V | regulate | all | extracted |
| peak deviation through the replay | at most 40 mV | 7.8 mV | regulate | tt | extracted |
| VOUT with mismatch, untrimmed, VIN 1.75 V | 1.4625 to 1.5375 V | 1.4866 to 1.4978 V | dc, 20 samples | all | extracted |
| quiescent current | at most 150 uA | 120.4 uA | iq | tt | extracted |
| quiescent current (stretch) | at most 80 uA | 120.4 uA, missed (three attempts reached 77 uA, not landed) | iq | tt | extracted |
| model PSR at 10 MHz against the transistors | at most 3 dB | 0.03 dB | model | tt | model and extracted |

The project's own rows hold the block budgets of the architecture, the design review's fixes and the fault cases. Eight of them are missed and stand in the pending list with their figures.

| budget | limit | result over the corners | bench | from |
|---|---|---|---|---|
| output noise density at 1 kHz, 10 mA | at most 250 nV/rtHz | 165 (ss_cold) to 231 (ff_hot), 192 at tt | noise | extracted, .noise estimate |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 30 uV | 20.0 to 28.3 | noise | extracted, .noise estimate |
| recovery after a 60 us short of VOUT | at most 50 us | 17.7 to 19.8 us | short | extracted |
| VIN ripple on a mirrored bias current, 1 to 10 MHz | at most 1 %/V | 0.37 %/V at ff_hot | bias_ripple | schematic |
| gate pole, 10 mA | 1.5 to 3 MHz | 2.32 to 2.49 MHz | a2_gate | extracted |
| chain gain fb_amp to gate | 36 to 40 dB | 35.8 to 43.9 dB, missed at ff_hot and ss_cold | a2_gate | extracted |
| pass gm/gds at 10 mA, VSD = VIN - 1.5 V | at least 16 | 23.5 | pass_dev | extracted block |
| pass current, gate at 0.1 V | at least 70 mA | 97 mA at ss_cold | pass_dev | extracted block |
| A_N signed gain at 5 MHz | +2.6 to +3.2 | +2.92 to +2.98 | an_gain | extracted (bias from schematic) |
| VIN to an_out, an_in at AC ground, 1 to 10 MHz | at most 0.1 | 0.052 | an_gain | extracted (bias from schematic) |
| A2 shunt-feedback loop margin, 0 / 1 / 10 mA | at least 45 deg | 70.0 deg | a2_loop | extracted |
| A_N follower loop margin, all of C_FB on its output | at least 45 deg | 55.6 deg | an_loop | extracted (bias from schematic) |
| A_N positive loop, peak \|T\| over the sweep | at most -6 dB | -7.6 dB at ss_cold | anloop | extracted |
| gate error \|1 - gate/VIN\|, loop open, 0.1 to 10 MHz | at most 0.5 | 0.110 | vin_share | extracted |
| conductive gate error through A2 at 5 MHz | at most 0.05 | 0.007 (tt), 0.022 (ff_hot), 0.166 (ss_cold), missed at ss_cold | vin_share | extracted |
| the same with mismatch, 20 fixed-seed samples at tt and ss_cold | at most 0.05 | 0.0014 to 0.015 at tt, 0.109 to 0.262 at ss_cold, missed at ss_cold | vin_share | extracted |
| C_FB cancellation at 5 MHz, VIN 1.8 and 1.95 V | 0.9 to 1 | 0.85 (ff_hot, 1.8 V) to 1.54 (ss_cold, 1.8 V), missed at ff_hot and ss_cold | vin_share | extracted |
| PSR gain over the peer at 5 MHz, every corner, VIN 1.8 V | at least 6 dB | 5.9 (ff_hot) to 9.6 dB (tt), missed at ff_hot | peer | extracted |
| A_N signed gain at 5 MHz with mismatch, 20 fixed-seed samples at tt | +2.6 to +3.2 | +2.85 to +3.04 | an_gain | extracted (bias from schematic) |
| the gain over the peer with mismatch, 20 fixed-seed samples a corner | at least 6 dB | 7.9 to 14.2 dB at tt, 2.3 to 13.1 at ss_cold, 5.3 to 7.5 at ff_hot, 20 of 60 under 6 | peer | extracted |
| VOUT with IBIAS absent, weak or late, no load | at most 1.515 V | 1.499 (ss_cold) to 1.600 V (ff_hot), missed at tt and ff_hot | ibias_absent | extracted |

The short bench also prints the current while VOUT is shorted: 97 mA at tt, 104 mA at ss_cold and 95 mA at ff_hot (no current limit, see the design review).

Each drawn block has its own analog configuration, which runs Magic's DRC, Netgen's LVS and extraction on its layout and judges one row on the extracted netlist at tt, ss_cold and ff_hot:

| configuration | block | row on the extracted block | planted layout fault |
|---|---|---|---|
| signoff/an.toml | A_N, degenerated unit devices in common-centroid rows with dummies | signed gain at 5 MHz into C_FB, 2.6 to 3.2 | none |
| signoff/cfb.toml | C_FB, MIM top plate on the gate, MOS capacitor on an_out | series capacitance at 5 MHz, 220 to 292 fF | C_FB's plates swapped, caught by LVS |
| signoff/a2.toml | A2 with its cascoded input device | output pole into a 4 pF stand-in for the gate, 1.5 to 3 MHz | none |
| signoff/pass.toml | pass array, four rows of 75 fingers of 10 um, gate strapped at both ends of the fingers | current with the gate at 0.1 V, at least 70 mA | a row's gate strap missing, caught by LVS |

Block benches outside CI, at the crossings of the specification's ranges, are in [doc/crossings.md](doc/crossings.md); they were made with the first release's front end and have not been rerun since. The layouts are pictured in doc/img.

Only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN: every miss is listed with its figure in [signoff/pending](signoff/pending).

## Model

model/gilrest.va writes each block as the admittances that its bench measures with every port held at the regulated operating point: the error amplifier, A1, A2 and A_N as transconductances with their poles, output and VIN admittances, the pass device as a square law matched to its gm and gds with C_GS, C_GD and C_P, C_FB, the divider with C_FF, and the output network. The bench `model` (tools/model_bench.py) finds the operating point at 10 mA, holds each block alone at it through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the parameters, compiles the model with OpenVAF and prints its PSR at 10 MHz beside the transistors' and its replay deviation (7.64 mV at tt, against 7.80 mV from regulate, in the run above). `make model-records` runs the model's PSR sweeps at every corner and a 200 us replay into [doc/model_records.md](doc/model_records.md).

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project. In the clean-clone run of .ci/run at commit 8e41b75 (the circuits of the run above) all three were caught.

| fault | slip | caught by |
|---|---|---|
| an_inverting_input | A_N's input on eo, which the main loop inverts from the gate | psr_peer_5m, -2.8 dB at tt |
| divider_top_resistor | the divider's top resistor 36 um long instead of 30, VOUT near 1.55 V; the model's VOUT moves with it | regulate, 1.5506 to 1.5511 V |
| an_input_gate_strap | in A_N's layout, one input unit's gate strap left off | an_gain, 3.23 to 3.27 |

The analog configurations of C_FB and the pass array hold two more layout faults, each caught by LVS.

## Set-up and use

The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. ngspice, Magic, Netgen, KLayout, OpenVAF, the SKY130 kit under `$PDK_ROOT` and Python 3 with its venv module (Debian's python3-venv) are needed too. `make deps` creates a virtual environment under build/venv and installs NumPy, pytest and matplotlib there, and every script of the project runs from it. On a fresh machine these two commands do all the set-up and the work:

```
make deps signoff    # gm/ID tables, the drawn layouts, then signoff run on every configuration in signoff/
make deps test       # the tests of the project's own measurements
```

While designing, one bench runs at one corner with `make sim BENCH=psr CORNER=tt`. `make layouts` draws the four blocks into build/layout, `make pictures` renders their pictures into doc/img, `make plots` draws the datasheet's curves from a sign-off run, `make datasheet` runs the datasheet's own benches, `make model-records` the model's long runs, `make crossings` the block benches at the crossings, `make tables` writes the gm/ID tables under build/gmid, and `make pending` prints the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, `gilrest_core` with its loop-break ports, and `gilrest` with five ports |
| layout/ | one Magic script a drawn block (an, cfb, a2, pass) and the drawing helpers they share |
| benches/ | plain ngspice decks and the shared fixture (supply, reference, bias, load and output network) |
| signoff/ | the configurations, the project's copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| model/ | the Verilog-A model and the netlist that wires its blocks |
| datasheet/ | the configuration of the datasheet's benches, outside CI |
| tools/ | gm/ID table sweep, phase margin over every crossing, settling time, the model's fit and records, plots, layout pictures |
| tests/ | tests of the tools and of the bench measurements on circuits with known answers; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, crossings, model records, pictures |
