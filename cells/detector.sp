.subckt detector INP INN DET DETREF IBIAS VCC VSS

* BIAS MIRROR
* 50 uA in, each leg mirrors 1:1; wide and long for low Vdsat and matching
xmdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u
xmbias nbiaslow IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u

* BASE BIAS
* 8 kohm x 50 uA puts the bases 0.4 V below VCC and tracks the supply.
* The diode keeps the mirror drain about one Vbe below the bias, so it matches the sinks and,
* with IBIAS pulled low, stays well below VCC across the thin gate oxide.
xrbias VCC nbias VSS rppd w=0.5u l=16u
xqbias nbias nbias nbiaslow VSS npn13G2 Nx=1
xcbias nbias VCC cap_cmim w=8u l=8u
xrbasep nbias basep VSS rppd w=0.5u l=4.5u   ; 2.5 kohm, well above the 190 ohm of the base node, and short for little end capacitance
xrbasen nbias basen VSS rppd w=0.5u l=4.5u
* The reference is built like the signal side, two followers at 25 uA each with their own
* base resistor, so DET - DETREF holds no Vt ln 2 with no drive.
xrbaserefp nbias baserefp VSS rppd w=0.5u l=4.5u
xrbaserefn nbias baserefn VSS rppd w=0.5u l=4.5u

* COUPLING
* 18.9 fF against about 6 fF at the base, 0.76 of the swing and 4.93 fF at INP at tt.
* The bottom plate faces the base, where its substrate load shows at INP only through
* the coupling cap.
xccp INP basep cap_cmim w=3.5u l=3.5u
xccn INN basen cap_cmim w=3.5u l=3.5u

* PEAK FOLLOWERS
xqp VCC basep DET VSS npn13G2 Nx=1   ; smallest device for the least base capacitance
xqn VCC basen DET VSS npn13G2 Nx=1
xqrefp VCC baserefp DETREF VSS npn13G2 Nx=1
xqrefn VCC baserefn DETREF VSS npn13G2 Nx=1

* HOLD AND SINKS
* 0.5 pF: DET follows a rising input with Vt/50 uA times the hold, 0.34 ns at 125 C,
* and droops 2.6 mV a cycle, so the followers still conduct only near the crest.
xchold DET VSS cap_cmim w=18.2u l=18.2u
xcholdref DETREF VSS cap_cmim w=18.2u l=18.2u
xmsink DET IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u
xmsinkref DETREF IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.5p as=3p pd=10.6u ps=21.2u

* WIRE LOADS
xwinp INP VSS cparasitic c=0.3f
xwinn INN VSS cparasitic c=0.3f
xwbasep basep VSS cparasitic c=0.2f
xwbasen basen VSS cparasitic c=0.2f
xwbaserefp baserefp VSS cparasitic c=0.2f
xwbaserefn baserefn VSS cparasitic c=0.2f
xwdet DET VSS cparasitic c=2f
xwdetref DETREF VSS cparasitic c=2f
xwbias nbias VSS cparasitic c=1f
xwbiaslow nbiaslow VSS cparasitic c=1f
xwibias IBIAS VSS cparasitic c=2f

* MIM BOTTOM PLATES
xbccp basep VSS cparasitic c=0.69f
xbccn basen VSS cparasitic c=0.69f
xbcbias VCC VSS cparasitic c=1.7f

.ends detector
