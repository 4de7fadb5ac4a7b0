.subckt core TP TN OUTP OUTN VTUNE BAND0 BAND1 VBB GVCO GBUF GCROSS VSS
xvco TP TN VTUNE BAND0 BAND1 VBB GVCO VSS vco
xbuffer TP TN OUTP OUTN VBB GBUF GCROSS VSS buffer
.ends core
