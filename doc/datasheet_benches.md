# Datasheet benches

Gilrest's datasheet states a few figures that the specification does not bind: dropout, load and line regulation and output noise. They come from four benches of their own, listed in datasheet/datasheet.toml, which CI does not run. That configuration holds the three locked corners, the sign-off configuration's `[spice]` settings and the same four drawn blocks, so every bench simulates A_N, C_FB, A2 and the pass array from their extracted layouts and the bias, OTA, A1, pull-up and divider from their schematics. In the README's terms every figure below is extracted. The configuration has no rows, so signoff judges none of these figures and only prints them.

This note is a draft for the datasheet, not the datasheet itself.

## Figures

All values come from one run, `make datasheet` on 2026-12-25 at commit 7cdde84. It runs `signoff sim datasheet/datasheet.toml ds_dropout ds_load ds_line ds_noise --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet` and leaves each run in build/datasheet/spec/BENCH/CORNER. The corners are tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C) and ff_hot (1.95 V, 85 C). VIN is the corner's own except where the definition sets it.

| figure | bench | definition | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| dropout | ds_dropout | VIN - VOUT at the pins, 10 mA, where VOUT has fallen 1 % below its value at VIN 1.8 V | 32.8 | 31.8 | 36.2 | mV |
| VIN at that point | ds_dropout | VIN at the pin at the same point | 1.509 | 1.511 | 1.511 | V |
| load regulation | ds_load | VOUT at 10 mA less VOUT at 0 mA | -8.76 | -4.36 | -18.02 | mV |
| load regulation per mA | ds_load | the same, divided by 10 mA | -0.876 | -0.436 | -1.802 | mV/mA |
| line regulation | ds_line | VOUT change from VIN 1.75 to 1.95 V at the source, 10 mA, per volt | 0.43 | 0.23 | 0.98 | mV/V |
| start-up inrush | startup | peak current in the 1 uF output capacitor, start-up bench conditions | 81.9 | 89.4 | 80.7 | mA |
| time of the inrush peak | startup | from the start of the 10 us ramp | 20.9 | 24.4 | 18.3 | us |
| output noise | ds_noise | integrated from 10 Hz to 100 kHz, 10 mA | 127.4 | 115.5 | 141.7 | uV rms |
| noise density | ds_noise | at 1 kHz, 10 mA | 1259 | 1144 | 1400 | nV/rtHz |
| poly resistors' noise | ds_noise | integrated part of the 93 res_high_po segments, same band | 8.39 | 7.50 | 8.99 | uV rms |
| poly resistors' share | ds_noise | their part of the output noise power | 0.43 | 0.42 | 0.40 | % |

## How the benches measure

- Dropout bisects VIN at the source in eight steps between 1.45 and 1.8 V, each an operating point, and interpolates the pin voltages between the last two. A failed operating point falls back to a transient (the `optran` line of `[spice]`), and that transient takes VIN from the source's PWL rather than its DC value. The bench therefore alters both. A DC sweep is not used, because this circuit needs gmin stepping at every point of one and the fallback near dropout, which takes minutes at 2 mV steps.
- Load and line regulation are two operating points each, set the same way.
- The inrush comes from the sign-off's own start-up bench (VIN, VREF and IBIAS ramping together in 10 us, 150 Ohm load), which takes the current of the fixture's `cout`. Its figures above came from an earlier bench of this configuration that repeated the start-up for 60 us, and the start-up bench gives the same values to five digits (`signoff sim signoff/gilrest.toml startup --corner tt,ss_cold,ff_hot`). The peak falls after the ramp, while VOUT climbs at about 70 mV/us, so most of it charges the output capacitor.
- Noise comes from `.noise` alone, because ngspice devices are silent in transient, and it is an estimate. The bench asks for the sparse solver, because KLU breaks `.noise`. A second `.noise` run with one summary point a frequency keeps each device's integrated noise, and tools/poly_noise.py sums the head and body resistors of every res_high_po (93 segments, in the schematic blocks and in the extracted A2, A_N and C_FB). They make noise, which is thermal only in the kit's model.

## Notes on the results

- The OTA's transistors give 98.5 to 98.9 % of the output noise power at the three corners, almost all of it flicker noise. The divider and the other poly resistors are far below it.
- Load regulation is worst at ff_hot (-18.0 mV from 0 to 10 mA), where VOUT with no load sits at 1.5075 V. It agrees with the load-step bench, which starts from the same levels.
- Dropout moves little over the corners (31.8 to 36.2 mV), and VOUT stays within 1 % of its value at VIN 1.8 V down to VIN 1.509 to 1.511 V.

## Curves

The pictures psr_peer.png, loop_gain.png, startup.png, load_step.png and replay.png in doc/img are drawn by `make plots`, which runs tools/plots.py on a sign-off run folder (build/signoff/gilrest unless RUN names another). The committed ones come from `signoff sim signoff/gilrest.toml peer loop startup load_step regulate --corner tt,ss_cold,ff_hot --samples 0 -j 2` on the same working tree, which runs those benches as `signoff run` does but without the mismatch samples. They are extracted in the same sense as the figures above.
