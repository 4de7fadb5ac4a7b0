Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the kit's model cards. A second reading of the plan added two cases, and a
reading of the first drawn core (rows 25 to 31) added seven more, each with a short run
beside a CI build of that core, and a reading of the benches on the redrawn core (rows 32
to 38) seven more. Rows 39 to 41 were met while the model, the flow and the planted faults
were built, and rows 42 and 43 were found on the finished macro. Each
finding below is kept with the test or run that covers it now, or with the reason why
none does yet. "Pending" means the covering part is on the pending list in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A VBB follower on VCC would need its base above the supply, so VBB sat near
       0.5 V and both pairs were off.
     - serious
     - VBB comes from a resistive replica on VCC (PMOS switch, rppd, npn13G2 diode,
       rppd) through the base feeds, with no follower.
     - The ``startup`` bench prints ``vbb_v`` and the three tail-node voltages at
       every corner; the ``sweep`` rows on Vce and output power.
   * - 2
     - One follower from VDIV put the converter's lv gates at 1.35 to 1.75 V, so both
       input devices sat in triode and there was no counter clock. With TEST or EN low,
       or VDIV up first, the lv gates saw up to 2.4 V.
     - serious
     - The last divider stage is AC-coupled through cap_cmim into an lv pair on VDDL,
       biased at about 0.6 V and held at VSS when off.
     - ``chain`` row ``count_error`` at every corner. The ``converter_supply`` bench runs
       the real bias block with VDDL, EN and TEST at 0 V and VDIV ramped in 10 ns and in
       1 us. Two ``rhigh`` bleeds settle the gates, and two thick-oxide clamps, switched
       on from VCC while VDDL is down, hold them during the ramp (rows
       ``converter_supply_order``, ``converter_supply_ramp_fast`` and
       ``converter_supply_ramp_slow``, at most 0.1 V at every corner).
   * - 3
     - A 35 ns whole-circuit run ended before the count was final and before DONE.
     - serious
     - DONE is made in the divided-clock domain. The first REF edge is at 9 ns, once the
       divider's bias line has settled. COUNT and DONE are read at 45.5 ns, before EN
       falls at 46 ns, and the run ends at 49 ns.
     - ``chain`` rows ``count_error``, ``divide_ratio`` and ``main_locked``; the RTL
       testbench checks DONE.
   * - 4
     - The IREF line carried every leg's mirror device and was charged by 50 uA, so
       start-up took over 6 ns at ss_cold.
     - serious
     - The IREF line carries one x8 device and stays biased in power-down; EN releases
       a PMOS turnaround line and the leg lines, each charged by 0.4 mA.
     - ``startup`` row ``startup_time`` at every corner.
   * - 5
     - The corners move the tank by +4.5 % and -4.0 %, more than the first band plan
       allowed for.
     - serious
     - Bands cover about 36.0 to 41.4 GHz at typical, with steps near 3 % and spans
       near 4.5 %.
     - ``sweep`` rows ``tuning_low`` and ``tuning_high`` at every corner.
   * - 6
     - CI time did not close with a long whole-circuit run and the model bench
       repeating the sweep.
     - serious
     - The sweep steps VTUNE in stairs, one transient per band code; the model is to be
       fitted from the same runs; faults are aimed at short rows.
     - ``.ci/run`` prints its wall time and CPU time; the README gives both.
   * - 7
     - Start-up and lock benches without the next stage run high in frequency and loop
       gain.
     - minor
     - The start-up bench carries the bias, the core, the lines, the detector and the
       divider's input stage, the load that the buffer sees; the lock bench carries
       the detector and the divider on the buffer output.
     - ``startup`` and ``lock`` benches as built. The lock and ring-down benches give the
       buffer schematic the wire capacitance of its nets in the extracted core.
   * - 8
     - The power budget left out follower and bias-leg currents.
     - minor
     - Followers sized from I at least 2 pi f C V; every leg counted.
     - ``chain`` row ``total_power`` at typical, from the supply currents of a transient.
   * - 9
     - A lock window inside power-down reads no carrier.
     - minor
     - The window is the 2 ns before EN falls.
     - ``chain`` figure ``locked`` (window 44 to 46 ns, EN falls at 46 ns), as the bench
       now stands.
   * - 10
     - The output margin at ss_hot is under 1 dB.
     - minor
     - Tail currents made less sensitive to the tail-node voltage, and the tail nodes
       raised to about 0.42 V.
     - ``sweep`` row ``output_power`` at every corner.
   * - 11
     - An uncrossed buffer pair is still caught by no lock row, since a plain amplifier
       follows at every frequency.
     - minor
     - Planted circuit faults are to be aimed at rows that move.
     - Pending (planted faults are not built yet).
   * - 12
     - Driving the detector past the buffer's full output forward-biases its follower
       bases and judges a region the macro never reaches.
     - minor
     - The detector sweep first ran from -12 dBm to +4 dBm. Row 21 found that short of the
       buffer's output, and it now runs to +9 dBm, 1 dB or more above the highest output of
       any corner's sweep (7.71 dBm at ff_cold in the CI run of b7b1c91).
     - ``detector`` rows at every corner; ``test_deck_reaches_past_the_buffer``.
   * - 13
     - A new START leaves the previous DONE, COUNT and FLAG standing when the divided
       clock or REF is dead, so a dead point reads as a pass.
     - serious
     - The rising edge of START clears DONE, FLAG and COUNT asynchronously (two-phase
       request in the RTL).
     - The signoff ``logic`` bench (rows ``logic_bench`` and ``logic_reset``) runs
       ``tests/rtl/counter_tb.sv``, which runs second counts with no REF and with no
       divided clock.
   * - 14
     - No bench ran the buffer with TEST low, where the divider input followers are off
       and no longer add their negative input conductance.
     - serious
     - The sweep runs every band code with TEST high and with TEST low and reports the
       worst output, lock and Vce of both.
     - ``sweep`` prints the coverage of each TEST state beside the worst of both.
   * - 15
     - The sweep, lock and chain ran every corner at 1.5, 2.5 and 1.2 V, because the
       bench's own ``.param`` followed the corner header and the last one wins.
     - serious
     - ``measure.spice.compose`` drops the header's parameter names from the bench's
       own ``.param`` lines. Each command bench prints ``vcc_v``, ``vdiv_v`` and
       ``vddl_v`` and fails when one is more than 1 mV off the corner.
     - ``test_corner_supply_is_the_one_simulated`` runs ngspice under a 1.425 V header;
       the supply figures of every sweep, lock and chain record.
   * - 16
     - At the real ff_cold supply the buffer pair reached 1.640 V Vce and the cross and
       VCO pairs 1.60 V, against 1.6 V.
     - serious
     - The buffer bases take VBUF, one resistor step above VBB in the replica, which
       lifts the buffer tail by about 60 mV. In power-down an ``rhigh`` from VCC holds
       VBB near 0.75 V, so the emitters float up and no HBT sees the full VCC. The tail
       gates are fed through resistors, so the swing no longer overshoots at enable, and
       the varactor gates take a replica of their own, so their charge no longer holds
       VBB down at enable. The enable transient at ff_cold reaches 1.563 V on the VCO
       pair in band code 0 at VTUNE 0 (extracted core, probe outside CI), inside the
       project's aim of 1.57 V.
     - ``sweep`` row ``hbt_vce_sweep`` and ``chain`` row ``hbt_vce_chain`` at every
       corner; the band code 0 case is a probe run outside CI.
   * - 17
     - At the real slow supply the VCO amplitude fell to 325 mV, under the 370 mV that
       drove the lock bench, and the tails sat near triode at 0.24 to 0.28 V.
     - serious
     - VBUF lifts the buffer tail, the weakest one, to about 0.31 V at ss_hot. The
       sweep prints the tail nodes, the tail currents and ``tail_margin_mv`` (Vds less
       the model's Vdsat less 50 mV). The lock drive is retyped to 300 mV, under the
       330 mV seen at ss_hot in band code 3.
     - ``sweep`` rows ``tail_saturation`` and ``lock_drive_amplitude``.
   * - 18
     - ``count_error`` took its expected count from DIVOUT, so a divider at /64, /34 or
       /256 passed.
     - serious
     - The expected count is the output frequency over 128 times the REF period, and
       the chain prints ``divide_ratio``.
     - ``test_chain_count_follows_the_carrier_not_divout``; ``chain`` row
       ``divide_ratio`` at every corner.
   * - 19
     - Output power from half the peak-to-peak read the fundamental 0.1 to 0.3 dB high
       at ff_cold.
     - minor
     - The sweep takes a DFT at the measured frequency over whole cycles.
     - ``test_fundamental_ignores_harmonics_and_offset`` and
       ``test_stairs_power_is_the_fundamental``.
   * - 20
     - The buffer is a regenerative amplifier, so no lock row could fail whatever its
       cross pair did.
     - minor
     - The ``ringdown`` bench kicks the undriven buffer and fits the decay of its ring, now
       on the VCO tank (row 34).
     - ``ringdown`` rows ``buffer_ringdown`` at every corner and
       ``buffer_ringdown_mismatch`` over 8 samples at ff_cold.
   * - 21
     - The detector bench stopped at +4 dBm while the buffer reached 6.9 dBm at ff_cold.
     - minor
     - The staircase runs to +9 dBm, one constant in the deck that the post script
       reads.
     - ``detector`` rows at every corner; ``test_deck_reaches_past_the_buffer``.
   * - 22
     - The sweep's start kick landed before the tails were on, and at ss_hot the VCO
       started from numerical noise.
     - minor
     - The sweep uses the seeded trrandom tank current and starts with EN high from the
       operating point, which also keeps the HBT self-heating from drifting the stairs.
     - every ``sweep`` record (the VCO oscillates by 1.5 ns).
   * - 23
     - Records out of step with the code: rows 3, 9 and 13 of this table, the comment in
       ``benches/cosim_check.sp``, an empty ``crossings`` target, divider and supply-order
       benches tied to the tt models, and a pytest that judged the logic bench again.
     - minor
     - Rows corrected; ``divider`` and ``converter_supply`` are corner benches of the
       signoff configuration; ``make crossings`` runs ``crossings/erdilb_crossings.toml``;
       the duplicate judge is gone.
     - ``divider`` rows ``divider_ratio_low`` and ``divider_ratio_high`` at every corner.
   * - 24
     - Supply pushing reached -2.2 GHz/V at ff_cold, because the varactor gates sit on
       VBB, which follows VCC.
     - minor
     - The ``pushing`` bench prints the pushing at band code 2 and 0.6 V. Two varactor
       biases set by IREF were tried. The first settled too slowly, and the second halved
       the pushing but no longer tracked the process, which took 260 MHz from the
       coverage margins. The varactor's fold at ss_hot (row 29) then moved VVAR to about
       0.82 VCC, which raised the pushing again. Not mended: a VVAR that holds still with
       VCC would help the pushing, the fold and the oxide together.
     - ``pushing`` figure ``pushing_ghz_per_v``, -2.02 GHz/V at tt, from a ``signoff sim``
       of the pushing bench outside CI on the work tree of this change (the pushing bench
       holds the extracted core without the straps).
   * - 25
     - The VCO collectors reached the tank capacitors and TP/TN through a 2 um TopMetal1
       riser about 59 um long, about 45 + 12 pH a side against the VCO line's 35 pH.
       25 pH added a side moved the core from 39.05 to 38.40 GHz, and 40 pH gave a
       101 GHz mode.
     - serious
     - The core is redrawn with the VCO's capacitors in a cluster beside the pair's
       collector strip, joined by one TopMetal1 plate a side. Each strap's inductance and
       resistance are estimated from the drawn bars and inserted between the pair's
       terminals and the cluster in every bench that carries the extracted core. The VCO
       strap is 4.1 pH a side against our aim of 3.5 pH, and the buffer's input feed
       (10.1 pH) and cross couplings (14.2 pH) are over our 4 pH aim, all simulated.
     - ``doc/core_straps.rst`` (``make straps``); ``tests/test_straps.py`` and
       ``tests/test_extracted.py``; the ``sweep``, ``startup``, ``chain`` and ``core_vco``
       rows, which carry the insertion; the pending list's ``core-inductance`` item.
   * - 26
     - OUTP and OUTN left the buffer collectors on 110 um of 4 um TopMetal2, about 87 pH
       a side against the buffer line's 40 pH, and 85 pH added made the buffer free-run
       at 24 GHz. The trunks coupled 1.7 fF from TN to OUTP where they crossed the input
       caps.
     - serious
     - OUTP and OUTN are on the buffer's collector strip, with the cross pair and trims,
       and no output net crosses a VCO net.
     - As row 25; the ``ringdown`` rows at every corner.
   * - 27
     - The tail sources returned on 1.4 um Metal1 bars alone, 8 to 16 mV above the VSS
       trunks, which cut the tail currents by 9 to 16 % and the output by 1.25 dB at tt.
     - serious
     - VSS under every tail is stacked Metal1 to Metal3, with a labelled tap at each
       tail's bar where the bias leg returns.
     - The ground-drop table in ``doc/core_straps.rst`` (at most 2 mV); the ``sweep``
       figures ``vco_tail_ma``, ``buffer_tail_ma`` and ``cross_tail_ma``.
   * - 28
     - ``tuning_low`` read 37.685 GHz at ff_cold with trap at 1 ps, which reads 0.39 % low
       there, and the core's wire capacitance stayed nominal at the bcs corner. With both
       put right the low edge was 38.021 GHz, a miss.
     - serious
     - The sweep measures its step error at each corner on one stair rerun at a quarter
       step and scales every stair by it. The benches scale the core's wire capacitors by
       ``cap_cpara``. The tank is re-centred on those figures.
     - ``tuning_low`` and ``tuning_high`` at every corner, with ``step_ratio`` printed;
       the check run recorded in ``doc/failures.rst``; the pending list's
       ``core-wire-corners`` item.
   * - 29
     - At ss_hot in band code 0 the VCO ran at 39.128, 39.240 and 39.098 GHz at VTUNE 0.8,
       1.0 and 1.2 V, since the varactor gates sat near VBB and the gate's trough
       inverted the varactor. The 1 ns stairs opened their windows with VTUNE 28 % short
       of its step.
     - serious
     - VVAR is about 0.82 VCC from a divider of its own, and the coupling carries about half
       the tank swing to the gate, which keeps the gate's crest under the lv oxide's 1.6 V at
       ff_cold. The stairs shorten from 4.4 to 2.85 ns as VTUNE rises, and the sweep reads
       VTUNE and the gates over whole VCO periods before each window and prints the worst
       residue.
     - Project rows ``tuning_monotonic``, ``varactor_oxide`` and ``tuning_settled`` at every
       corner (CI run of 973b921, worst residue 0.693 % at ff_cold).
   * - 30
     - ``benches/core_vco.sp`` biased the tails from 4-finger diodes on ideal 0.4 mA legs,
       58 % above the bias block's current, and held 34 to 43 GHz.
     - minor
     - The core's own bench runs from the bias block with the lines, the straps and the
       wires at the corner, converged at 0.25 ps.
     - ``core_vco`` rows ``core_frequency`` (1.5 % either side of the design frequency at
       tt) and ``core_amplitude`` at every corner.
   * - 31
     - The band switches had even finger counts, so one bank node took both outer strips
       (10.12 against 8.74 um2 of junction on band 0, 2.50 against 2.22 fF of wire).
     - minor
     - The switches have 11 and 21 fingers, and the layout script draws the schematic's
       count.
     - ``test_band_switches_have_odd_finger_counts``. LVS does not compare finger counts.
   * - 32
     - Lock could not fail. The buffer follows any drive, every lock run printed the
       search's 2000 MHz, and the phase drift over 0.7 ns passed a buffer that free-ran
       20 MHz away (4.7 degrees) or carried a spur at 20 % (3.9 degrees). The output at 2 GHz
       off at ss_hot was quoted as 283 mV; the rebuilt bench reads 318.5 mV (-2.95 dBm).
     - serious
     - Lock is judged by the phase drift and by the strongest component away from the
       drive and its harmonics, 20 dB down. The lock bench confirms each edge over 25 ns and
       prints the output power at both edges. The whole-circuit run and the sweep judge the
       same way over their own windows.
     - ``tests/test_lock.py`` on known tones, spurs and garbled tables; the lock rows at
       every corner and over 8 samples at tt. A buffer made to free-run (three times the
       cross tail, no load) was caught at 40.5 GHz in a ``signoff sim``.
   * - 33
     - DET had two followers on one sink and DETREF one, so DET - DETREF carried Vt ln 2
       with no signal (18.8 mV at tt, 25.3 mV at ss_hot), more than half of the -12 dBm
       reading.
     - serious
     - DETREF has two followers with their own base resistors on an equal hold and sink.
     - Project rows ``detector_offset`` at every corner and ``detector_offset_mismatch``
       over 8 samples at tt. The mismatch row is missed (7.38 mV) and is on the pending
       list after three recorded attempts.
   * - 34
     - The ring-down bench put 50 ohm on each buffer input, which damps the pair's
       collector-base feedback.
     - serious
     - The bench drives the buffer from the drawn core's VCO tank with the VCO tail off
       and fits two coupled modes; the slower one is the figure, the 50 ohm case a second
       figure. The finding's 0.816 at band code 0 and VTUNE 0.6 V was not reproduced: the
       drawn core read 0.977 there. One mismatch sample at ff_cold grew, and a 15 % smaller
       cross tail with a larger buffer tail brought the worst of 8 to 0.954.
     - Project rows ``buffer_ringdown`` at every corner and ``buffer_ringdown_mismatch``
       over 8 samples at ff_cold.
   * - 35
     - The phase-noise bench ran the schematics at 41.17 GHz (tt) and 42.85 GHz (ff_cold),
       and its loaded Q came from the DC operating point (13.6 at ff_cold).
     - minor
     - The bench runs the drawn core at the band code and VTUNE nearest 38.5 GHz, takes the
       carrier at 0.25 ps and the Q the same way at every corner.
     - Project row ``phase_noise_in_band``; the stretch row stays a Leeson estimate.
   * - 36
     - The enable Vce was judged at band code 2 only; band code 0 at ff_cold read 1.540 V
       in the chain deck, and the start-up bench ran gear.
     - serious
     - The start-up bench runs every band code with trap, from enable through power-down.
       It found 1.587 V at ff_cold in band code 0, from VBB lagging the tails, and the
       replica's switch line got a stronger pull-down.
     - Project row ``startup_vce`` at every corner; ``startup_time`` at the band code
       nearest 38.5 GHz.
   * - 37
     - ``make sim`` stopped on a fresh clone for want of the GDS.
     - minor
     - ``sim`` and ``bench`` build the GDS first.
     - The Makefile; the README gives the time of ``make sim``.
   * - 38
     - Records out of step: the crossings table from an old core, stale figures in
       ``failures.rst``, the cells' comments and the detector test, converter ramp figures
       that both read the VCC start, no netlist column for the project rows, an unused
       ``benches/cosim_check.sp`` and no test of the worse TEST state.
     - minor
     - ``make crossings`` writes its table into ``doc/crossings_table.md``; the comments
       were checked against runs; the ramp figures start at VDIV's ramp; the unused deck
       is gone; ``sweep.worse_span`` is tested in both orders.
     - ``test_worse_test_state_in_either_order``, ``test_deck_reaches_past_the_buffer``
       and the crossings table of the recorded run.
   * - 39
     - A START during a count with PERIODS low (20 ns, after a gate that opened at 7 ns)
       gave DONE at 51.7 ns with the count of the earlier window.
     - serious
     - START steps a two-bit Gray count, and the REF domain keeps the request that it
       sampled at the opening edge, so any later START restarts the count in both PERIODS
       states.
     - The logic bench's early and short restart checks, which the earlier RTL fails.
   * - 40
     - A planted slip in the counter failed 69 checks of the logic bench, but the bench
       exited 1 and signoff read it as no value, so the fault was not caught.
     - minor
     - The bench ends normally and prints ``failures``; only its watchdog is an error.
     - Fault ``gate_after_255``.
   * - 41
     - A fault reruns its row at each of the row's corners, and the sweep takes about a
       quarter hour of CPU a corner, so a tuning fault at every corner would pass CI's
       150 CPU-minutes.
     - minor
     - The fault that moves the model's tables is aimed at ``lock_drive_amplitude``, the
       sweep's row at the two slow corners. The start-up bench carries the sweep's load
       instead of the whole macro, which cut its CPU time to about a fifth with t90 within
       0.2 % at ss_hot.
     - Fault ``vco_leg_finger``; the CPU time of ``.ci/run`` in the README.
   * - 42
     - The documents named no landing for the VCO lines and said that the frequency always
       rises with VTUNE, untrue with typical devices hot at the low supplies.
     - minor
     - The README and the datasheet state both.
     - No check, documents only.
   * - 43
     - The tank cluster's Metal5 plates stood 0.4 um apart over runs longer than 10 um beside
       plates wider than 10 um, against Mn.f's 0.6 um.
     - serious
     - ``layout/core.py`` spaces the MIMs 1.8 um apart where either plate is wider than
       10 um.
     - No check: the kit's deck, which signoff runs, did not report the case.
