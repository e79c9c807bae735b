# KRIQ at the crossings of its ranges

The corners that CI runs pair slow transistors with cold, low supply and worst-case passives (ss_cold), and fast transistors with hot, high supply and best-case passives (ff_hot). `make crossings` runs the shortest bench of each block once at the crossings that the specification's ranges also allow, and the operating-point benches at the code extremes, outside CI. The crossing corners are defined in benches/crossings.toml, which includes the sign-off configuration, and benches/crossings.sh runs the benches six at a time and writes their logs to build/crossings/.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

Every figure below comes from `make crossings` on revision 485ac6b (2026-12-22), and the system bench at codes 0 and 15 from revision c4f5942, whose netlists are the same. The core is simulated from its extracted layout, the other blocks from their schematics, and the logic in Icarus.

## Crossings at the untrimmed code

| Figure (bench) | Limit | ss_cold | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| Gain at f0 (acq) | -4.5 dB to -1.5 dB | -3.36 dB | -2.46 dB | -2.99 dB | -2.86 dB |
| Cutoff, code 8 (acq) | | 7.74 MHz | 12.04 MHz | 9.19 MHz | 10.49 MHz |
| HD3 (hd3) | -40 dBc | -64.9 dBc | -69.6 dBc | -69.8 dBc | -64.5 dBc |
| Q shift at VCM ± 10 mV (cmfb) | 0.5 dB | 0.050 dB | 0.034 dB | 0.049 dB | 0.031 dB |
| Common-mode step overshoot (cmfb) | 10% | 0.2% | 16.3% | 36.8% | 10.0% |
| Correction loop phase margin (cmfb) | 60 deg | 90.6 deg | 80.9 deg | 84.7 deg | 87.3 deg |
| Master's gd at lock (loop) | | 12.7 uS | 6.0 uS | 10.1 uS | 7.1 uS |
| Loop Q with the drawn R2 (loop) | | 0.24 | 0.41 | 0.31 | 0.33 |
| Passive common-mode loop gain (loop) | | 0.445 | 0.393 | 0.471 | 0.394 |
| Trimmed code and cutoff, 27 C and 1.2 V (trim) | 9.6 MHz to 10.4 MHz | 14, 10.08 MHz | 1, 9.96 MHz | 9, 10.06 MHz | 6, 10.12 MHz |
| VQ settling (system) | 30 us | 19.9 us | 11.1 us | 19.6 us | 12.8 us |
| VQ ripple (system) | 5 mV | 0.73 mV | 0.0001 mV | 0.032 mV | 0.004 mV |
| Gain at 1 MHz less 40 MHz (system) | 17 dB | 27.0 dB | 21.4 dB | 24.8 dB | 23.1 dB |
| Recovery from a +10% reference step (system) | 30 us | 0.95 us | 0.45 us | 0.70 us | 0.95 us |
| Power (system) | 0.45 mW at tt only | 0.195 mW | 0.531 mW | 0.197 mW | 0.668 mW |
| Offset code found (system) | | 32 | 31 | 32 | 32 |

The common-mode step at the crossings was applied at 16 us, while the correction loops were still recovering from start-up, so those overshoot figures are not comparable with the cmfb bench's present ones (step at 26 us). Every block keeps working at every crossing. The only row missed is the project's own common-mode step row, at ff_hot_low (16.3%) and ss_cold_bcs (36.8%), which is listed in signoff/pending with its miss at ff_hot. The trim row holds at every crossing because it is judged at 27 C and 1.2 V, where the crossings differ only in their passives. The power row is the specification's at typical only, so the figures at the other corners are recorded, not judged.

## Code extremes

A trimmed part at ss runs near code 14 and at ff near code 1 (trim bench), while every CI bench runs at code 8. The operating-point rows at codes 0 and 15 at ss_cold and ff_hot are:

| Figure (bench) | Limit | ss_cold, code 0 | ss_cold, code 15 | ff_hot, code 0 | ff_hot, code 15 |
|---|---|---|---|---|---|
| Gain at f0 (acq) | -4.5 dB to -1.5 dB | -3.53 dB | -3.24 dB | -2.57 dB | -2.36 dB |
| Cutoff (acq) | | 5.68 MHz | 9.86 MHz | 9.32 MHz | 15.22 MHz |
| VQ at lock (acq) | 0.1 V to VDD - 0.1 V | 0.669 V | 0.755 V | 0.530 V | 0.706 V |
| HD3 (hd3) | -40 dBc | -42.3 dBc | -52.6 dBc | -58.8 dBc | -69.5 dBc |
| VQ settling (system) | 30 us | 20.95 us | 19.05 us | 13.5 us | 10.9 us |
| VQ ripple (system) | 5 mV | 2.56 mV | 0.057 mV | 0.0007 mV | 0.0002 mV |
| Gain at 1 MHz less 40 MHz (system) | 17 dB | 31.9 dB | 23.2 dB | 25.7 dB | 17.5 dB |
| Power (system) | 0.45 mW at tt only | 0.138 mW | 0.276 mW | 0.442 mW | 0.948 mW |

Q, HD3 and settling hold at both code extremes at both corners. The thin figures are at codes that a trimmed part does not use: HD3 at ss_cold with code 0 (-42.3 dBc), where the transconductors run at their lowest current and overdrive, and the 40 MHz rejection at ff_hot with code 15 (17.5 dB), where the cutoff is 15 MHz. VQ at ss_cold with code 15, the integrator's hardest headroom case, locks at 0.755 V, 0.225 V below VDD - 0.1 V. At ss_cold with code 0 VQ still moves by 2.6 mV in the ripple window while the correction loops finish their recovery.
