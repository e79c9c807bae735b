# KRIQ run times

Wall-clock times of each bench at each corner inside `signoff run signoff/kriq.toml` in the run of .ci/run on a clean clone of revision 450734e (2026-12-22), on this machine's 8 cores with the rest of the run beside them, taken from the first and last files of each run folder. Every ngspice run uses one thread. The core is simulated from its extracted layout.

| Bench | tt | ss_cold | ff_hot | What runs |
|---|---|---|---|---|
| system | 544 s | 744 s | 822 s | 46 us transient of the whole macro from EN, logic in Icarus through d_cosim, 1 ns steps |
| qmis | 168 s to 335 s a sample | | | the whole macro from EN through the search and KICK, then AC and an operating point, 30 samples at tt in parallel |
| model | 242 s | 246 s | 247 s | the model's block runs (three at a time), the transistors' cutoff at code 8 beside them, and the model's cutoff search in Icarus |
| cmfb | 312 s | 306 s | 294 s | common-mode step transient, Q at VCM and ± 10 mV, both loops' gains |
| dac | 432 s | 396 s | 401 s | all 16 codes, four at a time |
| flow | 227 s | | | the stock OpenROAD flow on the logic on two cores, then extraction and timing at each corner |
| drift | 201 s to 218 s a point | | | a trim at 27 C and 1.2 V and the point itself, four points in parallel |
| trim | 169 s | 170 s | 157 s | four codes, a 16 us transient and an AC run each |
| ctrl | 125 s | | | block runs for the model's parameters at tt, then ten runs of the logic bench and two of the reset test in Icarus, three at a time |
| hd3 | 95 s | 105 s | 106 s | 30 us transient, the 1 MHz tone from 26 us |
| acq | 50 s | 53 s | 53 s | 20 us transient, three AC runs with VQ and the master held |
| noise | 48 s | 61 s | 48 s | 16 us transient and .noise with VQ held |
| loop | 42 s | 51 s | 42 s | 16 us transient, operating points and AC runs at lock |
| offset | 26 s to 39 s a sample | | | 17 us transient a sample, 30 samples in parallel |

The whole run took 2198 s: 5 s to install and check the tools and build the logic and the core, 114 s for `make test` (351 pytest cases, among them the model's known-answer runs in Icarus, and the count runs at 10 MHz and 50 MHz), 1814 s for the spec check of `signoff run signoff/kriq.toml` and 254 s for its three planted faults, and 10 s for `signoff run signoff/kriq_core.toml`. That is about 7 minutes over the 30 minutes that CI aims at. The model, ctrl and flow benches, new in this run, add about 13 minutes of CPU, and the other benches slowed by up to 80% beside them (the system bench took 358 s to 452 s in the run of revision 7a37f75).

The run of .ci/run on a clean clone of revision ead7ac5 (2026-12-23, 8 cores, empty HOME, measured with `time`) took 5061 s of wall-clock time and 516 minutes of CPU (513.8 minutes user and 2.3 minutes sys): 15 s to install and build, 939 s for `make test` (487 pytest cases, the count runs and the block decks), 3554 s for the spec check of `signoff run signoff/kriq.toml` and 541 s for its three planted faults, and 12 s for `signoff run signoff/kriq_core.toml`. That is above the 3 hours of CPU that CI may take. Spread over 2 cores it comes to about 258 minutes of wall-clock time, past the 120-minute limit (arithmetic, not a run on 2 cores). By the span from the first to the last file of their run folders over all corners, the longest benches in that run are system (2028 s), qmis (1826 s), model (1106 s), dac (934 s) and cmfb (902 s), and signoff notes operating points that converged only through the transient fallback in the acq and noise benches. None of them is shortened in this revision.

Outside CI, `make trim` took about 16 minutes and `make linearity` about 12 minutes (two runs at a time), `make plots` about 19 minutes, and the whole-macro offset-trim records about 2 hours on 3 cores. The model runs at about 1.2 s of CPU for each microsecond of simulated time with its filter and a 0.25 ns step in Icarus.

With the first cut's logic as its 994 transistors, the system bench at tt reached 2.4 us of simulated time in 11 minutes of CPU and then stopped on "timestep too small", which is why the logic runs in Icarus. The logic now has 1900 transistors, and its gate-level power run alone stops the same way (doc/logic.md).
