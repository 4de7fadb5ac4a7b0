erdilb tuning sweep, one band code with VTUNE in seven stairs
.param band0=0 band1=0 test=1
* base, rise, t1 to t6, step and stop come from measure.sweep

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* EN is high from the operating point, so the HBTs start at their self-heated temperature.
* Their thermal time constant is about 5 ns, and an enable edge would drift every stair.
ven en_src 0 {vlogic}
ren en_src en 200
vtest test_src 0 {test*vlogic}
rtest test_src test 200
vband0 band0_src 0 {band0*vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 {band1*vlogic}
rband1 band1_src band1 200

* TUNING STAIRS
* base + k rise from time tk on, from a 1 kohm source with 20 ps edges: 0.2 V steps, or one
* level held (rise 0)
vtune tune_src 0 pwl(0 {base} {t1} {base} {t1+20p} {base+1*rise} {t2} {base+1*rise}
+ {t2+20p} {base+2*rise} {t3} {base+2*rise} {t3+20p} {base+3*rise}
+ {t4} {base+3*rise} {t4+20p} {base+4*rise} {t5} {base+4*rise}
+ {t5+20p} {base+5*rise} {t6} {base+5*rise} {t6+20p} {base+6*rise})
rtune tune_src vtune 1k

* MACRO AND LOADS
* The blocks of the macro as cells/erdilb.sp joins them, less the divider stages after the first
* and the converter. Only the divider's input stage loads the buffer, and the stages behind it
* cost most of the run.
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xcore tank_p tank_n outp outn vtune band0 band1 vbb vbuf vvar gate_vco gate_buf gate_cross 0 core
xlines tank_p tank_n outp outn vcc lines
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn ck2p ck2n div_line bias_div vdiv 0 divider_input
* doubler input
rload outp outn 100
cdet det 0 20f
cdetref detref 0 20f

* TANK NOISE
* 2 uA rms in 10 ps steps: the tank's 8.7 pA/rtHz from .noise over 50 GHz
ikick tank_p tank_n trrandom(2 10p 0 2u 0)

* reltol 1e-3 moves the frequency 0.02 % against 1e-4.
.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}
.end
