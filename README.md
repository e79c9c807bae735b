# KRIQ

KRIQ is a hard macro for IHP SG13G2: a second-order Butterworth gm-C lowpass with a 10 MHz cutoff, used as the anti-alias filter ahead of an image sensor's column ADC. Four balanced transconductors of the Schechtman type form a two-integrator loop. Their Q is held by charged-capacitor output-conductance tuning (de Queiroz, "Automatic adjustment of the output impedance of a balanced transconductor using a charged capacitor", sections II and III), and their cutoff is set by a 4-bit production trim. The macro runs from one 1.08 V to 1.32 V supply from -40 C to 85 C.

A master transconductor with zero input has C1q across its outputs. A comparator senses the polarity of C1q and enables one of two Gm cells, whose output less a reference current is integrated on R2 and C2q into VQ. VQ drives the triode device M7 of all six transconductors, so the loop holds the master's output conductance, and with it the slaves', at zero. A replica transconductor sets the common mode VCM. The control logic powers the macro up, kicks C1q to a known polarity and raises READY once the loop has had its settling time.

```
IREF ──► kriq_bias ◄── TRIM[3:0], PD_N
           │ VFREQ (all six)     │ IBC, IBGA, IBGB, i
           ▼                     ▼
INP/INN ─► S1 ─► N1 ─► S4 ─► OUTP/OUTN ─► ADC (0.5 pF a side)
            ▲    │ S3           │
            └──── S2 ◄──────────┘           kriq_core: S1 to S4, master, replica, dummies
VCM ◄── replica                             kriq_filter: kriq_core, C1, C2
VCM ──► master ─► C1q ─► kriq_cmp ─► CMP ─► kriq_ctrl
                   └──► kriq_gmq A/B ─► R2, C2q ─► VQ ─► M7 of all six
CLK, RST_N, EN ─► kriq_ctrl ─► PD_N, KICK (kriq_qstart), READY
```

## Results

Every figure below comes from the schematic (cells/ with estimated wire loads, before layout), with the logic running in Icarus through d_cosim. Each was made by `signoff run signoff/kriq.toml` in a run of .ci/run on a clean clone of revision 291881f on 2026-12-21, whose netlists are those of this revision (later commits changed comments and documents only); the bench is named in the table. The DAC curve and the untrimmed cutoffs come from `make dac-curve` and the trim bench of the same netlists. Rows that are not yet met or not yet built are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at f0 relative to the passband | -4.5 dB to -1.5 dB | -3.18 dB | -2.60 dB | -3.29 dB | acq |
| Cutoff after trim, 27 C and 1.2 V | 9.6 MHz to 10.4 MHz | 9.96 MHz (code 8) | 10.16 MHz (code 11) | 10.11 MHz (code 6) | trim |
| Drift from the trimmed cutoff | 12% | 11.92% (worst of four) | | | drift at tt |
| VQ settling after EN | 30 us | 5.2 us | 8.8 us | 3.35 us | system |
| VQ ripple, 18 us to 20 us | 5 mV pp | 0.018 uV | 0.032 uV | 0.068 uV | system |
| Input-referred offset, sigma of 30 samples | 4 mV | 3.16 mV | | | offset at tt |
| HD3, 100 mV peak differential at 1 MHz | -40 dBc | -45.1 dBc | -40.8 dBc | -48.1 dBc | hd3 |
| Power at tt | 0.45 mW | 0.375 mW | | | system |
| Gain at 1 MHz minus gain at 40 MHz, untrimmed | 20 dB at tt, 17 dB | 23.4 dB | 24.8 dB | 22.4 dB | system |
| VQ settling after a +10% reference step | 30 us | 0.55 us | 0.60 us | 0.35 us | system |
| R2 for a loop Q of 1/2 (recorded) | none | 36.5 kohm | 35.2 kohm | 38.8 kohm | loop |
| HD3 stretch | -50 dBc | -45.1 dBc | -40.8 dBc | -48.1 dBc | hd3 |
| Output noise, 1 kHz to 20 MHz (estimate from .noise with VQ held) | 150 uV stretch | 157 uV | 136 uV | 179 uV | noise |

![Start-up and two-tone window at tt](doc/system_tt.png)

The plot is drawn by benches/plot_system.py from the system bench at tt of that CI run. VQ rises from EN, dips when KICK sets C1q's polarity at 1.7 us, and locks about 5 us after EN. The output oscillates until VQ nears lock, and then carries the two tones from 20 us to 25 us and the +10% reference step at 26 us.

R2 as drawn measures 33.4 kohm at tt, which gives a loop Q of 0.55 (loop bench). The loop locks to a steady VQ with no limit cycle, so the ripple is numerical. Untrimmed, the cutoff is 9.96 MHz at tt, 9.13 MHz at ss and 11.04 MHz at ff (trim bench, code 8).

The trim DAC's curve at tt (`make dac-curve`, schematic) runs from 7.25 MHz at code 0 to 12.79 MHz at code 15, -27.2% and +28.4% of the untrimmed 9.96 MHz, with every step between 3.2% and 4.6%:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fc (MHz) | 7.25 | 7.57 | 7.86 | 8.15 | 8.41 | 8.81 | 9.18 | 9.53 | 9.96 | 10.39 | 10.79 | 11.18 | 11.54 | 11.98 | 12.40 | 12.79 |

## Using it

You need the sign-off command `signoff`, which the project's checks run on, with ngspice 45, Yosys with read_slang, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that stand in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | The main job: the whole macro at tt with its logic, from EN through the two-tone window and the reference step. It prints the figures and writes build/plots/system_tt.png (start-up and filtered output). It needs matplotlib. |
| `make test` | The tests: the measurement and trim-search code, the logic netlist generator, and the logic's counts at 10 MHz and 50 MHz in Icarus. |
| `make signoff` | `signoff run signoff/kriq.toml`, every bench at every corner (about 6 minutes on 8 cores). |
| `make dac-curve`, `make headroom` | Records: the cutoff at all 16 codes at tt, and the transconductor's headroom at codes 0 and 15. |
| `make blocks` | The Q-loop block benches at tt: comparator offset and delay, Gm cell linearity and output resistance, and the loop locking with stand-in bias currents. |
| `make sim-gates` | The system bench with the logic as its 994 transistors, outside CI (hours a corner). |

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
| RST_N, EN | input | asynchronous reset, enable (EN low powers the macro down) |
| READY | output | the Q loop has had its settling time (1536 cycles after KICK) |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file: kriq_ota, kriq_core, kriq_cmp, kriq_gmq, kriq_qstart, kriq_bias, and the levels kriq_filter, kriq_qloop, kriq_analog, kriq_top; kriq_ctrl_cosim is the logic's co-simulation view |
| rtl/ | kriq_ctrl.sv, its Yosys script and the netlist generator ys2spice.py |
| benches/ | the sign-off benches, their fixture and measurement scripts, and block benches in benches/blocks |
| signoff/ | kriq.toml, the specification table kriq.limits.toml (an equal copy, never edited), pending |
| tests/ | tests of the project's own scripts, the logic's count run, planted faults |
| doc/ | design notes, the design review table, run times |
