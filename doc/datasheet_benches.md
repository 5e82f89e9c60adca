# Datasheet benches

Gilrest's datasheet states a few figures that the specification does not bind: dropout and load and line regulation. They come from three benches of their own, listed in datasheet/datasheet.toml, which CI does not run. That configuration holds the three locked corners, the sign-off configuration's `[spice]` settings and the same nine drawn blocks, so every bench simulates every block from its extracted layout, with the assembled wiring from gilrest_core's generated loads. In the README's terms every figure below is extracted. The configuration has no rows, so signoff judges none of these figures and only prints them.

This note is a draft for the datasheet, not the datasheet itself.

## Figures

All values come from one run, `make datasheet JOBS=6` on 2026-12-25 with the circuits of commit abb2ca1. It runs `signoff sim datasheet/datasheet.toml ds_dropout ds_load ds_line --corner tt,ss_cold,ff_hot -j 6 --out build/datasheet` and leaves each run in build/datasheet/spec/BENCH/CORNER. The corners are tt (1.8 V, 27 C), ss_cold (1.75 V, -40 C) and ff_hot (1.95 V, 85 C). VIN is the corner's own except where the definition sets it. The inrush comes from the start-up bench of `signoff run signoff/gilrest.toml` at commit abb2ca1.

| figure | bench | definition | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| dropout | ds_dropout | VIN - VOUT at the pins, 10 mA, where VOUT has fallen 1 % below its value at VIN 1.8 V | 32.5 | 32.3 | 35.8 | mV |
| VIN at that point | ds_dropout | VIN at the pin at the same point | 1.510 | 1.510 | 1.513 | V |
| load regulation | ds_load | VOUT at 10 mA less VOUT at 0 mA | -7.18 | -3.74 | -15.04 | mV |
| load regulation per mA | ds_load | the same, divided by 10 mA | -0.718 | -0.374 | -1.504 | mV/mA |
| line regulation | ds_line | VOUT change from VIN 1.75 to 1.95 V at the source, 10 mA, per volt | 1.56 | 1.16 | 2.30 | mV/V |
| start-up inrush | startup | peak current in the 1 uF output capacitor, start-up bench conditions | 69.3 | 71.0 | 71.2 | mA |
| time of the inrush peak | startup | from the start of the 10 us ramp | 29.6 | 33.2 | 26.0 | us |

The output noise moved into the sign-off's own bench `noise` in this release, so it is no longer a datasheet bench.

## How the benches measure

- Dropout bisects VIN at the source in eight steps between 1.45 and 1.8 V, each an operating point, and interpolates the pin voltages between the last two. A failed operating point falls back to a transient (the `optran` line of `[spice]`), and that transient takes VIN from the source's PWL rather than its DC value. The bench therefore alters both. A DC sweep is not used, because this circuit needs gmin stepping at every point of one and the fallback near dropout, which takes minutes at 2 mV steps.
- Load and line regulation are two operating points each, set the same way.
- The inrush comes from the sign-off's own start-up bench (VIN, VREF and IBIAS ramping together in 10 us, 150 Ohm load), which takes the current of the fixture's `cout`. The peak falls after the ramp, while VOUT climbs at about 70 mV/us, so most of it charges the output capacitor.

## Notes on the results

- Load regulation is worst at ff_hot (-15.0 mV from 0 to 10 mA), where VOUT with no load sits at 1.5075 V. It agrees with the load-step bench, which starts from the same levels.
- Line regulation is 1.2 to 2.3 mV/V, against 0.2 to 1.0 mV/V in the first release. Its cause in the quiet front end has not been looked into.
- Dropout moves little over the corners (32.3 to 35.8 mV), and VOUT stays within 1 % of its value at VIN 1.8 V down to VIN 1.510 to 1.513 V.

## Curves

The pictures psr_peer.png, loop_gain.png, startup.png, load_step.png and replay.png in doc/img are drawn by `make plots`, which runs tools/plots.py on a sign-off run folder (build/signoff/gilrest unless RUN names another). The committed ones come from the folder that `signoff run signoff/gilrest.toml` at commit abb2ca1 left. They are extracted in the same sense as the figures above.
