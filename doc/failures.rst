Design failures
===============

Each failure met while designing the first cut, with its cause and fix. Figures come
from single runs of the named bench at the named corner, on the schematic.

Start-up slower than 5 ns
-------------------------

The first ``startup`` run at tt gave 5.45 ns from EN to 90 % of the VCO amplitude.
Nothing moved for 1.5 ns after EN because the enable inverters on VCC were 1 um
thick-oxide devices driving the 60 um replica switch and the leg pull-downs. We widened
the first inverter's NMOS to 8 um and the second's PMOS to 8 um, and the same run gave
2.33 ns.

Tail currents 33 % low at ss_hot
--------------------------------

With the tails held at 0.3 V, the VCO tail gave 3.4 mA at ss_hot against 5.6 mA at tt.
The switch in series with the x8 reference sink was a 8 um thick-oxide NMOS, and at ss
and 125 C it dropped enough to push the sink into triode, so every leg lost current. A
24 um switch brought ss_hot to 4.6 mA.

Tails in triode at the planned tail-node voltage
------------------------------------------------

The tails were sized from a 10 um diode at 0.3 um length and ran in partial triode at
0.25 to 0.35 V, so the tail current followed VBB - Vbe and spread by about 25 % over the
corners. The diodes are now 20 um, the tails are 14.5, 29 and 11.5 times wider to make
up for the diode's higher Vds, and the VBB replica's lower resistor was raised so that
the tail nodes sit near 0.42 V. The spread of the tail currents fell to about 10 % and
the least output power in band at ss_hot rose from about 1 dBm to about 3 dBm.

Band plan too narrow for the corners
------------------------------------

The first bank and varactor covered 36.1 to 40.8 GHz at tt. The ``sweep`` at ss_hot
moved band 1 down by 4.8 % and at ff_cold up by 4.5 %, so ss_hot could not reach
39.0 GHz. The varactors grew by 20 % and the bank capacitors by 15 %, and the fixed tank
capacitor shrank to re-centre the range, which now runs from 36.0 to 41.4 GHz at tt.

First tuning stair inside start-up
----------------------------------

The first ``sweep`` measured its first stair from 6 to 8 ns, while the VCO and its
self-heating were still settling, and read 11.9 degrees of phase drift between the VCO
and the buffer. The first stair then ended at 11 ns, and the drift there was under 1 degree.
The sweep now starts from an operating point with the tails on and measures its first
stair at 2.0 to 2.5 ns (see below).

VCO swing lifting Vce past 1.6 V at ff_cold
-------------------------------------------

With a 5 mA VCO tail, the ``sweep`` at ff_cold in the highest band gave 1.29 V of
differential VCO amplitude and 1.612 V collector-emitter on the VCO pair. The tail is now
12 times its leg (4.3 mA at tt), and the same run gave 1.18 V of amplitude and 1.540 V.

Vce past 1.6 V in power-down
----------------------------

The first ``chain`` run at tt read 1.603 V on the buffer pair. A short start-up run with
EN falling at 7 ns showed why: the leg pull-downs were 1 um devices, so the tails kept
running for 2 ns while VBB and the tail nodes sank, and the still ringing tanks lifted
the collectors against a falling emitter. The pull-downs are now 8 um, EN's first
inverter pulls up with 16 um, and the VBB switch has its own inverter that turns it off
late. The oscillation now stops within 0.5 ns of EN falling, before VBB moves, and the
highest Vce of that run is the running value of 1.517 V.

Detector input capacitance over 5 fF
------------------------------------

The first detector had 5.6 fF at each input. The coupling MIM had its bottom plate on the
input and the 5 kohm base resistors added their end capacitance. The bottom plate now
faces the base, the base resistors are 2.5 kohm and the coupling is 16.8 fF, which gives
4.79 fF at tt (small-signal .ac at 38.5 GHz) with 0.73 of the swing at the base. The wcs
corners give 5.26 fF.

Detector fall short at ss_hot with bcs passives
-----------------------------------------------

At the crossing ss_hot_passives_bcs the fall from 0 to -6 dBm was 59.4 mV against 60 mV.
Two causes added up. After each rising step the output settles with Vt/50 uA times the
hold capacitor, about 0.7 ns at 125 C with 1 pF, and the bench reads 1.0 to 1.5 ns into
each step. Holding -6 dBm for 10 ns gave 60.1 mV against 58.2 mV when stepped. At bcs the
coupling MIM also shrinks against a fixed base capacitance, so the base sees less of the
input. The hold capacitors are now 0.5 pF and the couplings 18.9 fF (3.5 um).

- A hold of 0.5 pF alone reached 60.9 mV at the crossing, and 0.25 pF only 61.2 mV.
- The base feed resistance sits in quadrature with the base node and moved the swing by
  about 0.3 %, and a smaller sink would settle more slowly.
- With both changes the ``detector`` bench gave 62.9 mV at ss_hot_passives_bcs, 66.4 mV at
  ss_hot and 65.7 mV as the least of its 8 samples there (schematic). The input is
  4.93 fF at tt and 5.42 fF at the wcs corners (.ac at 38.5 GHz).

Detector base bias 60 mV off
----------------------------

The detector's bias leg ran at 1.0 V of drain against 0.4 V on its diode, and channel
length modulation gave it 59 uA instead of 50 uA, which put the bases 0.46 V below VCC.
A diode-connected npn13G2 between the bias resistor and the leg now holds the leg's drain
near the diode's. The same diode keeps the leg's thin-oxide drain at most 1.11 V from its
grounded gate in power-down, where it used to float to VCC.

Detector measure failing silently
---------------------------------

An ``avg`` measure of ``v(det,detref)`` is refused inside a control block. The bench
presets each step's value to 1e30 and writes a ``failed`` row when it is still there, so
the post script stopped on it instead of reading an old value. The bench now averages a
vector made with ``let``.

Divider input capacitance and clock gain
----------------------------------------

The input followers' 3 mA thick-oxide sinks hung straight on the first clock lines, and
their drain junctions, about 100 fF, loaded the followers at 40 GHz. The input showed
11.4 fF and only 0.42 of the swing reached the first clock pair. Each follower sink now
sits behind an rppd that drops 0.6 V, which hides that capacitance. The input fell to
8.7 fF a side and the gain rose to 0.65.

Converter duty cycle
--------------------

The converter's tail sink had 0.10 V of headroom and sat in triode, so the pair never
fully steered and the output duty cycle was 0.46. The gate bias is tapped 0.26 V above
the reference diode, the pair is 6/0.3 um and the tail is four diode copies, which gave
a duty cycle of 0.507.

Divider Vce at a fast supply ramp
---------------------------------

With VDIV ramped in 0.2 ns, the follower emitters lagged their collectors by about 1.6 V
at the end of the ramp. The divider's bench ramps its supplies over 2 ns. The whole-circuit
benches start with every supply up at the operating point, so they do not meet this case.

Counter keywords and unknown states
-----------------------------------

- ``ref`` and ``release`` are SystemVerilog keywords, so the reference port is ``ref_clk``.
- An adc_bridge passes an unknown level during an edge, and Icarus counts 0-x-1 as two
  rising edges, which opened and closed the gate 5 ps apart. Each input of the d_cosim
  wrapper is now a Schmitt trigger made of two bridges and an SR latch.
- With EN high from the start of a run, Icarus never sees the reset edge and every flop
  stays unknown. The wrapper holds the counter's EN low for the first 110 ps.
- A first START scheme cleared its request with an acknowledge that lasted one REF period,
  and with PERIODS at 0 that period was the one right after a count, so a START there was
  lost and the old result stood. START now toggles a two-phase request that the REF side
  answers, and no START edge is lost.

Divider dividing by 34 in the whole circuit
-------------------------------------------

The first ``chain`` run at tt showed DIVOUT starting at 21.7 ns and running at 1.14 GHz
instead of 303 MHz, with a count of 18 where 7.6 was expected. The divider's own bench
had fed its bias pin from a stand-in source. The bias block's divider leg had a
thick-oxide PMOS switch in series, and with its gate at VSS that switch needed about 1 V
at its source, which left the leg almost no drain voltage at 1.425 V. The leg gave 0.13
to 0.25 mA instead of 0.4 mA, and at half current the divider neither divided by 128 nor
settled its several-pF sink line in time.

- The bias block now switches the test legs at their gates, through a thin-oxide pass
  gate from the turnaround line, with thick-oxide pull-ups for the off state.
- The divider's pin is a thin-oxide diode near 0.5 V, copied through a cascode into a
  PMOS mirror on VDIV that charges the sink line with 2.8 times the pin current.
- The divider's bench now runs from the real bias block. It divides by 128 from 6 to
  11.6 ns after EN, over 36 to 41.5 GHz and 0.2 to 0.6 V a side, at every corner.

Corner supplies ignored in the command benches
----------------------------------------------

The sweep, lock and chain composed their decks with the corner header first and the
bench's own ``.param vdd=1.5 vdiv=2.5 vlogic=1.2`` after it, so every corner ran at the
nominal supplies while the models and temperature changed. The sweep deck at ss_hot held
``.param vdd=1.5`` after the header's 1.425 V. ``compose`` now drops the header's names
from the bench's parameters, and every command bench prints and checks its supplies.

Count error blind to the division ratio
---------------------------------------

The chain took its expected count from DIVOUT itself, so any ratio passed. It now comes
from the output frequency over 128, and ``divide_ratio`` is a row.

Vce and tail headroom at the corners' own supplies
--------------------------------------------------

At 1.575 V (ff_cold) the buffer pair reached 1.64 V Vce, and at 1.425 V (ss_hot) the
buffer tail sat at 0.27 V against a Vdsat of 0.24 V. The buffer bases now take VBUF, a
resistor step above VBB in the replica. Our probe runs (band code 2, TEST low at ff_cold;
band code 3, TEST high at ss_hot; schematic) moved the buffer's steady Vce from 1.577 to
1.520 V and its tail from 0.273 to 0.330 V. The static Vce of power-down was VCC itself,
1.575 V at ff_cold, so an ``rhigh`` from VCC now holds VBB near 0.75 V in power-down and
the emitters float up. With the extracted core the enable transient at ff_cold still
reached 1.616 V on the VCO pair in band code 0 at VTUNE 0, 1.7 ns after EN. There the
swing had grown to full size within 0.3 ns while the tail node was still 0.3 V below its
running level and the HBTs had not yet warmed up. Steady state was at most 1.533 V.

- First attempt: each tail gate fed through 1 kohm (0.4 kohm for the larger buffer tail),
  so that the tail currents rise over about 0.6 ns. The enable peak fell to 1.548 V on the
  VCO pair and 1.52 V on the buffer, but the start-up at ss_hot grew to 4.83 ns against
  the 5 ns limit.
- Second attempt: 0.5 kohm on the VCO tail gate. The enable peak was 1.585 V (VCO pair,
  ff_cold, band code 0, VTUNE 0, extracted core), under the specification's 1.6 V but over
  the project's aim of 1.57 V, and the start-up at ss_hot was 4.32 ns.
- Third attempt. A probe of that enable transient showed VBB still 32 mV under its running
  level 2 ns after EN, while the swing was already full. The varactor gates took VVAR from
  VBB through 65 ohm, and charging them through their 3 kohm feeds held VBB down. A 3 kohm
  feed between VBB and VVAR brought the peak to 1.565 V, but it would have put 7 nV/rtHz on
  the varactor gates, about -97 dBc/Hz at 1 MHz by hand with a tuning gain of 2.7 GHz/V. VVAR now has a replica of its own at half the
  VBB replica's current (0.3 mA). The same probe gave 1.549 V at enable and 1.513 V steady,
  and VVAR sits 36 mV under VBB. With the VCO tail gate's resistor later cut to 0.35 kohm
  for the start-up in band code 3, the enable peak is 1.563 V, inside the aim.

Varactor bias set by IREF
-------------------------

Supply pushing comes from the varactor gates, which take VVAR, and VVAR follows VCC as VBB
does (0.61 V/V at tt). With VVAR held by an ideal source in a ``pushing`` probe at tt, the
pushing fell from -0.80 to +0.13 GHz/V.

- First attempt: the gates fed from a mirror leg into a resistor (VVAR), independent of
  VCC. At 6 kohm against about 1 pF of gate and coupling capacitance it settled with a
  time constant near 9 ns after EN, and at 0.8 to 0.9 V it let the varactor reach
  inversion at VTUNE = 1.2 V, where the tuning turned over (band code 1, ss_hot: 36.87,
  37.75 and 36.15 GHz at 0, 0.6 and 1.2 V). A 0.6 mA leg into 1.8 kohm would settle
  faster, but its gate loaded the turnaround line by about 135 fF and slowed the start-up.
- Second attempt: a 0.3 mA mirror leg into the VVAR replica's diode and resistor, in place
  of its switch and upper resistors. The pushing at tt fell to -0.43 GHz/V (the leg's own
  channel-length modulation still moves VVAR 0.34 V/V). VVAR then no longer tracks the
  replica's process corner, and the tank moved up 0.34 % at ff_cold (band code 3,
  VTUNE 0) and down 0.33 % at ss_hot (band code 0, VTUNE 1.2), which takes 260 MHz from the
  coverage margins. Not adopted.

The gates stay on their own VBB-like replica. A bias that does not follow VCC was wanted
only where the tank's re-centring allows it, and the second attempt shows that it does not:
the ss_hot coverage reaches 39.219 GHz, and losing about 130 MHz of it would leave less than
the 150 MHz that we keep beyond 39.0 GHz. A ``signoff sim`` of the ``pushing`` bench on
3a8d85b gives -0.77 GHz/V at tt (band code 2, 0.6 V, extracted core).

Tail mirrors off by a third after the tail fingers were widened
---------------------------------------------------------------

The extraction keeps one device a finger, so the tails went from 5 um to 20 um fingers to
cut the device count from 323 to 164. The next probe run at tt drew 30.2 mA from VCC
instead of 22.9 mA, with 8.4 dBm of output and 1.61 V Vce. The bias diodes still had
5 um fingers, and the narrow-width effect put the 20 um tail fingers about a third above
their ratio. The diodes are now single 20 um fingers, and the same run drew 22.9 mA.

Extracted core 4.5 % low in frequency
-------------------------------------

The first extraction ran 37.35 GHz against 39.10 GHz on the schematic (band code 1,
0.3 V, tt). The wire loads had been under-estimated: 33 fF on each tank node against
8 fF, 38 fF on each output against 10 fF. The VCO's fixed capacitors went from 12.4 to
10.9 um and the buffer's from 14.5 to 13.8 um, which puts band code 2 at 0.6 V at
38.50 GHz at tt on the extracted core.

Time step too small at ff_cold on the extracted core
-----------------------------------------------------

Two of eight extracted probe runs at ff_cold (band codes 0 and 2, VTUNE 0) stopped at
4.4 ns with 'timestep too small' in the buffer's cross pair. The same runs passed with
``rshunt=1e9`` under gear, and with trap. The signoff options now carry ``rshunt=1e9``.

Frequency read low by the integration step
------------------------------------------

Band code 1 at ss_hot and VTUNE 0 read 35.67, 35.92 to 36.17 and 36.40 GHz with gear at
1, 0.5 and 0.25 ps in an earlier cut, and two gear runs that differed only in length
disagreed by 0.7 %. On the present core, a whole ``sweep`` at ss_hot with trap at 1 ps read
every stair within 0.05 % of the CI run with gear at 0.5 ps, and band code 1 with trap at
0.5 ps read 0.29 to 0.31 % higher than trap at 1 ps. Trap is the bilinear transform, whose
error falls with the square of the step, so the converged frequency lies about 0.1 % above
the 0.5 ps figure. The whole-circuit run with gear at 1 ps read 38.12 GHz where trap at
1 ps read 38.44 GHz (tt, band code 2, 0.6 V).

- The sweep and the chain now run trap at 1 ps. The sweep costs 0.6 of gear at 0.5 ps.
- Their frequencies read about 0.4 % low. The VCO's fixed capacitors grew from 10.9 to
  11.1 um, which lowers the tank by about 0.66 %, so that the low edge of the coverage at
  ff_cold holds the project's 150 MHz aim with that offset added. The first step, to
  11.0 um, left 37.79 GHz at ff_cold once VVAR had its own replica (trap at 1 ps), which
  is about 37.94 GHz converged.

Thermal drift in the tuning sweep
---------------------------------

HBT self-heating after EN (about 5 ns) moved the VCO from 37.79 to 37.14 GHz over 6 to
46 ns in the chain at ss_hot, and in the old sweep VTUNE = 1.2 V read below 1.0 V. The
sweep now starts with EN high from the operating point.

Converter gates charged with VDIV up and VDDL down
--------------------------------------------------

With the real bias block, EN and TEST low and VDDL at 0 V, the ``converter_supply`` bench
gave gate-oxide peaks of 0.635 V at tt and 0.778 V at ss_cold for a 10 ns VDIV ramp, and
0.16 to 0.28 V still 0.1 us later. The input coupling caps charge the gates through the
divider's output common mode, and with VDDL down the only way out was the subthreshold
bias diode. A 100 kohm ``rhigh`` bleed on the diode node, then a second on the tail,
brought the settled worst case to 0.086 V at ss_cold. No bleed can lower the ramp peak
itself without loading the 300 MHz bias network.

- A clamp powered from VDIV could not help. A probe of the 10 ns ramp at ss_cold showed the
  gates past 0.1 V while VDIV was at 0.13 V, where no thick-oxide device conducts, and the
  best such clamp left a peak of 0.55 V.
- The clamps now take VCC. A small thick-oxide inverter on VCC, with VDDL as its input,
  turns on two thick-oxide NMOS clamps on the gates while VDDL is down, and a 5 by 5 um MIM
  holds the ``on`` node near VSS, which had followed the gates up by 0.33 V. The
  ``converter_supply`` bench then gave a ramp peak of 0.016 to 0.036 V over the four corners
  (schematic), against 0.60 to 0.78 V before. With VDDL up the clamps are off, their gates
  sit below 0.25 mV, and the transfer at 300 MHz falls by 1.5 %. The fix needs VCC up before
  VDIV. With VCC down as well, the peak is 0.57 V at ss_cold, still lower than before.

Layout rules met drawing the core
---------------------------------

- The varactor NWell was 3.41 um tall, and the kit's generated buried layer left slivers
  against each ntap (NBL.a). The NWell is now under 3 um.
- Via arrays larger than 3 by 3 need 0.29 um spacing (V1.b1 to V4.b1).
- The wide emitter strap ran next to the collector Metal3 (M3.f), and the TN strap ran
  beside the MIM caps (MIM.e, TM1.b). Both were moved.
- Centred devices fell off the 5 nm grid. Every coordinate is snapped.
- The flat extraction renames inner nets (``xvco.tail`` becomes ``xvco_tail``), which
  voided the first start-up run through the drawn core until the probes followed.

Start-up overshoot counted in the sweep's Vce
---------------------------------------------

The sweep starts from the operating point with EN high, so the tails are at full current
before the tank swings, and the swing overshoots once as it starts. At ff_cold that
transient gave the sweep's highest Vce, 1.597 V on the buffer pair in band code 0 with
TEST high, while the stairs themselves stayed near 1.43 V. A real enable ramps the tail
currents through the gate resistors and is judged by the chain bench. The sweep now
judges Vce from the start of its first measuring window, and VBUF sits a further 55 mV
above VBB (0.17 kohm between them, with the upper replica resistor shortened by the same
amount so that VBB does not move).

Supply-order bench without an operating point at the cold corners
------------------------------------------------------------------

Once VBB was held up in power-down, the ``converter_supply`` bench stopped at ss_cold and
ff_cold with 'timestep too small' in its operating point, with or without node hints. The
bench now starts every supply from zero, VCC first over 1 ns, and needs no operating
point. It then gave 0.013 V (tt), 0.076 V (ss_cold) and 0.035 V (ff_cold) across the
converter's thin gate oxides with VDIV up and VDDL at 0 V.

Start-up slower than 5 ns in band code 3
----------------------------------------

The start-up bench runs band code 1 at 0.3 V. In band code 3 at ss_hot (34.5 to 36 GHz,
below the band that the macro serves at that corner) a run outside CI took 5.41 ns from EN
to 90 % of the VCO amplitude. The tank's growth rate is lowest there, with the most
capacitance on the same line. Once VVAR had its own replica (see the enable Vce above) the
same case took 5.14 ns. The VCO tail gate's resistor then had room to fall from 0.5 to
0.35 kohm, which gave 4.91 ns, while the enable peak of Vce at ff_cold rose from 1.549 to
1.563 V. 0.25 kohm gave 4.78 ns and 1.571 V, over the aim.

Buffer-alone benches without wire loads
---------------------------------------

The lock and ring-down benches run the buffer schematic alone, and its estimated wire
loads had left it when the drawn core came in. Both benches now read the wire capacitors
that touch the buffer's nets from the extracted core that signoff hands them, and place
them on the buffer schematic. The core's TP and TN nets are left out, since the bench's
100 ohm source stands for the VCO tank that they wire. The outputs carry 39.5 fF each
(277 fF over every buffer net). The buffer's own resonance fell by 2.1 GHz at tt and 2.3
GHz at ff_cold. The ring-down at ff_cold went from 0.680 to 0.627 a cycle (loop gain 0.69),
and 0.549 to 0.680 over its 8 samples, in that run. The lock at tt and ss_hot still reached the search's
reach of 2 GHz on both sides.

CI over its CPU budget
----------------------

The CI run of e23ada3 took 314 CPU-minutes against 150. Single benches at tt, timed with
``/usr/bin/time`` around ``signoff sim``, gave 25 CPU-minutes for the sweep, 26 for the
lock with its 8 samples, 26 for the detector with its 8 samples and 10 for the chain. We
cut them as follows.

- Sweep: trap at 1 ps in place of gear at 0.5 ps (0.6 of the cost, the same frequency
  within 0.05 %), reltol 1e-3 (0.92 of the cost, 0.02 % in frequency), stairs of 1.2 ns
  measured over their last 0.8 ns, and a first stair of 3 ns. At ss_hot the amplitude from
  the operating point settles within 2 % by 2 ns. One run at a time in each corner, so that
  the CI run does not load more processes than it has cores.
- Chain: trap at 1 ps with reltol 1e-3, 0.68 of the cost of gear.
- Lock: 2 ps (the phase drift at ss_hot stayed under 0.2 degrees), and the search tries its
  reach first and runs the centre only when the reach fails.
- Detector: 2 ps, which read the fall within 0.02 mV of 1 ps at tt.

The CI run of 9ed0f0f, with those cuts, took 164.0 CPU-minutes, still over 150. Shorter
detector dwells, a lock window of 3 to 5 ns and sweep stairs of 1.0 ns (35e780d) left the
next CI run at 164.1 CPU-minutes. By the ngspice runs' own times, the chain, divider and
start-up benches, which had not changed, each took 10 to 50 % longer than before, so the
machine gave less per core under a full load. Decks timed alone then showed where the time
went.

- Detector: the divider and converter on the bench's load took nine tenths of the run (93 s
  against 9 s at tt). Their input followers raised the fall by only 0.4 mV at tt and 0.04
  mV at ss_hot, so they are left off. The dwell is back at 1.5 ns. A ``signoff sim`` of the
  deck of 3a8d85b gave 71.6 mV at tt and 66.4 mV at ss_hot, and 65.6 mV as the least of the
  8 samples at ss_hot.
- Lock: trap at 2 ps with reltol 1e-3 runs three times as fast as gear. At ss_hot the two
  read the output within 2.3 % of each other. A ``signoff sim`` of 3a8d85b's lock bench at
  each corner reached the search's reach of 2 GHz on both sides, nominal and over the
  samples.
- Phase noise: trap at 1 ps read the carrier 0.05 % and the Leeson estimate 0.14 dB apart
  from gear at 0.5 ps at tt, in half the time.
- Sweep: stairs of 1.0 ns measured over their last 0.7 ns stay. A ``signoff sim`` at ss_hot
  gave a coverage to 39.219 GHz (39.225 GHz with 1.2 ns stairs) and a least output of 2.50
  dBm (2.49). At ff_cold it gave a coverage from 37.685 GHz (37.684) and a Vce of 1.510 V.
- Start-up: trap at 1 ps read the start 36 ps sooner than gear at tt, on the unsafe side,
  so the bench keeps gear.

The CI run of 3a8d85b, on a fresh clone with an empty HOME, took 120.4 CPU-minutes and
1013 s on 8 cores. By its ngspice runs' own times the sweep took 49 minutes, the chain 33,
the divider 10 and the start-up 7.5.

Core wiring in the tank
-----------------------

The first drawn core reached its tank capacitors through a 59 um TopMetal1 riser and its
outputs through 110 um of TopMetal2, about 57 and 87 pH a side, which Magic's extraction
does not show. The core was redrawn twice, and the strap estimates of ``measure/straps.py``
are now inserted in every bench that carries it (``doc/core_straps.rst``).

- First redraw: the VCO capacitors in a cluster on the collector strip, OUTP and OUTN on the
  buffer's collector strip, VSS stacked under the tails. The VCO collector strap came to
  6.2 pH a side and the buffer's input feed to 25.6 pH, since the input caps stayed at the
  buffer and TP/TN reached them on 44.5 um of TopMetal2 over the VCO stage.
- Second pass: the VCO tail in 24 fingers of half the width, which halves its height, the
  feed 9.8 um wide beside the buffer trim, and wider coupling bars. The input feed fell to
  10.1 pH and the VCO couplings from 13.8 to 9.4 pH.
- The VCO collector strap is now taken to the area-weighted mean distance of the cluster's
  capacitors, 4.2 pH a side, against our aim of 3.5 pH. The path to the cluster's centroid
  would give about 3.3 pH, but it is no longer the longer path since the trim moved below
  the strip. The input feed (10.1 pH) and the cross couplings (14.2 pH) stay above our aim
  of 4 pH for a buffer path. Moving the cluster between the VCO collectors and the buffer
  bases would shorten the feed, but the band switches and varactors sit on the axis beyond
  the cluster and would then need about 35 um more of Metal4 each. These figures are
  simulated, not waived: every bench that holds the core carries them.

Tail current off after the VCO tail was split
---------------------------------------------

Drawn in 10.2 um fingers against the bias block's single 20 um diode finger, the VCO tail ran
below its ratio, and the ``core_vco`` bench's swing fell from 865 to 717 mV at tt and to
426 mV at ss_hot, under its 450 mV row. The narrow-width effect again set the two finger
widths apart. The VCO leg's diode now has two 10.2 um fingers, which gave 836 mV at tt and
496 mV at ss_hot.

Tuning folded at ss_hot, and the varactor oxide at ff_cold
----------------------------------------------------------

The varactor gates sat near VBB, about 0.94 V at ss_hot in oscillation, and the gate's
trough inverted the varactor above VTUNE 1.0 V, so the tuning turned back. The gate's crest
against its well, at VTUNE 0, must also stay under the lv oxide's 1.6 V. Both edges move with
the tank swing, which is about twice as large at ff_cold in band code 0 (1.23 V differential)
as at ss_hot (0.60 V). Figures below come from ``sweep`` runs of the drawn core with the
straps and the wires at the corner.

- First attempt: VVAR at 0.85 VCC from a divider behind its own switch, with the coupling
  (14.2 um) carrying 0.61 of the swing to the gate. Tuning was monotonic everywhere (least
  Kvco 0.22 GHz/V at ss_cold), but the crest reached 1.599 V at tt and 1.720 V at ff_cold in
  band code 0. The switch was first 40 um wide, and its on resistance put VVAR at 0.80 to
  0.82 of VCC before it was widened.
- Second attempt: VVAR at 0.80 VCC and a 13.8 um coupling on a 32 um varactor, 0.54 of the
  swing at the gate. The crest at ff_cold fell to 1.593 V, but band code 0 turned back there
  from 43.242 to 43.234 GHz between 1.0 and 1.2 V, and the coverage lost range.
- Third attempt: VVAR at 0.81 to 0.82 VCC and a 44 um varactor behind the same coupling,
  about 0.47 of the swing at the gate. In probe runs of band codes 0 and 3 the crest at
  ff_cold was 1.575 V, and band code 0 still rose by 0.47 GHz/V at its top. The larger
  varactor keeps the tuning range, and is drawn in two halves with a well tap between them
  (LU.a).

Tuning stairs not settled
-------------------------

The stairs of 1 ns opened their windows with VTUNE 28 % short of its step. A VTUNE step also
kicks both varactor gates by about 35 mV, and they return to VVAR through their feeds, while
the charge they pass lifts VVAR itself by 5 to 8 mV. Residues below are the largest of
VTUNE and the gates as a share of their final values, from ``sweep`` runs at ss_hot.

- Stairs of 2.5 ns with 3.3 kohm feeds left up to 2.8 %. The gates settled with about
  1.4 ns.
- The feeds went to 1.7 kohm, which costs about 5 % of the tank's conductance, and VVAR to
  0.4 kohm with 3.7 pF. Stairs of 2.0, 2.6 and 3.2 ns left 2.4, 1.36 and 1.01 %.
- The larger varactor of the oxide's third attempt (see above) takes half a stair's step on
  each gate, and the charge lifted VVAR by 10 to 13 mV, which then decayed over about 4 ns
  (probe of band code 0 at ss_hot). VVAR is now 0.2 kohm with 7.3 pF, and the gate feeds
  1 kohm. With stairs of 3.6 ns the largest residue was then VTUNE itself on its first step,
  1.35 % of 0.2 V at tt, since the varactors put about 0.6 pF on the 1 kohm source.
- Stairs of 3.7 ns, measured over their last 0.5 ns, gave the first step 3.2 ns, about five
  time constants of VTUNE. The CI runs of 14c67ce and 8619d2e still put the largest residue
  at 1.0 to 1.72 %, most of it on the gates in the last stairs of band code 0.
- Those residues were misread. The sweep took a plain mean of the samples over three cycles
  before each window, but trap's steps are uneven and the three cycles did not end on the
  swing's own crossings, so the gates' 0.4 V swing leaked into the mean by up to 7 mV. Read
  from the tables of 8619d2e's CI run over three whole VCO periods, between crossings of the
  tank voltage and weighted by time, band code 0 gives 0.08 to 0.49 % on the gates at the four
  corners, the two gates agree within 0.1 mV, and VTUNE's first step is the largest residue
  (0.75 to 1.05 % of 0.2 V). The sweep now reads VTUNE and the gates that way
  (``waves.period_mean``).
- The stairs now shorten as VTUNE rises, since 1 % of a higher level leaves more of the
  step's tail: 4.4 ns for the first step, then 3.6, 3.3, 3.1, 2.95 and 2.85 ns, 7 % less run
  than six stairs of 3.7 ns. A ``signoff sim`` of the sweep at ff_cold with a first stair of
  4.1 ns gave 0.879 % (VTUNE's first step in band code 3), so the first stair went to 4.4 ns.

Re-centring on converged frequencies
------------------------------------

Trap at 1 ps reads the tank 0.23 to 0.41 % low. The sweep now reruns the stair nearest
38.5 GHz at 1 ps and at 0.25 ps from the operating point, and scales every stair by that
ratio, with the error growing as the square of the frequency. The redrawn core also has less
wire capacitance, and the first redraw ran 4 % high (40.0 GHz at tt, band code 1, 0.3 V).
Its sweep at ss_hot covered 35.37 to 40.72 GHz and at ff_cold began at 39.21 GHz, a spread
of 10.9 % between the corners where the plan had 8.5 %. With the 150 MHz aims, the four
bands then had 0.4 % of spare range.

- The bank caps grew by 12 % in capacitance (6.25 and 8.9 um) to widen the range, and the
  trim went to 11.9 um. ss_hot then reached 39.19 GHz and ff_cold began at 37.64 GHz.
- The varactor of the oxide's third attempt moved the tank again. Probe runs of band codes 0
  and 3 put the ss_hot top at 39.25 GHz and the ff_cold bottom near 37.17 GHz, and the trim
  went to 10.95 um, which moves both up by about 0.75 % to leave about 400 MHz beyond each
  aim.
- Outside CI, a ``sweep`` of band codes 0 and 3 at tt (stairs of 3.6 ns) with
  ``--check 0.125e-12`` reran the
  stair farthest from the ratio's reference (band code 3 at 0 V, 3.2 GHz away) at 0.125 ps.
  The corrected 1 ps figure, 35.6053 GHz, was 0.022 % under the 0.125 ps run's 35.6130 GHz.

Sweep stopped at ff_cold on the time step
-----------------------------------------

The first ``sweep`` of the final circuit at ff_cold stopped 0.49 ns into band code 0 with
'timestep too small' in the cross pair (trap, reltol 1e-3), as an earlier core did under
gear. The same deck ran at reltol 5e-4, which costs about 1.3 times as much. The sweep now
reruns a band code at reltol 5e-4 only when trap stops that way, and prints that it did.

Sweep cost with settled stairs
------------------------------

Settled stairs made each band run about 2.7 times as long. The sweep no longer carries the
divider's stages after the first, nor the converter, which cost most of its run and load
nothing that the buffer sees. A 5 ns probe at tt took 42.6 s with the whole macro and 27.2 s
without them. TEST low runs only at the band codes with a stair in 38.0 to 39.0 GHz.

CI over its CPU budget after the redraw
---------------------------------------

The CI run of 8619d2e took 179.9 CPU-minutes against 150, and 1835 s on 8 cores against 30
minutes. By its folders' times the sweep took 683 to 1348 s a corner on two runs at a time,
and the whole-circuit run 708 to 1052 s.

The extraction writes every finger as a device of its own: 183 MOS instances in the core,
88 of them the varactor's, and the kit's model is evaluated once an instance. The benches
that hold the extracted core now write the parallel fingers on the same four nets as one
device with m (``extracted.merged``), 12 devices in all. That is exact: PSP multiplies
currents, charges and junctions by m, and the junctions are linear in their areas. A held
stair at tt (band code 2, VTUNE 0.8 V, 2.5 ns at 1 ps) took 23.9 CPU-seconds before and
12.1 after, with the frequency within 1 ppm and the amplitude within 0.08 %. A ``signoff
sim`` of the sweep at ff_cold then took 353 s and 11.1 CPU-minutes, with coverage from
37.461 GHz, a step ratio of 1.0029 and a Vce of 1.5128 V, as in the CI run.

Two plain means of uneven trap samples were also replaced by means over time
(``waves.time_mean``): the whole-circuit run's supply power and the sweep's tail currents
and margins.

The CI run of 973b921, with the fingers merged and the shorter stairs, took 99.0
CPU-minutes and 916 s, and its largest settling residue was 0.693 % (ff_cold).


Vce overshoot at enable in band code 0
--------------------------------------

The start-up bench now runs every band code, enables at 1 ns and powers down at 9 ns, with
trap at 1 ps as the sweep runs. Its first ``signoff sim`` at ff_cold read 1.587 V on the VCO
pair in band code 0, 3.1 ns after enable, against 1.46 V once running. The same at VTUNE 0
and 1.2 V. VBB rose 1 ns after the VCO tail had turned on, because the switch line that
turns on the VBB replica and the VVAR divider carries 300 um of thick-oxide PMOS gate, and
a 4 um NMOS pulled it down. The pull-down is now 16 um. The switch still turns off slowly
through its 1 um PMOS, so in power-down the tails stop before VBB falls. ``signoff sim``
of the start-up bench then gave 1.511 V at ff_cold and 1.361 V at ss_hot, and the start-up
time at ss_hot fell from 4.41 ns (band code 1, VTUNE 0.3 V, gear) to 4.06 ns.

Lock that could not fail
------------------------

The buffer follows any drive, so each lock run printed the search's reach, and the phase
drift over a 0.7 ns window passed a buffer that free-ran 20 MHz away (4.7 degrees) or carried a
spur at 20 % (3.9 degrees). Lock is now judged by the phase drift (under 10 degrees) and by
the strongest output component away from the drive and its harmonics (at least 20 dB
down, ``waves.lock_figures``). The lock bench confirms each edge it reports over 25 ns. A
buffer made to free-run at 38.2 GHz (three times the cross-pair tail and no load) read 74
degrees and -6 dBc at 40.5 GHz, and the bench put its upper edge at 1750 MHz.

A window sees a free-running tone only once it slips 10 degrees, and a spur once it swings
the phase that far or stands out of the spectrum, which resolves one over the window. Over
the sweep's 0.5 ns windows the slowest free-running tone caught is 59.5 MHz away and the
nearest -14 dBc spur 820 MHz away (or beyond 2 GHz by the spectrum). Over the whole-circuit
run's 2 ns they are 14.3 MHz and 233 MHz, and over the lock bench's 25 ns 1.12 MHz and
17.5 MHz. These come from known waveforms at every spur phase.

Detector reference with one follower
------------------------------------

DET had two followers on one 50 uA sink and DETREF one, so DET - DETREF carried Vt ln 2
with no signal (18.8 mV at tt, 25.3 mV at ss_hot). DETREF now has two followers with their
own base resistors on an equal hold and sink, and the no-drive offset is 0.000 mV at the
four corners. Over the 8 mismatch samples at tt it still spans -2.27 to +7.38 mV against
+/-3 mV (``signoff sim`` of the detector bench at tt with 8 samples). The kit draws every
HBT instance's area with a 10 % sigma whatever its size, about 2.6 mV on each follower's
Vbe, and DET - DETREF carries 2.6 mV times the root of the sum of one over each side's
follower count, plus about 0.4 mV from the sinks.

- Twice the followers on both sides gave about 2.2 mV sigma and 4.7 mV worst over the
  first 8 seeds (operating-point runs with signoff's models and seeds).
- Sixteen followers on the reference side, on one base node and an eight-fold sink, gave
  1.9 mV sigma over seeds 101 to 500, and the 8 samples at tt spanned -2.65 to +3.27 mV,
  four of them just outside. It cost 0.35 mA and three times the bias line's settling, and
  the reference was no longer built like DET, so it was not kept.
- The signal side cannot grow. Each further follower adds about 5 fF at its base, which
  cuts the coupling from 0.76 of the swing and roughly halves the fall. A row of +/-3 mV
  over 8 samples needs a sigma near 1.2 mV, about six followers a side, or a trim. The row
  stays on the pending list with the matched reference's 7.38 mV.

Buffer ring-down from the VCO tank
----------------------------------

With 50 ohm on the buffer inputs the ring-down read 0.667 at ff_cold. The bench now drives
the buffer from the VCO tank with the VCO tail off, on the drawn core, and fits two coupled
modes. The VCO tank alone decays at 0.78 a cycle, and the buffer's cross pair lifts the
slower mode to 0.98 at ff_cold in band code 0 at VTUNE 1.2 V. One of the 8 mismatch samples
at ff_cold grew (1.0064). The two modes could not be told apart by their share on the
output or by their frequency at every corner and band code, so the slower one is the
figure.

The cross pair's current is the strongest lever at ff_cold (about 0.06 on the log of the
ratio per mA), and hardly matters at ss_hot, where the VCO tank sets the decay. Three
attempts in the bias block, each run with ``signoff sim`` of the ring-down (8 samples at
ff_cold) and the sweep:

- Cross leg diode 20 to 22 um (cross tail about 10 % lower): 0.9525 nominal, 0.9732 worst,
  but 1.344 dBm at ss_hot.
- Also the buffer leg diode 20 to 19 um (buffer tail 12.1 mA at tt) and VBUF 0.15 V above
  VBB: 0.9473 and 0.9683, and 1.623 dBm at ss_hot.
- Cross leg diode 23 um (4.0 mA at ff_cold, 15 % lower): 0.9352 nominal and 0.9544 worst,
  1.521 dBm at ss_hot, tail margin 41.0 mV at ss_hot and Vce 1.477 V at ff_cold. This is
  the circuit now.

A cross current that falls with temperature would not have been enough: ss_cold rings at
0.85 at the same -40 C, and rppd is 10 % lower at the fast corner, so a Vbe/R current moves
the wrong way there.

The same runs showed the bias block's reference mirror short of headroom at the slow
corners: at ss_hot the x8 device's drain sits at 0.30 V, and the turnaround carries
0.335 mA instead of 0.4 mA, so every leg is about 16 % low there. It was not changed here.

Phase noise taken out of band
-----------------------------

The phase-noise bench ran the VCO and buffer schematics, without the drawn core's
capacitance, at 41.17 GHz at tt and 42.85 GHz at ff_cold, and its loaded Q came out 13.6 at
ff_cold against 4.2 to 5.7 at the other corners. It now runs the extracted core with its
straps, finds the band code and VTUNE nearest 38.5 GHz from held runs at 1 ps, and takes
the carrier at 0.25 ps. ``signoff sim`` runs put it at 38.75 GHz (tt), 38.67 GHz (ss_hot)
and 38.62 GHz (ff_cold), with a loaded Q of 8.0, 5.5 and 7.0.

The loaded Q is taken the same way at every corner: from ``.ac`` at the bench's operating
point, with EN high, at the band code and VTUNE it evaluates, the pair's two coupling
capacitors cut to 1 aF, as the centre frequency over the -3 dB width of the tank's
differential impedance. The pair then adds its noise and loading but no negative
resistance.

START merged into a running count
---------------------------------

The counter's START was a two-phase request of one bit, toggled to the opposite of the REF
domain's acknowledge, and the acknowledge followed one REF period after the gate opened. A
START in that first period found the request already pending and changed nothing. With
PERIODS low the first period is the whole window, so a START at 20 ns after a gate that
opened at 7 ns gave DONE at 51.7 ns with the count of the earlier window.

The request is now a two-bit Gray count of START edges, and the REF domain keeps the value
that it sampled at the opening edge. Any START after that edge leaves the request ahead of
it, so the gate closes for one period and reopens, in both PERIODS states. The logic bench
checks a START half a period after the gate opens with PERIODS high and with PERIODS low.
The bench of the earlier RTL fails those four checks.

Logic fault taken for a crash
-----------------------------

The planted slip that closes the gate after 255 periods failed 69 checks of the logic
bench, but the bench ended with ``$fatal`` on any failed check, so the run exited 1 and
signoff read it as a bench that gave no value, not as a failed row. The bench now prints
``failures`` and ends normally, and only its watchdog stops it with an error.

Metal5 plates too close beside wide plates
------------------------------------------

The tank cluster's MIMs stood 1.6 um apart, and each PCell's Metal5 plate reaches 0.6 um past
its MIM, so the trim cap's plate and the varactor cap's, and the band1 and varactor caps'
plates, were 0.4 um apart over runs of 11 and 10.1 um. Beside a line wider than 10 um over a
run of more than 10 um, Mn.f wants 0.6 um. The kit's deck as signoff runs it did not report
it. The generator now spaces two MIMs 1.8 um apart where either plate is wider than 10 um.
That moves band1 and the varactor cap out by 0.2 and 0.4 um and lengthens the VCO collector
strap's estimate from 4.03 to 4.13 pH a side.
