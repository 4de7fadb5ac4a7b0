// Behavioural model of the erdilb VCO and buffer, with DIVOUT, from tables taken at one corner.

`include "constants.vams"
`include "disciplines.vams"

`define POINT(index, tune, hertz, volts) begin v[index] = tune; f[index] = hertz; a[index] = volts; end

module erdilb_lo(vtune, band0, band1, en, vddl, vss, outp, outn, divout);
inout vtune, band0, band1, en, vddl, vss, outp, outn, divout;
electrical vtune, band0, band1, en, vddl, vss, outp, outn, divout;
electrical phase;  // cycles

parameter real vcm = 1.5;                      // output common mode, V
parameter real tedge = 50p from (0:inf);       // DIVOUT 10-90 % edge, s
parameter integer rf = 1 from [0:1];           // 0: OUTP and OUTN held at vcm
parameter integer points = 8 from [2:8];       // table points used in every band

// TUNING TABLES
// v<band>_<point> VTUNE in V, f in Hz, a the peak differential output in V. A frequency
// left at 0 marks a table that was not given, and the checks below stop the run on it.
parameter real v0_0 = 0, v0_1 = 0, v0_2 = 0, v0_3 = 0,
    v0_4 = 0, v0_5 = 0, v0_6 = 0, v0_7 = 0;
parameter real v1_0 = 0, v1_1 = 0, v1_2 = 0, v1_3 = 0,
    v1_4 = 0, v1_5 = 0, v1_6 = 0, v1_7 = 0;
parameter real v2_0 = 0, v2_1 = 0, v2_2 = 0, v2_3 = 0,
    v2_4 = 0, v2_5 = 0, v2_6 = 0, v2_7 = 0;
parameter real v3_0 = 0, v3_1 = 0, v3_2 = 0, v3_3 = 0,
    v3_4 = 0, v3_5 = 0, v3_6 = 0, v3_7 = 0;
parameter real f0_0 = 0 from [0:inf), f0_1 = 0 from [0:inf), f0_2 = 0 from [0:inf), f0_3 = 0 from [0:inf),
    f0_4 = 0 from [0:inf), f0_5 = 0 from [0:inf), f0_6 = 0 from [0:inf), f0_7 = 0 from [0:inf);
parameter real f1_0 = 0 from [0:inf), f1_1 = 0 from [0:inf), f1_2 = 0 from [0:inf), f1_3 = 0 from [0:inf),
    f1_4 = 0 from [0:inf), f1_5 = 0 from [0:inf), f1_6 = 0 from [0:inf), f1_7 = 0 from [0:inf);
parameter real f2_0 = 0 from [0:inf), f2_1 = 0 from [0:inf), f2_2 = 0 from [0:inf), f2_3 = 0 from [0:inf),
    f2_4 = 0 from [0:inf), f2_5 = 0 from [0:inf), f2_6 = 0 from [0:inf), f2_7 = 0 from [0:inf);
parameter real f3_0 = 0 from [0:inf), f3_1 = 0 from [0:inf), f3_2 = 0 from [0:inf), f3_3 = 0 from [0:inf),
    f3_4 = 0 from [0:inf), f3_5 = 0 from [0:inf), f3_6 = 0 from [0:inf), f3_7 = 0 from [0:inf);
parameter real a0_0 = 0 from [0:inf), a0_1 = 0 from [0:inf), a0_2 = 0 from [0:inf), a0_3 = 0 from [0:inf),
    a0_4 = 0 from [0:inf), a0_5 = 0 from [0:inf), a0_6 = 0 from [0:inf), a0_7 = 0 from [0:inf);
parameter real a1_0 = 0 from [0:inf), a1_1 = 0 from [0:inf), a1_2 = 0 from [0:inf), a1_3 = 0 from [0:inf),
    a1_4 = 0 from [0:inf), a1_5 = 0 from [0:inf), a1_6 = 0 from [0:inf), a1_7 = 0 from [0:inf);
parameter real a2_0 = 0 from [0:inf), a2_1 = 0 from [0:inf), a2_2 = 0 from [0:inf), a2_3 = 0 from [0:inf),
    a2_4 = 0 from [0:inf), a2_5 = 0 from [0:inf), a2_6 = 0 from [0:inf), a2_7 = 0 from [0:inf);
parameter real a3_0 = 0 from [0:inf), a3_1 = 0 from [0:inf), a3_2 = 0 from [0:inf), a3_3 = 0 from [0:inf),
    a3_4 = 0 from [0:inf), a3_5 = 0 from [0:inf), a3_6 = 0 from [0:inf), a3_7 = 0 from [0:inf);

real v[0:31], f[0:31], a[0:31];
integer band, code, point, base, low;
real supply, tune, share, freq, amp, env, gain, cycles;

analog begin
    `POINT( 0, v0_0, f0_0, a0_0)
    `POINT( 1, v0_1, f0_1, a0_1)
    `POINT( 2, v0_2, f0_2, a0_2)
    `POINT( 3, v0_3, f0_3, a0_3)
    `POINT( 4, v0_4, f0_4, a0_4)
    `POINT( 5, v0_5, f0_5, a0_5)
    `POINT( 6, v0_6, f0_6, a0_6)
    `POINT( 7, v0_7, f0_7, a0_7)
    `POINT( 8, v1_0, f1_0, a1_0)
    `POINT( 9, v1_1, f1_1, a1_1)
    `POINT(10, v1_2, f1_2, a1_2)
    `POINT(11, v1_3, f1_3, a1_3)
    `POINT(12, v1_4, f1_4, a1_4)
    `POINT(13, v1_5, f1_5, a1_5)
    `POINT(14, v1_6, f1_6, a1_6)
    `POINT(15, v1_7, f1_7, a1_7)
    `POINT(16, v2_0, f2_0, a2_0)
    `POINT(17, v2_1, f2_1, a2_1)
    `POINT(18, v2_2, f2_2, a2_2)
    `POINT(19, v2_3, f2_3, a2_3)
    `POINT(20, v2_4, f2_4, a2_4)
    `POINT(21, v2_5, f2_5, a2_5)
    `POINT(22, v2_6, f2_6, a2_6)
    `POINT(23, v2_7, f2_7, a2_7)
    `POINT(24, v3_0, f3_0, a3_0)
    `POINT(25, v3_1, f3_1, a3_1)
    `POINT(26, v3_2, f3_2, a3_2)
    `POINT(27, v3_3, f3_3, a3_3)
    `POINT(28, v3_4, f3_4, a3_4)
    `POINT(29, v3_5, f3_5, a3_5)
    `POINT(30, v3_6, f3_6, a3_6)
    `POINT(31, v3_7, f3_7, a3_7)

    // TABLE CHECKS
    for (band = 0; band < 4; band = band + 1)
        for (point = 0; point < points; point = point + 1) begin
            if (f[8 * band + point] <= 0)
                $fatal(1, "erdilb_lo: band %d has no frequency at point %d", band, point);
            if (point > 0 && v[8 * band + point] <= v[8 * band + point - 1])
                $fatal(1, "erdilb_lo: band %d VTUNE does not rise at point %d", band, point);
        end

    // BAND CODE
    supply = V(vddl, vss);
    code = 2 * (V(band1, vss) > supply / 2) + (V(band0, vss) > supply / 2);
    base = 8 * code;

    // INTERPOLATION
    // low stays within 0 to points - 2, and share is clamped, so VTUNE beyond either end
    // holds the end point
    tune = V(vtune, vss);
    low = 0;
    for (point = 1; point < points - 1; point = point + 1)
        if (tune > v[base + point])
            low = point;
    share = min(max((tune - v[base + low]) / (v[base + low + 1] - v[base + low]), 0), 1);
    freq = f[base + low] + share * (f[base + low + 1] - f[base + low]);
    amp = a[base + low] + share * (a[base + low + 1] - a[base + low]);

    // PHASE
    // idt and not ddt: a phase written with ddt leaves a singular operating point
    V(phase) <+ idt(freq, 0);
    cycles = V(phase);

    // OUTPUTS
    env = 0.5 * (1 + tanh(20 * (V(en, vss) - supply / 2)));
    V(outp, vss) <+ vcm + 0.5 * rf * amp * env * sin(2 * `M_PI * cycles);
    V(outn, vss) <+ vcm - 0.5 * rf * amp * env * sin(2 * `M_PI * cycles);
    gain = atanh(0.8) / (`M_PI * freq / 128 * tedge);
    V(divout, vss) <+ supply * env * 0.5 * (1 + tanh(gain * sin(2 * `M_PI * cycles / 128)));

    // STEP
    // With the RF output off the step is a sixteenth of DIVOUT's period, not a part of its
    // edge, so that a run of 256 REF periods takes seconds. An edge then reaches the logic
    // up to one step late, which can move a count by one at either end of the gate.
    if (rf)
        $bound_step(0.05 / freq);
    else
        $bound_step(128 / freq / 16);
end

endmodule
