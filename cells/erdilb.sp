.subckt erdilb OUTP OUTN VTUNE BAND0 BAND1 EN TEST IREF DIVOUT DET DETREF VCC VDIV VDDL VSS
* BIAS
xbias IREF EN TEST vbb vbuf vvar gate_vco gate_buf gate_cross bias_det bias_div VCC VSS bias

* VCO AND BUFFER
xcore tank_p tank_n OUTP OUTN VTUNE BAND0 BAND1 vbb vbuf vvar gate_vco gate_buf gate_cross VSS core
xlines tank_p tank_n OUTP OUTN VCC lines

* TEST BLOCKS
xdetector OUTP OUTN DET DETREF bias_det VCC VSS detector
xdivider OUTP OUTN div_p div_n bias_div VDIV VSS divider
xconverter div_p div_n DIVOUT EN TEST VDDL VCC VSS converter
.ends erdilb
