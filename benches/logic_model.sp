erdilb_lo clocking the test counter at one frequency over 256 periods of a 10 MHz reference
.param ghz=38.05
* measure.logic_model sets the frequency, every time and the step

* SUPPLY
vlogic vddl 0 {vlogic}

* TUNING CURVE
* One straight line in every band code, 37.5 GHz at 0 V to 39.9 GHz at 1.2 V, so that VTUNE
* (ghz - 37.5) / 2 V puts the model at exactly ghz. The RF output is off and DIVOUT alone runs.
.param fzero=37.5e9 slope=2e9
.model lo_line erdilb_lo points=2 rf=0
+ v0_0=0 v0_1=1.2 f0_0={fzero} f0_1={fzero+1.2*slope} a0_0=0.5 a0_1=0.5
+ v1_0=0 v1_1=1.2 f1_0={fzero} f1_1={fzero+1.2*slope} a1_0=0.5 a1_1=0.5
+ v2_0=0 v2_1=1.2 f2_0={fzero} f2_1={fzero+1.2*slope} a2_0=0.5 a2_1=0.5
+ v3_0=0 v3_1=1.2 f3_0={fzero} f3_1={fzero+1.2*slope} a3_0=0.5 a3_1=0.5
vtune vtune 0 {(ghz*1e9-fzero)/slope}

* CONTROL INPUTS
* CMOS drivers modelled as 50 ps edges behind 200 ohm, band code 2 as on the whole circuit
ven en_src 0 pwl(0 0 {enable} 0 {enable+50p} {vlogic})
ren en_src en 200
vband1 band1_src 0 {vlogic}
rband1 band1_src band1 200

* TEST INPUTS
* START before the first REF rise, PERIODS high for 256 REF periods
vref ref_src 0 pulse(0 {vlogic} {ref_first} 50p 50p {ref_period/2-50p} {ref_period})
rref ref_src ref 200
vstart start_src 0 pwl(0 0 {start} 0 {start+50p} {vlogic} {start+2n} {vlogic} {start+2.05n} 0)
rstart start_src start 200
vperiods periods_src 0 {vlogic}
rperiods periods_src periods 200

* MODEL AND COUNTER
.include logic.inc
nlo vtune 0 band1 en vddl 0 outp outn divout lo_line
xlogic divout ref start periods en count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 flag done vddl 0 logic

* The model bounds its own step by DIVOUT's period. The output step only sets the grid on
* which measure.logic_model reads the counter.
.tran {step} {stop}
.end
