# Gilrest

Gilrest is a 1.5 V low-dropout regulator IP on SKY130 for the pixel-readout and column-ADC supply of an image sensor. It runs from a DC-DC converter at 1.75 to 1.95 V, delivers up to 10 mA into a 1 uF off-chip capacitor, and rejects the converter's ripple from 1 to 10 MHz on about 110 uA of quiescent current. A usual LDO loses rejection above its error amplifier's pole, because the pass gate follows only part of the ripple. Gilrest adds a negative capacitance at the pass gate: a non-inverting amplifier A_N (gain about +2.8) drives a MIM capacitor C_FB whose top plate is on the gate, which cancels most of the gate-drain and parasitic capacitance that holds the gate back.

This is the first cut. Every block is transistor-level SPICE on the 1.8 V devices of the kit, and nothing is drawn yet.

## Block diagram

```
                        VIN feeds every block and the pass source
        +-----+       +-----+      +-----+            +--------+
VREF -->|+    |       |     |      |     |    gate    |  pass  |
        | OTA |--eo-->| A1  |-a1o->| A2  |-----+----->|  PMOS  |--+--> VOUT
  fb -->|-    |       | inv |      | non |     |      +--------+  |
        +-----+       +-----+      +-----+     |                  |
           ^                                   +--> A_N (+2.8)    |
           |                                          |           |
           |                          gate <--||------+ an_out    |
           |                                 C_FB 0.16 pF         |
           +------------ fb <---- divider 60k/240k with C_FF <----+
IBIAS --> bias: mirrors with RC filters --> every block
gate pull-up (under 1 uA) holds the pass device off with no bias
```

| port | direction | range |
|---|---|---|
| VIN | supply | 1.75 to 1.95 V, carries the converter ripple |
| VOUT | output | 1.5 V, 0 to 10 mA, 1 uF with 20 mOhm ESR behind 1 nH |
| VREF | input | 1.2 V |
| IBIAS | input | 2 uA sourced into the pin |
| GND | supply | 0 V |

## Results

All figures below come from one run of `signoff run signoff/gilrest.toml` (the command CI runs) on the schematic netlists, at tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C) and ff_hot (1.95 V, 85 C). Nothing is extracted yet and the model is not built, so no figure comes from a layout or the model. The worst value over the corners that a row covers is given.

| figure | limit | result | bench | corners |
|---|---|---|---|---|
| worst PSR, 1 to 10 MHz, 10 mA | at most -40 dB | -64.3 dB | psr | all, VIN 1.8 and 1.95 V |
| PSR gain over the peer at 5 MHz | at least 6 dB | 8.4 dB | peer | tt |
| PSR at 10 MHz (stretch) | at most -55 dB | -71.7 dB | psr | all |
| main-loop phase margin, 0 / 1 / 10 mA | at least 45 deg | 90.1 / 89.5 / 70.3 deg | loop | all |
| A_N local-loop margin | at least 45 deg | no unity crossing (loop gain -16 dB or less at 5 MHz) | anloop | all |
| start-up to within 1 % | at most 50 us | 30.1 us | startup | all |
| undershoot, 0 to 10 mA step | at most 40 mV | 16.8 mV | load_step | all |
| mean VOUT through the replay | 1.485 to 1.515 V | 1.4934 V | regulate | all |
| peak deviation through the replay | at most 40 mV | 6.9 mV | regulate | tt |
| VOUT with mismatch, untrimmed, VIN 1.75 V | 1.4625 to 1.5375 V | 1.4672 to 1.5025 V | dc, 20 samples | all |
| quiescent current | at most 150 uA | 112.9 uA | iq | tt |
| quiescent current (stretch) | at most 80 uA | 112.9 uA, missed | iq | tt |
| model PSR against the transistors | at most 3 dB | not built | model | tt |

The project's own rows hold the block budgets of the architecture and the design review. Three of them are missed at a corner and stand in the pending list.

| budget | limit | result over the corners | bench |
|---|---|---|---|
| VIN ripple on a mirrored bias current, 1 to 10 MHz | at most 1 %/V | 0.39 %/V at ff_hot | bias_ripple |
| gate pole, 10 mA | 1.5 to 3 MHz | 2.83 to 3.27 MHz, missed at ss_cold | a2_gate |
| chain gain fb_amp to gate | 36 to 40 dB | 35.9 to 43.4 dB, missed at ss_cold and ff_hot | a2_gate |
| pass gm/gds at 10 mA | at least 16 | 23.5 | pass_dev |
| pass current, gate at 0.1 V | at least 70 mA | 97 mA at ss_cold | pass_dev |
| A_N signed gain at 5 MHz | +2.6 to +3.2 | +2.81 to +2.82 | an_gain |
| VIN to an_out, an_in at AC ground, 1 to 10 MHz | at most 0.1 | 0.015 | an_gain |
| gate error \|1 - gate/VIN\|, loop open, 0.1 to 10 MHz | at most 0.5 | 0.066 | vin_share |
| conductive gate error through A2 at 5 MHz | at most 0.05 at tt | 0.028 | vin_share |
| C_FB cancellation at 5 MHz | at least 0.9 at tt, at most 1 everywhere | 0.94 at tt, 1.09 at ss_cold (missed), 0.85 at ff_hot | vin_share |

Only SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN: every miss is listed with its figure in [signoff/pending](signoff/pending), which also lists the parts not built yet (model, layouts, planted faults, datasheet).

## Set-up and use

The sign-off command `signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with NumPy are needed too. On a fresh machine these two commands do all the set-up and the work:

```
make deps signoff    # gm/ID tables, then signoff run on every configuration in signoff/
make deps test       # the tests of the project's own measurements
```

While designing, one bench runs at one corner with `make sim BENCH=psr CORNER=tt`. `make tables` writes the gm/ID tables under build/gmid, and `make pending` prints the list of open items.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, `gilrest_core` with its loop-break ports, and `gilrest` with five ports |
| benches/ | plain ngspice decks and the shared fixture (supply, reference, bias, load and output network) |
| signoff/ | the configuration, the project's copy of the locked limits and the pending list |
| tools/ | gm/ID table sweep, phase margin over every crossing, settling time |
| tests/ | tests of the tools and of the bench measurements on circuits with known answers |
| doc/ | design review and design notes |
