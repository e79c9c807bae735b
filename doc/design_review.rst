KRIQ design review
==================

The plan was reviewed before design work by reading it against the specification, working
concrete cases through it. A second reading of the plan added cases R2-1 to R2-3. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. "Schematic" figures come from the netlists in cells/ with estimated wire loads. A row marked
*not run yet* has no result so far.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR-1
     - With M5 at a fifth of M1's current, the common-mode loop N1, S4, OUT, S2 has a gain near 3,
       so N1 and OUT latch to opposite rails. Operating points hide it.
     - blocking
     - g5/gm1 = 0.73 (M5 at 8.8u against M1's 12u, same L and Vgs).
     - The loop bench prints cm_loop_gain, measured from the input common mode to N1 and OUT:
       0.410 at tt, 0.439 at ss_cold, 0.391 at ff_hot (schematic). The acq bench steps the input
       common mode by 10 mV in a transient: N1 moves by -5.6 mV and OUT by +7.1 mV at tt and both
       are settled within 3 us (cm_settle_err_mv below 0.1 mV at every corner).
   * - DR-2
     - The cell's transconductance into a floating capacitor is gm1/2, so the first sizing put fc
       near 7 MHz at the untrimmed code.
     - blocking
     - M1 at about 13 uA a side with gm/Id near 13, capacitors sized from the measured fc.
     - The trim bench prints fc at the untrimmed code 8 and the trimmed code: 9.96 MHz (code 8)
       at tt, 9.13 MHz untrimmed and 10.16 MHz at code 11 at ss, 11.04 MHz untrimmed and
       10.11 MHz at code 6 at ff (schematic, 27 C and 1.2 V). The trim_fc row is met at all three.
   * - DR-3
     - All four slaves add to the output offset, so 2 mV a cell gives 4 mV.
     - serious
     - M1/M2 24 um2, M5/M6 17.6 um2, M3/M4 16 um2.
     - The offset row (30 fixed-seed samples at tt): sigma 3.16 mV against 4 mV (schematic).
   * - DR-4
     - The master's offset moves the lock point to g = gm·Vos/v0, copied to every slave, with a sign
       that follows the lock polarity. No row without mismatch sees it.
     - serious
     - None yet. The master is the slaves' cell at the slaves' channel length (see R2-1).
     - A first look: the acq bench at tt on a copy of kriq_core with a 1.5 mV source in series
       with the master's INP moved the gain at f0 from -3.18 dB to -3.53 dB, and with -1.5 mV to
       -2.80 dB (schematic). Q over the 30 mismatch samples in both lock polarities is *not run yet*
       and comes with the corner closure, and the case stays open in signoff/pending.
   * - DR-5
     - The loop nulls the master's chord conductance over ±v0, while the slaves work at small
       signal, so the slaves are left negative and Q rises.
     - blocking
     - v0 near 50 mV, and C2/C1 set below 2 so that Q is Butterworth at the lock point.
     - The loop bench prints the master's chord and a slave's small-signal conductance at lock:
       0 uS and -4.7 uS at tt, 0 uS and -7.2 uS at ss_cold, 0 uS and -3.1 uS at ff_hot
       (schematic). The q_gain row is met at all three corners (-3.18, -2.61, -3.29 dB).
   * - DR-6
     - A linear DAC cannot give both ±26% and 3.3% steps where fc goes as I^0.5 to I^0.62.
     - serious
     - Binary DAC whose lower bits' steps grow when TRIM2 and TRIM3 are set (four segments).
     - ``make dac-curve`` prints fc at all 16 codes at tt: 7.25 MHz to 12.79 MHz, -27.2% and +28.4%
       of the untrimmed 9.96 MHz, steps 3.2% to 4.6% (schematic, recorded in README). The
       trim_fc row is met at tt, ss_cold and ff_hot (codes 8, 11 and 6).
   * - DR-7
     - READY at 552 cycles after EN is only 11 us at 50 MHz, before the loop settles.
     - serious
     - READY 1536 cycles after KICK (30.7 us at 50 MHz).
     - ``make ctrl-counts`` runs the RTL in Icarus at 10 MHz and 50 MHz and checks the counts.
       The full self-checking bench is not built yet.
   * - DR-8
     - The whole-IP transient with about 1,000 logic transistors overruns the CI budget.
     - serious
     - The logic runs in Icarus through d_cosim with kit buffers at its outputs. The transistor
       netlist reached 2.4 us of 36 us in 11 minutes and is kept for ``make sim-gates``.
     - Each bench's run time and the CI total are recorded in doc/runtimes.md.
   * - DR-9
     - The slaves' Q follows their own common mode, which the master does not see.
     - serious
     - None yet. The recorded shift exceeds the plan's 0.5 dB threshold, so a common-mode feedback
       at N1 and OUT referenced to VCM is required, with a stability row of its own.
     - The acq bench prints Q at an input common mode of VCM ± 10 mV: -5.07 dB and -1.51 dB at tt
       against -3.18 dB, -5.72 and +0.02 dB at ss_cold, -4.60 and -2.10 dB at ff_hot (schematic).
       The hd3 bench prints the output common-mode shift from 100 mV of signal: -0.88 mV at tt,
       -1.24 mV at ss_cold, -0.43 mV at ff_hot. Still open, listed in signoff/pending.
   * - DR-10
     - At ss_cold the trim picks a high code, which raises VCM and the VQ that an NMOS M7 needs.
     - minor
     - NMOS M7 kept after the headroom run.
     - ``make headroom`` (schematic): at ss_cold with code 15 VQ locks at 0.804 V, 0.176 V below
       the integrator's ceiling, and at ff_hot with code 0 at 0.502 V. The numbers are in the
       design notes.
   * - R2-1
     - Neither chopping the master (its gate capacitance recharged at the clock acts as a
       conductance of 4·f·Cp) nor a longer master channel (a threshold shift between master and
       slaves) reduces the master's offset without moving Q.
     - serious
     - Neither option is built. The master keeps the slaves' channel length. An offset null at the
       master's idle inputs before KICK, with the residue budgeted, is the remaining fix.
     - *Not run yet*, open with DR-4 in signoff/pending.
   * - R2-2
     - With I_0 = 10·I_lsb and the centre at code 6, code 0 gives only about -21% of cutoff, so a
       chip whose untrimmed cutoff is 13.5 MHz can't be trimmed to 10 MHz.
     - serious
     - I_0 = 21 of 42 fingers at the centre code 8, and steps that grow with TRIM2 and TRIM3, so the
       span reaches ±26% with every step between 2% and 5%.
     - ``make dac-curve`` at tt: -27.2% and +28.4%, steps 3.2% to 4.6% (schematic). The untrimmed
       cutoff is 9.13 MHz at ss and 11.04 MHz at ff, inside the span with 3% to spare. The span
       check at the other corners is not a row yet and stays in signoff/pending.
   * - R2-3
     - VQ settling had no error band, so a 1% band passes while Q is out of its limits.
     - serious
     - Settled means that VQ's mean over each clock period stays within 2 mV of its final mean,
       and the final mean is checked to be steady over its window.
     - benches/kriq_measure.py computes vq_settle_us and rec_us this way, and tests/test_measure.py
       tests it with known settling curves. The settle and stability rows use it.
