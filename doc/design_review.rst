KRIQ design review
==================

The plan was reviewed before design work by reading it against the specification, working
concrete cases through it. A second reading of the plan added cases R2-1 to R2-3. The first cut
was then reviewed by simulation and reading (R3-1 to R3-10), and the revised plan by reading
(R4-1 to R4-5). A review of revision c9bdecd by simulation and by reading every leaf cell added
R5-1 to R5-11, on the start-up, the correction loops, the bias and the benches. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Unless a row names another run, figures come from
``signoff run signoff/kriq.toml`` in the run of .ci/run on a clean clone of revision 450734e
(2026-12-22), with kriq_core simulated from its extracted layout and the other blocks from
their schematics with estimated wire loads.
A row marked *not run yet* has no result so far.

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
     - The loop bench prints cm_loop_gain, the passive loop's gain with the correction loops'
       gates held: 0.415 at tt, 0.445 at ss_cold, 0.394 at ff_hot. The cmfb
       bench steps the input common mode by 10 mV in a transient with the correction loops
       working (R3-1).
   * - DR-2
     - The cell's transconductance into a floating capacitor is gm1/2, so the first sizing put fc
       near 7 MHz at the untrimmed code.
     - blocking
     - M1 at about 13 uA a side with gm/Id near 13, capacitors sized from the measured fc.
     - The trim bench prints fc at the untrimmed code 8 and the trimmed code: 10.24 MHz
       untrimmed and 9.87 MHz at code 7 at tt, 8.23 MHz and 10.08 MHz at code 14 at ss,
       12.73 MHz and 9.96 MHz at code 1 at ff (27 C and 1.2 V). The trim_fc row is met at all
       three.
   * - DR-3
     - All four slaves add to the output offset, so 2 mV a cell gives 4 mV.
     - serious
     - M1/M2 24 um2, M5/M6 17.6 um2, M3/M4 16 um2.
     - The offset row (30 fixed-seed samples at tt): sigma 2.82 mV against 4 mV.
   * - DR-4
     - The master's offset moves the lock point to g = gm·Vos/v0, copied to every slave, with a sign
       that follows the lock polarity. No row without mismatch sees it.
     - serious
     - A 6-bit offset trim on the master (kriq_odac, with the AZ switch in kriq_qstart), searched by
       the logic with the comparator before KICK (see R3-2).
     - The project row q_mismatch (qmis bench, 30 samples at tt, whole macro from EN through the
       search): -3.17 dB to -2.64 dB, sigma 0.150 dB, residue sigma 9.3 nA. Q in both lock
       polarities (doc/offset-trim.md, samples 1 to 10 only): -2.87 dB and -2.91 dB mean, at most
       0.21 dB apart per sample; samples 11 to 30 stay in signoff/pending.
   * - DR-5
     - The loop nulls the master's chord conductance over ±v0, while the slaves work at small
       signal, so the slaves are left negative and Q rises.
     - blocking
     - v0 near 50 mV, and C2/C1 set below 2 so that Q is Butterworth at the lock point.
     - The loop bench prints the master's chord and a slave's small-signal conductance at lock:
       0 uS and -13.6 uS at tt, 0 uS and -16.4 uS at ss_cold, 0 uS and -11.4 uS at ff_hot
       (loop bench). C1 and C2 are sized for that residue, and the q_gain row is met at all
       three corners (-2.92, -3.36, -2.45 dB).
   * - DR-6
     - A linear DAC cannot give both ±26% and 3.3% steps where fc goes as I^0.5 to I^0.62.
     - serious
     - A DAC in half-width fingers whose lower bits' steps grow when TRIM2 and TRIM3 are set (four
       segments), so the current runs nearly geometrically from code 0 to code 15.
     - Project rows on the dac bench at each process corner (27 C, 1.2 V): monotonic, every step
       2.80% to 4.16%, and 10 MHz inside the curve with 23.4%, 3.75% and 4.08% to spare at tt, ss
       and ff. At tt the curve runs from 7.60 MHz to 12.75 MHz (-25.7% and +24.6% of the
       untrimmed 10.24 MHz).
   * - DR-7
     - READY at 552 cycles after EN is only 11 us at 50 MHz, before the loop settles.
     - serious
     - READY 1536 cycles after KICK (30.7 us at 50 MHz).
     - The ctrl bench (benches/ctrl, row ctrl_bench) runs the RTL around the model at 10 MHz,
       20 MHz and 50 MHz: READY comes 1536 cycles after KICK (153.6, 76.8 and 30.72 us) with VQ
       within 2 mV of its value 5 us later, also with CMP flipping in the wait, after the READY
       count's restart on CMP flips was removed (design notes). ``make ctrl-counts`` checks the
       counts at 10 MHz and 50 MHz. The whole-macro run at 50 MHz is *not run yet*.
   * - DR-8
     - The whole-IP transient with about 1,000 logic transistors overruns the CI budget.
     - serious
     - The logic runs in Icarus through d_cosim with kit buffers at its outputs. The transistor
       netlist reached 2.4 us of 36 us in 11 minutes and is kept for ``make sim-gates``.
     - Each bench's run time and the CI total are recorded in doc/runtimes.md.
   * - DR-9
     - The slaves' Q follows their own common mode, which the master does not see.
     - serious
     - Common-mode correction loops at N1 and OUT, referenced to the master's common mode (R3-1).
     - The cmfb bench prints the shift of Q at VCM ± 10 mV: 0.035 dB at tt, 0.050 dB at ss_cold,
       0.031 dB at ff_hot (project row cm_q_shift, at most 0.5 dB). The hd3 bench prints the
       output common-mode shift that 100 mV of signal causes.
   * - DR-10
     - At ss_cold the trim picks a high code, which raises VCM and the VQ that an NMOS M7 needs.
     - minor
     - NMOS M7 kept after the headroom run.
     - ``make headroom`` on the first cut: at ss_cold with code 15 VQ locked at 0.804 V, 0.176 V
       below the integrator's ceiling (design notes). With the present M7 (9u/6u), ``make headroom``
       on revision 0718810 (core extracted) gives VQ at lock of 0.755 V at ss_cold with code 15,
       0.225 V below it, and 0.530 V at ff_hot with code 0.
   * - R2-1
     - Neither chopping the master (its gate capacitance recharged at the clock acts as a
       conductance of 4·f·Cp) nor a longer master channel (a threshold shift between master and
       slaves) reduces the master's offset without moving Q.
     - serious
     - Neither is used. The master's offset current is nulled before KICK by the offset trim
       (R3-2), with the master at the slaves' channel length.
     - As DR-4.
   * - R2-2
     - With I_0 = 10·I_lsb and the centre at code 6, code 0 gives only about -21% of cutoff, so a
       chip whose untrimmed cutoff is 13.5 MHz can't be trimmed to 10 MHz.
     - serious
     - 64 of 102 half fingers fixed at the centre code 8, and steps that grow with TRIM2 and
       TRIM3 (DR-6).
     - As DR-6. The untrimmed spread is 8.23 MHz at ss to 12.73 MHz at ff, and the dac_span_margin
       row holds it with 3.75% to spare at ss and 4.08% at ff.
   * - R2-3
     - VQ settling had no error band, so a 1% band passes while Q is out of its limits.
     - serious
     - Settled means that VQ's mean over each clock period stays within 2 mV of its final mean,
       and the final mean is checked to be steady over its window.
     - benches/kriq_measure.py computes vq_settle_us and rec_us this way, and tests/test_measure.py
       tests it with known settling curves. The settle and stability rows use it.
   * - R3-1
     - At VCM + 10 mV the gain at f0 was -5.07 dB at tt and -5.73 dB at ss_cold, and at VCM - 10 mV
       +0.02 dB at ss_cold: N1 and OUT follow the input common mode, and the slaves' M7 and M5 with
       them.
     - blocking
     - kriq_cmfb: 1.2 Mohm sense pairs on N1, OUT and the master, two-stage PMOS-input amplifiers
       referenced to the master's sensed common mode, driving the fourth PMOS finger of each slave
       (M8, M9). The master and the replica carry the same fingers on VFREQ.
     - Project rows on the cmfb bench at every corner. cm_q_shift: 0.035, 0.050, 0.031 dB (met).
       cm_phase_margin: 85.9, 90.6, 80.7 deg (met). cm_step, with the step at 26 us after the loops
       have recovered: 11.1%, 6.9%, 18.3% against 10%, missed
       at tt and ff_hot after three recorded attempts (design notes), listed in signoff/pending.
   * - R3-2
     - Over 30 mismatch samples the gain at f0 was -3.39 dB mean and 0.90 dB sigma, with 6 of 30
       outside the row, mostly from the master's offset current (165 nA sigma).
     - blocking
     - The offset trim and search (R4-3 to R4-5). The correction loops also hold every slave at the
       master's common mode, which removed most of the slaves' share, so M5, M6, M7 and M3 were
       not enlarged for matching.
     - Project row q_mismatch (qmis bench): all 30 samples inside, -3.17 dB to -2.64 dB, sigma
       0.150 dB. The search's residue and code are printed for every sample.
   * - R3-3
     - A 30 ns low on EN dropped PD_N but not the registers, so READY stayed high while VQ fell and
       samples relocked at the opposite polarity.
     - serious
     - RST_N & EN is the asynchronous clear of every register of kriq_ctrl.
     - ``make ctrl-counts``: EN held low for 0.4 and 0.3 of a clock period at READY and in the
       search clears every output and the code, and the sequence restarts, at 10 MHz and 50 MHz
       (also on the gate-level netlist with ``make ctrl-counts-gate``). The ctrl bench drops EN and
       RST_N, and pulses EN low for less than a clock period, in every state of the sequence at
       50 MHz and around the search and READY at 10 MHz and 20 MHz: every output falls without a
       clock edge and the sequence restarts, with no failure.
   * - R3-4
     - Drift was 11.92% against 12%, 5.1% of it from supply, because the trim DAC's drains sat on
       VFREQ.
     - serious
     - An NMOS cascode between the DAC's summing node and the VFREQ diode.
     - The drift row at tt: 3.31% worst (85 C, 1.08 V). The design note is corrected.
   * - R3-5
     - The loop equation left out the master's conductance at lock, so the recorded loop Q of 0.55
       was really 0.29.
     - moderate
     - The loop bench measures gd and uses s² + (gd/C1q + a·R2)·s + a/C2q.
     - Loop bench: gd 8.3, 12.7 and 5.5 uS, loop Q with the drawn R2 0.33, 0.24
       and 0.43, R2 for a loop Q of 1/2 12.4 kohm, none (gd alone overdamps), 23.8 kohm at tt,
       ss_cold and ff_hot. R2 and C2q are read from the branch behind VQ at two frequencies, with
       known-answer tests in tests/test_trim.py.
   * - R3-6
     - Five slips in the trim and drift code passed every test, and thirteen tests skipped without
       PDK_ROOT.
     - serious
     - Known-answer tests through a stand-in ngspice that answers as an ideal biquad (cutoff
       10.00 MHz, gain at f0 -3.01 dB); a test that can't run fails.
     - tests/test_trim_commands.py, and tests/test_slips.py, which applies each of the five slips
       in tests/slips/ to a copy and shows that known-answer tests fail there.
   * - R3-7
     - kriq_cmp, kriq_gmq, kriq_bias and kriq_qstart had no wire loads on their internal nets.
     - moderate
     - Estimated loads on every internal net of the four cells, and of kriq_cmfb and kriq_odac.
     - The netlists in cells/. The comparator's delay at 25 mV of overdrive stays at 33 ns to
       78 ns over the corners (benches/blocks/qloop_cmp.sp).
   * - R3-8
     - ``make sim`` stopped at its plot on a machine without matplotlib.
     - moderate
     - requirements.txt, installed by ``make sim``, ``make test`` and CI.
     - The CI run on a clean clone with an empty HOME (doc/runtimes.md), on a machine that already
       had the packages, so a machine without them at all was *not tried*.
   * - R3-9
     - HD3 was -40.8 dBc at ss_cold against -40 dBc, and fell to -35.6 dBc once the correction
       loops held N1 at the master's common mode.
     - moderate
     - The common-mode ripple at 2 MHz on N1, which modulates the M7 of the N1 cells, was found to
       be the dominant term (runs in the design notes). M7 at 9u/6u puts enough gate capacitance
       on VQ, behind R2, that VQ follows the ripple and cancels the term.
     - The hd3 row: -57.2, -64.9 and -66.8 dBc, measured after the correction loops have
       recovered. The -50 dBc stretch row is met at every corner.
   * - R3-10
     - Every bench ran at the untrimmed code, while a trimmed part runs near code 14 at ss and
       code 1 at ff.
     - moderate
     - Q, HD3, power and settling at codes 0 and 15 at ss_cold and ff_hot, outside CI.
     - ``make crossings`` (doc/crossings.md): at codes 0 and 15 at ss_cold and ff_hot the gain at
       f0 is -3.53 dB to -2.36 dB, HD3 -42.3 dBc at worst (ss_cold, code 0), settling 10.9 us to
       20.95 us, and power up to 0.948 mW at ff_hot with code 15.
   * - R4-1
     - A correction source idling at zero can only add current, so half of all parts could not be
       corrected.
     - blocking
     - The correction finger idles at a quarter of the side current, taken out of M3.
     - cm_q_shift holds for both signs of ± 10 mV at every corner (R3-1).
   * - R4-2
     - Q follows the correction loops' reference at about 0.35 dB/mV, so their offset and their
       reference matter.
     - serious
     - The loops are referenced to the master's sensed common mode, with large input pairs.
     - The cmfb bench puts N1 and OUT within 0.4 mV of the master's common mode at every corner.
       The amplifiers' own offset is 0.37 mV and 0.44 mV sigma against the 0.3 mV aim
       (benches/blocks/cmfb_offset.sp), which is listed in signoff/pending, while q_mismatch, which
       includes them, is met.
   * - R4-3
     - A bit decided 8 cycles after AZ opens reads a stale comparator at 50 MHz.
     - serious
     - Each bit is decided 16 cycles after AZ opens; the comparator is 48 ns at 25 mV.
     - ``make ctrl-counts`` at 50 MHz with a comparator model that shows the opposite decision for
       185 ns after AZ opens: every search ends within half a step. benches/blocks/qloop_otrim.sp
       searches four known offsets on transistors with 50 MHz timing. The whole-macro search at
       50 MHz (doc/offset-trim.md) ends within 7.4 nA for +137 nA, but at -22.4 nA for -411 nA,
       where one bit went the wrong way with about 12 nA of residue; 20 MHz gives the same codes,
       so the wait is not the cause. The miss is listed in signoff/pending. The ctrl bench runs the
       search around the model at 10 MHz, 20 MHz and 50 MHz for nine offsets from -61.4 to +61.4
       DAC steps, and every code lands within one step of the one that cancels the model's offset.
   * - R4-4
     - The Q budget did not close.
     - serious
     - Half-step search residue, equal sense pairs on every node and the master.
     - q_mismatch sigma 0.150 dB, within the 0.45 dB that the budget gives mismatch. Residues: 2 of
       30 exceed the 15 nA budget (signoff/pending), at about 0.03 dB of Q.
   * - R4-5
     - A trim code held from -40 C would leave about 0.6 dB of Q at 85 C with a PTAT DAC unit.
     - serious
     - The DAC's unit is the Vgs of a weak-inversion NMOS over an rppd, which falls with
       temperature as the master's offset current does.
     - benches/blocks/qloop_otrim.sp: referred to the master's input, the step moves 6.0% from
       -40 C to 85 C, against 54% for a PTAT unit. The held-code record on the whole macro
       (doc/offset-trim.md, 5 seeds): Q moves by 0.249 dB at most with the code from the other end
       of the range, within the 0.3 dB aim. Three of its eight runs at -40 C locked in the polarity
       opposite to the kick, which is not understood and is listed in signoff/pending.
   * - R5-1
     - A 10 mV common-mode step overshot 11.1% at tt and 18.3% at ff_hot, because the correction
       loops wound up while the filter oscillated during start-up and the OUT loop integrated the
       bump that N1's recovery puts on OUT.
     - serious
     - kriq_cmfb holds VCN1 and VCOUT at VFREQ through a preset pair on each mirror from power-up
       until the master unlatches (a latched-master detector on MP and MN, 3 us release delay),
       and the OUT loop, no longer needed for start-up, runs at a twelfth of the N1 loop's current.
       The fourth attempt in the design notes.
     - cmfb bench in the CI run of revision ada55bf: overshoot 4.5% at tt, 2.4% at ss_cold and
       6.1% at ff_hot; phase margin 83.7, 88.2 and 76.6 deg; Q shift 0.035, 0.050 and 0.031 dB.
   * - R5-2
     - The settle row was judged at a 20 MHz clock only. At 10 MHz, the lowest clock the datasheet
       allows, the search and the kick take twice as long and the correction loops' recovery after
       the kick set the settling time.
     - serious
     - The system bench runs at 10 MHz, its windows moved 10 us later. The preset removes the
       recovery, so VQ settles once the Q loop locks.
     - system bench in the CI run of revision ada55bf: VQ settles 20.5 us, 23.1 us and 20.0 us
       after EN (tt, ss_cold, ff_hot) with the kick at 15.4 us; ripple under 1 uV.
   * - R5-3
     - A 600 mV peak overload at 1 MHz drives the correction amplifiers to their rails, and the
       output common mode and HD3 take about 7 us to recover.
     - serious
     - Three freezes of the loops were tried (an output-amplitude detector, a detector on the
       sensed common mode, the same through coupling capacitors). The second recovers within about
       1.5 us at every corner but gave every small-signal run a second DC solution, so none is in
       the product (design notes, "Overload freeze, three attempts"). New project row
       overload_recovery, 2 us.
     - overload bench in the CI run of revision ada55bf: 9.7 us at tt, 3.9 us at ff_hot, not
       recovered within 23 us at ss_cold. The row is in signoff/pending.
   * - R5-4
     - A step in the first microseconds after lock settles slowly while the output common mode
       still drifts, and the hd3 bench read HD3 before the loops had followed the tone.
     - moderate
     - The datasheet gives the time after EN from which a step settles as it does later, from the
       steps record (``make steps``), and its step plot is taken after READY. The hd3 bench reads
       HD3 20 us after its tone starts.
     - doc/steps.md (``make steps``, revision named there); hd3 row in the CI run named in the README.
   * - R5-5
     - At -40 C three of eight runs of the held-code record relocked in the polarity opposite to the
       kick when VQ overshot during the start-up oscillation.
     - serious
     - The preset of R5-1 keeps the slaves' common mode, and with it VQ's ripple, small while VQ
       nears lock.
     - ``offset_trim.py temperature --seeds 1,2,3,4,5`` (doc/offset-trim.md): every one of the runs
       at -40 C, own codes and held codes, locks with v0 positive, the kick's polarity.
   * - R5-6
     - The Q loop's reference current i had its mirror drain on VQ, 61% high at ff_hot, and Q
       followed the trim code.
     - serious
     - Not in this revision: cascodes on the reference and tail sinks and the q_code_spread row
       and bench were built on a branch after the CI run and are not merged.
     - *not run yet* on this revision; signoff/pending lists q_code_spread.
   * - R5-7
     - The Gm cell's input cascode was in triode at ff_hot.
     - moderate
     - Not in this revision (the same branch as R5-6).
     - *not run yet* on this revision; signoff/pending lists gmq_cascode_margin.
   * - R5-8
     - ``make sim`` on a fresh clone stopped on the missing layout.
     - moderate
     - Every target that runs signoff depends on the logic, the layout and the Python packages,
       and test-python on the logic.
     - Each target started on a fresh clone from an empty build folder (design notes, "Make
       targets that did not build what they read").
   * - R5-9
     - ``make blocks`` ran two of its five decks, so the cmfb_offset figures could not be
       reproduced.
     - moderate
     - Decks mended; benches/blocks/run_blocks.py fails on any error or missing figure and
       ``make test`` runs it; tests/test_blocks.py checks every instance's port count.
     - ``make test``; cmfb_offset at tt (30 samples) in signoff/pending.
   * - R5-10
     - Each AC bench added its own master forcing, and a deck on the fixture alone read the cutoff
       13.6% high.
     - moderate
     - The forcing is in benches/analog_fixture.spice beside the VQ hold.
     - tests/test_fixture.py; acq at tt identical before and after the move.
   * - R5-11
     - Comments and notes that the netlists contradicted (slave conductance, loop Q, the DAC step
       at 11 to 12, the headroom table, the Gm cell's drop, the transconductor's gm/Id).
     - minor
     - Slave conductance, loop Q, headroom table and gm/Id corrected from runs; the design notes
       say that HD3 relies on VQ following N1's ripple. The comments on the DAC step at 11 to 12
       and the Gm cell's drop sit in kriq_bias and kriq_gmq and are corrected only on the
       unmerged branch of R5-6.
     - loop bench at three corners, headroom record, acq operating points (design notes).
