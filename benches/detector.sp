detector response over -12 to +4 dBm at 38.5 GHz

.include ../cells/detector.sp

.param vdd=1.5 vdiv=2.5 vlogic=1.2
.param fin=38.5e9
* P in 100 ohm gives sqrt(200 P) peak across the load, and each side's source EMF equals that

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u
ven en 0 {vlogic}
vtest test 0 {vlogic}

* SOURCE
* 50 ohm a side from a differential sine centred on VCC
* one staircase from -12 to +4 dBm in 1 dB steps of 3 ns, after 4 ns at -12 dBm
bsrcp srcp vcc v = level(time) * sin(2*pi*fin*time)
bsrcn srcn vcc v = -level(time) * sin(2*pi*fin*time)
* EMF a side in V, sqrt(0.2 x 10^(P/10)) for P from -12 to +4 dBm
.func level(t) pwl(t,
+ 0n, 0.11233, 4n, 0.11233, 4.02n, 0.12604, 7n, 0.12604, 7.02n, 0.14142,
+ 10n, 0.14142, 10.02n, 0.15868, 13n, 0.15868, 13.02n, 0.17804, 16n, 0.17804,
+ 16.02n, 0.19976, 19n, 0.19976, 19.02n, 0.22414, 22n, 0.22414, 22.02n, 0.25149,
+ 25n, 0.25149, 25.02n, 0.28217, 28n, 0.28217, 28.02n, 0.31660, 31n, 0.31660,
+ 31.02n, 0.35523, 34n, 0.35523, 34.02n, 0.39858, 37n, 0.39858, 37.02n, 0.44721,
+ 40n, 0.44721, 40.02n, 0.50178, 43n, 0.50178, 43.02n, 0.56301, 46n, 0.56301,
+ 46.02n, 0.63171, 49n, 0.63171, 49.02n, 0.70879, 52n, 0.70879)
rsrcp srcp inp 50
rsrcn srcn inn 50

* LOAD
rloadp inp vcc 50
rloadn inn vcc 50

* BIAS, DETECTOR AND DIVIDER ON THE SAME LOAD
xbias iref en test vbb gate_vco gate_buf gate_cross ibias bias_div vcc 0 bias
xdet inp inn det detref ibias vcc 0 detector
xdivider inp inn div_p div_n bias_div vdiv 0 divider
xconverter div_p div_n divout en test vddl 0 converter
cdivout divout 0 50f

.options method=gear reltol=1e-4

.tran 0.5p 52n 0 0.5p

.control
run
* each level is averaged over the last 1 ns of its dwell, 38 periods
* A failed meas keeps its old value, so step is preset and a miss writes a row the post script rejects.
let detdiff = v(det) - v(detref)
let index = 0
echo "# power_dbm det_minus_detref_v" > detector_steps.txt
foreach level -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4
  let stop = 4n + index * 3n
  let begin = stop - 1n
  let step = 1e30
  meas tran step avg detdiff from=$&begin to=$&stop
  if step > 1e29
    echo $level failed >> detector_steps.txt
  else
    echo $level $&step >> detector_steps.txt
  end
  let index = index + 1
end
.endc

.end
