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
xmt tail GTAIL VSS VSS sg13_lv_nmos w=245u l=0.3u ng=12 ad=49.6p as=49.6p pd=270u ps=270u

* VARACTORS
* accumulation side only: gate on VVAR, so C falls with VTUNE at every corner
xcv1 TP gate_p cap_cmim w=14.2u l=14.2u
xcv2 TN gate_n cap_cmim w=14.2u l=14.2u
xmv1 VTUNE gate_p VTUNE VTUNE sg13_lv_pmos w=24u l=0.5u ng=24 ad=5.5p as=5.5p pd=53u ps=53u
xmv2 VTUNE gate_n VTUNE VTUNE sg13_lv_pmos w=24u l=0.5u ng=24 ad=5.5p as=5.5p pd=53u ps=53u
xrv1 gate_p VVAR VSS rppd w=0.5u l=6u
xrv2 gate_n VVAR VSS rppd w=0.5u l=6u

* BAND BANK
* differential switches: the mid node is a virtual ground, so Ron counts half
* LSB 52 fF a side, MSB twice: steps of about 3 % with the switch capacitance
xcb0p TP band0_p cap_cmim w=5.9u l=5.9u
xcb0n TN band0_n cap_cmim w=5.9u l=5.9u
xmb0 band0_p BAND0 band0_n VSS sg13_lv_nmos w=46u l=0.13u ng=10 ad=12.4p as=12.4p pd=55u ps=55u
xrb0p band0_p VSS VSS rppd w=0.5u l=20u
xrb0n band0_n VSS VSS rppd w=0.5u l=20u
xcb1p TP band1_p cap_cmim w=8.4u l=8.4u
xcb1n TN band1_n cap_cmim w=8.4u l=8.4u
xmb1 band1_p BAND1 band1_n VSS sg13_lv_nmos w=92u l=0.13u ng=20 ad=24.8p as=24.8p pd=110u ps=110u
xrb1p band1_p VSS VSS rppd w=0.5u l=20u
xrb1n band1_n VSS VSS rppd w=0.5u l=20u

* TANK TRIM
* fixed MIM to ground sets the band centre
xcf1 TP VSS cap_cmim w=11.1u l=11.1u
xcf2 TN VSS cap_cmim w=11.1u l=11.1u
.ends vco
