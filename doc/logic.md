# Control logic

kriq_ctrl (rtl/kriq_ctrl.sv) powers the macro up, searches the master's offset code, kicks C1q, releases the Q loop and raises READY 1536 cycles later, with a clock of 10 MHz to 50 MHz. This page covers its gate-level views, its place and route through the kit's stock OpenROAD flow, and its supply current.

| View | Made by | Used by |
|---|---|---|
| rtl/kriq_ctrl.sv | | the Icarus co-simulation of every whole-macro bench, the count runs of `make test` |
| build/logic/kriq_ctrl.v | `make logic` (Yosys, rtl/kriq_ctrl.ys, typical Liberty, drive-1 cells) | `make ctrl-counts-gate` |
| build/logic/kriq_ctrl.spice | the same Yosys run, then 2 fF of wire load on each internal net | `make sim-gates`, `make logic-power` |
| build/flow/ | `make flow` (ORFS, flow/) | the flow bench |

## Gate-level netlist

`make logic` maps the RTL to 173 kit cells, 33 of them flip-flops (1900 transistors), and writes both views in one Yosys run. Yosys's write_spice takes each cell's pins in the order of the cell's module, while the kit's subcircuits put the outputs first and VDD VSS last. The script therefore reads the cells again from the .subckt lines of the kit's sg13g2_stdcell.spice (logic.mk turns them into build/logic/sg13g2_stdcell_pins.v), joins VDD and VSS to every instance, and wraps the mapped module so that its ports follow the co-simulation view:

    .subckt kriq_ctrl CLK RST_N EN CMP PD_N AZ QEN KICK READY OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 VDD VSS

The cells sit one level down, in kriq_ctrl_cells. The build stops if write_spice leaves an open pin (an _NC net) or a jumper source.

## Place and route

`make flow` runs flow/run.sh, which is also the command of the flow bench (`signoff sim signoff/kriq.toml flow --corner tt`). It runs the stock ORFS flow of $FLOW_HOME with PLATFORM = ihp-sg13g2 on rtl/kriq_ctrl.sv from synthesis to the finished layout, in build/flow/ (or $SIGNOFF_DIR/flow under signoff), and empties that folder first so that no earlier result is read. The routed database is then extracted and timed once for each corner, each in an openroad session of its own for the extraction and an OpenSTA session of its own for the timing, because adjust_rc compounds within a session.

| Corner | Liberty | RC |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | IHP_rcx_patterns.rules × 1.12 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | IHP_rcx_patterns.rules × 0.88 |

The flow settings (flow/config.mk) follow the platform's known needs:

| Setting | Value | Reason |
|---|---|---|
| CORNERS, HOLD_SLACK_MARGIN | slow fast, 0.1 ns | the flow repairs both corners, with hold margin for extraction |
| CORE_UTILIZATION, PLACE_DENSITY | 45, 0.6 | the TopMetal1 stripes need a core of about 54 um a side |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | tracks on the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks, cuts routing time by about two thirds |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree |
| FILL_CELLS | fill_1, fill_2 | no decap cells |

The constraints (flow/constraint.sdc) time the pin at the top of its range:

| Item | Constraint |
|---|---|
| CLK | 50 MHz, uncertainty 0.2 ns setup and 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, on cells and nets |
| Inputs | driven by sg13g2_buf_4 |
| Outputs | 10 fF each, 4 ns output delay (a fifth of the period), 0 ns hold |
| CMP, EN, RST_N | asynchronous: each path from them is bounded to 10 ns (half a period), with no hold or removal check |

CMP enters the two-flop synchroniser cmp_meta, cmp_sync. RST_N and EN form the asynchronous clear of every register and gate the outputs directly. The clear's release is taken up by en_meta and en_sync, which hold every other register for two edges, so the release only has to reach every register within a period.

The bench prints setup_slack_ns and hold_slack_ns (the worse of the two corners), route_violations (the detailed router's count after its last iteration), each corner's slacks, the die and core area, the cell count and the run time. A missing report or a figure that does not read as a number makes it exit non-zero; tests/test_flow_figures.py holds the known-answer tests of flow/flow_figures.py.

The figures below come from the flow bench in the CI run of revision 450734e (2026-12-22), with NUM_CORES = 2 and the rest of the sign-off run beside it:

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack | 5.245 ns | 5.699 ns | at least 0 (flow_setup) |
| Worst hold slack | 0.383 ns | 0.130 ns | at least 0 (flow_hold) |
| Routing violations | 0 | | at most 0 (flow_route) |

| Figure | Value |
|---|---|
| Die | 13,978 um² |
| Core | 6,554 um² |
| Cells (without fill) | 222 |
| Run time | 226 s in CI, 119 s alone (`signoff sim` on revision 7f31702) |

On revision e9aa9a8, before READY stopped watching CMP and lost the flip-flop that did so, the same bench gave 244 cells and a die of 14,605 um² with slacks within 11 ps of these.

The worst setup path runs from EN to PD_N, one AND gate and the port buffers against the 10 ns bound less the 4 ns output delay. Register-to-output paths keep more than 14 ns. The worst hold path is ready_q's own feedback at the fast corner, which the flow repaired up to its 0.1 ns margin. The detailed router cleared its markers in four iterations (99, 29, 18, 0).

## Supply current at 20 MHz

The whole-macro benches run the logic in Icarus, which draws no current, so the power row leaves out the logic's share. `make logic-power` (outside CI) simulates build/logic/kriq_ctrl.spice alone with benches/logic_power.sp: tt, 1.2 V, 27 C, the kit's standard-cell SPICE, a 20 MHz clock from a pulse with 1 ns edges through an sg13g2_buf_4 on a bench supply of its own (0.25 ns rise and 0.20 ns fall at the pin), RST_N and EN raised the same way at 20 ns and 50 ns, and 10 fF on every output. A behavioural comparator stands in for the master and drives CMP through the same kind of buffer. It shows MP above MN once the trim code passes 37.4 codes, holds its decision while AZ is high and regenerates with a 20 ns time constant after AZ falls, so the RTL's own search, with its real counts, runs from reset to code 37. The deck fails unless KICK rises, the code ends at 37 and READY is still low.

The run is not complete yet. The 15 us transient stops with "timestep too small" at a clock edge (see the design notes): its last run reached 8.9 us, after KICK at 7.75 us, with the search ended, but before the measures. The figures below are therefore from the same deck with the transient cut to 4.5 us (2026-12-22, revision ded5186 of the logic), which covers the 32-cycle wait after EN and the first two of the six decisions:

| Window | Supply current | Power at 1.2 V |
|---|---|---|
| 0.1 us to 1.7 us (wait after EN) | 13.1 uA | 15.7 uW |
| 1.75 us to 4.45 us (search, bits 5 and 4) | 14.2 uA | 17.0 uW |
| 0.1 us to 4.45 us | 13.8 uA | 16.6 uW |

Nearly all of it is the clock: the 34 flip-flops of that revision and their clock inverters switch every cycle whether or not their data moves. The plan's budget was 5 uA, so the logic draws almost three times its share. Added to the system bench's 0.402 mW at tt, it gives about 0.419 mW against the 0.45 mW row.
