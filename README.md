# erdilb

erdilb is the Q-band local oscillator of a 77 GHz FMCW radar transmitter on IHP SG13G2.
An npn13G2 cross-coupled VCO tunes over 38.0 to 39.0 GHz with an accumulation-mode
varactor and a two-bit band bank. An injection-locked buffer, whose own cross-coupled
pair cancels most of its tank loss, drives the frequency doubler that follows with at
least 0 dBm into 100 ohm differential. Two test blocks make the macro testable without
millimetre-wave instruments: a static CML divide-by-128 with a CML-to-CMOS converter that
clocks a counter, and an emitter-follower peak detector on the buffer output.

The buffer follows the technique of *Design of a Q-band LC VCO and Injection-Locking
Buffer for a 77 GHz Automotive Radar Sensor* (in Korean), section on the buffer: the
negative-resistance load raises the tank impedance, so the output power holds whether or
not the buffer would oscillate on its own.

## Block diagram

```
 VTUNE BAND[1:0]                             OUTP/OUTN -> doubler, 100 ohm
   |     |                                       ^
 +-v-----v----------+  cap_cmim  +---------------+---+
 | vco              |----------->| buffer            |----+-------------+
 | pair, varactors, |            | CE pair, cross    |    |             |
 | band bank, tail  |            | pair, tails       |    v             v
 +--^---------------+            +---^---------------+  detector     divider /128 --> converter --> counter (RTL)
    | lines: 70 pH VCO line, 80 pH buffer line, lumped   DET DETREF                     DIVOUT      COUNT FLAG DONE
 +--+------------------------------------------------+
 | bias: IREF mirror, VBB/VBUF replica, EN and TEST  |---- tails and legs to every block
 +---------------------------------------------------+
```

The core (cells `vco` and `buffer`, joined in `cells/core.sp`) is drawn by
`layout/core.py` from the kit's PCells and extracted by `signoff`, which gives its
capacitance only. At 38.5 GHz the core's own wiring is part of the tank, so the layout keeps
every RF path short and wide: the VCO's varactor, band and trim capacitors sit in a cluster
against the pair's collector strip, and the buffer's cross pair, trims and output ports sit
on its own collector strip. The script writes the geometry of each RF strap beside the GDS,
and `measure/straps.py` estimates each strap's inductance and resistance from it (table in
`doc/core_straps.rst`, with the ground drop from each tail's Kelvin tap). The benches that
carry the extracted core (sweep, start-up, chain and the core's own bench) insert those
estimates between the pairs' terminals and the nets they reach, and scale the core's wire
capacitance by the kit's `cap_cpara` at each corner, since signoff writes it at its nominal
value (`measure/extracted.py`). Both stand-ins stay on the pending list as tool items. The
tank lines stay lumped in `cells/lines.sp`, and `cells/erdilb.sp` joins every block with
the pins below. Each VCO line must land on the TopMetal1 tank plate with the capacitors,
the landing that the straps' estimate assumes, because a line landed on the collector row,
where TP and TN are labelled, puts the plate in series with the tank capacitors and lowers
the top of the tuning range.

signoff runs neither density nor antenna rules on the core. `make antenna` runs the kit's
antenna deck on it once (the command is in the Makefile); it reported no violation on the
core of this commit. The kit's density rules are not run, because a core this small cannot
meet the metal densities without the fill of the level above. The kit's no-fill markers
cover the tank and the RF straps.

The bias block feeds three levels from one resistive replica on VCC. VBB biases the VCO
and cross-pair bases, VBUF (0.11 to 0.15 V higher) the buffer's common-emitter bases,
which keeps the buffer tail in saturation at 1.425 V and its Vce down at 1.575 V. VVAR, the
varactor gates' bias, is about 0.82 VCC from a divider of its own, which keeps the varactor out of
inversion up to VTUNE 1.2 V at ss_hot. In power-down a high-value resistor holds
VBB near 0.75 V, so that the emitters float up and no HBT sees the full VCC. Each tail gate
is fed through a resistor, so that the swing does not overshoot at enable.

![core layout](doc/core_layout.png)

The picture is made by `make core-png` from the GDS that `make gds` writes into build/.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| OUTP, OUTN | out | VCC +/- 0.6 V | LO output, 100 ohm differential |
| VTUNE | in | 0 to 1.2 V | fine tuning, frequency rises with VTUNE at the four corners of the specification, but with typical devices at 125 C and the low supplies it stops rising near 1.2 V and can fall slightly there |
| BAND0, BAND1 | in | VDDL CMOS | band bank, code 0 is the highest band |
| EN | in | VDDL CMOS | low is power-down |
| TEST | in | VDDL CMOS | divider, converter and detector on |
| IREF | in | 50 uA | bias current, sourced into the pin |
| DIVOUT | out | VDDL CMOS | VCO frequency / 128, also the counter clock |
| DET, DETREF | out | DC below VCC | detector output and its reference, DET - DETREF rises with the output |
| VCC, VDIV, VDDL, VSS | supply | 1.5, 2.5, 1.2, 0 V | each within 5 % |

The counter (`rtl/counter.sv`) adds REF, PERIODS and START as inputs and COUNT[13:0],
FLAG and DONE as outputs, at VDDL levels.

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, supplies and modes, the results by corner
(`doc/results.rst`) and the main curves, from the same run as the tables below.

Every figure below is the worst over the four corners (tt at 1.5, 2.5 and 1.2 V and 27 C;
ss_hot and ss_cold at 1.425, 2.375 and 1.14 V and 125 C or -40 C; ff_cold at 1.575, 2.625
and 1.26 V and -40 C), from the `.ci/run` of commit ea885b0 on a fresh clone with an empty
HOME, which ran `signoff run` on `signoff/core.toml` (SIGNOFF PASS) and on
`signoff/erdilb.toml` (SIGNOFF OPEN, every failure on the pending list). Every bench
printed the supplies it simulated, and they match the corner.

The sweep, start-up, chain, ring-down and phase-noise benches hold the extracted core
(Magic, capacitance only, with the straps' estimate, the wires at `cap_cpara` and the
parallel fingers merged) and the other blocks as schematics; signoff marks such a row "on
the schematic" because those blocks are not drawn. The lock bench runs the buffer alone as
a schematic, with the wire capacitance that the extracted core puts on its nets. The model
row compares the Verilog-A model with the extracted core's stairs, the flag rows run the
model with the counter RTL, and the flow rows judge the routed counter.

| row | limit | worst figure | at | netlist of the core |
|---|---|---|---|---|
| tuning, low edge of the coverage | at most 38.0 GHz | 37.44 GHz | ff_cold | extracted |
| tuning, high edge of the coverage | at least 39.0 GHz | 39.63 GHz | ss_hot | extracted |
| output power over 38.0 to 39.0 GHz | at least 0 dBm | 1.52 dBm | ss_hot | extracted |
| buffer follows the VCO at every tuning point | 1 | 1 | every corner | extracted |
| lock range below and above 38.5 GHz, buffer alone | at least 1000 MHz | 2000 MHz (the search's reach), -3.15 dBm at the edges | every corner and 8 samples at tt | buffer schematic and wire loads |
| enable to 90 % of the VCO amplitude, band code nearest 38.5 GHz | at most 5 ns | 4.06 ns | ss_hot | extracted |
| whole circuit, output frequency at band code 2 and 0.6 V | 38.0 to 39.0 GHz | 38.30 GHz | tt | extracted |
| whole circuit, buffer locked | 1 | 1 | every corner | extracted |
| whole circuit, count against the simulated frequency | at most 1 count | 0.80 counts | ss_cold | extracted |
| total power with the test mode on | at most 130 mW | 98.54 mW (0.84 mW of it the counter's estimate from the flow) | tt | extracted |
| highest HBT Vce over the sweep's stairs | at most 1.6 V | 1.477 V | ff_cold | extracted |
| highest HBT Vce in the whole circuit, enable to power-down | at most 1.6 V | 1.435 V | ff_cold | extracted |
| detector, falling 1 dB steps from -12 to +9 dBm | 0 | 0 | every corner and 8 samples at tt | no core |
| detector, fall from 0 to -6 dBm | at least 60 mV | 66.4 mV | ss_hot | no core |
| detector over 8 mismatch samples at tt | 0 steps, at least 60 mV | 0 steps, 70.5 mV | tt | no core |
| model against the transistors on frequency, worst held-back stair | at most 1 % | 0.470 % | ff_cold | model against extracted |
| flag on the model at 256 periods of 10 MHz: 38.05, 38.95 / 37.95, 39.05 GHz | set / clear | set, set / clear, clear (7610, 7790 / 7590, 7810 counts) | tt | model and RTL |
| test logic bench and reset | 0 failures, 0 unknowns | 0, 0 | Icarus | RTL |
| counter through the OpenROAD flow, setup / hold slack with a 5 % derate | at least 0 ns | 0.408 ns (slow) / 0.069 ns (fast) | slow and fast Liberty | routed |
| counter through the OpenROAD flow, routing and DRC violations | 0 | 0 | routed GDS | routed |
| phase noise at 1 MHz, Leeson estimate from .noise (stretch) | at most -90 dBc/Hz | -97.6 dBc/Hz at 38.67 GHz | ss_hot | extracted |

The project's own rows:

| row | limit | worst figure | at | netlist of the core |
|---|---|---|---|---|
| output power with TEST low / TEST high | at least 0 dBm | 1.52 / 1.65 dBm | ss_hot | extracted |
| weakest VCO amplitude of the sweep against the lock drive | at least 260 mV | 284.8 mV | ss_hot | extracted |
| least Kvco between neighbouring stairs | at least 0 GHz/V | 0.291 GHz/V | ss_cold | extracted |
| varactor gate against its well | at most 1.6 V | 1.575 V | ff_cold | extracted |
| stairs settled when their windows open | at most 1 % | 0.703 % | ff_cold | extracted |
| tail saturation margin (Vds less Vdsat less 50 mV) | at least 0 mV | 41.0 mV | ss_hot | extracted |
| whole circuit, output frequency over DIVOUT frequency | 128 within 0.1 % | 127.9 | ss_cold | extracted |
| divider alone at 36 and 41.5 GHz, 0.2 V a side | 128 within 0.1 % | 128.0 to 128.1 | tt, ss_cold | no core |
| divider HBT Vce | at most 1.6 V | 1.299 V | ff_cold | no core |
| detector fall over 8 mismatch samples at ss_hot | at least 60 mV | 65.2 mV | ss_hot | no core |
| detector DET - DETREF with no drive | within 3 mV | 0.000 mV (13.6 mV at -12 dBm, tt) | every corner | no core |
| detector DET - DETREF with no drive, 8 mismatch samples at tt | within 3 mV | 7.38 mV (pending) | tt | no core |
| buffer ring-down on the VCO tank, slower mode, cycle to cycle | under 1 | 0.935 (0.637 from 50 ohm) | ff_cold | extracted |
| buffer ring-down over 8 mismatch samples at ff_cold | under 1 | 0.954 | ff_cold | extracted |
| highest HBT Vce from enable through power-down, every band code | at most 1.6 V | 1.505 V | ff_cold | extracted |
| carrier of the phase-noise estimate | 38.0 to 39.0 GHz | 38.62 to 38.74 GHz | every corner | extracted |
| converter thin gate oxides, VDIV up and VDDL at 0 V, settled | at most 0.1 V | 0.0001 V | ss_hot | no core |
| converter thin gate oxides during a 10 ns / 1 us VDIV ramp | at most 0.1 V | 0.036 / 0.0004 V | ss_hot | no core |
| core alone, band code 1 at 0.3 V (core configuration) | 38.01 to 39.17 GHz at tt, at least 450 mV | 38.56 GHz, 486.3 mV at ss_hot | tt, ss_hot | extracted |

Notes on these figures:

- The sweep runs every band code with TEST high, then TEST low at the band codes with a
  stair in 38.0 to 39.0 GHz. VTUNE steps by 0.2 V from a 1 kohm source, and each stair
  is measured over its last 0.5 ns. The stairs shorten from 4.4 ns for the first step to
  2.85 ns for the last, and the sweep prints the largest distance of VTUNE and the varactor
  gates from their final values when a window opens (`settle_residue_pct`), read over three
  whole VCO periods.
- Trap at 1 ps reads the tank 0.3 to 0.4 % low. The sweep reruns the stair nearest
  38.5 GHz at 1 ps and at 0.25 ps from the operating point, prints that ratio
  (`step_ratio`, 1.0030 to 1.0042) and scales every stair by it, with the error growing
  as the square of the frequency. A check outside CI put the corrected figure 0.022 %
  under a run at 0.125 ps, 3.2 GHz from the reference (see `doc/failures.rst`). The
  whole-circuit run scales its output frequency the same way. The count and the divide
  ratio are judged against the frequency of the same run.
- The benches that hold the extracted core insert the straps' estimated inductance and
  resistance and scale the core's wire capacitance by `cap_cpara` (0.9 at ff_cold, 1.1 at
  the slow corners). The sweep carries the detector and the divider's input stage as the
  buffer's load, but not the divider's later stages or the converter.
- A run is locked when, over its window, the output's phase against the drive drifts less
  than 10 degrees and no output component away from the drive and its harmonics comes
  within 20 dB of it. The lock bench searches with 2 ns windows and confirms each edge it
  reports over 25 ns. The buffer does not free-run at any corner, so it follows its drive
  over the whole search of +/- 2 GHz, and the lock rows print the search's reach. The bench
  drives the buffer at 260 mV, under the weakest VCO amplitude of the slow corners' sweeps
  (284.8 mV at ss_hot in band code 3, out of band there), and prints the output power at
  both edges. `doc/failures.rst` gives the slowest beat that each window can see.
- The start-up bench enables and powers down every band code at VTUNE 0.6 V with trap at
  1 ps, as the sweep runs, with the sweep's load (the divider's input stage, no later stages
  and no converter). The start-up row judges the band code whose frequency there is nearest
  38.5 GHz, and the Vce row every code. At ss_hot the four t90 figures came within 0.2 % of
  those of the whole macro in the CI run of 558f676, at about a fifth of the CPU time.
- The detector bench drives the detector from a 100 ohm source without the divider on the
  same load, which reads the fall about 0.4 mV low (tt). DETREF is built like DET, so DET -
  DETREF is about 0 mV with no drive at every corner. Over mismatch it is not (see the
  pending list).
- The ring-down bench drives the buffer from the VCO tank of the drawn core with the VCO
  tail off, in band code 0 at VTUNE 1.2 V, and fits the ring as two coupled modes. The
  figure is the slower mode. The same bench prints the ring from 50 ohm inputs as a second
  figure.
- The phase-noise bench runs the drawn core at the band code and VTUNE that it finds nearest
  38.5 GHz, takes the carrier at 0.25 ps and the loaded Q from .ac with the pair's
  couplings cut (see `doc/failures.rst`). Its figure is a Leeson estimate.
- The supply pushing is -2.05 GHz/V at tt (band code 2, 0.6 V), from a `signoff sim` of the
  pushing bench outside CI on commit 7462e31 (that bench holds the extracted core without the
  straps). VVAR follows VCC at 0.82, which the varactor's fold and oxide
  limits set (see `doc/failures.rst`). No row holds the pushing.
- `doc/crossings.rst` holds the table of the last `make crossings`, which repeats the short
  benches at four more corners outside CI, misses included, with the commit it ran on.
- The counter runs as RTL in d_cosim and draws nothing in the simulation. The power figure
  therefore adds the counter's own 0.84 mW, an estimate from OpenSTA's power report of the
  routed counter with the typical Liberty (1.2 V, 25 C), clk_div at 300 MHz, REF at 40 MHz
  and OpenSTA's default input activity.
- The model (`model/erdilb.va`) holds the VCO and buffer as tables over VTUNE for each band
  code. The sweep fits it at each corner from its TEST-high stairs at 0, 0.4, 0.8 and 1.2 V,
  writes the card into its run folder (`erdilb_lo.lib`), simulates the model at the stairs
  in between and prints the worst frequency error (0.34 to 0.47 %, from the tuning curve's
  bend between stairs). The logic_model bench gives the model a straight tuning line written
  in the bench and runs it at exactly 37.95, 38.05, 38.95 and 39.05 GHz into the counter RTL,
  with REF and START from 200 ohm with 50 ps edges. `doc/datasheet.rst` says how to use the
  model.
- `make flow` takes the counter through the kit's stock OpenROAD flow (`flow/`), with the
  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 % derate and clk_div at 2.8 ns,
  5 % faster than the fastest stair of the sweep over 128 (43.62 GHz at ff_cold in band
  code 0 at 1.2 V).
  The flow bench times each corner in a session of its own on the routed design, and counts
  the router's violations and the kit's DRC deck on the routed GDS. The kit's density rules
  are left out of that count, because a block this small cannot meet them (Metal1 at 14.2 %
  against 35 %). The bench prints each density marker that it leaves out.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project,
and it must turn a passing row into a failing one. A fault reruns its row at that row's
corners, so each is aimed at a short bench.

| fault | slip | caught by | run of ea885b0 |
|---|---|---|---|
| `vco_leg_finger` | the bias block's VCO leg diode with three fingers instead of two, so the VCO tail mirrors two thirds of its current and the model's tables move with it | `lock_drive_amplitude` (sweep at ss_hot and ss_cold) | caught, 6.1 mV at ss_hot against at least 260 mV (268.3 mV at ss_cold) |
| `detref_one_follower` | DETREF from one follower on the whole sink | `detector_offset` at every corner | caught, 14.4 to 25.3 mV at the four corners against +/-3 mV |
| `buffer_input_via` | a dropped TopMetal2 via on the buffer input caps in `layout/core.py` | LVS of the core | caught, 31 nets in the layout against 29 in the schematic, TP and TN each short of a MIM top plate |
| `gate_after_255` | the counter's gate closing after 255 REF periods | the logic bench | caught, 69 failed checks |

The fault that moves the model's tables is aimed at the sweep's row with the fewest corners.
Aimed at a row of every corner, it would rerun the sweep four times, about an hour of CPU.

## CPU time

The `.ci/run` of commit ea885b0 took 1337 s on 8 cores and 132.7 CPU-minutes, inside the 150
CPU-minutes in which a 2-core machine would finish within CI's 120 minutes. The sweep and the
whole-circuit run take most of it. Those benches merge the extracted core's parallel MOS
fingers into devices with m, which halved their runs (see `doc/failures.rst`).

The `.ci/run` of commit c980333, which changed documents only, took 2413 s and 243.1
CPU-minutes on another 8-core host, over the 150. The chain alone at tt took 646 s
on that host against 332 s before, so its cores ran about 1.9 times slower. The excess stands
on the pending list. The `.ci/run` of commit 46b6e0a took 1300 s and 123.8 CPU-minutes on an
8-core host, under the 150, but the row stays open until a run on the slower host meets it.

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus
Verilog, Yosys, KLayout with its Python module, Magic and Netgen, OpenVAF, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2), Python 3 with numpy,
scipy, matplotlib and pytest, and the sign-off command `signoff`, which judges every row
of the specification and runs DRC, LVS and extraction of the drawn core. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | the whole circuit with the counter at typical, printing its figures (about 6 minutes on one core: the chain took 332 s in a `signoff sim` at tt) |
| `make bench BENCH=sweep CORNER=ss_hot` | one bench at one corner |
| `make test` | the measurement tests |
| `make model` | the Verilog-A model, compiled by OpenVAF into build/model |
| `make flow` | the counter through the OpenROAD flow into build/flow |
| `make plots RUN_NAME="CI run of 1234abc"` | the datasheet's plots and `doc/results.rst` from the signoff run in build/signoff/erdilb |
| `make gds` | the core's GDS and its strap geometry in build/gds |
| `make straps` | the strap and ground-drop table in doc/core_straps.rst |
| `make antenna` | the kit's antenna deck on the core, failing on any violation |
| `make core-png` | the picture of the core's layout in doc/ |
| `make check` | the tests, the GDS, the flow, then `signoff run` on `signoff/core.toml` and `signoff/erdilb.toml` (the CI command) |
| `make crossings` | the short benches at the crossing corners, outside CI, writing their table into `doc/crossings.rst` |

`.ci/run` installs what the project uses, runs `make check` and prints its CPU time and
wall time.
