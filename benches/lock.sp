erdilb buffer alone, injection-locked from a 100 ohm source
.param fin=38.5e9
* weakest VCO amplitude of the slow corners, differential peak: 287 mV at ss_hot in band
* code 3 with TEST high, from a sweep of the redrawn core at VTUNE 0.2 V, less 27 mV
.param drive=0.26
* stop and step come from measure.lock

* SUPPLIES AND BENCH CURRENT
vcc vcc 0 {vdd}
vdivider vdiv 0 {vdiv}
vlogic vddl 0 {vlogic}
iref vcc iref 50u
ven en 0 {vlogic}
vtest test 0 {vlogic}

* DRIVE
* the VCO tank seen as a 100 ohm differential source centred on VCC
vdrivep drive_p vcc sin(0 {drive/2} {fin})
vdriven drive_n vcc sin(0 {-drive/2} {fin})
rdrivep drive_p inp 50
rdriven drive_n inn 50

* BUFFER, ITS LINE AND LOADS
* The VCO half of the lines cell is left open. Only the divider's input stage is placed, as in
* the sweep. It is all that loads the buffer, while the later stages and the converter would
* cost most of each run.
xbias iref en test vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div vcc 0 bias
xbuffer inp inn outp outn vbb vbuf gate_buf gate_cross 0 buffer
xlines open_p open_n outp outn vcc lines
rload outp outn 100
xdetector outp outn det detref bias_det vcc 0 detector
xdivider outp outn ck2p ck2n div_line bias_div vdiv 0 divider_input
cdet det 0 20f
cdetref detref 0 20f

* WIRE LOADS
* the buffer's wire capacitance in the extracted core, written by measure.lock
.include wire_loads.inc

* Trap runs three times as fast as gear at 2 ps. At ss_hot the two read the output within
* 2.3 % of each other, and both kept the phase at 36.5 and 40.5 GHz.
.options method=trap reltol=1e-3
.tran {step} {stop} 0 {step}
.end
