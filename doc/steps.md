# Step settling after enable

A step at the input settles slowly in the first microseconds after the Q loop locks, because the correction loops are still bringing the output common mode back from start-up. This record gives, at each corner, the time after EN from which a step settles as it does late in the run.

The steps bench (benches/steps.sp) runs the whole macro from EN at a 20 MHz clock, with the logic in Icarus through d_cosim, kriq_core from its extracted layout and every other block from its schematic with estimated wire loads, at the untrimmed code 8. The input steps by 20 mV differential, up at 12 us and then alternately down and up every 4 us, to 96 us. READY rises 1536 clock cycles after KICK, so the last three steps come after it.

Each step's settling time runs from the input's midpoint crossing to the last time the differential output leaves a band of 0.1% of the output step around its final value. The final value is the mean over the last 1 us before the next step, and the initial value the same mean before the step itself. A step whose output leaves the band inside that last microsecond has not settled within its 4 us, and its time is given as more than 4000 ns. The reference is the median settling time of the steps from 60 us on. A step settles as the late ones do when its time is within 10% of the reference, and the figure below is the time after EN of the first step from which every later step does.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settles as late from (us after EN) | 23.95 | 43.95 | 23.95 |
| Late settling time, median from 60 us (ns) | 156.0 | 187.7 | 139.6 |
| READY (us after EN) | 84.50 | 84.50 | 84.50 |

Each figure is known to within the 4 us between steps. Until then the output common mode is still moving back from start-up, and a step taken while it moves settles in microseconds or not within its interval. The table below gives each step's settling time, with the output common mode less VCM over the microsecond before the step:

| Step (us after EN) | Direction | tt (ns) | tt CM (mV) | ss_cold (ns) | ss_cold CM (mV) | ff_hot (ns) | ff_hot CM (mV) |
|---|---|---|---|---|---|---|---|
| 11.95 | up | 2153 | +0.28 | > 4000 | -39.82 | 2604 | +3.57 |
| 15.95 | down | 1078 | -5.70 | 1119 | +10.82 | 1875 | +2.01 |
| 19.95 | up | 180 | -4.44 | 153 | -2.78 | 361 | -0.79 |
| 23.95 | down | 166 | -3.83 | 155 | -3.00 | 135 | -1.98 |
| 27.95 | up | 161 | -3.52 | 154 | -3.30 | 137 | -2.50 |
| 31.95 | down | 158 | -3.35 | 153 | -3.49 | 139 | -2.72 |
| 35.95 | up | 157 | -3.27 | 153 | -3.60 | 139 | -2.81 |
| 39.95 | down | 157 | -3.23 | 152 | -3.67 | 139 | -2.85 |
| 43.95 | up | 156 | -3.20 | 183 | -3.71 | 140 | -2.87 |
| 47.95 | down | 156 | -3.19 | 186 | -3.74 | 140 | -2.88 |
| 51.95 | up | 156 | -3.18 | 186 | -3.76 | 140 | -2.88 |
| 55.95 | down | 156 | -3.18 | 187 | -3.77 | 140 | -2.88 |
| 59.95 | up | 156 | -3.18 | 187 | -3.77 | 140 | -2.88 |
| 63.95 | down | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 67.95 | up | 156 | -3.18 | 187 | -3.78 | 140 | -2.89 |
| 71.95 | down | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 75.95 | up | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 79.95 | down | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 83.95 | up | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 87.95 | down | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 91.95 | up | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |
| 95.95 | down | 156 | -3.18 | 188 | -3.78 | 140 | -2.89 |

![A step after READY at tt](step_tt.png)

The plot is drawn by doc/plots/plot_step.py from the tt run. It shows the first step after READY against the one at 20 us, as the error from the final value in percent of the step.

Every figure comes from `make steps` on revision 1510b46 (the ff_hot run started after revision a561a74 had cut the idle preset pairs from the correction amplifiers' mirrors, and ran with it), which runs `signoff sim signoff/kriq.toml steps` at tt (tt, 1.2 V, 27 C, 663 s), ss_cold (ss, 1.08 V, -40 C, 687 s), ff_hot (ff, 1.32 V, 85 C, 720 s), one after another on one thread each.
