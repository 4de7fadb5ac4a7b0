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

.save i(vvdiv) v(inp) v(inn) v(out) v(vcc) v(vddl) v(divn) v(divp) v(vdiv) v(xdiv.xinput.ck1n) v(xdiv.xinput.ck1p) v(xdiv.ck2n)
+ v(xdiv.ck2p) v(xdiv.xstages.ck3n) v(xdiv.xstages.ck3p) v(xdiv.xstages.ck4n) v(xdiv.xstages.ck4p) v(xdiv.xstages.ck5n) v(xdiv.xstages.ck5p) v(xdiv.xstages.ck6n)
+ v(xdiv.xstages.ck6p) v(xdiv.xstages.ck7n) v(xdiv.xstages.ck7p) v(xdiv.xinput.m1n) v(xdiv.xinput.m1p) v(xdiv.xstages.m2n) v(xdiv.xstages.m2p) v(xdiv.xstages.m3n)
+ v(xdiv.xstages.m3p) v(xdiv.xstages.m4n) v(xdiv.xstages.m4p) v(xdiv.xstages.m5n) v(xdiv.xstages.m5p) v(xdiv.xstages.m6n) v(xdiv.xstages.m6p) v(xdiv.xstages.m7n) v(xdiv.xstages.m7p)
+ v(xdiv.xinput.s1n) v(xdiv.xinput.s1p) v(xdiv.xstages.s2n) v(xdiv.xstages.s2p) v(xdiv.xstages.s3n) v(xdiv.xstages.s3p) v(xdiv.xstages.s4n) v(xdiv.xstages.s4p) v(xdiv.xstages.s5n)
+ v(xdiv.xstages.s5p) v(xdiv.xstages.s6n) v(xdiv.xstages.s6p) v(xdiv.xinput.tm1) v(xdiv.xstages.tm2) v(xdiv.xstages.tm3) v(xdiv.xstages.tm4) v(xdiv.xstages.tm5) v(xdiv.xstages.tm6)
+ v(xdiv.xstages.tm7) v(xdiv.xinput.ts1) v(xdiv.xstages.ts2) v(xdiv.xstages.ts3) v(xdiv.xstages.ts4) v(xdiv.xstages.ts5) v(xdiv.xstages.ts6) v(xdiv.xstages.ts7)
+ v(xdiv.xinput.xm1.ed) v(xdiv.xinput.xm1.eh) v(xdiv.xstages.xm2.ed) v(xdiv.xstages.xm2.eh) v(xdiv.xstages.xm3.ed) v(xdiv.xstages.xm3.eh) v(xdiv.xstages.xm4.ed)
+ v(xdiv.xstages.xm4.eh) v(xdiv.xstages.xm5.ed) v(xdiv.xstages.xm5.eh) v(xdiv.xstages.xm6.ed) v(xdiv.xstages.xm6.eh) v(xdiv.xstages.xm7.ed) v(xdiv.xstages.xm7.eh)
+ v(xdiv.xinput.xs1.ed) v(xdiv.xinput.xs1.eh) v(xdiv.xstages.xs2.ed) v(xdiv.xstages.xs2.eh) v(xdiv.xstages.xs3.ed) v(xdiv.xstages.xs3.eh) v(xdiv.xstages.xs4.ed)
+ v(xdiv.xstages.xs4.eh) v(xdiv.xstages.xs5.ed) v(xdiv.xstages.xs5.eh) v(xdiv.xstages.xs6.ed) v(xdiv.xstages.xs6.eh) v(xdiv.xstages.xs7.ed) v(xdiv.xstages.xs7.eh)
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
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xinput.ck1p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xinput.ck1n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.m1n) - v(xdiv.xinput.xm1.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.m1p) - v(xdiv.xinput.xm1.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.m1n) - v(xdiv.xinput.xm1.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.m1p) - v(xdiv.xinput.xm1.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.xm1.ed) - v(xdiv.xinput.tm1)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.xm1.eh) - v(xdiv.xinput.tm1)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.s1n) - v(xdiv.xinput.xs1.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.s1p) - v(xdiv.xinput.xs1.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.s1n) - v(xdiv.xinput.xs1.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.s1p) - v(xdiv.xinput.xs1.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.xs1.ed) - v(xdiv.xinput.ts1)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xinput.xs1.eh) - v(xdiv.xinput.ts1)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck2p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.ck2n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m2n) - v(xdiv.xstages.xm2.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m2p) - v(xdiv.xstages.xm2.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m2n) - v(xdiv.xstages.xm2.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m2p) - v(xdiv.xstages.xm2.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm2.ed) - v(xdiv.xstages.tm2)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm2.eh) - v(xdiv.xstages.tm2)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s2n) - v(xdiv.xstages.xs2.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s2p) - v(xdiv.xstages.xs2.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s2n) - v(xdiv.xstages.xs2.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s2p) - v(xdiv.xstages.xs2.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs2.ed) - v(xdiv.xstages.ts2)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs2.eh) - v(xdiv.xstages.ts2)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck3p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck3n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m3n) - v(xdiv.xstages.xm3.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m3p) - v(xdiv.xstages.xm3.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m3n) - v(xdiv.xstages.xm3.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m3p) - v(xdiv.xstages.xm3.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm3.ed) - v(xdiv.xstages.tm3)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm3.eh) - v(xdiv.xstages.tm3)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s3n) - v(xdiv.xstages.xs3.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s3p) - v(xdiv.xstages.xs3.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s3n) - v(xdiv.xstages.xs3.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s3p) - v(xdiv.xstages.xs3.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs3.ed) - v(xdiv.xstages.ts3)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs3.eh) - v(xdiv.xstages.ts3)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck4p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck4n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m4n) - v(xdiv.xstages.xm4.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m4p) - v(xdiv.xstages.xm4.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m4n) - v(xdiv.xstages.xm4.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m4p) - v(xdiv.xstages.xm4.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm4.ed) - v(xdiv.xstages.tm4)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm4.eh) - v(xdiv.xstages.tm4)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s4n) - v(xdiv.xstages.xs4.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s4p) - v(xdiv.xstages.xs4.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s4n) - v(xdiv.xstages.xs4.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s4p) - v(xdiv.xstages.xs4.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs4.ed) - v(xdiv.xstages.ts4)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs4.eh) - v(xdiv.xstages.ts4)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck5p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck5n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m5n) - v(xdiv.xstages.xm5.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m5p) - v(xdiv.xstages.xm5.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m5n) - v(xdiv.xstages.xm5.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m5p) - v(xdiv.xstages.xm5.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm5.ed) - v(xdiv.xstages.tm5)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm5.eh) - v(xdiv.xstages.tm5)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s5n) - v(xdiv.xstages.xs5.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s5p) - v(xdiv.xstages.xs5.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s5n) - v(xdiv.xstages.xs5.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s5p) - v(xdiv.xstages.xs5.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs5.ed) - v(xdiv.xstages.ts5)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs5.eh) - v(xdiv.xstages.ts5)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck6p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck6n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m6n) - v(xdiv.xstages.xm6.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m6p) - v(xdiv.xstages.xm6.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m6n) - v(xdiv.xstages.xm6.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m6p) - v(xdiv.xstages.xm6.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm6.ed) - v(xdiv.xstages.tm6)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm6.eh) - v(xdiv.xstages.tm6)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s6n) - v(xdiv.xstages.xs6.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s6p) - v(xdiv.xstages.xs6.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s6n) - v(xdiv.xstages.xs6.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.s6p) - v(xdiv.xstages.xs6.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs6.ed) - v(xdiv.xstages.ts6)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs6.eh) - v(xdiv.xstages.ts6)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck7p)))
  let vce_max_v = larger(vce_max_v, vecmax(v(vdiv) - v(xdiv.xstages.ck7n)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m7n) - v(xdiv.xstages.xm7.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m7p) - v(xdiv.xstages.xm7.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m7n) - v(xdiv.xstages.xm7.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.m7p) - v(xdiv.xstages.xm7.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm7.ed) - v(xdiv.xstages.tm7)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xm7.eh) - v(xdiv.xstages.tm7)))
  let vce_max_v = larger(vce_max_v, vecmax(v(divn) - v(xdiv.xstages.xs7.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(divp) - v(xdiv.xstages.xs7.ed)))
  let vce_max_v = larger(vce_max_v, vecmax(v(divn) - v(xdiv.xstages.xs7.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(divp) - v(xdiv.xstages.xs7.eh)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs7.ed) - v(xdiv.xstages.ts7)))
  let vce_max_v = larger(vce_max_v, vecmax(v(xdiv.xstages.xs7.eh) - v(xdiv.xstages.ts7)))
  print vce_max_v
end
.endc
.end
