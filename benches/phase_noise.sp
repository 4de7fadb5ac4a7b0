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

* BLOCKS AND LOADS
* The blocks are placed one by one with the VCO and buffer schematics, because .ac and
* .noise below cut the pair's couplings by name and the drawn core renumbers them.
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xvco tank_p tank_n vtune band0 band1 vbb vvar gate_vco 0 vco
xbuffer tank_p tank_n outp outn vbb vbuf gate_buf gate_cross 0 buffer
xlines tank_p tank_n outp outn vcc lines
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn div_p div_n bias_div vdiv 0 divider
xconverter div_p div_n divout en test vddl vcc 0 converter
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK PROBE
* a kick for the transient, and the current of .ac and .noise
iprobe tank_p tank_n dc 0 ac 1 pulse(0 200u 0.1n 10p 10p 20p 1)

.save v(tank_p) v(tank_n) v(vcc) v(vdiv) v(vddl)
* Trap at 1 ps read the carrier 0.05 % and the estimate 0.14 dB apart from gear at 0.5 ps
* at tt, at half the cost.
.options method=trap reltol=1e-3
.tran 1p 6n 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata oscillation.txt v(tank_p) v(tank_n)
meas tran vcc_v avg v(vcc)
meas tran vdiv_v avg v(vdiv)
meas tran vddl_v avg v(vddl)

* The pair's couplings are cut for .ac and .noise: the tank then shows its loaded
* resistance and Q, and the pair adds its noise without its negative resistance.
alter c.xvco.xcc1.c1 capacitance=1e-18
alter c.xvco.xcc2.c1 capacitance=1e-18
ac lin 1601 20e9 60e9
let impedance = mag(v(tank_p) - v(tank_n))
wrdata impedance.txt impedance
save all
noise v(tank_p, tank_n) iprobe lin 1601 20e9 60e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
