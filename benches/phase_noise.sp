erdilb VCO phase noise, Leeson estimate from .noise
.param vdd=1.5 vdiv=2.5 vlogic=1.2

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
vband0 band0_src 0 {vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 0
rband1 band1_src band1 200
vtune tune_src 0 0.3
rtune tune_src vtune 1k

* MACRO AND LOADS
.include ../cells/core.sp
.include ../cells/erdilb.sp
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK PROBE
* a kick for the transient, and the current of .ac and .noise
iprobe xdut.tank_p xdut.tank_n dc 0 ac 1 pulse(0 200u 0.1n 10p 10p 20p 1)

.save v(xdut.tank_p) v(xdut.tank_n)
.options method=gear
.tran 0.5p 6n 0 0.5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata oscillation.txt v(xdut.tank_p) v(xdut.tank_n)

* The pair's couplings are cut for .ac and .noise: the tank then shows its loaded
* resistance and Q, and the pair adds its noise without its negative resistance.
alter c.xdut.xcore.xvco.xcc1.c1 capacitance=1e-18
alter c.xdut.xcore.xvco.xcc2.c1 capacitance=1e-18
ac lin 801 30e9 46e9
let impedance = mag(v(xdut.tank_p) - v(xdut.tank_n))
wrdata impedance.txt impedance
save all
noise v(xdut.tank_p, xdut.tank_n) iprobe lin 801 30e9 46e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
