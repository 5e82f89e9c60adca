# Model records

Made on 2026-12-25 at revision 3a412f5 by `make model-records` (tools/model_records.py), which fits the model at each corner through `signoff sim signoff/gilrest.toml model --corner CORNER` and then runs the fitted model alone. Every figure below comes from the model, except the transistors' PSR at 10 MHz, which the same bench takes from the schematic with A_N, C_FB, A2 and the pass array extracted.

## PSR at 10 mA

| corner | 0.01 MHz | 0.1 MHz | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 30 MHz | 100 MHz | transistors at 10 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | -74.1 | -65.6 | -66.7 | -68.5 | -78.4 | -69.4 | -55.1 | -39.9 | -69.7 |
| ss_cold | -76.2 | -71.0 | -70.5 | -68.5 | -77.6 | -68.6 | -53.6 | -39.0 | -68.4 |
| ff_hot | -57.9 | -59.2 | -62.9 | -68.3 | -79.1 | -70.3 | -56.2 | -40.4 | -70.6 |

PSR in dB, read from the model's sweep (20 points a decade).

## 200 us replay

The replay repeats the 20 us column-readout load (2 and 10 mA) under the 2 MHz, 40 mVpp triangle for 200 us. The deviation and the spectrum are taken after 40 us.

| corner | peak deviation from 1.5 V (mV) | 0.1 MHz (uV) | 0.2 MHz (uV) | 2 MHz (uV) | 4 MHz (uV) | 6 MHz (uV) |
|---|---|---|---|---|---|---|
| tt | 8.37 | 547.0 | 443.3 | 3.0 | 0.1 | 0.2 |
| ss_cold | 6.17 | 317.0 | 257.9 | 2.2 | 0.3 | 0.3 |
| ff_hot | 10.53 | 888.8 | 705.7 | 4.2 | 0.1 | 0.2 |

Tone amplitudes are peak values of VOUT from a Hann-windowed FFT.
