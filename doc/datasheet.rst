erdilb datasheet
================

erdilb is the Q-band local oscillator of a 77 GHz FMCW radar transmitter on IHP SG13G2. A
cross-coupled npn13G2 VCO tunes over 38.0 to 39.0 GHz with accumulation-mode varactors and a
two-bit band bank. An injection-locked buffer, a common-emitter pair whose cross-coupled load
cancels most of its tank loss, drives the frequency doubler that follows with at least 0 dBm into
100 ohm differential. A static CML divide-by-128 with a CML-to-CMOS converter clocks a test
counter, and an emitter-follower peak detector sits on the buffer output, so that the macro can
be tested without millimetre-wave instruments.

Every figure below names the run that made it. Unless stated otherwise it comes from the
signoff run in the ``.ci/run`` of commit ea885b0 on a fresh clone, at the four corners of the
specification (tt at 1.5, 2.5 and 1.2 V and 27 C; ss_hot and ss_cold at 1.425, 2.375 and 1.14 V
and 125 C or -40 C; ff_cold at 1.575, 2.625 and 1.26 V and -40 C). Each bench printed the
supplies it simulated.

Pins
----

====================  =========  ==================  =============================================
pin                   direction  level               function
====================  =========  ==================  =============================================
OUTP, OUTN            out        VCC +/- 0.6 V       LO output, 100 ohm differential
VTUNE                 in         0 to 1.2 V          fine tuning, frequency rises with VTUNE at
                                                     the four corners of the specification, but
                                                     with typical devices at 125 C and the low
                                                     supplies it stops rising near 1.2 V and can
                                                     fall slightly there
BAND0, BAND1          in         VDDL CMOS           band bank, code 0 is the highest band
EN                    in         VDDL CMOS           low is power-down
TEST                  in         VDDL CMOS           divider, converter and detector on
IREF                  in         50 uA               bias current, sourced into the pin
DIVOUT                out        VDDL CMOS           VCO frequency / 128, also the counter clock
DET, DETREF           out        DC below VCC        detector output and its reference
REF                   in         VDDL CMOS           counter reference, 10 or 40 MHz
START                 in         VDDL CMOS           a rising edge starts or restarts a count
PERIODS               in         VDDL CMOS           counting window, low: 1 REF period, high: 256
COUNT[13:0]           out        VDDL CMOS           DIVOUT edges in the last window
FLAG, DONE            out        VDDL CMOS           count of 7600 to 7800, result valid
VCC, VDIV, VDDL, VSS  supply     1.5, 2.5, 1.2, 0 V  each within 5 %
====================  =========  ==================  =============================================

Supplies and modes
------------------

The VCO, buffer, detector and bias run from VCC, the divider from VDIV and the converter's
output stage and the counter from VDDL. With VDIV up and VDDL at 0 V, no thin gate oxide of the
converter sees more than 0.04 V, during a 10 ns or 1 us VDIV ramp or after it (rows
``converter_supply_*``, limit 0.1 V).

================  ==================  ===================================================================
mode              pins                state
================  ==================  ===================================================================
power-down        EN low              every tail and leg off, VBB held near 0.75 V, counter held in reset
run               EN high, TEST low   VCO and buffer on, the divider, converter and detector off
test              EN high, TEST high  as run, with the divider, converter and detector on
one-period count  PERIODS low         COUNT is the number of DIVOUT edges in one REF period
256-period count  PERIODS high        COUNT over 256 REF periods, FLAG set for 7600 to 7800
================  ==================  ===================================================================

Total power with the test mode on is 98.54 mW at tt, from the whole-circuit run. It includes
the counter's own 0.84 mW at 300 MHz, an estimate from the power report of the routed
counter (see Test logic), because the counter runs as RTL in the simulation and draws nothing
there.

A START edge clears COUNT, FLAG and DONE at once. The gate opens at the next REF edge, and
DONE rises two to three DIVOUT periods after the window closes. A START during a count closes
the gate for one REF period and reopens it. At 256 periods of 10 MHz a count of 7600 to 7800
spans 38.0 to 39.0 GHz.

Results
-------

The results table by corner is in ``doc/results.rst``, written by ``doc/plots.py`` from the
same run, with the netlist behind each figure: the extracted core (capacitance only, with the
straps' estimated inductance and resistance and the wires scaled by ``cap_cpara``, see Core
layout), a schematic, the model or the routed logic. The main figures, each the worst over the
corners:

===============================================  ==================  ===============================
row                                              limit               worst figure
===============================================  ==================  ===============================
coverage from 0 to 1.2 V with the band bits      38.0 to 39.0 GHz    37.44 to 39.63 GHz
output power over 38.0 to 39.0 GHz               at least 0 dBm      1.52 dBm
buffer locked at every stair of the sweep        1                   1 at every corner
lock range of the buffer alone around 38.5 GHz   +/- 1.0 GHz         +/- 2.0 GHz, the search's reach
enable to 90 % of the VCO amplitude              at most 5 ns        4.06 ns
whole circuit, count against its own frequency   within 1            0.80
total power, test mode on, tt                    at most 130 mW      98.54 mW
highest HBT Vce                                  at most 1.6 V       1.505 V
detector fall from 0 to -6 dBm                   at least 60 mV      66.4 mV
model against the transistors on frequency       within 1 %          0.470 %
flag at 38.05 and 38.95 GHz                      set                 set, set
flag at 37.95 and 39.05 GHz                      clear               clear, clear
phase noise at 1 MHz, Leeson estimate (stretch)  at most -90 dBc/Hz  -97.6 dBc/Hz
===============================================  ==================  ===============================

Tuning
------

.. image:: tuning.png

The band bank steps the frequency down by about 1.1 GHz a code, and VTUNE tunes each code
over about 1.9 to 3.1 GHz. The table of Kvco per band code and corner is in ``doc/results.rst``, from
the lowest to the highest stair and as the least slope between neighbouring stairs. The sweep
reads each stair after it has settled (residue at most 0.70 %) and scales it by the
trapezoidal step error that it measures at 0.25 ps (``step_ratio``).

The supply pushing is -2.05 GHz/V at tt, band code 2 and VTUNE 0.6 V, from a ``signoff sim``
of the pushing bench outside CI on commit 7462e31, which holds the extracted core without the
straps' estimate. VVAR, the varactor gates' bias, follows VCC at 0.82. No row holds the
pushing.

Output power
------------

.. image:: output_power.png

The buffer gives at least 1.52 dBm over 38.0 to 39.0 GHz at every corner, with TEST high or low.
The highest output over the sweep is 7.71 dBm at ff_cold.

Detector
--------

.. image:: detector.png

DET - DETREF is about 0 mV with no drive at every corner, because DETREF is built like DET, and
rises monotonically from -12 dBm to full output. Over 8 mismatch samples at tt it is not held
within 3 mV: the worst sample reads 7.38 mV, and this row stays on the pending list.

Start-up
--------

.. image:: startup.png

The plot shows the VCO's differential amplitude after EN at the band code whose frequency lies
nearest 38.5 GHz at VTUNE 0.6 V. Every band code reaches 90 % within 4.92 ns.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is a Leeson estimate from ``.noise``
and labelled as one: the tank's loaded Q from ``.ac``, the noise factor from the noise at the
tank and the amplitude from a transient of the drawn core at the band code and VTUNE nearest
38.5 GHz. It is -97.6 dBc/Hz at 1 MHz offset in the worst corner (-100.6 dBc/Hz at tt), with the
carrier at 38.6 to 38.8 GHz.

Model
-----

``model/erdilb.va`` (module ``erdilb_lo``, compiled with OpenVAF by ``make model`` into
``build/model/erdilb.osdi``) holds the VCO and buffer as tables over VTUNE for each band code.
Its phase is an internal node integrated from the frequency, its output a differential sine of
the tabled amplitude around ``vcm``, and DIVOUT the same phase over 128 as a VDDL-level square
with 50 ps edges. EN scales both. ``rf=0`` holds OUTP and OUTN at ``vcm``, so that long counter
runs take seconds.

The sweep writes the model's card (``erdilb_lo.lib`` in its run folder) at each corner from its
TEST-high stairs at 0, 0.4, 0.8 and 1.2 V, simulates the model at the stairs in between and
prints the worst frequency error, 0.470 %. The error comes from the tuning curve's bend
between stairs 0.4 V apart. Load the model with ``pre_osdi`` in the deck's control block, and
start the instance name with N::

    Nlo vtune band0 band1 en vddl vss outp outn divout erdilb_lo_fit

Test logic
----------

The counter (``rtl/counter.sv``) runs through the kit's stock OpenROAD flow by ``make flow``
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate. The
divided clock is constrained at 2.8 ns, 5 % faster than the fastest stair of the sweep over
128 (43.62 GHz at ff_cold), REF at 25 ns, and START as a clock of its own for the Gray count of
its edges. The domains meet only at the counter's synchronisers, so the paths between them are
cut in the constraints.

=====================================================  =============================
figure                                                 routed counter
=====================================================  =============================
worst setup slack, slow corner                         0.408 ns
worst hold slack, fast corner                          0.069 ns
routing violations and items of the kit's DRC deck     0
supply power at 300 MHz, typical Liberty (estimate)    0.84 mW
=====================================================  =============================

Each corner's slack comes from an OpenSTA session with that corner's Liberty alone on the
routed design and its extracted wiring. The kit's density rules are left out of the DRC
count, because a block this small cannot meet them (Metal1 at 14.2 % against 35 %).

Core layout
-----------

.. image:: core_layout.png

The core holds the VCO and the buffer, drawn symmetric about the vertical axis with the tank
lines lumped outside it. At 38.5 GHz its wiring is part of the tank, and signoff's extraction
gives capacitance only. The straps' estimated inductance and resistance, from their drawn
geometry, are in ``doc/core_straps.rst``:

- VCO collector strap 4.13 pH a side (aim 3.5 pH).
- Buffer collector 3.73 pH, cross-pair collector 1.97 pH a side.
- Buffer input feed 10.08 pH and cross coupling 14.20 pH a side. Both paths are in series
  with coupling capacitors, and the benches enter them at the base, on the far side of the
  cap.
- Ground drop from each tail's tap to its farthest source finger: 1.28 mV on the buffer tail,
  0.15 mV on the VCO tail and 0.08 mV on the cross tail, against 2 mV.

The benches that hold the extracted core insert those estimates and scale the core's wire
capacitance by ``cap_cpara`` (0.9 at ff_cold, 1.1 at the slow corners). Each VCO line must land
on the TopMetal1 tank plate with the capacitors, the landing that the straps' estimate assumes,
because a line landed on the collector row, where TP and TN are labelled, puts the plate in
series with the tank capacitors and lowers the top of the tuning range.

What signoff did not check on the core:

- Density. A core this small cannot meet the metal densities without the fill of the level
  above, so the kit's density rules were not run. The no-fill markers cover the tank and the
  RF straps.
- Antenna rules. ``make antenna`` runs the kit's antenna deck on the core outside signoff.
  On the core of commit 46b6e0a it reported no violation.
- The wide-line space on Metal5 (M5.f: 0.6 um beside a line wider than 10 um over a run of
  more than 10 um). The kit's deck, which signoff runs, reported no item on a core whose
  Metal5 plates stood 0.4 um apart over such a run. ``layout/core.py`` spaces the MIMs 1.8 um
  apart where either plate is wider than 10 um, which leaves 0.6 um between their Metal5 plates.
- Inductance and wire resistance, which its extraction leaves out, and the wire capacitance
  at the corners, which it writes at its nominal value. The project's estimates stand in for
  both, and both stay on the pending list as tool items.

Open items
----------

- DET - DETREF over mismatch (7.38 mV against 3 mV, see above).
- At ss_hot the bias block's reference mirror runs short of headroom, and every leg is about
  16 % low. Every row still holds there.
