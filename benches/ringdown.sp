erdilb buffer ring-down, stability of the regenerative load
.param kick_at=50p
* 0.5 mA for 4 ps starts the ring near 6 mV differential. A quarter of it and four times it gave
* the same decay at ff_cold, so the cross pair stays linear.
.param kick=0.5m

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u
ven en_src 0 {vlogic}
ren en_src en 200
vtest test_src 0 {vlogic}
rtest test_src test 200

* UNDRIVEN INPUTS
* the lock bench's 100 ohm differential source, centred on VCC, with no signal
rdrivep vcc inp 50
rdriven vcc inn 50

* BUFFER, ITS LINE AND LOADS
* the VCO half of the lines cell is left open
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xbuffer inp inn outp outn vbb vbuf gate_buf gate_cross 0 buffer
xlines open_p open_n outp outn vcc lines
rload outp outn 100
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn div_p div_n bias_div vdiv 0 divider
xconverter div_p div_n divout en test vddl vcc 0 converter
cdivout divout 0 50f
cdet det 0 20f
cdetref detref 0 20f

* REFERENCE WITHOUT THE CROSS PAIR
* a second copy with the cross pair's tail gate on VSS gives the tank's own decay
iref_passive vcc iref_passive 50u
xbias_passive iref_passive en test passive_vbb passive_vbuf passive_vvar passive_gate_vco passive_gate_buf passive_gate_cross
+ passive_bias_det passive_bias_div vcc 0 bias
rdrivep_passive vcc passive_inp 50
rdriven_passive vcc passive_inn 50
xbuffer_passive passive_inp passive_inn passive_outp passive_outn passive_vbb passive_vbuf passive_gate_buf 0 0 buffer
xlines_passive passive_open_p passive_open_n passive_outp passive_outn vcc lines
rload_passive passive_outp passive_outn 100
xdetector_passive passive_outp passive_outn passive_det passive_detref passive_bias_det vcc 0 detector
xdivider_passive passive_outp passive_outn passive_div_p passive_div_n passive_bias_div vdiv 0 divider
xconverter_passive passive_div_p passive_div_n passive_divout en test vddl vcc 0 converter
cdivout_passive passive_divout 0 50f
cdet_passive passive_det 0 20f
cdetref_passive passive_detref 0 20f

* WIRE LOADS
* the buffer's wire capacitance in the extracted core on both copies, written by measure.ringdown
.include wire_loads.inc

* KICK
* one short current pulse across each tank once the bias has settled; the marker shows when
ikick outp outn pulse(0 {kick} {kick_at} 1p 1p 2p 1)
ikick_passive passive_outp passive_outn pulse(0 {kick} {kick_at} 1p 1p 2p 1)
vmarker marker 0 pulse(0 1 {kick_at} 1p 1p 2p 1)
rmarker marker 0 1k

.tran 0.25p 650p 0 0.25p
.end
