erdilb start-up from enable and power-down
.param band0=0 band1=0 tune=0.6
* enable, disable, step and stop come from measure.startup

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* CMOS drivers modelled as 20 ps edges behind 200 ohm
ven en_src 0 pwl(0 0 {enable} 0 {enable+20p} {vlogic} {disable} {vlogic} {disable+20p} 0)
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200
vband0 band0_src 0 {band0*vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 {band1*vlogic}
rband1 band1_src band1 200
vtune tune_src 0 {tune}
rtune tune_src vtune 1k

* MACRO AND LOADS
* The blocks of the macro as cells/erdilb.sp joins them, less the divider stages after the first
* and the converter, as in the sweep. Only the divider's input stage loads the buffer, and the
* whole-circuit run covers the stages behind it from enable through power-down.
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

.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}

.end
