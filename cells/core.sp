.subckt core TP TN OUTP OUTN VTUNE BAND0 BAND1 VBB VBUF VVAR GVCO GBUF GCROSS VSS
xvco TP TN VTUNE BAND0 BAND1 VBB VVAR GVCO VSS vco
xbuffer TP TN OUTP OUTN VBB VBUF GBUF GCROSS VSS buffer
.ends core
