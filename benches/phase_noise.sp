erdilb VCO phase noise, Leeson estimate from .noise on the drawn core
.param band0=0 band1=0 tune=0.6
* band0, band1, tune, step and stop come from measure.phase_noise

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* enabled from the start, so the operating point of .ac and .noise is the running one
ven en_src 0 {vlogic}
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
* as the sweep places them
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xcore tank_p tank_n outp outn vtune band0 band1 vbb vbuf vvar gate_vco gate_buf gate_cross 0 core
xlines tank_p tank_n outp outn vcc lines
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn ck2p ck2n div_line bias_div vdiv 0 divider_input
rload outp outn 100
cdet det 0 20f
cdetref detref 0 20f

* TANK PROBE
* a kick for the transient, and the current of .ac and .noise
iprobe tank_p tank_n dc 0 ac 1 pulse(0 200u 0.1n 10p 10p 20p 1)

.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}
.end
