core alone: VCO at band code 1, VTUNE 0.3 V, buffer into 100 ohm
.param vdd=1.5 vdiv=2.5 vlogic=1.2

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vlogic vddl 0 {vlogic}
* 0.4 mA legs into diodes sized as in the bias block
ivco vcc gvco 0.4m
ibuf vcc gbuf 0.4m
icross vcc gcross 0.4m
xdio_v gvco gvco 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=5p as=5p pd=26u ps=26u
xdio_b gbuf gbuf 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=5p as=5p pd=26u ps=26u
xdio_x gcross gcross 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=5p as=5p pd=26u ps=26u
* base and varactor bias from resistor chains on VCC
rbias1 vcc vbuf 200
rbias2 vbuf vbb 100
rbias3 vbb 0 1200
cvbb vbb 0 2p
cvbuf vbuf 0 2p
rvar1 vcc vvar 500
rvar2 vvar 0 1k
cvvar vvar 0 2p

* CONTROL INPUTS
vband0 band0_src 0 {vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 0
rband1 band1_src band1 200
vtune tune_src 0 0.3
rtune tune_src vtune 1k

* LINES, Q 15 AT 38.5 GHZ
lvco_p vcc vco_p 35p
rvco_p vco_p tp 0.565
lvco_n vcc vco_n 35p
rvco_n vco_n tn 0.565
lbuf_p vcc buf_p 40p
rbuf_p buf_p outp 0.645
lbuf_n vcc buf_n 40p
rbuf_n buf_n outn 0.645

* CORE AND LOAD
xdut tp tn outp outn vtune band0 band1 vbb vbuf vvar gvco gbuf gcross 0 core
rload outp outn 100

* START-UP KICK
* 20 ps of 200 uA across the tank, since devices are silent in transient
ikick tp tn pulse(0 200u 50p 5p 5p 20p 1)

.save v(tp) v(tn) v(outp) v(outn) v(vcc) v(vbb) v(vbuf) v(vvar)
.options method=gear
.tran 0.5p 4n 0 0.5p

.control
run
let vco_diff = v(tp) - v(tn)
let out_diff = v(outp) - v(outn)
meas tran vcc_v avg v(vcc) from=3n to=4n
meas tran vbb_v avg v(vbb) from=3n to=4n
meas tran vbuf_v avg v(vbuf) from=3n to=4n
meas tran t_first when vco_diff=0 rise=1 td=2.5n
meas tran t_last when vco_diff=0 rise=41 td=2.5n
let f_ghz = 40 / (t_last - t_first) / 1e9
print f_ghz
meas tran vco_max max vco_diff from=3n to=4n
meas tran vco_min min vco_diff from=3n to=4n
let vco_amp_mv = (vco_max - vco_min) / 2 * 1000
print vco_amp_mv
meas tran out_max max out_diff from=3n to=4n
meas tran out_min min out_diff from=3n to=4n
let out_amp_mv = (out_max - out_min) / 2 * 1000
print out_amp_mv
.endc
.end
