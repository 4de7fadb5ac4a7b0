erdilb divider and converter, divide ratio from the buffer outputs and the bias block
.param vdd=1.5 vdiv=2.5 vlogic=1.2
.param fin=36e9
* buffer output level at the divider input, a side
.param drive=0.2

* SUPPLIES AND BENCH CURRENT
vvcc vcc 0 {vdd}
vvdiv vdiv 0 {vdiv}
vvddl vddl 0 {vlogic}
iref vcc iref 50u

* CONTROLS
* enabled from the operating point, so the divider starts from its settled bias
ven en_src 0 {vlogic}
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200

* DRIVE
* buffer outputs as 50 ohm sources centred on VCC
vsp srcp 0 sin({vdd} {drive} {fin})
vsn srcn 0 sin({vdd} {-drive} {fin})
rsp srcp inp 50
rsn srcn inn 50

* BIAS, DIVIDER AND CONVERTER
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det ibias vcc 0 bias
xdiv inp inn divp divn ibias vdiv 0 divider
xconv divp divn out en test vddl vcc 0 converter

* LOAD
* counter clock pin and the DIVOUT route
xlp lout out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xln lout out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xlw out 0 cparasitic c=8f
xld out 0 cparasitic c=50f

.save i(vvdiv) v(inp) v(inn) v(out) v(vcc) v(vddl) v(divn) v(divp) v(vdiv) v(xdiv.ck1n) v(xdiv.ck1p) v(xdiv.ck2n)
+ v(xdiv.ck2p) v(xdiv.ck3n) v(xdiv.ck3p) v(xdiv.ck4n) v(xdiv.ck4p) v(xdiv.ck5n) v(xdiv.ck5p) v(xdiv.ck6n)
+ v(xdiv.ck6p) v(xdiv.ck7n) v(xdiv.ck7p) v(xdiv.m1n) v(xdiv.m1p) v(xdiv.m2n) v(xdiv.m2p) v(xdiv.m3n)
+ v(xdiv.m3p) v(xdiv.m4n) v(xdiv.m4p) v(xdiv.m5n) v(xdiv.m5p) v(xdiv.m6n) v(xdiv.m6p) v(xdiv.m7n) v(xdiv.m7p)
+ v(xdiv.s1n) v(xdiv.s1p) v(xdiv.s2n) v(xdiv.s2p) v(xdiv.s3n) v(xdiv.s3p) v(xdiv.s4n) v(xdiv.s4p) v(xdiv.s5n)
+ v(xdiv.s5p) v(xdiv.s6n) v(xdiv.s6p) v(xdiv.tm1) v(xdiv.tm2) v(xdiv.tm3) v(xdiv.tm4) v(xdiv.tm5) v(xdiv.tm6)
+ v(xdiv.tm7) v(xdiv.ts1) v(xdiv.ts2) v(xdiv.ts3) v(xdiv.ts4) v(xdiv.ts5) v(xdiv.ts6) v(xdiv.ts7)
+ v(xdiv.xm1.ed) v(xdiv.xm1.eh) v(xdiv.xm2.ed) v(xdiv.xm2.eh) v(xdiv.xm3.ed) v(xdiv.xm3.eh) v(xdiv.xm4.ed)
+ v(xdiv.xm4.eh) v(xdiv.xm5.ed) v(xdiv.xm5.eh) v(xdiv.xm6.ed) v(xdiv.xm6.eh) v(xdiv.xm7.ed) v(xdiv.xm7.eh)
+ v(xdiv.xs1.ed) v(xdiv.xs1.eh) v(xdiv.xs2.ed) v(xdiv.xs2.eh) v(xdiv.xs3.ed) v(xdiv.xs3.eh) v(xdiv.xs4.ed)
+ v(xdiv.xs4.eh) v(xdiv.xs5.ed) v(xdiv.xs5.eh) v(xdiv.xs6.ed) v(xdiv.xs6.eh) v(xdiv.xs7.ed) v(xdiv.xs7.eh)
.tran 0.5p 17n 0 1p

.control
set wr_singlescale
set wr_vecnames
define larger(a, b) (a + b + abs(a - b)) / 2

* LOWEST AND HIGHEST INPUT FREQUENCY
foreach frequency 36e9 41.5e9
  alterparam fin = $frequency
  reset
  run
  wrdata divider_{$frequency}.txt v(inp) v(inn) v(out) v(vddl)

  meas tran vcc_v avg v(vcc) from=1n to=17n
  meas tran vdiv_v avg v(vdiv) from=1n to=17n
  meas tran vddl_v avg v(vddl) from=1n to=17n
  meas tran idiv avg i(vvdiv) from=1n to=17n
  let i_vdiv_ma = -idiv * 1e3
  print i_vdiv_ma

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
  print vce_max_v
end
.endc
.end
