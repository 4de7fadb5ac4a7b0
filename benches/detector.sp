detector response at 38.5 GHz from -12 dBm up in 1 dB steps

.include ../cells/detector.sp

.param vdd=1.5 vlogic=1.2
.param fin=38.5e9

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vlogic vddl 0 {vlogic}
iref vcc iref 50u
ven en 0 {vlogic}
vtest test 0 {vlogic}

* SOURCE
* 50 ohm a side from a differential sine centred on VCC. P in 100 ohm gives sqrt(200 P) peak
* across the load, and each side's EMF equals that, sqrt(0.2 x 10^(P/10)).
* The source is off for quiet, which gives DET - DETREF with no drive. P then holds first_dbm
* for settle and rises 1 dB every dwell with 20 ps edges up to last_dbm.
* last_dbm must stay 1 dB above the highest output of the sweep; measure.detector reads the span here.
.param first_dbm=-12 last_dbm=9 quiet=1n dwell=1.5n settle=4n rise=20p
.csparam quiet={quiet}
.csparam first_dbm={first_dbm}
.csparam last_dbm={last_dbm}
.csparam dwell={dwell}
.csparam settle={settle}
.func stairs(t) {t < settle ? 0 : min(last_dbm - first_dbm, floor((t - settle) / dwell)
+ + min(1, ((t - settle) / dwell - floor((t - settle) / dwell)) * dwell / rise))}
.func level(t) {t < 0 ? 0 : sqrt(0.2 * pow(10, (first_dbm + stairs(t)) / 10))}
bsrcp srcp vcc v = level(time - quiet) * sin(2*pi*fin*time)
bsrcn srcn vcc v = -level(time - quiet) * sin(2*pi*fin*time)
rsrcp srcp inp 50
rsrcn srcn inn 50

* LOAD
rloadp inp vcc 50
rloadn inn vcc 50

* BIAS AND DETECTOR
* The divider is left off this load. Its input followers raised the fall by 0.4 mV at tt
* and made the run ten times as long.
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross ibias bias_div vcc 0 bias
xdet inp inn det detref ibias vcc 0 detector

.options method=gear reltol=1e-4

* 2 ps reads the fall within 0.02 mV of 1 ps at tt, at 0.7 of the cost
.tran 2p {quiet + settle + (last_dbm - first_dbm) * dwell} 0 2p

.control
run
meas tran vcc_v avg v(vcc)
meas tran vddl_v avg v(vddl)
* each level is averaged over the last 0.5 ns of its dwell, 19 periods
* A failed meas keeps its old value, so each is preset and a miss writes a row the post script rejects.
let detdiff = v(det) - v(detref)

* NO DRIVE
let begin = quiet - 0.5n
let stop = quiet
let undriven = 1e30
meas tran undriven avg detdiff from=$&begin to=$&stop
echo "# det_minus_detref_v" > detector_quiet.txt
if undriven > 1e29
  echo failed >> detector_quiet.txt
else
  echo $&undriven >> detector_quiet.txt
end

* STAIRCASE
let index = 0
let level = first_dbm
echo "# power_dbm det_minus_detref_v" > detector_steps.txt
while level < last_dbm + 0.5
  let stop = quiet + settle + index * dwell
  let begin = stop - 0.5n
  let step = 1e30
  meas tran step avg detdiff from=$&begin to=$&stop
  if step > 1e29
    echo $&level failed >> detector_steps.txt
  else
    echo $&level $&step >> detector_steps.txt
  end
  let index = index + 1
  let level = level + 1
end
.endc

.end
