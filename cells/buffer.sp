.subckt buffer INP INN OUTP OUTN VBB VBUF GBUF GCROSS VSS
* INPUT COUPLING
* 70 fF against about as much at the base, so half the VCO swing arrives, still enough to switch
xci1 INP base_p cap_cmim w=6.8u l=6.8u
xci2 INN base_n cap_cmim w=6.8u l=6.8u
xri1 base_p VBUF VSS rppd w=0.5u l=4u
xri2 base_n VBUF VSS rppd w=0.5u l=4u

* COMMON-EMITTER PAIR
xq1 OUTN base_p tail VSS npn13G2 Nx=8  ; 12.1 mA tail at tt, under ikf (18 mA)
xq2 OUTP base_n tail VSS npn13G2 Nx=8
xmt tail GBUF VSS VSS sg13_lv_nmos w=580u l=0.3u ng=28 ad=116.4p as=116.4p pd=633u ps=633u  ; 30.5 times the bias leg

* NEGATIVE-RESISTANCE PAIR
* Loop gain stays under one at every corner with the 100 ohm load and on the VCO tank, so the
* buffer only follows.
xq3 OUTP cross_n cross_tail VSS npn13G2 Nx=4
xq4 OUTN cross_p cross_tail VSS npn13G2 Nx=4
xcx1 OUTP cross_p cap_cmim w=6u l=6u
xcx2 OUTN cross_n cap_cmim w=6u l=6u
xrx1 cross_p VBB VSS rppd w=0.5u l=4u
xrx2 cross_n VBB VSS rppd w=0.5u l=4u
xmx cross_tail GCROSS VSS VSS sg13_lv_nmos w=230u l=0.3u ng=12 ad=46.6p as=46.6p pd=254u ps=254u  ; 3.6 mA at tt, 10 times the bias leg

* TANK TRIM
xcf1 OUTP VSS cap_cmim w=13.8u l=13.8u
xcf2 OUTN VSS cap_cmim w=13.8u l=13.8u
.ends buffer
