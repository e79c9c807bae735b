# KRIQ run times

Wall-clock times of each bench at each corner inside `signoff run signoff/kriq.toml` on revision 0f0763e (2026-12-22), on this machine's 8 cores with the rest of the run beside them, taken from the first and last files of each run folder. Every ngspice run uses one thread. The core is simulated from its extracted layout.

| Bench | tt | ss_cold | ff_hot | What runs |
|---|---|---|---|---|
| system | 298 s | 368 s | 350 s | 46 us transient of the whole macro from EN, logic in Icarus through d_cosim, 1 ns steps |
| qmis | 143 s to 276 s a sample | | | the whole macro from EN through the search and KICK, then AC and an operating point, 30 samples at tt in parallel |
| acq | 45 s | 48 s | 45 s | 20 us transient, three AC runs with VQ and the master held |
| hd3 | 67 s | 73 s | 71 s | 30 us transient, the 1 MHz tone from 26 us |
| noise | 34 s | 35 s | 37 s | 16 us transient and .noise with VQ held |
| loop | 38 s | 45 s | 36 s | 16 us transient, operating points and AC runs at lock |
| cmfb | 218 s | 227 s | 229 s | common-mode step transient, Q at VCM and ± 10 mV, both loops' gains |
| trim | 142 s | 148 s | 137 s | four codes, a 16 us transient and an AC run each |
| dac | 325 s | 316 s | 320 s | all 16 codes, four at a time |
| drift | 168 s to 179 s a point | | | a trim at 27 C and 1.2 V and the point itself, four points in parallel |
| offset | 24 s to 34 s a sample | | | 17 us transient a sample, 30 samples in parallel |

The spec check of that run took 1307 s and the planted fault (swapped C1 and C2, q_gain at every corner) 50 s. `signoff run signoff/kriq_core.toml` takes about 30 s: DRC 13 s, LVS and extraction 2 s, the core's acq bench at three corners 5 s and the layout fault 4 s.

With the first cut's logic as its 994 transistors, the system bench at tt reached 2.4 us of simulated time in 11 minutes of CPU and then stopped on "timestep too small", which is why the logic runs in Icarus. The logic now has 1960 transistors.

The run of .ci/run on a clean clone of revision 7a37f75 with an empty HOME took 1783 s on this machine's 8 cores: 6 s to install and check the tools, 2 s to build the logic and draw the core, 28 s for `make test` (243 pytest cases and the count runs at 10 MHz and 50 MHz), 1668 s for the spec check of `signoff run signoff/kriq.toml` and 60 s for its planted fault, and 17 s for `signoff run signoff/kriq_core.toml`. In that run the system bench took 358 s at tt, 404 s at ss_cold and 452 s at ff_hot, and a qmis sample 199 s to 348 s. .ci/run prints its own total as "CI time" in its last lines.
