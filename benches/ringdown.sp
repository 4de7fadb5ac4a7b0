erdilb buffer ring-down, stability of the regenerative load
.param kick_at=50p
* 0.5 mA for 4 ps starts the 50 ohm copies' ring near 6 mV differential. On the VCO tank the same
* kick rings about four times as high, so the core copies take a quarter of it. At ff_cold half of
* that read the same decay within 0.0002 a cycle, and four times it read 0.0014 lower.
.param kick=0.5m core_kick=0.125m
* band0, band1, tune, step and stop come from measure.ringdown

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
ven en_src 0 {vlogic}
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200

* CONTROL INPUTS
vband0 band0_src 0 {band0*vlogic}
rband0 band0_src band0 200
vband1 band1_src 0 {band1*vlogic}
rband1 band1_src band1 200
vtune tune_src 0 {tune}
rtune tune_src vtune 1k

* CORE ON THE VCO TANK
* The blocks as benches/sweep.sp holds them, with the core's GVCO on VSS: the VCO tail is off,
* and its tank, varactors and band bank are the buffer's source.
iref vcc iref 50u
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xcore tank_p tank_n outp outn vtune band0 band1 vbb vbuf vvar 0 gate_buf gate_cross 0 core
xlines tank_p tank_n outp outn vcc lines
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn ck2p ck2n div_line bias_div vdiv 0 divider_input
* doubler input
rload outp outn 100
cdet det 0 20f
cdetref detref 0 20f

* VCO TANK ALONE
* a second core with the buffer's tails off as well, and its control inputs on their own resistors
ralone_band0 band0_src alone_band0 200
ralone_band1 band1_src alone_band1 200
ralone_tune tune_src alone_vtune 1k
iref_alone vcc iref_alone 50u
xbias_alone iref_alone en test alone_vbb alone_vbuf alone_vvar alone_gate_vco alone_gate_buf alone_gate_cross
+ alone_bias_det alone_bias_div vcc 0 bias
xcore_alone alone_tank_p alone_tank_n alone_outp alone_outn alone_vtune alone_band0 alone_band1 alone_vbb alone_vbuf alone_vvar 0 0 0 0 core
xlines_alone alone_tank_p alone_tank_n alone_outp alone_outn vcc lines
rload_alone alone_outp alone_outn 100
* the detector's and the divider's bias pins
xdet_pin_alone alone_bias_det alone_bias_det 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u
xdiv_pin_alone alone_bias_div alone_bias_div 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u

* BUFFER FROM 50 OHM
* the lock bench's 100 ohm differential source, centred on VCC, with no signal
iref_fifty vcc iref_fifty 50u
xbias_fifty iref_fifty en test fifty_vbb fifty_vbuf fifty_vvar fifty_gate_vco fifty_gate_buf fifty_gate_cross
+ fifty_bias_det fifty_bias_div vcc 0 bias
rdrivep vcc fifty_inp 50
rdriven vcc fifty_inn 50
xbuffer fifty_inp fifty_inn fifty_outp fifty_outn fifty_vbb fifty_vbuf fifty_gate_buf fifty_gate_cross 0 buffer
xlines_fifty fifty_open_p fifty_open_n fifty_outp fifty_outn vcc lines
xdetector_fifty fifty_outp fifty_outn fifty_det fifty_detref fifty_bias_det vcc 0 detector
xdivider_fifty fifty_outp fifty_outn fifty_ck2p fifty_ck2n fifty_div_line fifty_bias_div vdiv 0 divider_input
rload_fifty fifty_outp fifty_outn 100
cdet_fifty fifty_det 0 20f
cdetref_fifty fifty_detref 0 20f

* 50 OHM WITHOUT THE CROSS PAIR
* its tail gate on VSS gives the buffer tank's own decay
iref_passive vcc iref_passive 50u
xbias_passive iref_passive en test passive_vbb passive_vbuf passive_vvar passive_gate_vco passive_gate_buf passive_gate_cross
+ passive_bias_det passive_bias_div vcc 0 bias
rdrivep_passive vcc passive_inp 50
rdriven_passive vcc passive_inn 50
xbuffer_passive passive_inp passive_inn passive_outp passive_outn passive_vbb passive_vbuf passive_gate_buf 0 0 buffer
xlines_passive passive_open_p passive_open_n passive_outp passive_outn vcc lines
xdetector_passive passive_outp passive_outn passive_det passive_detref passive_bias_det vcc 0 detector
xdivider_passive passive_outp passive_outn passive_ck2p passive_ck2n passive_div_line passive_bias_div vdiv 0 divider_input
rload_passive passive_outp passive_outn 100
cdet_passive passive_det 0 20f
cdetref_passive passive_detref 0 20f

* WIRE LOADS
* the buffer's wire capacitance in the extracted core on both 50 ohm copies, written by measure.ringdown
.include wire_loads.inc

* KICK
* one short current pulse across every tank once the bias has settled; the marker shows when
ikick outp outn pulse(0 {core_kick} {kick_at} 1p 1p 2p 1)
ikick_tank tank_p tank_n pulse(0 {core_kick} {kick_at} 1p 1p 2p 1)
ikick_alone alone_tank_p alone_tank_n pulse(0 {core_kick} {kick_at} 1p 1p 2p 1)
ikick_fifty fifty_outp fifty_outn pulse(0 {kick} {kick_at} 1p 1p 2p 1)
ikick_passive passive_outp passive_outn pulse(0 {kick} {kick_at} 1p 1p 2p 1)
vmarker marker 0 pulse(0 1 {kick_at} 1p 1p 2p 1)
rmarker marker 0 1k

.tran {step} {stop} 0 {step}
.end
