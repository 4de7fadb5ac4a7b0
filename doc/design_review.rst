Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the kit's model cards. A second reading of the plan added two cases. Each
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
     - ``chain`` row ``count_error`` at every corner. ``benches/converter_supply.sp``
       (tt models, VDIV ramped to 2.625 V in 1 ns, VDDL, EN and TEST at 0 V, divider
       toggling) was run once outside CI and printed ``lv_gate_max_v`` = 0.897 V. That
       is below the 1.2 V rating of the thin oxide but above the plan's VDDL + 0.1 V,
       which is 0.1 V with VDDL at 0 V, so the case stays open on the pending list.
   * - 3
     - A 35 ns whole-circuit run ended before the count was final and before DONE.
     - serious
     - DONE is made in the divided-clock domain; the first REF edge is at 8 ns and the
       run is long enough to read COUNT and DONE before EN falls.
     - ``chain`` rows ``count_error`` and ``main_locked``; the RTL testbench checks DONE.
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
     - ``.ci/run`` prints its wall time; the README gives the longest run's CPU time.
   * - 7
     - Start-up and lock benches without the next stage run high in frequency and loop
       gain.
     - minor
     - The start-up bench carries the whole macro and its loads; the lock bench carries
       the detector and the divider on the buffer output.
     - ``startup`` and ``lock`` benches as built.
   * - 8
     - The power budget left out follower and bias-leg currents.
     - minor
     - Followers sized from I at least 2 pi f C V; every leg counted.
     - ``chain`` row ``total_power`` at typical, from the supply currents of a transient.
   * - 9
     - A lock window inside power-down reads no carrier.
     - minor
     - The window is the 2 ns before EN falls.
     - ``chain`` figure ``locked`` (window 44 to 46 ns, EN falls at 46 ns).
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
     - The detector sweep runs from -12 dBm to +4 dBm.
     - ``detector`` rows at every corner.
   * - 13
     - A new START leaves the previous DONE, COUNT and FLAG standing when the divided
       clock or REF is dead, so a dead point reads as a pass.
     - serious
     - The rising edge of START clears DONE, FLAG and COUNT asynchronously (two-phase
       request in the RTL).
     - ``tests/rtl/counter_tb.sv`` runs second counts with no REF and with no divided
       clock; the signoff logic bench is pending.
   * - 14
     - No bench ran the buffer with TEST low, where the divider input followers are off
       and no longer add their negative input conductance.
     - serious
     - The sweep runs every band code with TEST high and with TEST low and reports the
       worst output, lock and Vce of both.
     - ``sweep`` prints the coverage of each TEST state beside the worst of both.
