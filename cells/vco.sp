.subckt vco TP TN VTUNE BAND0 BAND1 VBB VVAR GTAIL VSS
* CROSS-COUPLED PAIR
* Nx 4: the 4.3 mA tail stays well under the knee (ikf 9 mA)
xq1 TP base_p tail VSS npn13G2 Nx=4
xq2 TN base_n tail VSS npn13G2 Nx=4
* 96 fF couplings: about 70 % of the swing reaches the bases
xcc1 TP base_n cap_cmim w=8u l=8u
xcc2 TN base_p cap_cmim w=8u l=8u
* 2 kohm feeds: far above the base input at 38.5 GHz
xrb1 base_p VBB VSS rppd w=0.5u l=4u
xrb2 base_n VBB VSS rppd w=0.5u l=4u

* TAIL
* 4.3 mA: 12 times the leg; more lifts the ff_cold swing and Vce past 1.6 V
* 24 fingers of 10.2 um keep the tail low between the buffer and the VCO pair
xmt tail GTAIL VSS VSS sg13_lv_nmos w=245u l=0.3u ng=24 ad=49.6p as=49.6p pd=290u ps=290u

* VARACTORS
* accumulation side only: gate on VVAR, so C falls with VTUNE at every corner
* The coupling carries about half the tank swing to the gate, so that at ff_cold in band
* code 0 the gate's crest stays under the oxide's 1.6 V against a well at 0 V.
xcv1 TP gate_p cap_cmim w=13.8u l=13.8u
xcv2 TN gate_n cap_cmim w=13.8u l=13.8u
xmv1 VTUNE gate_p VTUNE VTUNE sg13_lv_pmos w=44u l=0.5u ng=44 ad=10p as=10p pd=96u ps=96u
xmv2 VTUNE gate_n VTUNE VTUNE sg13_lv_pmos w=44u l=0.5u ng=44 ad=10p as=10p pd=96u ps=96u
* 1 kohm feeds: a VTUNE stair kicks the gates by about half its step, and they must settle
* to 1 % of VVAR within about 2.5 ns
xrv1 gate_p VVAR VSS rppd w=0.5u l=1.6u
xrv2 gate_n VVAR VSS rppd w=0.5u l=1.6u

* BAND BANK
* differential switches: the mid node is a virtual ground, so Ron counts half
* LSB 52 fF a side, MSB twice: steps of about 3 % with the switch capacitance
xcb0p TP band0_p cap_cmim w=6.25u l=6.25u
xcb0n TN band0_n cap_cmim w=6.25u l=6.25u
xmb0 band0_p BAND0 band0_n VSS sg13_lv_nmos w=50.6u l=0.13u ng=11 ad=13.7p as=13.7p pd=60.5u ps=60.5u
xrb0p band0_p VSS VSS rppd w=0.5u l=20u
xrb0n band0_n VSS VSS rppd w=0.5u l=20u
xcb1p TP band1_p cap_cmim w=8.9u l=8.9u
xcb1n TN band1_n cap_cmim w=8.9u l=8.9u
xmb1 band1_p BAND1 band1_n VSS sg13_lv_nmos w=96.6u l=0.13u ng=21 ad=26.1p as=26.1p pd=115.5u ps=115.5u
xrb1p band1_p VSS VSS rppd w=0.5u l=20u
xrb1n band1_n VSS VSS rppd w=0.5u l=20u

* TANK TRIM
* fixed MIM to ground sets the band centre
xcf1 TP VSS cap_cmim w=10.95u l=10.95u
xcf2 TN VSS cap_cmim w=10.95u l=10.95u
.ends vco
