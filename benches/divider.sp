* erdilb divider and converter, divide by 128 from the buffer outputs and the bias block

.param fin=38.5e9 amp=0.42
.param vdiv=2.5 vlogic=1.2 vdd=1.5
.param ten=0.5n tstop=32n tcount=10n
.csparam fin={fin} vlogic={vlogic} tcount={tcount}

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27

.include ../cells/bias.sp
.include ../cells/divider.sp
.include ../cells/converter.sp

.options method=gear reltol=1e-3

* SUPPLIES
* steady from the start, as in the whole circuit
vvdiv vdiv 0 {vdiv}
vvddl vddl 0 {vlogic}
vvcc vcc 0 {vdd}

* BIAS
iref vcc iref 50u
xbias iref en test vbb gvco gbuf gcross idet ibias vcc 0 bias

* INPUT
* buffer outputs as 50 ohm sources around VCC, running before EN
vsp srcp 0 sin({vdd} {amp} {fin} 0)
vsn srcn 0 sin({vdd} {-amp} {fin} 0)
rsp srcp inp 50
rsn srcn inn 50

* CONTROLS
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vlogic})
ren en_src en 200
vtest test_src 0 pwl(0 0 {ten} 0 {ten+50p} {vlogic})
rtest test_src test 200

* DEVICES UNDER TEST
xdiv inp inn divp divn ibias vdiv 0 divider
xconv divp divn out en test vddl 0 converter

* LOAD
* counter clock pin and the DIVOUT route
xlp lout out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xln lout out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xlw out 0 cparasitic c=8f
xld out 0 cparasitic c=50f

.tran 0.5p {tstop} 0 1p

.control
run
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let vth = vlogic / 2
let tset = tcount

* RATIO FROM TCOUNT ON
* every period after tcount is checked, not just the mean
meas tran tr1 when v(out)=$&vth rise=1 td=$&tset
meas tran tr2 when v(out)=$&vth rise=2 td=$&tset
meas tran tr3 when v(out)=$&vth rise=3 td=$&tset
meas tran tr4 when v(out)=$&vth rise=4 td=$&tset
meas tran tr5 when v(out)=$&vth rise=5 td=$&tset
meas tran tr6 when v(out)=$&vth rise=6 td=$&tset
meas tran tf1 when v(out)=$&vth fall=1 td=$&tr1
meas tran tf2 when v(out)=$&vth fall=2 td=$&tr1
meas tran tf3 when v(out)=$&vth fall=3 td=$&tr1
let fin_ghz = fin / 1e9
let fout_mhz = 5 / (tr6 - tr1) / 1e6
let ratio = fin_ghz * 1e3 / fout_mhz
let period_min = smaller(smaller(smaller(tr2 - tr1, tr3 - tr2), smaller(tr4 - tr3, tr5 - tr4)), tr6 - tr5)
let period_max = larger(larger(larger(tr2 - tr1, tr3 - tr2), larger(tr4 - tr3, tr5 - tr4)), tr6 - tr5)
let ratio_min = period_min * fin
let ratio_max = period_max * fin
let duty = ((tf1 - tr1) + (tf2 - tr2) + (tf3 - tr3)) / (tr4 - tr1)

* SUPPLY CURRENTS
meas tran idiv avg i(vvdiv) from=$&tr1 to=$&tr6
meas tran iddl avg i(vvddl) from=$&tr1 to=$&tr6
meas tran vbias avg v(ibias) from=$&tr1 to=$&tr6
let i_vdiv_ma = -idiv * 1e3
let i_vddl_ma = -iddl * 1e3

* HBT VCE
let vce_max_v = 0
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck1p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck1n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m1n) - v(xdiv.xm1.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m1p) - v(xdiv.xm1.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m1n) - v(xdiv.xm1.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m1p) - v(xdiv.xm1.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm1.ed) - v(xdiv.tm1)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm1.eh) - v(xdiv.tm1)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s1n) - v(xdiv.xs1.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s1p) - v(xdiv.xs1.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s1n) - v(xdiv.xs1.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s1p) - v(xdiv.xs1.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs1.ed) - v(xdiv.ts1)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs1.eh) - v(xdiv.ts1)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck2p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck2n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m2n) - v(xdiv.xm2.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m2p) - v(xdiv.xm2.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m2n) - v(xdiv.xm2.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m2p) - v(xdiv.xm2.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm2.ed) - v(xdiv.tm2)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm2.eh) - v(xdiv.tm2)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s2n) - v(xdiv.xs2.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s2p) - v(xdiv.xs2.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s2n) - v(xdiv.xs2.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s2p) - v(xdiv.xs2.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs2.ed) - v(xdiv.ts2)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs2.eh) - v(xdiv.ts2)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck3p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck3n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m3n) - v(xdiv.xm3.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m3p) - v(xdiv.xm3.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m3n) - v(xdiv.xm3.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m3p) - v(xdiv.xm3.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm3.ed) - v(xdiv.tm3)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm3.eh) - v(xdiv.tm3)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s3n) - v(xdiv.xs3.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s3p) - v(xdiv.xs3.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s3n) - v(xdiv.xs3.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s3p) - v(xdiv.xs3.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs3.ed) - v(xdiv.ts3)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs3.eh) - v(xdiv.ts3)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck4p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck4n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m4n) - v(xdiv.xm4.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m4p) - v(xdiv.xm4.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m4n) - v(xdiv.xm4.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m4p) - v(xdiv.xm4.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm4.ed) - v(xdiv.tm4)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm4.eh) - v(xdiv.tm4)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s4n) - v(xdiv.xs4.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s4p) - v(xdiv.xs4.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s4n) - v(xdiv.xs4.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s4p) - v(xdiv.xs4.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs4.ed) - v(xdiv.ts4)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs4.eh) - v(xdiv.ts4)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck5p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck5n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m5n) - v(xdiv.xm5.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m5p) - v(xdiv.xm5.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m5n) - v(xdiv.xm5.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m5p) - v(xdiv.xm5.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm5.ed) - v(xdiv.tm5)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm5.eh) - v(xdiv.tm5)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s5n) - v(xdiv.xs5.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s5p) - v(xdiv.xs5.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s5n) - v(xdiv.xs5.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s5p) - v(xdiv.xs5.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs5.ed) - v(xdiv.ts5)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs5.eh) - v(xdiv.ts5)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck6p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck6n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m6n) - v(xdiv.xm6.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m6p) - v(xdiv.xm6.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m6n) - v(xdiv.xm6.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m6p) - v(xdiv.xm6.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm6.ed) - v(xdiv.tm6)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm6.eh) - v(xdiv.tm6)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s6n) - v(xdiv.xs6.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s6p) - v(xdiv.xs6.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s6n) - v(xdiv.xs6.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.s6p) - v(xdiv.xs6.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs6.ed) - v(xdiv.ts6)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs6.eh) - v(xdiv.ts6)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck7p)))
let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck7n)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m7n) - v(xdiv.xm7.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m7p) - v(xdiv.xm7.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m7n) - v(xdiv.xm7.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.m7p) - v(xdiv.xm7.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm7.ed) - v(xdiv.tm7)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xm7.eh) - v(xdiv.tm7)))
let vce_max_v = larger(vce_max_v, vecmax(v(divn) - v(xdiv.xs7.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(divp) - v(xdiv.xs7.ed)))
let vce_max_v = larger(vce_max_v, vecmax(v(divn) - v(xdiv.xs7.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(divp) - v(xdiv.xs7.eh)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs7.ed) - v(xdiv.ts7)))
let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xs7.eh) - v(xdiv.ts7)))

print fin_ghz fout_mhz ratio ratio_min ratio_max vce_max_v i_vdiv_ma i_vddl_ma duty vbias
.endc

.end
