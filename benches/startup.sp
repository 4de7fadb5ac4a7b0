erdilb start-up from enable
.param enable=1n

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* CMOS drivers modelled as 20 ps edges behind 200 ohm
ven en_src 0 pwl(0 0 {enable} 0 {enable+20p} {vlogic})
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200
vband0 band0_src 0 {vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 0
rband1 band1_src band1 200
vtune tune_src 0 0.3
rtune tune_src vtune 1k

* MACRO AND LOADS
.include ../cells/erdilb.sp
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK NOISE
* 2 uA rms in 10 ps steps: the tank's 8.7 pA/rtHz from .noise over 50 GHz
ikick xdut.tank_p xdut.tank_n trrandom(2 10p 0 2u 0)

.save v(vcc) v(vdiv) v(vddl) v(en) v(xdut.tank_p) v(xdut.tank_n) v(xdut.vbb) v(xdut.xcore.xvco_tail) v(xdut.xcore.xbuffer_tail) v(xdut.xcore.xbuffer_cross_tail)
.options method=gear
.tran 1p 10n 0 1p

.end
