# KRIQ

KRIQ is a hard macro for IHP SG13G2: a second-order Butterworth gm-C lowpass with a 10 MHz cutoff, used as the anti-alias filter ahead of an image sensor's column ADC. Four balanced transconductors of the Schechtman type form a two-integrator loop. Their Q is held by charged-capacitor output-conductance tuning (de Queiroz, "Automatic adjustment of the output impedance of a balanced transconductor using a charged capacitor", sections II and III), and their cutoff is set by a 4-bit production trim. The macro runs from one 1.08 V to 1.32 V supply from -40 C to 85 C.

A master transconductor with zero input has C1q across its outputs. A comparator senses the polarity of C1q and enables one of two Gm cells, whose output less a reference current is integrated on R2 and C2q into VQ. VQ drives the triode device M7 of all six transconductors, so the loop holds the master's output conductance, and with it the slaves', at zero. Before the loop starts, the control logic searches a 6-bit offset trim of the master with the comparator, so that the master's own mismatch does not set the lock point. Two common-mode correction loops hold N1 and OUT at the master's common mode, so that Q does not follow the input common mode. They are held at a preset from power-up until the master unlatches near lock, so that they do not wind up while the filter oscillates during start-up. A replica transconductor sets the common mode VCM. The control logic powers the macro up, runs the offset search, kicks C1q to a known polarity, releases the loop and raises READY once the loop has had its settling time.

```
IREF ──► kriq_bias ◄── TRIM[3:0], PD_N
           │ VFREQ (all six)     │ IBC, IBGA, IBGB, i
           ▼                     ▼
INP/INN ─► S1 ─► N1 ─► S4 ─► OUTP/OUTN ─► ADC (0.5 pF a side)
            ▲    │ S3           │
            └──── S2 ◄──────────┘           kriq_core: S1 to S4, master, replica, dummies (drawn)
N1, OUT, MP/MN ─► kriq_cmfb ─► VCN1, VCOUT ─► correction fingers of S1 to S3 and S4
VCM ◄── replica                             kriq_filter: kriq_core, kriq_cmfb, C1, C2
VCM ──► master ─► C1q ─► kriq_cmp ─► CMP ─► kriq_ctrl
          ▲        └──► kriq_gmq A/B ─► R2, C2q ─► VQ ─► M7 of all six
          └── kriq_odac (6 bits), AZ switch ◄── OTRIM[5:0], AZ
CLK, RST_N, EN ─► kriq_ctrl ─► PD_N, AZ, OTRIM, QEN, KICK (kriq_qstart), READY
```

## Results

Every figure below comes from `signoff run signoff/kriq.toml` in a run of .ci/run on a clean clone of revision 450734e on 2026-12-22, except the settling, ripple, HD3 and correction-loop rows and the overload row, which come from the run of .ci/run on a clean clone of revision ada55bf (2026-12-22, 3420 s, SIGNOFF OPEN on the pending rows only); that run met every other row with figures close to those below (for example the model cutoff error at ff_hot 0.24% against 0.47%). The Netlist column says what was simulated: extracted means kriq_core from its extracted layout with every other block from its schematic with estimated wire loads and the logic in Icarus through d_cosim; model means the real-number model with its parameters from block runs at the same corner; RTL means kriq_ctrl in Icarus; routed means the logic after the stock OpenROAD flow. A figure whose margin to its limit is below a fifth of the limit is marked *thin*. Rows that are not yet met are listed in signoff/pending, and doc/datasheet.md gives the curves.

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

The power row is the analog part alone, because the logic runs in Icarus and draws nothing there. A gate-level run of the logic at 20 MHz (`make logic-power`, doc/logic.md) gives 13.8 uA over its first 4.45 us, which adds 16.6 uW and makes about 0.419 mW. That share is almost three times its budget, and the whole run does not yet finish (signoff/pending). Power is the macro's draw from VDD. It leaves out the 10 uA that the macro sinks on IREF, and the logic's share, nearly all of it clock power, grows in proportion to the clock frequency.

The model's cutoff comes from its own swept-tone search after its Q loop has settled, and the transistors' from the AC run of the trim bench's point deck at code 8. Both lock VQ within 1.4 mV of each other. The trim procedure (`make trim`, doc/trim.md) picks the same code on the model and on the extracted netlist at ss, and the neighbouring code at tt and ff, where two codes lie almost equally far from -3 dB. The model's HD3 (`make linearity`, doc/linearity.md) is 13 dB to 28 dB above the transistors' at 100 mV, because the model holds VQ static at the signal frequency, so it is a bound.

The planted faults are all caught in the same run: swapped C1 and C2 (q_gain), the input pair's finger width given as its width in the transconductor's schematic (the model's fitted gm falls by about 40%, and model_fc reads 40% to 42%), and KICK one cycle long (the logic bench counts 13 failures).

The drawn core alone, with its bias, VQ and the correction loops' gates set by servos in benches/core_acq.sp, gives a gain at f0 of -3.02 dB at tt, -3.37 dB at ss_cold and -2.61 dB at ff_hot on its extracted netlist (`signoff run signoff/kriq_core.toml` in the same CI run), with zero DRC errors and an LVS match.

![Start-up and two-tone window at tt](doc/system_tt.png)

The plot is drawn by benches/plot_system.py from the system bench at tt of the CI run of revision 7a37f75, whose analog netlists are those of the run above. The offset search runs from 1.7 us to 7.75 us with VQ held at its preset, KICK and QEN follow at 7.75 us, and VQ locks about 13 us after EN. The output oscillates until VQ nears lock. The correction loops recover from start-up by about 22 us, the two tones run from 30 us to 35 us, and the +10% reference step comes at 36 us.

The loop locks to a steady VQ. At ss_cold VQ still moves by under 1 mV in the ripple window while the correction loops finish their recovery. The loop bench measures a loop Q of 0.33 at tt with the drawn R2 (34.7 kohm), from the full characteristic equation with the master's conductance at lock, and at ss_cold that conductance alone overdamps the loop. Untrimmed (code 8), the cutoff is 10.24 MHz at tt, 8.23 MHz at ss and 12.73 MHz at ff (trim bench).

The offset search found codes 16 to 49 over the 30 samples, and left a residue of 9.3 nA sigma (qmis bench). The DAC's curve runs from 7.66 MHz at code 0 to 12.84 MHz at code 15 at tt, 27 C and 1.2 V (dac bench):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fc (MHz) | 7.66 | 7.96 | 8.26 | 8.54 | 8.89 | 9.22 | 9.55 | 9.87 | 10.24 | 10.60 | 10.95 | 11.30 | 11.74 | 12.12 | 12.48 | 12.84 |

## Layout

![kriq_core as drawn by layout/kriq_core.py](doc/kriq_core_layout.png)

layout/kriq_core.py draws kriq_core with the kit's PCells: eight columns, a dummy column at each end, then S1, S3, the master, the replica, S2 and S4, so that the master and the replica sit in the middle. Each column stacks the input pair and the cross-coupled pair, each interdigitated A B B A in one PCell, M7, and two rows of PMOS fingers in which M3, M4 and the correction fingers M8 and M9 are placed diagonally. Vertical Metal3 lines carry each column's nets down to Metal2 tracks, one for each port of the core. The core is 88.6 um by 53.8 um. `make layout` writes build/gds/kriq_core.gds, and no GDS is committed.

## Using it

You need the sign-off command `signoff`, which the project's checks run on, with ngspice 45, Yosys with read_slang, Icarus Verilog 13, OpenROAD and OpenSTA with the stock OpenROAD flow under `$FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `make sim` and `make test` install the Python packages that they import from requirements.txt, and nothing else is needed beyond these tools. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that stand in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole macro at tt with its logic, from EN through the offset search, the two-tone window and the reference step. It prints the figures and writes build/plots/system_tt.png. |
| `make test` | The tests: the measurement, trim, loop, correction-loop, mismatch, recovery, model, record and plot code, the model's known answers in Icarus, the logic's counts and offset search at 10 MHz and 50 MHz, and the block benches of `make blocks` (about 8 minutes in all). |
| `make layout` | Draws the core into build/gds/kriq_core.gds. |
| `make signoff` | `signoff run signoff/kriq.toml`, every bench at every corner with the core extracted, and the planted faults (about 35 minutes on 8 cores). CI also runs signoff/kriq_core.toml. |
| `make trim` | The trim procedure on the model at every corner and on the whole macro with the core extracted at each process corner, outside CI (about 15 minutes; record in doc/trim.md). |
| `make linearity` | HD2 and HD3 of the model from 10 mV to 300 mV and 100 kHz to 10 MHz at every corner, with the hd3 bench's point beside it, outside CI (about 20 minutes; record in doc/linearity.md and doc/hd3_model.png). |
| `make ctrl`, `make flow` | The logic's self-checking bench around the model with its reset test, and the stock OpenROAD flow on the logic, each as its sign-off bench. |
| `make plots` | The datasheet's transistor curves: the response at three corners, the DAC curve, start-up and noise (about 19 minutes, one simulation at a time). |
| `make logic-power` | The logic's supply current at 20 MHz from its gate-level netlist, outside CI (record in doc/logic.md). |
| `make dac-curve`, `make headroom` | Records: the cutoff at all 16 codes at tt, and the transconductor's headroom at codes 0 and 15. |
| `make blocks` | The Q-loop and correction-loop block benches at tt: comparator, Gm cell, loop lock, offset DAC and search timing, correction amplifier offset. |
| `make offset-records` | Records of the offset trim on the whole macro, outside CI: Q in both lock polarities, a search at 50 MHz with a known offset, and the code held across temperature (about 2 hours on 3 cores; results in doc/offset-trim.md). |
| `make steps` | Step settling against the time after EN, 20 mV steps on the whole macro from 12 us to 96 us at every corner, outside CI (about 30 minutes; record in doc/steps.md and doc/step_tt.png). |
| `make crossings` | The shortest benches at the crossings of the ranges and at codes 0 and 15, outside CI (about 25 minutes; results in doc/crossings.md). |
| `make sim-gates` | The system bench with the logic as its transistors, outside CI (hours a corner). |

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

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file: kriq_ota, kriq_core, kriq_cmfb, kriq_cmp, kriq_gmq, kriq_qstart, kriq_odac, kriq_bias, and the levels kriq_filter, kriq_qloop, kriq_analog, kriq_top; kriq_ctrl_cosim is the logic's co-simulation view |
| rtl/ | kriq_ctrl.sv and its Yosys script, which also writes the gate-level SPICE |
| model/ | kriq_model.sv, the real-number model of the filter and the Q loop, its testbench, and kriq_extract.py, the block runs that give its parameters |
| flow/ | the logic's stock OpenROAD flow: its script, settings, constraints and figure reader |
| layout/ | kriq_core.py, the core's layout script, and snapshot.py, which draws its PNG |
| benches/ | the sign-off benches, their fixture and measurement scripts, the crossings runner, and block benches in benches/blocks |
| signoff/ | kriq.toml and kriq_core.toml, the specification tables kriq.limits.toml and kriq_core.limits.toml (equal copies, never edited), pending |
| tests/ | tests of the project's own scripts, the logic's count run, planted faults and slips |
| doc/ | the datasheet, design notes, the design review table, the logic's record, the trim, linearity, crossings and offset-trim records, run times, plots (doc/plots/ draws them) |
