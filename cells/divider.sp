* MIRROR UNITS
* A sink unit is 20/0.45 um in four fingers, 0.18 mA near 0.86 V on the bias line at tt.
* A source unit is 8/0.45 um in two fingers, 80 uA near 1.1 V source-gate at tt. Each
* mirror below is one device of whole units, so the ratios are exact finger counts.

* CML LATCH
* transparent while ckp is high
.subckt divider_latch dp dn ckp ckn qp qn tail vdiv vss nxc=1 nxd=1 rw=1u rl=1u cw=3f
xrp vdiv qp vss rppd w={rw} l={rl}
xrn vdiv qn vss rppd w={rw} l={rl}

* DATA AND HOLD
xd1 qn dp ed vss npn13G2 Nx={nxd}
xd2 qp dn ed vss npn13G2 Nx={nxd}
xh1 qn qp eh vss npn13G2 Nx={nxd}
xh2 qp qn eh vss npn13G2 Nx={nxd}

* CLOCK
xc1 ed ckp tail vss npn13G2 Nx={nxc}
xc2 eh ckn tail vss npn13G2 Nx={nxc}

* WIRING
xwp qp vss cparasitic c={cw}
xwn qn vss cparasitic c={cw}
xwe ed vss cparasitic c=1f
xwh eh vss cparasitic c=1f
.ends divider_latch

* INPUT STAGE
* bias input, followers and the first stage, all that loads the buffer output
.subckt divider_input INP INN CK2P CK2N LINE IBIAS VDIV VSS
* BIAS INPUT
* The pin takes an lv diode near 0.5 V rather than the 0.9 V hv diode of the sinks, so the bias
* block's lv leg keeps about as much drain voltage as its own reference diode at 1.425 V VCC.
xpin IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
xcopy copy IBIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.6p as=4.6p pd=26u ps=26u
xpinw IBIAS VSS cparasitic c=10f
* The cascode holds the lv copy drain under about 1 V. Without it the drain sits near 2.1 V whenever
* the bias is off, because the hv pmos diode above it then floats up to VDIV.
xcas pgate cgate copy VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=9.6p pd=24u ps=36u
xrcast VDIV cgate VSS rppd w=0.5u l=32u
xrcasb cgate VSS VSS rppd w=0.5u l=40u  ; 1.39 V at tt
xcgw cgate VSS cparasitic c=5f

* VDIV MIRROR
xp_pgate pgate pgate VDIV VDIV sg13_hv_pmos w=40u l=0.45u ng=10 ad=10p as=10p pd=60u ps=60u  ; 5 units
xpgw pgate VSS cparasitic c=5f
* 2.8 times the pin current into the line, so the sink gates charge within about 8 ns of EN at ss_hot
xp_line LINE pgate VDIV VDIV sg13_hv_pmos w=112u l=0.45u ng=28 ad=28p as=28p pd=168u ps=168u  ; 14 units

* SINK LINE
* 1.1 mA diode, six mirror units
xk_line LINE LINE VSS VSS sg13_hv_nmos w=120u l=0.45u ng=24 ad=28.8p as=43.2p pd=72u ps=108u  ; 6 units
xbw LINE VSS cparasitic c=60f  ; line across the block

* INPUT FOLLOWERS
* 27 fF couplings, so INP sees about 8.6 fF at 38.5 GHz with its wiring
xcp INP bp cap_cmim w=4.2u l=4.2u
xcn INN bn cap_cmim w=4.2u l=4.2u
xcpw bp VSS cparasitic c=0.8f  ; MIM bottom plate
xcnw bn VSS cparasitic c=0.8f
xinw INP VSS cparasitic c=1.5f
xinwn INN VSS cparasitic c=1.5f
xbpw bp VSS cparasitic c=2f
xbnw bn VSS cparasitic c=2f
* bases held at VDIV, the follower then sits where the CML outputs do
xrbp VDIV bp VSS rppd w=0.5u l=3.5u
xrbn VDIV bn VSS rppd w=0.5u l=3.5u
* 3 mA each, enough to slew 0.2 V into 60 fF at 41 GHz
xfp VDIV bp ck1p VSS npn13G2 Nx=2
xfn VDIV bn ck1n VSS npn13G2 Nx=2
xck1pw ck1p VSS cparasitic c=15f  ; route to stage 1
xck1nw ck1n VSS cparasitic c=15f
xrip ck1p ks1p VSS rppd w=4u l=2.82u  ; 0.6 V drop
xk_ks1p ks1p LINE VSS VSS sg13_hv_nmos w=300u l=0.45u ng=60 ad=72p as=108p pd=180u ps=270u  ; 15 units
xrin ck1n ks1n VSS rppd w=4u l=2.82u  ; 0.6 V drop
xk_ks1n ks1n LINE VSS VSS sg13_hv_nmos w=300u l=0.45u ng=60 ad=72p as=108p pd=180u ps=270u  ; 15 units

* STAGE 1
* sinks hang behind rppd drops on every follower, so that their drain junctions stay off the clock lines
* 2.2 mA latches, 0.23 V swing, 1.0 mA shifters
xm1 s1n s1p ck1p ck1n m1p m1n tm1 VDIV VSS divider_latch nxc=2 nxd=2 rw=4.0u rl=1.4u cw=4f
xs1 m1p m1n ck1n ck1p s1p s1n ts1 VDIV VSS divider_latch nxc=2 nxd=2 rw=4.0u rl=1.4u cw=4f
xk_tm1 tm1 LINE VSS VSS sg13_hv_nmos w=240u l=0.45u ng=48 ad=57.6p as=86.4p pd=144u ps=216u  ; 12 units
xk_ts1 ts1 LINE VSS VSS sg13_hv_nmos w=240u l=0.45u ng=48 ad=57.6p as=86.4p pd=144u ps=216u  ; 12 units
xf1p VDIV s1p CK2P VSS npn13G2 Nx=1
xf1n VDIV s1n CK2N VSS npn13G2 Nx=1
xck2pw CK2P VSS cparasitic c=6f
xck2nw CK2N VSS cparasitic c=6f
xrf1p CK2P ks2p VSS rppd w=2u l=2.82u  ; 0.4 V drop
xk_ks2p ks2p LINE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=36p pd=60u ps=90u  ; 5 units
xrf1n CK2N ks2n VSS rppd w=2u l=2.82u  ; 0.4 V drop
xk_ks2n ks2n LINE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=36p pd=60u ps=90u  ; 5 units
.ends divider_input

* LATER STAGES
.subckt divider_stages CK2P CK2N OUTP OUTN LINE VDIV VSS
* STAGE 2
* 1.4 mA latches, 0.29 V swing, 0.8 mA shifters
xm2 s2n s2p CK2P CK2N m2p m2n tm2 VDIV VSS divider_latch nxc=1 nxd=1 rw=2.0u rl=1.3u cw=3f
xs2 m2p m2n CK2N CK2P s2p s2n ts2 VDIV VSS divider_latch nxc=1 nxd=1 rw=2.0u rl=1.3u cw=3f
xk_tm2 tm2 LINE VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32 ad=38.4p as=57.6p pd=96u ps=144u  ; 8 units
xk_ts2 ts2 LINE VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32 ad=38.4p as=57.6p pd=96u ps=144u  ; 8 units
xf2p VDIV s2p ck3p VSS npn13G2 Nx=1
xf2n VDIV s2n ck3n VSS npn13G2 Nx=1
xck3pw ck3p VSS cparasitic c=5f
xck3nw ck3n VSS cparasitic c=5f
xrf2p ck3p ks3p VSS rppd w=2u l=3.59u  ; 0.4 V drop
xk_ks3p ks3p LINE VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=19.2p as=28.8p pd=48u ps=72u  ; 4 units
xrf2n ck3n ks3n VSS rppd w=2u l=3.59u  ; 0.4 V drop
xk_ks3n ks3n LINE VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16 ad=19.2p as=28.8p pd=48u ps=72u  ; 4 units

* STAGE 3
* 0.9 mA latches, 0.29 V swing, 0.4 mA shifters
xm3 s3n s3p ck3p ck3n m3p m3n tm3 VDIV VSS divider_latch nxc=1 nxd=1 rw=1.0u rl=1.0u cw=3f
xs3 m3p m3n ck3n ck3p s3p s3n ts3 VDIV VSS divider_latch nxc=1 nxd=1 rw=1.0u rl=1.0u cw=3f
xk_tm3 tm3 LINE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=36p pd=60u ps=90u  ; 5 units
xk_ts3 ts3 LINE VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20 ad=24p as=36p pd=60u ps=90u  ; 5 units
xf3p VDIV s3p ck4p VSS npn13G2 Nx=1
xf3n VDIV s3n ck4n VSS npn13G2 Nx=1
xck4pw ck4p VSS cparasitic c=4f
xck4nw ck4n VSS cparasitic c=4f
xrf3p ck4p ks4p VSS rppd w=1u l=3.59u  ; 0.4 V drop
xk_ks4p ks4p LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xrf3n ck4n ks4n VSS rppd w=1u l=3.59u  ; 0.4 V drop
xk_ks4n ks4n LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units

* STAGE 4
* 0.36 mA latches, 0.32 V swing, 0.2 mA shifters
xm4 s4n s4p ck4p ck4n m4p m4n tm4 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xs4 m4p m4n ck4n ck4p s4p s4n ts4 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xk_tm4 tm4 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xk_ts4 ts4 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xf4p VDIV s4p ck5p VSS npn13G2 Nx=1
xf4n VDIV s4n ck5n VSS npn13G2 Nx=1
xck5pw ck5p VSS cparasitic c=4f
xck5nw ck5n VSS cparasitic c=4f
xrf4p ck5p ks5p VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks5p ks5p LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit
xrf4n ck5n ks5n VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks5n ks5n LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit

* STAGE 5
* 0.36 mA latches, 0.32 V swing, 0.2 mA shifters
xm5 s5n s5p ck5p ck5n m5p m5n tm5 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xs5 m5p m5n ck5n ck5p s5p s5n ts5 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xk_tm5 tm5 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xk_ts5 ts5 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xf5p VDIV s5p ck6p VSS npn13G2 Nx=1
xf5n VDIV s5n ck6n VSS npn13G2 Nx=1
xck6pw ck6p VSS cparasitic c=4f
xck6nw ck6n VSS cparasitic c=4f
xrf5p ck6p ks6p VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks6p ks6p LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit
xrf5n ck6n ks6n VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks6n ks6n LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit

* STAGE 6
* 0.36 mA latches, 0.32 V swing, 0.2 mA shifters
xm6 s6n s6p ck6p ck6n m6p m6n tm6 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xs6 m6p m6n ck6n ck6p s6p s6n ts6 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.5u cw=3f
xk_tm6 tm6 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xk_ts6 ts6 LINE VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=9.6p as=14.4p pd=24u ps=36u  ; 2 units
xf6p VDIV s6p ck7p VSS npn13G2 Nx=1
xf6n VDIV s6n ck7n VSS npn13G2 Nx=1
xck7pw ck7p VSS cparasitic c=4f
xck7nw ck7n VSS cparasitic c=4f
xrf6p ck7p ks7p VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks7p ks7p LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit
xrf6n ck7n ks7n VSS rppd w=0.5u l=3.59u  ; 0.4 V drop
xk_ks7n ks7n LINE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 ad=4.8p as=7.2p pd=12u ps=18u  ; 1 unit

* STAGE 7
* 0.54 mA latches, 0.35 V swing
xm7 OUTN OUTP ck7p ck7n m7p m7n tm7 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.0u cw=3f
xs7 m7p m7n ck7n ck7p OUTP OUTN ts7 VDIV VSS divider_latch nxc=1 nxd=1 rw=0.5u rl=1.0u cw=3f
xk_tm7 tm7 LINE VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 ad=14.4p as=21.6p pd=36u ps=54u  ; 3 units
xk_ts7 ts7 LINE VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 ad=14.4p as=21.6p pd=36u ps=54u  ; 3 units
.ends divider_stages

.subckt divider INP INN OUTP OUTN IBIAS VDIV VSS
xinput INP INN ck2p ck2n line IBIAS VDIV VSS divider_input
xstages ck2p ck2n OUTP OUTN line VDIV VSS divider_stages
.ends divider
