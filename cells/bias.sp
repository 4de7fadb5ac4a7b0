.subckt bias IREF EN TEST VBB VBUF VVAR GVCO GBUF GCROSS IDET IDIV VCC VSS
* ENABLE LEVELS ON VCC
* thick-oxide gates take the full VCC swing; the PMOS stays off with a 1.14 V input
xen1_p en_b EN VCC VCC sg13_hv_pmos w=16u l=0.45u ng=4 ad=4p as=4p pd=20u ps=20u
xen1_n en_b EN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=2p pd=12u ps=12u
xen2_p en_h en_b VCC VCC sg13_hv_pmos w=8u l=0.45u ng=2 ad=2p as=2p pd=12u ps=12u
xen2_n en_h en_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xts1_p test_b TEST VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xts1_n test_b TEST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xts2_p test_h test_b VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xts2_n test_h test_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* test blocks off unless EN and TEST
xtn_pa test_off en_h VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn_pb test_off test_h VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn_na test_off en_h stack VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn_nb stack test_h VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* REFERENCE LINE
* IREF diode stays biased in power-down, so the line needs no recharge
xref_d IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* x8: 0.4 mA into the turnaround, about 30 fF on the line
xref_8 sink IREF VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.2p as=3.2p pd=24u ps=24u
xref_sw turn en_h sink VSS sg13_hv_nmos w=24u l=0.45u ng=4 ad=6p as=6p pd=30u ps=30u

* TURNAROUND
xturn_d turn turn VCC VCC sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
* power-down: line to VCC, every mirror off
xturn_off turn en_h VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CORE LEGS
* 0.4 mA each
xleg_v gvco_diode turn VCC VCC sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
xdio_v gvco_diode gvco_diode VSS VSS sg13_lv_nmos w=20.4u l=0.3u ng=2 ad=2.8p as=5.5p pd=21.4u ps=42.8u  ; 10.2 um fingers, as the VCO tail has
* Each tail gate is fed through a resistor, so that its current rises over a few tenths
* of a nanosecond (0.35 kohm into the 0.6 pF VCO tail gate). The swing then no longer overshoots
* at enable before the tail node has risen with it, which lifted Vce to 1.616 V at ff_cold.
* More resistance slows the start-up, about 1 ns at ss_hot for each 0.5 kohm.
xrc_v gvco_diode GVCO VSS rppd w=2u l=2.6u
xoff_v GVCO en_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=2p pd=12u ps=12u
xleg_b gbuf_diode turn VCC VCC sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
* The buffer tail is 30.5 times this leg (12.1 mA at tt), which keeps the output at ss_hot near
* 1.5 dBm with the smaller cross tail below.
xdio_b gbuf_diode gbuf_diode VSS VSS sg13_lv_nmos w=19u l=0.3u ng=1 ad=5.13p as=5.13p pd=38.6u ps=38.6u
xrc_b gbuf_diode GBUF VSS rppd w=2u l=3.1u
xoff_b GBUF en_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=2p pd=12u ps=12u
xleg_x gcross_diode turn VCC VCC sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
* The cross tail is 10 times this leg (4.0 mA at ff_cold), about 15 % less than with a 20 um diode.
* At 4.5 mA the buffer's own mode on the VCO tank decayed only 0.98 a cycle at ff_cold, where the
* HBT gm is highest, and one mismatch sample grew.
xdio_x gcross_diode gcross_diode VSS VSS sg13_lv_nmos w=23u l=0.3u ng=1 ad=6.21p as=6.21p pd=46.6u ps=46.6u
xrc_x gcross_diode GCROSS VSS rppd w=1u l=3.8u
xoff_x GCROSS en_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2p as=2p pd=12u ps=12u

* TEST LEGS
* detector 50 uA (one finger of eight), divider 0.4 mA
* The legs are switched at their gates. A switch in series left the divider leg
* too little drain voltage at 1.425 V, and it gave under half its current.
xleg_d IDET test_gate VCC VCC sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.58p as=0.58p pd=5.5u ps=5.5u
xoff_d IDET test_off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xleg_div IDIV test_gate VCC VCC sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
xoff_div IDIV test_off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* both halves of the pass gate, or the gate line lags turn by 60 mV at ss_cold
xpass_p test_gate test_off turn VCC sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpass_n test_gate test_h turn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhold_en test_gate en_h VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhold_test test_gate test_h VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VBB REPLICA
* tail nodes near 0.42 V, one Nx 1 diode at about the pairs' current density
* The switches have their own inverter, quick to turn on and slow to turn off. In
* power-down the tails must stop before VBB and the tail nodes fall, or the
* still ringing tanks lift Vce past 1.6 V. At enable VBB must lead the tails: with
* both switches' 300 um of gate on a 4 um pull-down, VBB rose 1 ns after the VCO tail
* and the first swings reached 1.587 V at ff_cold.
xrep_p rep_off en_h VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrep_n rep_off en_h VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 ad=4p as=4p pd=20u ps=20u
xvbb_sw rep_top rep_off VCC VCC sg13_hv_pmos w=60u l=0.45u ng=12 ad=15p as=15p pd=84u ps=84u
xvbb_rt rep_top VBUF VSS rppd w=2u l=0.55u
* Buffer bases sit 0.11 to 0.15 V above VBB, which lifts the buffer tail and lowers its Vce
* (1.48 V at ff_cold, 1.51 V with a 0.1 V step). The two resistors together set VBB, so a
* larger step is taken from xvbb_rt.
xvbb_rs VBUF VBB VSS rppd w=4u l=3.9u
* power-down: VBB kept near 0.75 V, so the emitters float up and no HBT sees the full VCC
xvbb_hold VCC VBB VSS rhigh w=0.5u l=15u
xvbb_q VBB VBB rep_em VSS npn13G2 Nx=1
xvbb_rb rep_em VSS VSS rppd w=2u l=5u
* holds VBB against the base-feed kicks of both stages
xvbb_c VBB VSS cap_cmim w=10u l=10u

* VARACTOR GATE BIAS
* 0.82 VCC from a plain divider. A tap that follows Vbe sat near 0.91 V at ss_hot, where the
* gate's trough inverted the varactor above VTUNE 1.0 V and the tuning folded back.
* A VTUNE step kicks both gates the same way, so VVAR is kept stiff (0.2 kohm, 7.3 pF).
xvar_sw var_top rep_off VCC VCC sg13_hv_pmos w=240u l=0.45u ng=48 ad=60p as=60p pd=336u ps=336u
xvar_rt var_top VVAR VSS rppd w=4u l=3.3u
xvar_rb VVAR VSS VSS rppd w=4u l=18.65u
xvar_c VVAR VSS cap_cmim w=70u l=70u

* WIRE LOADS
xw_turn turn VSS cparasitic c=15f
xw_gv GVCO VSS cparasitic c=20f
xw_gb GBUF VSS cparasitic c=20f
xw_gx GCROSS VSS cparasitic c=20f
xw_vbb VBB VSS cparasitic c=25f
xw_vbuf VBUF VSS cparasitic c=10f
xw_ref IREF VSS cparasitic c=5f
xw_det IDET VSS cparasitic c=10f
xw_gate test_gate VSS cparasitic c=5f
xw_div IDIV VSS cparasitic c=20f
.ends bias
