.subckt converter INP INN OUT EN TEST VDDL VCC VSS

* ENABLE
* dis is high while EN or TEST is low, on is its inverse
xnae dis EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xnat dis TEST VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xnbe dis EN nand VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xnbt nand TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xonp on dis VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xonn on dis VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* BIAS
* 0.1 mA reference. The gate bias is tapped 0.24 V above the diode to leave the tail sink some headroom.
xhead ref dis VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrtop ref vg VSS rppd w=1u l=14u
xrbot vg diode VSS rppd w=1u l=9.8u
xdiode diode diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xdoff diode dis VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* About 100 kohm bleed. With VDDL down the diode is off, and without this path the coupling caps
* leave the input gates charged for microseconds once VDIV has come up.
xbleed diode VSS VSS rhigh w=0.5u l=34u
xvgw vg VSS cparasitic c=5f

* INPUT COUPLING
* 100 fF and 20 kohm pass 300 MHz and hold the gates at 0.77 V
xcp INP gp cap_cmim w=8.2u l=8.2u
xcn INN gn cap_cmim w=8.2u l=8.2u
xcpb gp VSS cparasitic c=1.8f  ; MIM bottom plate
xcnb gn VSS cparasitic c=1.8f
xrbp vg gp VSS rppd w=0.5u l=38.6u
xrbn vg gn VSS rppd w=0.5u l=38.6u
xinpw INP VSS cparasitic c=4f
xinnw INN VSS cparasitic c=4f

* GATE HOLD
* With VDDL down and VCC up the hv clamps below hold the gates at VSS. With both down the pmos
* clamps stop the gates about one threshold above VSS, and the bleed on the diode takes them the
* rest of the way once VDIV has settled.
xgpn gp dis VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xgnn gn dis VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xgpp VSS on gp VDDL sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xgnp VSS on gn VDDL sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
* Holds the on node near VSS while VDDL is down. Left alone it follows the gates up (0.33 V at
* ss_cold) and lifts the pmos clamp level by as much.
xonc on VSS cap_cmim w=5u l=5u

* VDDL DOWN DETECTOR
* Powered from VCC. A detector on VDIV would wake only near 1 V of VDIV, and the coupling caps take
* the gates past 0.1 V at 0.13 V of VDIV.
xdown_p down VDDL VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; off with VDDL up, 0.3 V below VCC
xdown_n down VDDL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VCC CLAMPS
* about 25 uA of coupling current in a 10 ns VDIV ramp, 0.04 V on the gates at ss_hot
xhold_p gp down VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xhold_n gn down VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* PAIR
xm1 d1 gp tail VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xm2 d2 gn tail VSS sg13_lv_nmos w=6u l=0.3u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
* 0.3 mA tail at tt, four copies of the diode
xt1 tail diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xt2 tail diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xt3 tail diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xt4 tail diode VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* about 100 kohm: the gates' channel charge would otherwise leave the tail below VSS in power-down
xtbleed tail VSS VSS rhigh w=0.5u l=34u
xm3 d1 d1 VDDL VDDL sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
xm4 d2 d1 VDDL VDDL sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.9p as=1.8p pd=6.6u ps=13.2u
* parks the amplifier output low so the inverters draw nothing when disabled
xd2off d2 dis VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xd1w d1 VSS cparasitic c=2f
xd2w d2 VSS cparasitic c=2f

* OUTPUT
xi1p o1 d2 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi1n o1 d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* drives the counter clock pins and the DIVOUT route, about 60 fF
xi2p OUT o1 VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xi2n OUT o1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xo1w o1 VSS cparasitic c=2f
.ends converter
