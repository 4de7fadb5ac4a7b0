erdilb VCO supply pushing at band code 2 and 0.6 V
.param vdd=1.5 vdiv=2.5 vlogic=1.2
* band code 2 at 0.6 V, the band that holds 38.5 GHz at typical
.param band0=0 band1=1 tune=0.6
* VCC step about the corner's own supply, set by the control block
.param push=0

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd + push}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u

* CONTROL INPUTS
* enabled from the operating point, CMOS drivers behind 200 ohm
ven en_src 0 {vlogic}
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200
vband0 band0_src 0 {band0 * vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 {band1 * vlogic}
rband1 band1_src band1 200
vtune tune_src 0 {tune}
rtune tune_src vtune 1k

* MACRO AND LOADS
.include ../cells/core.sp
.include ../cells/erdilb.sp
xdut outp outn vtune band0 band1 en test iref divout det detref vcc vdiv vddl 0 erdilb
rload outp outn 100
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* TANK NOISE
* 2 uA rms in 10 ps steps, as in the start-up bench
ikick xdut.tank_p xdut.tank_n trrandom(2 10p 0 2u 0)

.save v(xdut.tank_p) v(xdut.tank_n) v(vcc) v(vdiv) v(vddl)
.tran 1p 5n 0 1p

.control
set wr_singlescale
set wr_vecnames

* VCC STEPS BELOW AND ABOVE
foreach step -0.025 0.025
  alterparam push = $step
  reset
  run
  wrdata pushing_{$step}.txt v(xdut.tank_p) v(xdut.tank_n) v(vcc)
  meas tran vcc_v avg v(vcc) from=3n to=5n
  meas tran vdiv_v avg v(vdiv) from=3n to=5n
  meas tran vddl_v avg v(vddl) from=3n to=5n
end
.endc
.end
