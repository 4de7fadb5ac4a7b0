* erdilb converter with VDIV up and VDDL down, largest voltage on an lv gate oxide

.param fin=38.5e9 amp=0.35
.param vdiv=2.625 vlogic=0 vdd=1.575
.param tstop=24n tramp=1n

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27

.include ../cells/divider.sp
.include ../cells/converter.sp

.options method=gear reltol=1e-3

* SUPPLIES
* VDIV comes up fast while VDDL stays at ground
vvdiv vdiv 0 pwl(0 0 {tramp} {vdiv})
vvddl vddl 0 {vlogic}
vvcc vcc 0 pwl(0 0 0.2n {vdd})

* BIAS SOURCE
iref bref 0 pwl(0 0 0.3n 0 0.4n 0.4m)
xbref bref bref vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 ad=8p as=10p pd=42u ps=52u
xbout bline bref vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 ad=8p as=10p pd=42u ps=52u
xbrt bline ibias 0 rppd w=2u l=0.8u
xbcw bline 0 cparasitic c=40f
xbcd ibias 0 cparasitic c=40f

* INPUT
vsp srcp 0 sin({vdd} {amp} {fin} 0.3n)
vsn srcn 0 sin({vdd} {-amp} {fin} 0.3n)
rsp srcp inp 50
rsn srcn inn 50

* CONTROLS
ven en 0 0
vtest test 0 0

* DEVICES UNDER TEST
xdiv inp inn divp divn ibias vdiv 0 divider
xconv divp divn out en test vddl 0 converter

* LOAD
xlw out 0 cparasitic c=8f
xld out 0 cparasitic c=50f

.tran 0.5p {tstop} 0 1p

.control
run
define larger(a, b) (a + b + abs(a - b)) / 2
meas tran divpp pp v(divp) from=12n to=24n

* LV GATE OXIDES
let lv_gate_max_v = 0
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(en) - v(xconv.dis))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(en) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(test) - v(xconv.dis))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(test) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(en) - v(xconv.nand))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(en) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(test) - v(xconv.nand))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(test) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.on))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.ref))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.diode) - v(xconv.diode))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.diode) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.diode))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.gp))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.gn))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.on) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.on) - v(xconv.gp))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.on) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.on) - v(xconv.gn))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gp) - v(xconv.d1))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gp) - v(xconv.tail))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gp) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gn) - v(xconv.d2))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gn) - v(xconv.tail))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.gn) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.diode) - v(xconv.tail))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d1) - v(xconv.d1))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d1) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d1) - v(xconv.d2))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.dis) - v(xconv.d2))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d2) - v(xconv.o1))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d2) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.d2) - 0)))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.o1) - v(out))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.o1) - v(vddl))))
let lv_gate_max_v = larger(lv_gate_max_v, vecmax(abs(v(xconv.o1) - 0)))

print lv_gate_max_v
.endc

.end
