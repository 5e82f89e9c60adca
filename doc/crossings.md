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

We ran it on 2026-12-25 with the circuits of commit abb2ca1 (all nine blocks drawn and assembled, the assembled wiring written into gilrest_core), with the default number of jobs. It ends SIGNOFF FAIL, because six rows miss at a crossing. The run is outside CI, so the misses are recorded here and listed under the key `crossings` in signoff/pending. Every block is simulated from its extracted layout, as in the models configuration. pass_dev builds its own pass device in the deck, so its two rows are marked "configured" by signoff. The cancellation and peer rows set VIN themselves (1.8 and 1.95 V, and 1.8 V for the peer), so ff_hot_low at 1.8 V is the same point as the locked ff_hot at 1.8 V.

The first release's run (commit 7cdde84, the front end from its schematics) missed chain gain, pass gm/gds, cancellation and the gain over the peer at the crossings below. Its figures are in this file's history.

## Figures

The table holds every figure of the run, from its values.csv. A figure outside its limit is in bold.

| row | limit | ss_hot | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| VIN ripple on an nb mirror current, 1 to 10 MHz (%/V) | at most 1 | 0.271 | 0.375 | 0.403 | 0.439 | 0.255 |
| VIN ripple on a pb mirror current, 1 to 10 MHz (%/V) | at most 1 | **1.138** | **1.121** | **1.333** | **1.293** | **1.178** |
| gate pole, 10 mA, loop open (MHz) | 1.5 to 3 | 2.09 | 2.39 | 2.87 | 2.55 | 2.27 |
| chain gain fb_amp to gate at 1 kHz (dB) | 36 to 40 | 39.5 | 36.0 | **40.5** | 37.8 | **42.0** |
| pass gm/gds at 10 mA, VSD = VIN - 1.5 V | at least 16 | 16.2 | **14.5** | 26.9 | 23.5 | 23.5 |
| pass current, gate at 0.1 V (mA) | at least 70 | 103.5 | 119.8 | 224.0 | 97.0 | 224.4 |
| A_N signed gain at 5 MHz | 2.6 to 3.2 | 2.962 | 2.908 | 2.937 | 2.922 | 2.972 |
| VIN to an_out, 1 to 10 MHz | at most 0.1 | 0.057 | 0.051 | 0.049 | 0.042 | 0.059 |
| A2 loop phase margin, worst of 0, 1, 10 mA (deg) | at least 45 | 73.0 | 76.5 | 72.2 | 73.9 | 71.5 |
| A_N follower loop phase margin (deg) | at least 45 | 57.7 | 56.0 | 55.4 | 56.2 | 57.8 |
| gate error \|1 - gate/VIN\|, 0.1 to 10 MHz | at most 0.5 | 0.160 | 0.125 | 0.169 | 0.133 | 0.156 |
| cancellation at 5 MHz, VIN 1.8 V | 0.9 to 1 | **1.917** | **1.055** | **1.686** | **1.149** | **4.482** |
| cancellation at 5 MHz, VIN 1.95 V | 0.9 to 1 | **1.455** | **1.051** | **1.649** | **1.179** | **1.887** |
| PSR gain over the peer at 5 MHz, VIN 1.8 V (dB) | at least 6 | 10.05 | 6.15 | **5.60** | 6.75 | 7.35 |

## Misses

- **pb ripple** misses at every crossing (1.12 to 1.33 %/V), as at the locked corners (pending row `bias_ripple_p`). The drawn bias's pb and pc routes keep about 1 fF to the substrate, which passes ripple round the filter. The regulator's sensitive blocks take pb through local filters, so the PSR rows hold.
- **Chain gain** spreads as at the locked corners (36.1 dB at ff_hot, 43.5 dB at ss_cold): 40.5 dB at ff_cold and 42.0 dB at ff_hot_rc_high, where res high pushes A2's feedback up. It stays listed with the locked row's three recorded attempts.
- **Pass gm/gds** is 14.5 at ff_hot_low, where VSD is 0.25 V at 85 C on the fast process, so the pass device is at the edge of triode. A wider array was tried in this release (6000/0.25 gives 19.0 there) and not kept, because the cancellation misses between corners and not between VIN levels, and the peer row at ss_cold fell to 4.8 dB (design notes). The figure is listed.
- **Cancellation** reads above one at every crossing (1.05 to 4.48). The figure counts eo's and A2's quadrature share of the gate's VIN error as negative capacitance; at ff_hot_rc_high and 1.8 V it reads 4.48 while the gain over the peer there is 7.35 dB.
- **Peer gain** misses at ff_cold alone, 5.60 dB. The locked corners give 6.15 to 8.59 dB.

No block stopped working: every bench printed its figures at every crossing.

Start-up is a whole-circuit bench and is not in this run. Run once at ss, 1.75 V and 85 C with 20 fixed-seed samples (`signoff sim signoff/gilrest.toml startup --corner ss_cold --at temp=85`, commit abb2ca1), it gives 40.2 to 44.0 us against the 50 us limit.
