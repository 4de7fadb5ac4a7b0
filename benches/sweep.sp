erdilb tuning sweep, one band code with VTUNE in seven stairs
.param band0=0 band1=0 test=1
* first, stair and step come from measure.sweep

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
* 0 to 1.2 V in 0.2 V steps from a 1 kohm source
vtune tune_src 0 pwl(0 0 {first} 0 {first+20p} 0.2 {first+stair} 0.2 {first+stair+20p} 0.4
+ {first+2*stair} 0.4 {first+2*stair+20p} 0.6 {first+3*stair} 0.6 {first+3*stair+20p} 0.8
+ {first+4*stair} 0.8 {first+4*stair+20p} 1.0 {first+5*stair} 1.0 {first+5*stair+20p} 1.2)
rtune tune_src vtune 1k

* MACRO AND LOADS
.include ../cells/erdilb.sp
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
* doubler input
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK NOISE
* 2 uA rms in 10 ps steps: the tank's 8.7 pA/rtHz from .noise over 50 GHz
ikick xdut.tank_p xdut.tank_n trrandom(2 10p 0 2u 0)

* Trap at 1 ps costs 0.6 of gear at 0.5 ps, and both read the same frequency within 0.05 %.
* reltol 1e-3 moves the frequency 0.02 % against 1e-4.
.options method=trap reltol=1e-3
.tran {step} {first+6*stair} 0 {step}
.end
