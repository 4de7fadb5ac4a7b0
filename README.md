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
 +--+---------------------------------------------+
 | bias: IREF mirror, VBB replica, EN and TEST    |---- tails and legs to every block
 +------------------------------------------------+
```

The core (cells `vco` and `buffer`, joined in `cells/core.sp`) is the part that will be
drawn. The tank lines stay lumped in `cells/lines.sp`, and `cells/erdilb.sp` joins every
block with the pins below.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| OUTP, OUTN | out | VCC +/- 0.5 V | LO output, 100 ohm differential |
| VTUNE | in | 0 to 1.2 V | fine tuning, frequency rises with VTUNE |
| BAND0, BAND1 | in | VDDL CMOS | band bank, code 0 is the highest band |
| EN | in | VDDL CMOS | low is power-down |
| TEST | in | VDDL CMOS | divider, converter and detector on |
| IREF | in | 50 uA | bias current, sourced into the pin |
| DIVOUT | out | VDDL CMOS | VCO frequency / 128, also the counter clock |
| DET, DETREF | out | about 0.6 V | detector output and its reference |
| VCC, VDIV, VDDL, VSS | supply | 1.5, 2.5, 1.2, 0 V | each within 5 % |

The counter (`rtl/counter.sv`) adds REF, PERIODS and START as inputs and COUNT[13:0],
FLAG and DONE as outputs, at VDDL levels.

## Results

RESULTS_TABLE

## Running

The project needs ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus
Verilog, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off
command `signoff`, which judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | the whole circuit with the counter at typical, printing its figures |
| `make bench BENCH=sweep CORNER=ss_hot` | one bench at one corner |
| `make test` | the measurement and RTL tests |
| `make check` | the tests, then `signoff run` on `signoff/erdilb.toml` (the CI command) |

`.ci/run` installs what the project uses and runs `make check`.
