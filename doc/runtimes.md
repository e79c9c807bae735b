# KRIQ run times

Wall-clock times of one `signoff sim signoff/kriq.toml BENCH --corner CORNER` each, on this machine's 8 cores with other runs beside them, so a lone run is a little faster. Every ngspice run uses one thread.

| Bench | tt | ss_cold | ff_hot | What runs |
|---|---|---|---|---|
| system | 307 s | 261 s | 247 s | 36 us transient of the whole macro, logic in Icarus through d_cosim, 1 ns steps |
| acq | 38 s | 46 s | 36 s | 20 us transient, three AC runs with VQ held |
| hd3 | 40 s | 45 s | 40 s | 18 us transient with the 1 MHz tone |
| noise | 36 s | 33 s | 34 s | 16 us transient and .noise with VQ held |
| loop | 40 s | 43 s | 36 s | 16 us transient, operating points and AC runs at lock |
| trim | 140 s to 160 s a corner | | | four or five codes, a 16 us transient and an AC run each |
| drift | 244 s for its four points | | | a trim at 27 C and 1.2 V and the point itself, four points in parallel |
| offset | 168 s for 30 samples | | | 17 us transient a sample, samples in parallel |

With the logic as its 994 transistors, the system bench at tt reached 2.4 us of simulated time in 11 minutes of CPU and then stopped on "timestep too small", which is why the logic runs in Icarus.

The whole of .ci/run on a clean clone with an empty HOME took 371 s on this machine's 8 cores: 7 s to install, 2 s to build the logic, 6 s for `make test`, 319 s for the spec check of `signoff run` (every bench at every corner and the 30 offset samples, run in parallel by signoff) and 35 s for the planted fault. .ci/run prints its own total as "CI time" in its last lines.
