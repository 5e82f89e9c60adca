# Gilrest datasheet

Gilrest is a 1.5 V low-dropout regulator for the pixel-readout and column-ADC supply of an image sensor, on the 1.8 V devices of SKY130. It runs from a DC-DC converter at 1.75 to 1.95 V and delivers up to 10 mA into a 1 uF off-chip capacitor. A non-inverting amplifier A_N (gain about +2.95) drives C_FB onto the pass gate, so the gate follows the converter's ripple from 1 to 10 MHz and the output rejects it. There is no trim, so every accuracy figure is untrimmed. The IP has no digital logic, so it has no logic testbench, no reset test and no OpenROAD flow.

These are engineering notes. Each figure names the run that made it and where it comes from:

- **extracted**: the whole circuit with all nine blocks simulated from their extracted layouts, and the assembled wiring between them from the capacitances that tools/wire_loads.py writes into gilrest_core from the whole regulator's extraction;
- **extracted regulator**: the whole regulator extracted as one layout (signoff/gilrest_top.toml);
- **model**: the Verilog-A model (model/gilrest.va) fitted at the same corner.

| run | command | date and revision |
|---|---|---|
| S | `signoff run signoff/gilrest.toml -j 8` (the sign-off that CI runs), from `make signoff JOBS=8` | 2026-12-25, commit abb2ca1 |
| T | `signoff run signoff/gilrest_top.toml -j 1` (the whole extracted regulator, in CI), from the same `make signoff` | 2026-12-25, commit abb2ca1 |
| D | `make datasheet JOBS=6` (benches of datasheet/datasheet.toml, not in CI) | 2026-12-25, the circuits of commit abb2ca1 |
| Q | `signoff sim signoff/gilrest.toml iq` at ss_cold and ff_hot | 2026-12-25, the circuits of commit abb2ca1 |
| M | `make model-records` (doc/model_records.md) | 2026-12-25, commit dbcd46a, the first release's circuits (7cdde84); not rerun |
| X | `make crossings` (doc/crossings.md) | 2026-12-25, commit abb2ca1 |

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
| VOUT, no load | nominal devices | 1.4966 | 1.4996 | 1.5075 | V | D (ds_load), extracted |
| VOUT, untrimmed, with mismatch | VIN 1.75 V, 10 mA, 20 samples a corner | 1.4853 | | 1.4965 | V | S (dc), extracted |
| VOUT through the replay, mean | 2 to 10 mA readout load, 40 mVpp ripple | 1.4928 | 1.4928 | 1.4931 | V | S (regulate), extracted |
| quiescent current | no load, IBIAS's 2 uA included | 112.6 | 120.4 | 128.1 | uA | Q and S (iq), extracted |
| dropout | 10 mA, VOUT 1 % below its value at VIN 1.8 V | 32.3 | 32.5 | 35.8 | mV | D (ds_dropout), extracted |
| load regulation | 0 to 10 mA | -15.0 | -7.2 | -3.7 | mV | D (ds_load), extracted |
| line regulation | VIN 1.75 to 1.95 V, 10 mA | 1.16 | 1.56 | 2.30 | mV/V | D (ds_line), extracted |

### Supply rejection, 10 mA

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| PSR, worst from 1 to 10 MHz | VIN 1.8 and 1.95 V | -61.7 | -59.7 | -58.2 | dB | S (psr), extracted |
| PSR, worst from 1 to 10 MHz | VIN 1.8 V | -59.2 | -59.2 | -58.0 | dB | T (psr_top), extracted regulator |
| PSR at 10 MHz | | -82.2 | -80.6 | -74.0 | dB | S (psr), extracted |
| PSR at 10 MHz | first release's circuits | -68.7 | -67.3 | -66.0 | dB | M, model |
| gain over the peer at 5 MHz | VIN 1.8 V | 6.15 | 8.59 | 8.59 | dB | S (peer), extracted |
| gain over the peer at 5 MHz, mismatch | 20 samples a corner | 1.60 | | 8.65 | dB | S (peer), extracted |
| C_FB cancellation at 5 MHz | VIN 1.8 and 1.95 V | 1.05 | 1.52 | 2.72 | | S (vin_share), extracted |
| A_N signed gain at 5 MHz, mismatch | tt, 20 samples | 2.86 | | 3.04 | | S (an_gain), extracted |

The peer is the same extracted circuit with C_FB's top plate on ground. The gain over the peer is 8.59 dB at tt, 6.25 dB at ss_cold and 6.15 dB at ff_hot, with C_FB sized after assembly for the worst corner. Under mismatch the 20 samples at tt hold (6.78 to 8.65 dB), while ss_cold (1.60 to 8.64 dB) and ff_hot (5.29 to 6.28 dB) have samples under 6 dB. The cancellation figure counts eo's and A2's quadrature share of the gate's VIN error as negative capacitance, so it reads above one at every corner while the gain over the peer still rises with C_FB. A_N's units are degenerated by matched poly resistors, so its gain holds within 2.86 to 3.04 under mismatch (finding R30 of the design review).

### Dynamics

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| main-loop phase margin | 0 mA | 90.0 | 90.1 | 90.3 | deg | S (loop), extracted |
| main-loop phase margin | 1 mA | 82.5 | 87.3 | 88.7 | deg | S (loop), extracted |
| main-loop phase margin | 10 mA | 51.5 | 62.9 | 72.6 | deg | S (loop), extracted |
| start-up to within 1 % | VIN, VREF, IBIAS ramp in 10 us, 150 Ohm, timed from the start of the ramp | 37.5 | 39.3 | 41.2 | us | S (startup), extracted |
| start-up to within 1 %, mismatch | the same, 20 samples a corner | 36.1 | | 44.2 | us | S (startup), extracted |
| undershoot | 0 to 10 mA in 100 ns | 4.2 | 7.5 | 15.4 | mV | S (load_step), extracted |
| peak deviation through the replay | 20 us replay | | 7.8 | | mV | S (regulate), extracted |
| short-circuit current | VOUT through 50 mOhm to ground, from 10 mA | 95.0 | 97.1 | 104.3 | mA | S (short), extracted |
| recovery after the short | until VOUT stays within 1 % | 17.7 | | 19.8 | us | S (short), extracted |
| peak deviation through the replay | 200 us replay, after 40 us | 6.2 | 8.4 | 10.5 | mV | M, model |

The pull-up holds the pass device off until bias-good rises. Until then the pull-up's settle output closes a switch across the first section of the bias's pb filter, so that pb settles faster and bias-good releases the gate about 5 us after the VIN ramp at ss_cold.

### Noise

| parameter | conditions | min | typ | max | unit | run, from |
|---|---|---|---|---|---|---|
| output noise | 10 Hz to 100 kHz, 10 mA | 20.8 | 23.8 | 27.8 | uV rms | S (noise), extracted |
| noise density | 1 kHz, 10 mA | 171 | 192 | 224 | nV/rtHz | S (noise), extracted |

Noise is an estimate from `.noise`, because ngspice's devices are silent in transient. The bench's second `.noise` run keeps each device's integrated noise, and tools/noise_share.py sums the error amplifier's devices and the res_high_po segments from it. The error amplifier gives 59 to 62 % of the band's noise power and the poly resistors 14 to 15 %, the rest mostly the bias diode and A1's input device. Before this release the error amplifier's flicker gave 98.5 % of 127 uV rms.

## Curves

Supply rejection from 100 kHz to 100 MHz against the peer, at the three corners:

![PSR against the peer](img/psr_peer.png)

Main loop gain and phase at 0, 1 and 10 mA, tt:

![Loop gain](img/loop_gain.png)

Start-up, load step and the 20 us replay:

![Start-up](img/startup.png)
![Load step](img/load_step.png)
![Replay](img/replay.png)

The curves are drawn by `make plots` (tools/plots.py) from the folder that run S left. The assembled regulator and its blocks are pictured by `make pictures`:

![Gilrest](img/layout_gilrest.png)

| bias | error amplifier | A1 | A2 | divider |
|---|---|---|---|---|
| ![bias](img/layout_bias.png) | ![OTA](img/layout_ota.png) | ![A1](img/layout_a1.png) | ![A2](img/layout_a2.png) | ![divider](img/layout_fbdiv.png) |

| A_N | C_FB | pass array | pull-up |
|---|---|---|---|
| ![A_N](img/layout_an.png) | ![C_FB](img/layout_cfb.png) | ![pass](img/layout_pass.png) | ![pull-up](img/layout_pullup.png) |

## Limits of these figures

- The figures come from three corners and, for mismatch, 20 fixed-seed samples at tt or at each corner where stated. Crossings of the ranges (ss hot, ff cold, res and cap opposite to the process) are in doc/crossings.md (run X), where the pass device's gm/gds falls to 14.5 at ff, 85 C, 1.75 V and the gain over the peer to 5.60 dB at ff cold.
- With IBIAS held weak (0.6 to 1.5 uA), A2 cannot lift the gate to the no-load level, and VOUT climbs to 1.526 V at tt and 1.595 V at ff_hot within 200 us (run S). With IBIAS absent the pass device stays off.
- After an upward load step A_N clips for several microseconds, and while it recovers the ripple's crests bring it back with spikes of 0.2 to 0.9 mV on VOUT. The negative capacitance is absent while A_N clips (design notes).
- Below about 1.5 MHz at ss_cold the peer rejects the ripple up to about 1.5 dB better than Gilrest (near 700 kHz in the curves above); at tt and ff_hot the two agree within about 1 dB below 1 MHz.
- At tt the PSR has a null near 8.5 MHz (about -93 dB), which the model does not hold (pending row model_psr).
- Above about 20 MHz the peer rejects slightly better than Gilrest, by up to 4 dB at 100 MHz, where A_N lags most.
