erdilb whole circuit with the test counter, one period of a 40 MHz reference
.param band0=0 band1=1 tune=0.6
* measure.chain sets the band code, VTUNE and every time and step

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* CMOS drivers modelled as 50 ps edges behind 200 ohm
ven en_src 0 pwl(0 0 {enable} 0 {enable+50p} {vlogic} {disable} {vlogic} {disable+50p} 0)
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200
vband0 band0_src 0 {band0*vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 {band1*vlogic}
rband1 band1_src band1 200
vtune tune_src 0 {tune}
rtune tune_src vtune 1k

* TEST INPUTS
* START before the first REF rise, which waits for the divider's bias line
vref ref_src 0 pulse(0 {vlogic} {ref_first} 50p 50p {ref_period/2-50p} {ref_period})
rref ref_src ref 200
vstart start_src 0 pwl(0 0 {start} 0 {start+50p} {vlogic} {start+2n} {vlogic} {start+2.05n} 0)
rstart start_src start 200
vperiods periods_src 0 0
rperiods periods_src periods 200

* MACRO, COUNTER AND LOADS
.include ../cells/erdilb.sp
.include logic.inc
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
xlogic divout ref start periods en count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 flag done vddl 0 logic
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK NOISE
* 2 uA rms in 10 ps steps, the tank's 8.7 pA/rtHz from .noise over 50 GHz
ikick xdut.tank_p xdut.tank_n trrandom(2 10p 0 2u 0)

* Trap at 1 ps, as in the sweep, reads the tank 0.3 to 0.4 % low. measure.chain scales the
* output frequency by the step ratio at the same band code and VTUNE.
.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}
.end
