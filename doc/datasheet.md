# KRIQ datasheet

KRIQ is a second-order Butterworth lowpass with a 10 MHz cutoff, delivered as a hard macro for IHP SG13G2. You place it ahead of an image sensor's column ADC as the anti-alias filter. It is a gm-C filter of four balanced transconductors, whose Q is held by an on-chip tuning loop and whose cutoff you set with a 4-bit trim code. The macro needs one supply, a 10 uA PTAT reference current and a clock for its control logic, which powers it up, trims the tuning loop's own offset and tells you when the filter is ready.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, one domain |
| INP, INN | input | differential signal, common mode at VCM within 10 mV, 500 ohm a side |
| OUTP, OUTN | output | to the ADC's sampling capacitors, 0.5 pF a side |
| VCM | output | replica common mode for the driver, no DC load |
| IREF | input | 10 uA PTAT at 27 C, sunk by the macro |
| TRIM3 to TRIM0 | input | static trim code, untrimmed centre at code 8 |
| CLK | input | 10 MHz to 50 MHz |
| RST_N, EN | input | asynchronous reset, enable (EN low powers the macro down and clears the logic at once) |
| READY | output | the Q loop has had its settling time (1536 cycles after KICK) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.08 V to 1.32 V |
| Temperature | -40 C to 85 C |
| Reference IREF | 10 uA PTAT at 27 C, sunk by the macro |
| Signal source | 1 kohm differential (500 ohm a side), 1 ns edges |
| Load | 0.5 pF a side, the ADC's sampling capacitors |
| Input common mode | VCM within 10 mV |
| Clock | 10 MHz to 50 MHz |

## Starting the filter

Set the trim code on TRIM3 to TRIM0, release RST_N and raise EN. The logic powers the analog blocks up, searches the master transconductor's 6-bit offset trim (about 150 clock cycles), kicks the tuning loop to a known polarity and releases it. READY rises 1536 clock cycles after the kick, which is about 85 us after EN with a 20 MHz clock. Until the tuning voltage VQ nears lock the filter oscillates at up to about 500 mV peak differential, so you must ignore the output until READY is high. The common-mode correction loops are held at a preset from power-up until the master transconductor unlatches near lock, about 3 us longer, so they do not wind up on that oscillation. With a 10 MHz clock, the slowest allowed, the kick comes about 15.4 us after EN and VQ still settles within the 30 us of the settle row (system bench, which runs at 10 MHz). Lowering EN powers the macro down and clears the logic at once, and the next rising edge of EN runs the whole sequence again.

## Results

Every figure below comes from `signoff run signoff/kriq.toml` in the CI run on a clean clone of revision 450734e (2026-12-22), except the settling, ripple, HD3 and correction-loop rows and the overload row, which come from the CI run of revision ada55bf (2026-12-22). The Netlist column says what was simulated: extracted means kriq_core from its extracted layout, every other block from its schematic with estimated wire loads, and the logic in Icarus through d_cosim; model means the real-number model with its parameters from block runs at the same corner; RTL means kriq_ctrl in Icarus; routed means the logic after the stock OpenROAD flow. A figure whose margin to its limit is below a fifth of the limit is marked *thin*.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Gain at f0 relative to the passband | -4.5 dB to -1.5 dB | -2.92 dB | -3.36 dB | -2.45 dB | acq | extracted |
| Cutoff after trim, 27 C and 1.2 V | 9.6 MHz to 10.4 MHz | 9.87 MHz (code 7) | 10.08 MHz (code 14) | 9.96 MHz (code 1) | trim | extracted |
| Drift from the trimmed cutoff | 12% | 3.31% (worst of four, 85 C and 1.08 V) | | | drift at tt | extracted |
| VQ settling after EN, 10 MHz clock | 30 us | 20.5 us | 23.1 us | 20.0 us | system | extracted |
| VQ ripple, 36 us to 40 us | 5 mV pp | 0.0003 mV | 0.0005 mV | 0.0003 mV | system | extracted |
| Input-referred offset, sigma of 30 samples | 4 mV | 2.82 mV | | | offset at tt | extracted |
| HD3, 100 mV peak differential at 1 MHz, read 20 us after the tone starts | -40 dBc | -56.6 dBc | -56.0 dBc | -67.7 dBc | hd3 | extracted |
| Power at tt, logic in Icarus | 0.45 mW | 0.402 mW (*thin*) | | | system | extracted |
| Gain at 1 MHz minus gain at 40 MHz, untrimmed | 20 dB at tt, 17 dB | 23.3 dB (*thin* against 20 dB) | 27.0 dB | 21.1 dB | system | extracted |
| VQ settling after a +10% reference step | 30 us | 0.80 us | 0.95 us | 0.45 us | system | extracted |
| Model cutoff against the transistors, code 8 | 3% | -0.73% | -0.95% | -0.47% | model | model against extracted |
| Failures of the logic's self-checking bench | 0 | 0 of 2664 checks | | | ctrl | RTL around the model |
| Unknown logic outputs after reset | 0 | 0 of 6634 samples | | | ctrl | RTL |
| Worst setup slack, 50 MHz, slow and fast corners, 5% derate | 0 ns | 5.245 ns | | | flow | routed |
| Worst hold slack, same | 0 ns | 0.130 ns | | | flow | routed |
| Routing violations | 0 | 0 | | | flow | routed |
| R2 for a loop Q of 1/2 (recorded) | none | 12.4 kohm | 0 (gd alone overdamps) | 23.8 kohm | loop | extracted |
| HD3 stretch | -50 dBc | -56.6 dBc | -56.0 dBc | -67.7 dBc | hd3 | extracted |
| Output noise, 1 kHz to 20 MHz (estimate from .noise with VQ held) | 150 uV stretch | 159 uV | 133 uV | 184 uV | noise | extracted |
| Q over 30 mismatch samples from EN through the search (project row) | -4.5 dB to -1.5 dB | -3.17 dB to -2.64 dB, sigma 0.150 dB | | | qmis at tt | extracted |
| Q shift at VCM ± 10 mV (project row) | 0.5 dB | 0.035 dB | 0.050 dB | 0.031 dB | cmfb | extracted |
| Overshoot of a 10 mV common-mode step (project row) | 10% | 4.5% | 2.4% | 6.1% | cmfb | extracted |
| Recovery from a 600 mV peak 1 MHz overload (project row) | 2 us | 9.7 us (missed, pending) | 23 us, not recovered (missed, pending) | 3.9 us (missed, pending) | overload | extracted |
| Phase margin of the correction loops (project row) | 60 deg | 83.7 deg | 88.2 deg | 76.6 deg | cmfb | extracted |
| Largest and smallest DAC step, 27 C and 1.2 V (project rows) | 2% to 5% | 2.87% to 4.05% | 2.94% to 4.16% | 2.80% to 3.95% | dac | extracted |
| 10 MHz inside codes 0 to 15, to spare (project row) | 3% | 23.4% | 3.75% (*thin*) | 4.08% (*thin*) | dac | extracted |

The power row leaves out the logic, which draws nothing in Icarus. A gate-level run of the logic at 20 MHz adds about 16.6 uW over its first 4.45 us (doc/logic.md), so the macro draws about 0.419 mW at tt. Power is the macro's draw from VDD. It leaves out the 10 uA that the macro sinks on IREF, and the logic's share, nearly all of it clock power, grows in proportion to the clock frequency. The drawn core alone gives a gain at f0 of -3.02 dB at tt, -3.37 dB at ss_cold and -2.61 dB at ff_hot on its extracted netlist (`signoff run signoff/kriq_core.toml` in the same CI run), with zero DRC errors and an LVS match.

## Curves

Every curve below comes from `make plots` on revision 052ac25, with kriq_core simulated from its extracted layout and the other blocks from their schematics. `make plots` runs the benches one at a time, one corner each, and draws the plots from the text files that the runs leave.

### Frequency response and trim

![AC response of the three process corners at 27 C and 1.2 V](response.png)

The gain from INP/INN to OUTP/OUTN at code 8 (dashed) and at the trimmed code (solid). The trim is judged at 27 C and 1.2 V, so the record bench `response` runs each corner's process and passives at 27 C and 1.2 V, and searches the code as the trim bench does. It found code 7 at tt (9.87 MHz, 10.24 MHz at code 8), code 14 at ss (10.08 MHz, 8.23 MHz at code 8) and code 1 at ff (9.96 MHz, 12.73 MHz at code 8), the same codes as the CI run. Drawn by doc/plots/plot_response.py from `signoff sim signoff/kriq.toml response --corner C` at tt, ss_cold and ff_hot, revision 052ac25, extracted.

### Trim DAC

![Cutoff against trim code at tt](dac_tt.png)

The -3 dB cutoff at every code at tt, 27 C and 1.2 V, against the nominal DAC of the specification (3.3% of 10 MHz a code from 10 MHz at code 8) and the trim row's 9.6 MHz to 10.4 MHz. It runs from 7.66 MHz at code 0 to 12.84 MHz at code 15 with steps of 2.87% to 4.05%, and 10 MHz lies 23.4% inside its ends. Each group of four codes steps further than the group below it, because TRIM2 and TRIM3 enlarge the lower bits' steps, which keeps the cutoff nearly geometric in the code. Drawn by doc/plots/plot_dac.py from `signoff sim signoff/kriq.toml dac --corner tt`, revision 052ac25, extracted.

### Start-up

![VQ and the output from EN at tt](startup_tt.png)

VQ and the differential output from EN, with no input signal. The offset search runs from 1.7 us to 7.75 us with VQ held at its preset, the kick and the loop's release come at 7.75 us, and VQ settles within 2 mV of its final 0.660 V 12.9 us after EN. The output oscillates until VQ nears lock and is quiet from about 13.5 us. Drawn by doc/plots/plot_startup.py from `signoff sim signoff/kriq.toml system --corner tt` (20 MHz clock, logic in Icarus), revision 052ac25, extracted. benches/plot_system.py draws the same run up to 46 us, with the two-tone window and the reference step, for `make sim`.

### Step response

![A 20 mV step after READY at tt](step_tt.png)

A 20 mV differential step settles to 0.1% in 156 ns at tt, 188 ns at ss_cold and 140 ns at ff_hot once the output common mode has settled from start-up. Before that, steps settle in microseconds. With a 20 MHz clock, steps settle as they do later from the times after EN below, each known to within the record's 4 us step spacing. With a 10 MHz clock the kick comes 7.7 us later, and so do these times. READY comes later still, at 84.5 us, so a step taken after READY settles as fast as the plot shows. From `make steps` (doc/steps.md, revision 1510b46, extracted).

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Step settles as later from (after EN, 20 MHz clock) | 24 us | 44 us | 24 us |
| 0.1% settling of a 20 mV step after that | 156 ns | 188 ns | 140 ns |

### Output noise

![Differential output noise density at tt](noise_tt.png)

The differential output noise density at tt, 27 C and 1.2 V, at code 8. Integrated from 1 kHz to 20 MHz it gives 159 uV rms, against the stretch row's 150 uV. This is an estimate from ngspice's .noise with VQ and the master held at their settled values, because ngspice has no periodic noise analysis and the tuning loop is clocked. Flicker noise sets the density below about 100 kHz. Drawn by doc/plots/plot_noise.py from `signoff sim signoff/kriq.toml noise --corner tt`, revision 052ac25, extracted.

## Layout

![kriq_core as drawn by layout/kriq_core.py](kriq_core_layout.png)

The drawn core (kriq_core) holds the four slaves, the master and the replica as eight columns in common-centroid order: a dummy column at each end, then S1, S3, the master, the replica, S2 and S4. Each pair is interdigitated A B B A, and the correction fingers sit in the rows of the current sources they trim. The core is 88.6 um by 53.8 um (4,765 um² as sign-off measures it), passes DRC and LVS, and every filter bench simulates it from its extracted netlist. The capacitors, the correction loops, the Q loop, the bias and the logic are not drawn yet. Drawn by layout/snapshot.py from the GDS that `make layout` writes.

## Common mode

VCM is the common mode of a replica transconductor, which equals the output common mode of every transconductor in the filter. It is set by the transistors' Vgs, so it moves with process, temperature and the trim code. `make headroom` on revision 0718810 (extracted) gives:

| Corner | VCM at code 0 | VCM at code 15 |
|---|---|---|
| tt | 0.295 V | 0.352 V |
| ss_cold | 0.337 V | 0.375 V |
| ff_hot | 0.261 V | 0.339 V |

Your driver must put the input common mode at VCM within 10 mV. VCM can't carry a DC load, so sense it with a high-impedance input such as a buffer's gate. Inside that window the correction loops hold Q within 0.05 dB (the Q shift row). The output common mode is held at the master transconductor's, which sits a few millivolts below VCM (3.3 mV at tt and 3.9 mV at ss_cold, schematic). Your ADC must therefore accept an input common mode between about 0.25 V and 0.38 V. A step of the input common mode also disturbs the output common mode for a few microseconds (see Known limits).

## Trim procedure

The cutoff is trimmed once, in production, at 27 C and 1.2 V. Apply a 10 MHz tone at the input, measure its gain relative to the passband, and binary-search TRIM[3:0] for the lowest code whose gain at 10 MHz is at or above -3 dB (code 8 first, then 4 or 12, four steps in all). Then keep whichever of that code and the one below it has its gain nearer -3 dB, the lower one on a tie. Every code takes the Q loop about 12 us to settle again before you measure. Store the code in fuses or registers that drive TRIM3 to TRIM0 statically.

`make trim` runs this procedure on the model at every corner, as the corner is and at 27 C and 1.2 V, and on the whole macro with the core extracted (the trim bench) at each process corner at 27 C and 1.2 V. doc/trim.md is its record, written by benches/records/model_records.py from `make trim` on revision 26a0380:

| Process | Code, model | Cutoff, model | Code, extracted | Cutoff, extracted | Cutoff at code 8, extracted |
|---|---|---|---|---|---|
| tt | 8 | 10.17 MHz | 7 | 9.87 MHz | 10.24 MHz |
| ss | 14 | 10.06 MHz | 14 | 10.08 MHz | 8.23 MHz |
| ff | 2 | 10.19 MHz | 1 | 9.96 MHz | 12.73 MHz |

The model and the extracted netlist pick different codes at tt and ff. At tt, codes 7 and 8 lie 0.110 dB and 0.194 dB from -3 dB on the extracted netlist, and the model's gain at 10 MHz is 0.05 dB to 0.06 dB lower at both codes, which is its cutoff error and enough to swap the nearer code. At ff the model's gain is 0.11 dB to 0.14 dB lower, and codes 1 and 2 swap the same way. Either code meets the trim row on both netlists, so a chip team that trims from the model lands within one code of the silicon's choice. At ss_cold itself (-40 C, 1.08 V) the model needs code 15 and reaches 9.84 MHz, which is why the trim is taken at 27 C and 1.2 V and the drift row covers the rest.

## Model

model/kriq_model.sv is a real-number SystemVerilog model of the filter and the Q loop that runs in Icarus with the same kriq_ctrl RTL. It integrates the node equations of N1, OUT, the master, VQ and C2q with a fourth-order Runge-Kutta step of 0.25 ns:

| Part | Model |
|---|---|
| Slaves S1 to S4 | input current as an odd fifth-order polynomial of the input (fitted to each code's large-signal curve), output current from the measured law of a transconductor with its common mode held, interpolated in v and VQ |
| Common-mode correction | the slaves' conductance and S2 to S4's transconductance move with the master's common mode at its output voltage, as the correction loops hold them there |
| C1, C2 and coupling | node capacitances of N1 and OUT and the gate-drain coupling of S2 and S4, from an AC run of the macro with its nodes held, plus the 0.5 pF ADC load |
| Master | the measured output law with the common mode floating, C1q, the sense resistors, the offset trim and its half step, KICK and the AZ short |
| Comparator | offset and separate rise and fall delays for a 10 mV step, output low while PD_N is low |
| Gm cells and integrator | transconductance, zero-input current and saturation of the measured curve, reference current, R2, C2q and the capacitance on VQ |

Its parameters come from block runs of kriq_ota, kriq_cmp, kriq_gmq, kriq_bias and kriq_cmfb, and from the macro with its nodes held, at the corner being simulated (model/kriq_extract.py, about 17 s on 3 cores). The model bench runs them, writes the parameter file in its run folder, and compares the model's -3 dB cutoff at code 8 with the transistors' at the same corner. The CI run of revision 450734e gave:

| Corner | Model | Transistors (core extracted) | Difference |
|---|---|---|---|
| tt | 10.165 MHz | 10.240 MHz | -0.73% |
| ss_cold | 7.670 MHz | 7.744 MHz | -0.95% |
| ff_hot | 12.213 MHz | 12.270 MHz | -0.47% |

The model and the transistors lock VQ within 1.4 mV of each other at every corner.

### HD3 against amplitude

![HD3 of the model against amplitude at 1 MHz](hd3_model.png)

The model's HD3 at 1 MHz over 10 mV to 300 mV peak differential at the three corners, with the hd3 bench's transistor figure at 100 mV beside it. doc/linearity.md holds the whole sweep from 100 kHz to 10 MHz with HD2. Drawn by doc/plots/plot_linearity.py from `make linearity` on revision 469312a (model) and the hd3 bench in the same run (core extracted).

The model's HD3 is 13 dB (tt) to 28 dB (ss_cold) worse than the transistors' at 100 mV. The model holds VQ and the common modes static at the signal frequency, while on the transistors VQ follows N1's 2 MHz common-mode ripple through the M7 gates and R2, which cancels most of the third order. With VQ held during the tone, the transistors give -36.3 dBc at ss_cold, against the model's -36.9 dBc. Use the model's HD3 as a bound, not as an estimate. At 10 mV the nodes swing inside the first step of the interpolated output law, so that figure is a floor.

### What the model leaves out

The model has no mismatch, so its HD2 is zero. It has no noise, no charge injection of the AZ switch, no start-up time of the offset DAC and no metastability of the comparator. Its common modes and VQ do not move with the signal.

## Control logic

kriq_ctrl is synthesised to kit standard cells and routed by the kit's stock OpenROAD flow (`make flow`, flow/run.sh). doc/logic.md describes the flow, the gate-level netlist and the logic's supply current.

| Check | Result | Run |
|---|---|---|
| Self-checking bench around the model at 10, 20 and 50 MHz | no failure in 2664 checks | ctrl bench, CI run of 450734e |
| Reset test in Icarus | no unknown output in 6634 samples | ctrl bench, same run |
| Setup slack at 50 MHz, slow and fast corners, 5% derate | 5.245 ns (slow), 5.699 ns (fast) | flow bench, same run |
| Hold slack, same | 0.383 ns (slow), 0.130 ns (fast) | flow bench, same run |
| Routing violations | 0 | flow bench, same run |
| Routed block | 222 cells, die 13,978 um², core 6,554 um² | flow bench, same run |

READY rises 1536 clock cycles after KICK whatever the comparator does while the loop settles, so that a loop that settles into a small limit cycle still raises it.

## Known limits

- A 600 mV peak differential input at 1 MHz, such as a saturated pixel column, drives the correction loops to their rails. The output common mode comes back within 5 mV of VCM, and HD3 of a following 100 mV tone to -40 dBc, 3.9 us (ff_hot) to 9.7 us (tt) after the overload ends, and more than 23 us at ss_cold (overload bench, CI run of revision ada55bf), against the project's 2 us. Allow that time after an overload before you sample.
- The integrated output noise is 159 uV rms at tt and 184 uV rms at ff_hot, above the 150 uV stretch figure.
- The correction amplifiers' offset (0.37 mV and 0.44 mV sigma) and the offset search's residue (2 of 30 samples outside 15 nA) are above their budgets. Their share of the Q spread is included in the mismatch row, which meets its limit.
- With a 50 MHz clock the first decision of the offset search comes before the offset DAC has fully settled. That decision takes only the sign of the offset. A search with a large offset (-411 nA) ended one code low at 20 MHz and 50 MHz, and the cause is not found.
- Q in both lock polarities is recorded for 10 of 30 mismatch samples (at most 0.21 dB apart).
- Power is judged at tt only. It grows with the fast process, the high supply, the high trim codes and the clock frequency.
- The model's HD3 is a bound, 13 dB to 28 dB above the transistors' (see Model).
- The logic draws about 13.8 uA at 20 MHz, almost three times its budget, and its whole gate-level power run does not yet finish.
