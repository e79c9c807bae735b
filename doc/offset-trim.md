# Offset trim records

Before KICK the control logic searches a 6-bit offset-binary code for the master's offset DAC (kriq_odac) with the comparator, so that the master's own offset current does not set the Q loop's lock point. These three records check the search outside CI: Q in both lock polarities, a whole-macro search with a known offset at 50 MHz, and a code found at one end of the temperature range held at the other. Each runs the whole macro (kriq_top) from EN with the logic in Icarus through d_cosim, with kriq_core from its extracted layout and every other block from its schematic with estimated wire loads, and reads Q as the gain at f0 relative to 100 kHz with VQ and the code held, exactly as the qmis bench does.

You make all three with `make offset-records` (about 2 hours on 3 cores), after `make logic` and `make layout`. Each record can also run alone:

| Command | Record |
|---|---|
| `python3 benches/records/offset_trim.py polarity --samples 30 --jobs 2` | Q over the mismatch samples in both lock polarities |
| `python3 benches/records/offset_trim.py polarity-more --more 11-30 --jobs 3` | further samples for the polarity record, run by the qmis bench's own script with the header signoff gives that seed |
| `python3 benches/records/offset_trim.py clock --jobs 2` | the search at 50 MHz with +137 nA and -411 nA into MP |
| `python3 benches/records/offset_trim.py clock-20 --jobs 2` | the same at the qmis bench's 20 MHz |
| `python3 benches/records/offset_trim.py temperature --seeds 1,2,3,4,5 --jobs 3` | the code held across temperature |

Runs go to build/records/, one ngspice thread each, with fixed seeds. A seed of the temperature record that is already in build/records/ is read back rather than run again. tests/test_offset_records.py holds the known-answer tests of every figure that the script computes.

The figures below were made with the scripts of revision 3a87c98 on the cells, logic and benches of revision 7b5b4ea.

## Q in both lock polarities

The product's kick device (xm4 in kriq_qstart) pulls MN low, so every sample locks with MP above MN. The other polarity is simulated from a copy of the project in build/records/kick_mp/, made by tests/records/kick_on_mp.patch, which moves xm4 to MP and its off copy xm5 to MN, so that the junction load stays balanced. The product netlist keeps its one polarity. Both runs are `signoff sim signoff/kriq.toml qmis --corner tt`, one in the project and one in the copy, so sample N has the same mismatch draw (seed N) in both.

The first 10 of the q_mismatch row's 30 samples were run (`offset_trim.py polarity --samples 10 --jobs 2`), because the 30 did not fit the time of this record. The residue of each sample's search agrees between the polarities within 0.03 nA.

| Sample | Code, kick on MN | Code, kick on MP | Q on MN (dB) | Q on MP (dB) | MP minus MN (dB) |
|---|---|---|---|---|---|
| 1 | 33 | 33 | -2.925 | -2.931 | -0.006 |
| 2 | 34 | 34 | -2.860 | -2.933 | -0.073 |
| 3 | 27 | 27 | -2.950 | -2.889 | +0.061 |
| 4 | 27 | 27 | -3.072 | -3.045 | +0.027 |
| 5 | 49 | 49 | -2.759 | -2.968 | -0.209 |
| 6 | 43 | 43 | -2.641 | -2.663 | -0.022 |
| 7 | 41 | 41 | -2.720 | -2.825 | -0.104 |
| 8 | 36 | 36 | -3.033 | -3.071 | -0.038 |
| 9 | 35 | 35 | -2.883 | -2.992 | -0.109 |
| 10 | 23 | 23 | -2.886 | -2.802 | +0.084 |

| Polarity | Mean (dB) | Sigma (dB) | Worst (dB) | Margin to -4.5 dB to -1.5 dB |
|---|---|---|---|---|
| kick on MN (product) | -2.873 | 0.135 | -2.641 | 1.141 dB |
| kick on MP | -2.912 | 0.123 | -2.663 | 1.163 dB |

Samples 1 to 10. MP minus MN: mean -0.039 dB, sigma 0.088 dB, largest -0.209 dB (sample 5).

Worst is the sample with the least margin to the q_mismatch row's window of -4.5 dB to -1.5 dB, and sigma is the sample standard deviation. The lock polarity moves Q by less than the sample spread, and no sample comes near the row's limits in either polarity. Each sample's search found the same code in both polarities.

## Search at 50 MHz with a known offset

The qmis circuit at tt without mismatch, with CLK at 50 MHz (20 ns period) and a bench current source from MN to MP that injects the offset into MP. The DAC's step is read from the master's output current into a short at codes 0 and 63 with VQ and the master's lock point held, and the code that the step implies is 31.5 less the offset divided by the step (code 31.5 puts equal units on MP and MN). The residue is the master's output current into the short at the code found.

| Clock (MHz) | Offset into MP (nA) | KICK (us) | DAC step (nA) | Implied code | Code found | Found minus implied | Residue (nA) | Residue (steps) |
|---|---|---|---|---|---|---|---|---|
| 50 | +137 | 3.123 | 19.94 | 24.63 | 25 | +0.37 | +7.39 | +0.37 |
| 50 | -411 | 3.123 | 19.94 | 52.11 | 51 | -1.11 | -22.40 | -1.12 |
| 20 | +137 | 7.753 | 19.94 | 24.63 | 25 | +0.37 | +7.39 | +0.37 |
| 20 | -411 | 7.753 | 19.94 | 52.11 | 51 | -1.11 | -22.40 | -1.12 |

The 50 MHz rows come from `offset_trim.py clock --jobs 1` and the 20 MHz rows from `offset_trim.py clock-20 --jobs 1`.

The +137 nA case ends within half a step, as in the block bench of the offset DAC. The -411 nA case ends one code low, at 51 with -22.4 nA, beyond the 15 nA residue budget, while code 52 leaves -2.5 nA (an operating point of the same deck at code 52). The 20 MHz runs end at exactly the same codes and residues, so the miss is not the search's timing at 50 MHz. The search's fourth decision (bit 2, taken at code 51.5 with about -12 nA of residue at the held operating point) went the wrong way. The design notes' entry on the whole-macro search gives what is known of its cause.

## Code held across temperature

Each seed is a mismatch sample at tt process (the same header as signoff's sample of that number, with .temp changed). The search runs from EN at -40 C and at 85 C, each giving its own code and Q. The code found at one temperature is then forced onto the DAC, through the qmis circuit's 1 ohm holds, for a whole run from EN at the other temperature, so that VQ locks with that code, and Q is measured with VQ and the code held. Where both temperatures find the same code the held run is the other temperature's own run, and the shift is zero.

Seeds 1 to 5 (`offset_trim.py temperature --seeds 1,2,3,4,5 --jobs 3`). The runs at 85 C read VQ from 16 us to 17 us as the qmis bench does. At -40 C the loop is still locking then, so the runs at -40 C go to 30 us and read VQ from 28 us to 30 us. The drift column is the largest change of VQ between the two lock windows of a seed's runs.

| Seed | Code at -40 C | Code at 85 C | Residue at -40 C (nA) | Residue at 85 C (nA) | Q at 85 C, own code (dB) | Q at 85 C, -40 C code (dB) | Shift (dB) | Q at -40 C, own code (dB) | Q at -40 C, 85 C code (dB) | Shift (dB) | Largest VQ drift (mV) | Smallest v0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 33 | 34 | -4.9 | +1.9 | -2.936 | -2.878 | +0.058 | -3.194 | -3.284 | -0.090 | 0.01 | 50.9 |
| 2 | 34 | 34 | +0.8 | +1.7 | -2.745 | -2.745 | +0.000 | -2.906 | -2.906 | +0.000 | 0.01 | 48.3 |
| 3 | 28 | 25 | +8.1 | -7.2 | -2.814 | -3.013 | -0.198 | -3.115 | -2.780 | +0.335 | 0.01 | 49.2 |
| 4 | 28 | 27 | +15.9 | +4.3 | -2.919 | -2.983 | -0.064 | -3.297 | -3.194 | +0.103 | 0.02 | 53.2 |
| 5 | 49 | 51 | -17.3 | -8.4 | -2.742 | -2.602 | +0.140 | -2.839 | -3.064 | -0.226 | 0.00 | 45.8 |

Every shift but one is within the 0.3 dB aim: seed 3 at -40 C moves by +0.335 dB with the 85 C code, which leaves -55.2 nA of residue, because the offset current of some samples moves by up to three steps over the range. Every run locks with v0 positive, the polarity of the kick (smallest v0 +45.8 mV, seed 5). Before the correction loops' preset (revision c9bdecd) three runs at -40 C (seeds 3 and 4 with the 85 C code forced, and the own search of seed 5) relocked with v0 negative after VQ overshot during the start-up oscillation.

This table comes from `offset_trim.py temperature --seeds 1,2,3,4,5 --jobs 4` on revision e18b692 (kriq_cmfb of that revision, the netlist of a two-sample qmis run), kriq_core extracted and every other block schematic.
