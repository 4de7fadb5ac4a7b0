.subckt vco TP TN VTUNE BAND0 BAND1 VBB VVAR GTAIL VSS
* CROSS-COUPLED PAIR
xq1 TP base_p tail VSS npn13G2 Nx=4  ; 4.7 mA tail, well under ikf (9 mA)
xq2 TN base_n tail VSS npn13G2 Nx=4
xcc1 TP base_n cap_cmim w=8u l=8u  ; 97 fF, three quarters of the swing at the bases
xcc2 TN base_p cap_cmim w=8u l=8u
xrb1 base_p VBB VSS rppd w=0.5u l=4u  ; 2 kohm
xrb2 base_n VBB VSS rppd w=0.5u l=4u

* TAIL
* 12 times the bias leg, 4.7 mA at tt. More current lifts the swing at ff_cold, and Vce with
* it past 1.6 V.
xmt tail GTAIL VSS VSS sg13_lv_nmos w=245u l=0.3u ng=24 ad=49.6p as=49.6p pd=290u ps=290u  ; 10.2 um fingers keep the row low

* VARACTORS
* The varactors stay on their accumulation side, with the gates on VVAR, so that C falls with
* VTUNE at every corner. At VTUNE 0 the coupling passes about half the tank swing to the
* gate, which keeps the gate's crest under the oxide's 1.6 V at ff_cold in band code 0.
xcv1 TP gate_p cap_cmim w=13.8u l=13.8u
xcv2 TN gate_n cap_cmim w=13.8u l=13.8u
xmv1 VTUNE gate_p VTUNE VTUNE sg13_lv_pmos w=44u l=0.5u ng=44 ad=10p as=10p pd=96u ps=96u
xmv2 VTUNE gate_n VTUNE VTUNE sg13_lv_pmos w=44u l=0.5u ng=44 ad=10p as=10p pd=96u ps=96u
* A VTUNE stair kicks the gates by up to half its step. Through 1 kohm they settle to 1 % of
* VVAR before the window of the sweep's shortest stair opens.
xrv1 gate_p VVAR VSS rppd w=0.5u l=1.6u
xrv2 gate_n VVAR VSS rppd w=0.5u l=1.6u

* BAND BANK
* The switches sit between the two sides, so their mid node is a virtual ground and Ron
* counts half. LSB 60 fF a side and MSB twice give band steps of about 4 % at tt.
xcb0p TP band0_p cap_cmim w=6.25u l=6.25u
xcb0n TN band0_n cap_cmim w=6.25u l=6.25u
xmb0 band0_p BAND0 band0_n VSS sg13_lv_nmos w=50.6u l=0.13u ng=11 ad=13.7p as=13.7p pd=60.5u ps=60.5u  ; odd finger count, equal bank nodes
xrb0p band0_p VSS VSS rppd w=0.5u l=20u
xrb0n band0_n VSS VSS rppd w=0.5u l=20u
xcb1p TP band1_p cap_cmim w=8.9u l=8.9u
xcb1n TN band1_n cap_cmim w=8.9u l=8.9u
xmb1 band1_p BAND1 band1_n VSS sg13_lv_nmos w=96.6u l=0.13u ng=21 ad=26.1p as=26.1p pd=115.5u ps=115.5u
xrb1p band1_p VSS VSS rppd w=0.5u l=20u
xrb1n band1_n VSS VSS rppd w=0.5u l=20u

* TANK TRIM
xcf1 TP VSS cap_cmim w=10.95u l=10.95u  ; sets the band centre
xcf2 TN VSS cap_cmim w=10.95u l=10.95u
.ends vco
