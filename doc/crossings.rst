Crossing corners
================

This file is written by ``make crossings`` (``measure/crossings.py``) from the table of
``signoff run crossings/erdilb_crossings.toml``. Do not edit it by hand.

The short benches run once more at the corners that the specification's ranges allow
beyond the four signoff corners. The run is not part of CI, because a fifth corner there
would run every locked row at it and take CI past its CPU budget. Every row is listed,
missed ones too.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices, passives, supplies, temperature
     - Why it is a worst case
   * - ss_cold_low
     - ss, res/cap/hbt wcs, 1.425/2.375/1.14 V, -40 C
     - least start-up gain and the slowest bias lines
   * - ff_hot_low
     - ff, res/cap/hbt bcs, 1.425/2.375/1.14 V, 125 C
     - fast devices without the supply headroom
   * - ss_hot_passives_bcs
     - ss, res/cap bcs, hbt wcs, 1.425/2.375/1.14 V, 125 C
     - weakest gain and amplitude, while the small capacitors raise the tank and divider frequency
   * - ff_cold_passives_wcs
     - ff, res/cap wcs, hbt bcs, 1.575/2.625/1.26 V, -40 C
     - most buffer loop gain, swing and Vce, and the lowest tank frequency

The table below comes from that run on commit 9492d75, which passed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - From enable to 90% of the final VCO amplitude
     - at most 5
     - 4.3202
     - ns
     - ss_hot_passives_bcs
     - 2.1096
     - 4.3202
     - met on the schematic
   * - Steps of 1 dB from -12 dBm to full output at which the untrimmed detector output fails to rise
     - at most 0
     - 0
     -  
     - ss_cold_low
     - 0
     - 0
     - met on the schematic
   * - Fall of the untrimmed detector output from 0 dBm to -6 dBm
     - at least 60
     - 63.026
     - mV
     - ss_hot_passives_bcs
     - 63.026
     - 78.161
     - met on the schematic
   * - Untrimmed detector output DET - DETREF with no drive
     - at least -3, at most 3
     - 0
     - mV
     - ss_cold_low
     - 0
     - 0
     - met on the schematic
   * - Highest collector-emitter voltage of any HBT from enable through power-down, over every band code
     - at most 1.6
     - 1.467
     - V
     - ff_cold_passives_wcs
     - 1.3653
     - 1.467
     - met on the schematic
   * - Shortest divider output period in input cycles at 36 and 41.5 GHz, 128 within 0.1 %
     - at least 127.872
     - 127.98
     -  
     - ss_hot_passives_bcs
     - 127.98
     - 128.01
     - met on the schematic
   * - Longest divider output period in input cycles at 36 and 41.5 GHz, 128 within 0.1 %
     - at most 128.128
     - 128.13
     -  
     - ss_hot_passives_bcs
     - 128.05
     - 128.13
     - met on the schematic
   * - Highest collector-emitter voltage of any divider HBT
     - at most 1.6
     - 1.3733
     - V
     - ff_cold_passives_wcs
     - 0.99585
     - 1.3733
     - met on the schematic
   * - Buffer on the VCO tank with the VCO tail off (band code 0, VTUNE 1.2 V), kicked once: slower coupled mode's envelope from one cycle to the next, under 1 when the buffer does not free-run
     - at most 1
     - 0.9836
     -  
     - ff_cold_passives_wcs
     - 0.7645
     - 0.9836
     - met on the schematic
   * - Buffer alone, from 100 ohm at the lock bench's drive: lock range below 38.5 GHz
     - at least 1000
     - 2000
     - MHz
     - ss_cold_low
     - 2000
     - 2000
     - met on the schematic
   * - Buffer alone, from 100 ohm at the lock bench's drive: lock range above 38.5 GHz
     - at least 1000
     - 2000
     - MHz
     - ss_cold_low
     - 2000
     - 2000
     - met on the schematic
