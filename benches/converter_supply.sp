erdilb converter with VDIV up and VDDL down, highest voltage across a thin gate oxide
.param vdd=1.5 vdiv=2.5 vlogic=1.2
.param start=10n ramp=1u

* SUPPLIES AND BENCH CURRENT
* VCC up within 1 ns, VDIV ramped from ground at start, VDDL held at ground
vvcc vcc 0 pwl(0 0 1n {vdd})
vvdiv vdiv 0 pwl(0 0 {start} 0 {start + ramp} {vdiv})
vvddl vddl 0 0
iref vcc iref 50u

* CONTROLS
* EN and TEST come from VDDL logic, so they are low while VDDL is down
ven en_src 0 0
ren en_src en 200
vtest test_src 0 0
rtest test_src test 200

* INPUT
* buffer outputs at rest on VCC, behind 50 ohm
rsp vcc inp 50
rsn vcc inn 50

* BIAS, DIVIDER AND CONVERTER
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det ibias vcc 0 bias
xdiv inp inn divp divn ibias vdiv 0 divider
xconv divp divn out en test vddl vcc 0 converter

* LOAD
xlp lout out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xln lout out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xlw out 0 cparasitic c=8f
xld out 0 cparasitic c=50f

* Every supply starts from zero and VCC rises first, so the run needs no operating point.
* At the cold corner the operating point did not converge with the replica off in power-down.
.tran 10p {start + ramp + 1u} 0 {ramp / 50} uic

.control
define larger(a, b) (a + b + abs(a - b)) / 2

* FAST AND SLOW VDIV RAMP
foreach ramp_ns 10 1000
  alterparam ramp = {$ramp_ns}n
  reset
  run
  meas tran vcc_v avg v(vcc)
  meas tran vdiv_max_v max v(vdiv)
  meas tran vddl_max_v max v(vddl)
  meas tran div_out_max_v max v(divp)

  * THIN GATE OXIDES OF THE CONVERTER
  * oxide_max from the start of the VDIV ramp, because the VCC start before it is the same in
  * both runs, and oxide_up once VDIV has been up for 0.5 us
  let oxide_max = 0
  let oxide_up = 0
  let ramping = v(vdiv) gt 1m
  let up = time gt (vecmax(time) - 500n)
  let oxide_max = larger(oxide_max, vecmax(abs(v(en) - v(xconv.dis)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(en) - v(xconv.dis)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(en) - v(xconv.nand)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(en) - v(xconv.nand)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(en) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(en) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(test) - v(xconv.nand)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(test) - v(xconv.nand)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(test) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(test) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.on)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.on)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.diode) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.diode) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.diode)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.diode)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.gp)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.gp)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.gn)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.gn)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gp) - v(xconv.d1)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gp) - v(xconv.d1)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gp) - v(xconv.tail)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gp) - v(xconv.tail)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gp) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gp) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gn) - v(xconv.d2)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gn) - v(xconv.d2)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gn) - v(xconv.tail)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gn) - v(xconv.tail)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.gn) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.gn) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.diode) - v(xconv.tail)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.diode) - v(xconv.tail)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.d2)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.d2)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.d2) - v(xconv.o1)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.d2) - v(xconv.o1)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.d2) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.d2) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.o1) - v(out)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.o1) - v(out)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.o1) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.o1) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(en) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(en) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(test) - v(xconv.dis)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(test) - v(xconv.dis)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(test) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(test) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.dis) - v(xconv.ref)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.dis) - v(xconv.ref)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.on) - 0) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.on) - 0) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.on) - v(xconv.gp)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.on) - v(xconv.gp)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.on) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.on) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.on) - v(xconv.gn)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.on) - v(xconv.gn)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.d1) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.d1) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.d1) - v(xconv.d2)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.d1) - v(xconv.d2)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.d2) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.d2) - v(vddl)) * up))
  let oxide_max = larger(oxide_max, vecmax(abs(v(xconv.o1) - v(vddl)) * ramping))
  let oxide_up = larger(oxide_up, vecmax(abs(v(xconv.o1) - v(vddl)) * up))
  let lv_gate_ramp{$ramp_ns}ns_v = oxide_max
  let lv_gate_up_v = oxide_up
  print lv_gate_ramp{$ramp_ns}ns_v lv_gate_up_v
end
.endc
.end
