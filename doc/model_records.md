# Model records

Made on 2026-12-25 at revision dbcd46a by `make model-records` (tools/model_records.py), which fits the model at each corner through `signoff sim signoff/gilrest.toml model --corner CORNER` and then runs the fitted model alone. Every figure below comes from the model, except the transistors' PSR at 10 MHz, which the same bench takes from the schematic with A_N, C_FB, A2 and the pass array extracted.

## PSR at 10 mA

| corner | 0.01 MHz | 0.1 MHz | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 30 MHz | 100 MHz | transistors at 10 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | -74.2 | -65.6 | -67.6 | -69.8 | -78.6 | -67.3 | -50.5 | -36.4 | -68.1 |
| ss_cold | -76.3 | -71.0 | -71.9 | -70.4 | -77.7 | -66.0 | -48.8 | -35.5 | -66.0 |
| ff_hot | -57.9 | -59.2 | -63.3 | -69.2 | -79.6 | -68.7 | -51.9 | -37.1 | -69.5 |

PSR in dB, read from the model's sweep (20 points a decade).

## 200 us replay

The replay repeats the 20 us column-readout load (2 and 10 mA) under the 2 MHz, 40 mVpp triangle for 200 us. The deviation and the spectrum are taken after 40 us.

| corner | peak deviation from 1.5 V (mV) | 0.1 MHz (uV) | 0.2 MHz (uV) | 2 MHz (uV) | 4 MHz (uV) | 6 MHz (uV) |
|---|---|---|---|---|---|---|
| tt | 8.37 | 546.9 | 443.1 | 2.3 | 0.1 | 0.2 |
| ss_cold | 6.16 | 316.9 | 257.7 | 1.1 | 0.3 | 0.3 |
| ff_hot | 10.53 | 888.6 | 705.5 | 3.7 | 0.1 | 0.2 |

Tone amplitudes are peak values of VOUT from a Hann-windowed FFT.
