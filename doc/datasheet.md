# Gilrest datasheet

Gilrest is a 1.5 V low-dropout regulator for the pixel-readout and column-ADC supply of an image sensor, on the 1.8 V devices of SKY130. It runs from a DC-DC converter at 1.75 to 1.95 V and delivers up to 10 mA into a 1 uF off-chip capacitor. A non-inverting amplifier A_N (gain about +2.8) drives C_FB onto the pass gate, so the gate follows the converter's ripple from 1 to 10 MHz and the output rejects it. There is no trim, so every accuracy figure is untrimmed. The IP has no digital logic, so it has no logic testbench, no reset test and no OpenROAD flow.

These are engineering notes. Each figure names the run that made it and where it comes from:

- **extracted**: the whole circuit with A_N, C_FB, A2 and the pass array simulated from their extracted layouts and the bias, error amplifier, A1, gate pull-up and divider from their schematics;
- **model**: the Verilog-A model (model/gilrest.va) fitted at the same corner;
- **schematic**: a bench that holds no drawn block.

| run | command | date and revision |
|---|---|---|
| S | `signoff run signoff/gilrest.toml` (the sign-off that CI runs) | 2026-12-25, commit 3f0b161 |
| D | `make datasheet` (benches of datasheet/datasheet.toml, not in CI) | 2026-12-25, commit 3f0b161 with those benches |
| Q | `signoff sim signoff/gilrest.toml iq --corner ss_cold,ff_hot` | 2026-12-25, commit 3f0b161 |
| M | `make model-records` (doc/model_records.md) | 2026-12-25, commit 3a412f5, same circuits |
| X | `make crossings` (doc/crossings.md) | 2026-12-25, commit 34e509b, same circuits |

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | 1.75 to 1.95 V from the DC-DC converter, with its ripple |
| VOUT | output | 1.5 V, 0 to 10 mA |
| VREF | input | 1.2 V reference, through up to 10 kOhm |
| IBIAS | input | 2 uA sourced into the pin |
| GND | supply | 0 V |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.75 | 1.8 | 1.95 | V |
| load current | 0 | | 10 | mA |
| output capacitor (ESR 20 mOhm, bond 1 nH) | | 1 | | uF |
| junction temperature | -40 | 27 | 85 | C |
| VREF | | 1.2 | | V |
| IBIAS | | 2 | | uA |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.75 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 85 C, res and cap low). Min and max below are the least and greatest over these three corners, and typ is tt. A dash means the figure is stated at tt only.

## Electrical characteristics

### DC

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| VOUT, no load | nominal devices | 1.4983 | 1.5004 | 1.5075 | V | Q and S (iq bench), extracted |
| VOUT, untrimmed, with mismatch | VIN 1.75 V, 10 mA, 20 samples a corner | 1.4648 | | 1.5018 | V | S (dc), extracted |
| VOUT through the replay, mean | 2 to 10 mA readout load, 40 mVpp ripple | 1.4901 | 1.4920 | 1.4941 | V | S (regulate), extracted |
| quiescent current | no load, IBIAS's 2 uA included | 114.0 | 120.0 | 126.9 | uA | Q and S (iq), extracted |
| dropout | 10 mA, VOUT 1 % below its value at VIN 1.8 V | 31.8 | 32.8 | 36.2 | mV | D (ds_dropout), extracted |
| load regulation | 0 to 10 mA | -18.0 | -8.8 | -4.4 | mV | D (ds_load), extracted |
| line regulation | VIN 1.75 to 1.95 V, 10 mA | 0.23 | 0.45 | 0.98 | mV/V | D (ds_line), extracted |

### Supply rejection, 10 mA

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| PSR, worst from 1 to 10 MHz | VIN 1.8 and 1.95 V | -73.6 | -64.2 | -60.4 | dB | S (psr), extracted |
| PSR at 10 MHz | | -70.6 | -69.7 | -68.4 | dB | S (psr), extracted |
| PSR at 10 MHz | | -70.3 | -69.4 | -68.6 | dB | M, model |
| gain over the peer at 5 MHz | VIN 1.8 V | 5.08 | 6.63 | 8.92 | dB | S (peer), extracted |
| gain over the peer at 5 MHz, mismatch | tt, 20 samples | -14.4 | | 27.0 | dB | S (peer), extracted |
| C_FB cancellation at 5 MHz | VIN 1.8 and 1.95 V | 0.71 | 0.78 | 0.97 | | S (vin_share), extracted |

The peer is the same extracted circuit with C_FB's top plate on ground. The gain over the peer is 6.63 dB at tt, 8.92 dB at ss_cold and 5.08 dB at ff_hot, which misses the 6 dB that the project holds at every corner. Under mismatch at tt it spreads widely, because A_N's gain spreads from 1.8 to 12.0 (finding R30 of the design review).

### Dynamics

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| main-loop phase margin | 0 mA | 90.0 | 90.1 | 90.4 | deg | S (loop), extracted |
| main-loop phase margin | 1 mA | 87.6 | 88.2 | 88.7 | deg | S (loop), extracted |
| main-loop phase margin | 10 mA | 66.1 | 74.3 | 80.2 | deg | S (loop), extracted |
| start-up to within 1 % | VIN, VREF, IBIAS ramp in 10 us, 150 Ohm | 32.3 | 32.8 | 32.8 | us | S (startup), extracted |
| start-up inrush into the 1 uF | same | 80.5 | 81.7 | 89.1 | mA | D (ds_inrush), extracted |
| undershoot | 0 to 10 mA in 100 ns | 4.7 | 9.1 | 18.3 | mV | S (load_step), extracted |
| peak deviation through the replay | 20 us replay | | 8.7 | | mV | S (regulate), extracted |
| peak deviation through the replay | 200 us replay, after 40 us | 6.2 | 8.4 | 10.5 | mV | M, model |

### Noise

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| output noise | 10 Hz to 100 kHz, 10 mA | 115.5 | 127.4 | 141.7 | uV rms | D (ds_noise), extracted |
| noise density | 1 kHz, 10 mA | 1144 | 1259 | 1400 | nV/rtHz | D (ds_noise), extracted |
| part of it from the poly resistors | same band | 7.5 | 8.4 | 9.0 | uV rms | D (ds_noise), extracted |

Noise is an estimate from `.noise`, because ngspice's devices are silent in transient. A second `.noise` run sums the 81 res_high_po segments' own contributions, which shows that the poly resistors make noise (0.4 % of the noise power). The error amplifier's transistors give 98.5 to 98.9 % of it, almost all flicker noise.

## Curves

Supply rejection from 100 kHz to 100 MHz against the peer, at the three corners:

![PSR against the peer](img/psr_peer.png)

Main loop gain and phase at 0, 1 and 10 mA, tt:

![Loop gain](img/loop_gain.png)

Start-up, load step and the 20 us replay:

![Start-up](img/startup.png)
![Load step](img/load_step.png)
![Replay](img/replay.png)

The curves are drawn by `make plots` (tools/plots.py) from the folder that `signoff run signoff/gilrest.toml` leaves, so they come from the extracted circuit of run S's revision. The drawn blocks are pictured by `make pictures`:

| A_N | C_FB | A2 | pass array |
|---|---|---|---|
| ![A_N](img/layout_an.png) | ![C_FB](img/layout_cfb.png) | ![A2](img/layout_a2.png) | ![pass](img/layout_pass.png) |

## Limits of these figures

- The figures come from three corners and, for mismatch, 20 fixed-seed samples at tt or at each corner where stated. Crossings of the ranges (ss hot, ff cold, res and cap opposite to the process) are in doc/crossings.md, where the pass device's gm/gds falls to 14.5 at ff, 85 C, 1.75 V.
- With IBIAS held weak (0.6 to 0.9 uA) through start-up, VOUT overshoots to 1.532 V at tt and 1.572 V at ff_hot. With IBIAS absent the pass device stays off.
- The curves of the load step and the replay show spikes of 0.2 to 2 mV in VOUT while the inputs are steady. They were seen in the plots and not investigated, and they can set the replay's peak figure.
- Below about 600 kHz at tt, and near 250 kHz at ss_cold, the peer rejects the ripple better than Gilrest (about -80 against -75 dB).
