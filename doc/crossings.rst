Crossing corners
================

Each block's shortest bench was run once at the corners that the specification's ranges
allow beyond the four signoff corners. The configuration is ``crossings/erdilb_crossings.toml``
and ``make crossings`` runs it. It is not part of CI. The figures below come from one
``signoff run crossings/erdilb_crossings.toml -j 3`` on the circuits of commit 43f0cc9, with
the drawn core extracted. The run ended SIGNOFF FAIL on one row, which is on the pending list.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices, passives, supplies, temperature
     - Why it is a worst case
   * - ss_cold_low
     - ss, res/cap/hbt wcs, 1.425/2.375/1.14 V, -40 C
     - least start-up gain and the slowest bias lines (the same conditions as ss_cold)
   * - ff_hot_low
     - ff, res/cap/hbt bcs, 1.425/2.375/1.14 V, 125 C
     - fast devices without the supply headroom
   * - ss_hot_passives_bcs
     - ss, res/cap bcs, hbt wcs, 1.425/2.375/1.14 V, 125 C
     - weakest gain and amplitude, while the small capacitors raise the tank and divider frequency
   * - ff_cold_passives_wcs
     - ff, res/cap wcs, hbt bcs, 1.575/2.625/1.26 V, -40 C
     - most buffer loop gain, swing and Vce, and the lowest tank frequency

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_low
     - ff_hot_low
     - ss_hot_passives_bcs
     - ff_cold_passives_wcs
   * - startup_time (at most 5 ns)
     - 3.27 ns
     - 2.77 ns
     - 4.02 ns
     - 2.24 ns
   * - detector_monotonic (0)
     - 0
     - 0
     - 0
     - 0
   * - detector_drop (at least 60 mV)
     - 70.5 mV
     - 65.5 mV
     - 59.4 mV, missed (62.9 mV after the mend)
     - 76.4 mV
   * - divider ratio (128 within 0.1 %)
     - 127.957 to 127.994
     - 128.001 to 128.045
     - 127.983 to 128.125
     - 128.002 to 128.050
   * - divider Vce (at most 1.6 V)
     - 1.217 V
     - 1.076 V
     - 0.999 V
     - 1.373 V
   * - buffer ring-down (under 1)
     - 0.581
     - 0.551
     - 0.460
     - 0.780
   * - lock below and above 38.5 GHz (at least 1000 MHz)
     - 2000 MHz
     - 2000 MHz
     - 2000 MHz
     - 2000 MHz

Notes:

- The detector's fall from 0 to -6 dBm was 59.4 mV at ss_hot with bcs passives, 0.6 mV under
  its limit. The detector was mended (hold capacitors halved, couplings 5 % larger, see
  ``doc/failures.rst``), and a ``signoff sim`` of the ``detector`` bench at that corner
  alone then gave 62.9 mV with no falling step. The case is not a row of
  ``signoff/erdilb.toml``, because a fifth corner there would run every locked row at it
  and take the CI run past its CPU budget.
- The divider ratio at ss_hot with bcs passives reaches 128.125, inside 128.128.
- In this run the lock and ring-down benches ran the buffer alone as a schematic without
  wire loads. They now carry the wire capacitance of the drawn core; the crossings were
  not run again.
- Since this run the converter, the bias block's VVAR feed and tail-gate resistor, and the
  VCO's fixed capacitors have changed. Only the detector cases were run again.
- The detector bench has since left the divider off its load (see ``doc/failures.rst``). A
  ``signoff sim`` of it at each crossing corner (35e780d and the detector change) gave a
  fall of 63.0 mV at ss_hot_passives_bcs, 73.3 mV at ss_cold_low, 68.4 mV at ff_hot_low
  and 78.2 mV at ff_cold_passives_wcs, with no falling step.
