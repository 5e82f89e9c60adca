# Crossings

The locked corners pair the slow process with cold, low VIN and high res and cap, and the fast process with heat, high VIN and low res and cap. The specification's ranges also allow the crossings below, and we ran each block's shortest bench once at each of them.

| corner | process | VIN | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.75 V | 85 C | high |
| ff_hot_low | ff | 1.75 V | 85 C | low |
| ff_cold | ff | 1.95 V | -40 C | low |
| ss_cold_rc_low | ss | 1.75 V | -40 C | low, opposite to the process |
| ff_hot_rc_high | ff | 1.95 V | 85 C | high, opposite to the process |

## The run

```
make crossings        # signoff run crossings/crossings.toml -v
```

We ran it on 2026-12-25 with the circuits of commit 7cdde84 (A_N degenerated), with `-j 2`. It ends SIGNOFF FAIL, because four rows miss at a crossing. The run is outside CI, so the misses are recorded here and listed under the key `crossings` in signoff/pending. A_N, C_FB, A2 and the pass array are simulated from their extracted layouts, as in the models configuration, and the bias, the OTA, A1, the pull-up and the divider from their schematics. pass_dev builds its own pass device in the deck, so its two rows are marked "configured" by signoff. The cancellation and peer rows set VIN themselves (1.8 and 1.95 V, and 1.8 V for the peer), so ff_hot_low at 1.8 V is the same point as the locked ff_hot at 1.8 V.

An earlier run at commit 34e509b, before A_N was degenerated, missed the same four rows. Its cancellation ran from 0.71 to 0.88 and its gain over the peer from 5.08 to 7.29 dB, and the rows that do not involve A_N gave the same figures.

## Figures

The table holds every figure of the run, from its values.csv. A figure outside its limit is in bold.

| row | limit | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| VIN ripple on an nb mirror current, 1 to 10 MHz (%/V) | at most 1 | 0.201 | 0.312 | 0.322 | 0.356 | 0.181 |
| VIN ripple on a pb mirror current, 1 to 10 MHz (%/V) | at most 1 | 0.272 | 0.415 | 0.415 | 0.496 | 0.234 |
| gate pole, 10 mA, loop open (MHz) | 1.5 to 3 | 2.09 | 2.31 | 2.81 | 2.59 | 2.22 |
| chain gain fb_amp to gate at 1 kHz (dB) | 36 to 40 | 39.0 | **34.7** | 38.6 | 37.1 | **40.6** |
| pass gm/gds at 10 mA, VSD = VIN - 1.5 V | at least 16 | 16.2 | **14.5** | 26.9 | 23.5 | 23.5 |
| pass current, gate at 0.1 V (mA) | at least 70 | 103.5 | 119.8 | 224.0 | 97.0 | 224.4 |
| A_N signed gain at 5 MHz | 2.6 to 3.2 | 2.962 | 2.909 | 2.937 | 2.921 | 2.974 |
| VIN to an_out, 1 to 10 MHz | at most 0.1 | 0.056 | 0.050 | 0.048 | 0.042 | 0.058 |
| A2 loop phase margin, worst of 0, 1, 10 mA (deg) | at least 45 | 80.9 | 83.2 | 79.9 | 82.1 | 80.1 |
| A_N follower loop phase margin (deg) | at least 45 | 57.1 | 55.7 | 55.1 | 55.8 | 57.3 |
| gate error \|1 - gate/VIN\|, 0.1 to 10 MHz | at most 0.5 | 0.067 | 0.056 | 0.040 | 0.045 | 0.065 |
| cancellation at 5 MHz, VIN 1.8 V | 0.9 to 1 | **0.828** | **0.739** | **0.803** | **0.821** | **0.805** |
| cancellation at 5 MHz, VIN 1.95 V | 0.9 to 1 | 0.918 | **0.810** | **0.869** | **0.889** | **0.893** |
| PSR gain over the peer at 5 MHz, VIN 1.8 V (dB) | at least 6 | 7.23 | **5.74** | 7.01 | 7.94 | 6.36 |

## Misses

- **Chain gain** spreads as at the locked corners (35.0 dB at ff_hot, 42.5 dB at ss_cold): 34.7 dB at ff_hot_low and 40.6 dB at ff_hot_rc_high. The gain follows A2's poly feedback resistor and the stages' gm, and with res high at a fast hot corner both push it up. It stays listed with the locked row's three recorded attempts. Every main-loop margin at the locked corners is above 60 degrees.
- **Pass gm/gds** is 14.5 at ff_hot_low, where VSD is 0.25 V at 85 C on the fast process, so the pass device is at the edge of triode, where gds rises faster than gm. At ss_hot, the same VIN on the slow process, it is 16.2. This is the only crossing where a block misses a row that it meets at the locked corners. We did not mend it, because a longer or wider pass device moves C_GD, and with it C_FB and every cancellation figure. It is listed.
- **Cancellation** stays below 0.9 at nine of the ten points, 0.74 to 0.92, as at the locked corners (pending row `cancellation`). The upper bound (at most one) holds at every crossing.
- **Peer gain** follows the cancellation: 5.74 dB at ff_hot_low, the locked ff_hot point.

No block stopped working. Every bench converged at every crossing, four of them (a2_gate, a2_loop, vin_share, peer) through ngspice's transient fallback, as signoff notes.
