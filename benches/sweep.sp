erdilb tuning sweep, one band code with VTUNE in seven stairs
.param band0=0 band1=0 test=1
.param stair=3n first=11n
.param vdd=1.5 vdiv=2.5 vlogic=1.2

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* CMOS drivers modelled as 20 ps edges behind 200 ohm
ven en_src 0 pwl(0 0 0.2n 0 0.22n {vlogic})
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
.include ../cells/core.sp
.include ../cells/erdilb.sp
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
* doubler input
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* START KICK
* devices are silent in transient, so one short current pulse unbalances the tank
ikick xdut.tank_p 0 pulse(0 200u 0.5n 10p 10p 20p 1)

.options method=gear reltol=1e-4
.tran 0.5p {first+6*stair}
.end
