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
`layout/core.py` from the kit's PCells and extracted by `signoff` (capacitance only). The
tank lines stay lumped in `cells/lines.sp`, and `cells/erdilb.sp` joins every block with
the pins below.

The bias block feeds three levels from one resistive replica on VCC. VBB biases the VCO
and cross-pair bases, VBUF (one resistor step higher) the buffer's common-emitter bases,
which keeps the buffer tail in saturation at 1.425 V and its Vce down at 1.575 V, and VVAR
the varactor gates through a feed of their own. In power-down a high-value resistor holds
VBB near 0.75 V, so that the emitters float up and no HBT sees the full VCC. Each tail gate
is fed through a resistor, so that the swing does not overshoot at enable.

![core layout](doc/core_layout.png)

The picture is made by `make core-png` from the GDS that `make gds` writes into build/.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| OUTP, OUTN | out | VCC +/- 0.6 V | LO output, 100 ohm differential |
| VTUNE | in | 0 to 1.2 V | fine tuning, frequency rises with VTUNE |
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

Every figure below is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold),
simulated on the schematic with estimated wire loads by `signoff run` of
`signoff/erdilb.toml` (report in `build/signoff/erdilb/report.json`), as CI runs it on
the commit that adds this table. Rows marked "extracted" in the
specification are still judged on the schematic, because the core is not drawn yet
(see `signoff/pending`). Nothing here comes from the model, which is not written yet.

| row | limit | worst figure | at | source |
|---|---|---|---|---|
| tuning, low edge of the coverage | at most 38.0 GHz | 37.69 GHz | ff_cold | schematic |
| tuning, high edge of the coverage | at least 39.0 GHz | 39.28 GHz | ss_hot | schematic |
| output power over 38.0 to 39.0 GHz | at least 0 dBm | 3.21 dBm | ss_hot | schematic |
| buffer follows the VCO at every tuning point | 1 | 1 (drift at most 2.2 degrees) | every corner | schematic |
| lock range below and above 38.5 GHz, buffer alone | at least 1000 MHz | 2000 MHz (the search's reach) | every corner and 8 samples at tt | schematic |
| enable to 90 % of the VCO amplitude | at most 5 ns | 3.65 ns | ss_hot | schematic |
| whole circuit, output frequency at band code 1 and 0.3 V | 38.0 to 39.0 GHz | 38.57 GHz | tt | schematic |
| whole circuit, buffer locked | 1 | 1 | every corner | schematic |
| whole circuit, count against the simulated frequency | at most 1 count | 0.53 counts | tt | schematic |
| total power with the test mode on | at most 130 mW | 95.1 mW | tt | schematic |
| highest HBT Vce over the sweep | at most 1.6 V | 1.596 V | ff_cold | schematic |
| highest HBT Vce in the whole circuit, enable to power-down | at most 1.6 V | 1.554 V | ff_cold | schematic |
| detector, falling 1 dB steps from -12 to +4 dBm | 0 | 0 | every corner | schematic |
| detector, fall from 0 to -6 dBm | at least 60 mV | 64.6 mV | ss_hot | schematic |
| detector over 8 mismatch samples | 0 steps, at least 60 mV | 0 steps, 68.7 mV | tt | schematic |
| test logic bench and reset | 0 failures, 0 unknowns | 0, 0 | Icarus | RTL |
| phase noise at 1 MHz, Leeson estimate from .noise (stretch) | at most -90 dBc/Hz | -96.1 dBc/Hz | ss_hot | schematic |

The project's own rows hold the output power in each TEST state (3.21 dBm with TEST low
and 3.34 dBm with TEST high, both at ss_hot) and the lock bench's drive against the
sweep's weakest VCO amplitude (373 mV at ss_hot against 370 mV typed into the bench).

Notes on these figures:

- The buffer does not oscillate on its own at any corner, so it follows its drive over
  the whole lock search of +/- 2 GHz. The lock rows print the search's reach, not an edge.
- The highest Vce over the sweep is 4 mV under its limit, on the buffer pair at ff_cold
  in band code 2 with TEST low. It is the closest margin of the design.
- The logic's own current is not in the power figure, because the counter runs as RTL in
  d_cosim and draws nothing. Its budget is about 1 mA at 1.2 V.
- The model rows, the logic's flow and the flag rows at 256 periods are not built yet and
  stand on the pending list.

The first whole `signoff run`, with each corner's sweep running its eight transients one
after another, took 46 minutes on 8 cores and 269 CPU-minutes in all. The sweep now runs
two at a time, and the run of `.ci/run` on a fresh clone took 2216 s on 8 cores, ending
SIGNOFF OPEN with the same figures. The longest single
simulation is the whole circuit at ff_cold, about 12 minutes of one core.

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus
Verilog, Yosys, KLayout with its Python module, Magic and Netgen, Python 3 with numpy,
scipy, matplotlib and pytest, and the sign-off command `signoff`, which judges every row
of the specification and runs DRC, LVS and extraction of the drawn core. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | the whole circuit with the counter at typical, printing its figures |
| `make bench BENCH=sweep CORNER=ss_hot` | one bench at one corner |
| `make test` | the measurement tests |
| `make gds` | the core's GDS in build/gds |
| `make core-png` | the picture of the core's layout in doc/ |
| `make check` | the tests, the GDS, then `signoff run` on `signoff/core.toml` and `signoff/erdilb.toml` (the CI command) |
| `make crossings` | the short benches at the crossing corners, outside CI |

`.ci/run` installs what the project uses, runs `make check` and prints its CPU time and
wall time.
