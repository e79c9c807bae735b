# Offset trim records

Before KICK the control logic searches a 6-bit offset-binary code for the master's offset DAC (kriq_odac) with the comparator, so that the master's own offset current does not set the Q loop's lock point. These three records check the search outside CI: Q in both lock polarities, a whole-macro search with a known offset at 50 MHz, and a code found at one end of the temperature range held at the other. Each runs the whole macro (kriq_top) from EN with the logic in Icarus through d_cosim, with kriq_core from its extracted layout and every other block from its schematic with estimated wire loads, and reads Q as the gain at f0 relative to 100 kHz with VQ and the code held, exactly as the qmis bench does.

You make all three with `make offset-records` (about 3.5 hours on 3 cores), after `make logic` and `make layout`. Each record can also run alone:

| Command | Record |
|---|---|
| `python3 benches/records/offset_trim.py polarity --samples 30 --jobs 2` | Q over the mismatch samples in both lock polarities |
| `python3 benches/records/offset_trim.py polarity-more --more 11-30 --jobs 3` | further samples for the polarity record, run by the qmis bench's own script with the header signoff gives that seed |
| `python3 benches/records/offset_trim.py clock --jobs 2` | the search at 50 MHz with +137 nA and -411 nA into MP |
| `python3 benches/records/offset_trim.py clock-20 --jobs 2` | the same at the qmis bench's 20 MHz |
| `python3 benches/records/offset_trim.py temperature --seeds 1,2,3,4,5 --jobs 3` | the code held across temperature |

Runs go to build/records/, one ngspice thread each, with fixed seeds. A seed of the temperature record that is already in build/records/ is read back rather than run again. tests/test_offset_records.py holds the known-answer tests of every figure that the script computes.

The figures below were made on revision REVISION, whose cells/, rtl/ and benches are those of revision 7b5b4ea.

## Q in both lock polarities

The product's kick device (xm4 in kriq_qstart) pulls MN low, so every sample locks with MP above MN. The other polarity is simulated from a copy of the project in build/records/kick_mp/, made by tests/records/kick_on_mp.patch, which moves xm4 to MP and its off copy xm5 to MN, so that the junction load stays balanced. The product netlist keeps its one polarity. Both runs are `signoff sim signoff/kriq.toml qmis --corner tt`, one in the project and one in the copy, so sample N has the same mismatch draw (seed N) in both.

POLARITY

Worst is the sample with the least margin to the q_mismatch row's window of -4.5 dB to -1.5 dB, and sigma is the sample standard deviation. The lock polarity moves Q by less than the sample spread, and no sample comes near the row's limits in either polarity. Each sample's search found the same code in both polarities.

## Search at 50 MHz with a known offset

The qmis circuit at tt without mismatch, with CLK at 50 MHz (20 ns period) and a bench current source from MN to MP that injects the offset into MP. The DAC's step is read from the master's output current into a short at codes 0 and 63 with VQ and the master's lock point held, and the code that the step implies is 31.5 less the offset divided by the step (code 31.5 puts equal units on MP and MN). The residue is the master's output current into the short at the code found.

CLOCK

The +137 nA case ends within half a step, as in the block bench of the offset DAC. The -411 nA case ends one code low, at 51 with -22.4 nA, beyond the 15 nA residue budget, while code 52 leaves -2.5 nA (an operating point of the same deck at code 52). The 20 MHz runs end at exactly the same codes and residues, so the miss is not the search's timing at 50 MHz. The search's fourth decision (bit 2, taken at code 51.5 with about -12 nA of residue at the held operating point) went the wrong way. The design notes' entry on the whole-macro search gives what is known of its cause.

## Code held across temperature

Each seed is a mismatch sample at tt process (the same header as signoff's sample of that number, with .temp changed). The search runs from EN at -40 C and at 85 C, each giving its own code and Q. The code found at one temperature is then forced onto the DAC, through the qmis circuit's 1 ohm holds, for a whole run from EN at the other temperature, so that VQ locks with that code, and Q is measured with VQ and the code held. Where both temperatures find the same code the held run is the other temperature's own run, and the shift is zero.

TEMPERATURE

The aim is a shift of 0.3 dB or less.
