core alone: VCO at band code 1, VTUNE 0.3 V, buffer into 100 ohm
* step and stop come from measure.core_vco

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vlogic vddl 0 {vlogic}
iref vcc iref 50u
.include ../cells/bias.sp
xbias iref en test vbb vbuf vvar gvco gbuf gcross idet idiv vcc 0 bias
* the detector's and the divider's bias pins
xdet_pin idet idet 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u
xdiv_pin idiv idiv 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u

* CONTROL INPUTS
* EN, TEST and BAND0 high, BAND1 low, each behind 200 ohm
ren vddl en 200
rtest vddl test 200
rband0 vddl band0 200
rband1 band1 0 200
vtune tune_src 0 0.3
rtune tune_src vtune 1k

* CORE, LINES AND LOAD
.include ../cells/lines.sp
xdut tp tn outp outn vtune band0 band1 vbb vbuf vvar gvco gbuf gcross 0 core
xlines tp tn outp outn vcc lines
rload outp outn 100

* START-UP KICK
* 20 ps of 200 uA across the tank, since devices are silent in transient
ikick tp tn pulse(0 200u 50p 5p 5p 20p 1)

* Trap at 1 ps reads the tank about 0.4 % low, so measure.core_vco runs at 0.25 ps (about 0.03 %).
.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}
.end
