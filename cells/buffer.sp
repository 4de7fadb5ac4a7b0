.subckt buffer INP INN OUTP OUTN VBB VBUF GBUF GCROSS VSS
* INPUT COUPLING
* 70 fF against about 60 fF of base: half the VCO swing, still fully switching
xci1 INP base_p cap_cmim w=6.8u l=6.8u
xci2 INN base_n cap_cmim w=6.8u l=6.8u
xri1 base_p VBUF VSS rppd w=0.5u l=4u
xri2 base_n VBUF VSS rppd w=0.5u l=4u

* COMMON-EMITTER PAIR
* Nx 8: 10 mA peak per side stays under the knee (ikf 18 mA)
xq1 OUTN base_p tail VSS npn13G2 Nx=8
xq2 OUTP base_n tail VSS npn13G2 Nx=8
* 10 mA: 29 times the leg
xmt tail GBUF VSS VSS sg13_lv_nmos w=580u l=0.3u ng=28 ad=116.4p as=116.4p pd=633u ps=633u

* NEGATIVE-RESISTANCE PAIR
* Nx 4 at about 4 mA: loop gain under one at every corner with the 100 ohm load
xq3 OUTP cross_n cross_tail VSS npn13G2 Nx=4
xq4 OUTN cross_p cross_tail VSS npn13G2 Nx=4
xcx1 OUTP cross_p cap_cmim w=6u l=6u
xcx2 OUTN cross_n cap_cmim w=6u l=6u
xrx1 cross_p VBB VSS rppd w=0.5u l=4u
xrx2 cross_n VBB VSS rppd w=0.5u l=4u
xmx cross_tail GCROSS VSS VSS sg13_lv_nmos w=230u l=0.3u ng=12 ad=46.6p as=46.6p pd=254u ps=254u

* TANK TRIM
xcf1 OUTP VSS cap_cmim w=13.8u l=13.8u
xcf2 OUTN VSS cap_cmim w=13.8u l=13.8u
.ends buffer
