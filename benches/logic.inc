.subckt logic clk ref start periods en
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13
+ flag done vddl vss

* INPUT SCHMITT TRIGGERS
* Each input is split into a bridge that fires above 0.96 V and one that fires
* below 0.48 V, and an SR latch holds the level in between. A plain adc_bridge
* with those two thresholds passes an unknown state in mid-edge, and Icarus
* takes 0-x-1 as two rising edges, which doubles every clock.
aabove [%vd(clk vss) %vd(ref vss) %vd(start vss) %vd(periods vss) %vd(en vss)
+ %vd(power_on vss)]
+ [clk_above ref_above start_above periods_above en_above power_on_reset] logic_above
abelow [%vd(vss clk) %vd(vss ref) %vd(vss start) %vd(vss periods) %vd(vss en)]
+ [clk_below ref_below start_below periods_below en_below] logic_below
.model logic_above adc_bridge(in_low=0.96 in_high=0.96 rise_delay=10p fall_delay=10p)
.model logic_below adc_bridge(in_low=-0.48 in_high=-0.48 rise_delay=10p fall_delay=10p)

* Icarus misses a reset that is already asserted when its processes start, so
* the RTL sees EN low for the first 100 ps whatever the pin does.
vpower_on power_on vss pwl(0 1.2 100p 1.2 110p 0)

apass latch_enable logic_tie
.model logic_tie d_pullup(load=1f)

aclk clk_above clk_below latch_enable null null d_clk null logic_schmitt
aref ref_above ref_below latch_enable null null d_ref null logic_schmitt
astart start_above start_below latch_enable null null d_start null logic_schmitt
aperiods periods_above periods_below latch_enable null null d_periods null logic_schmitt
aen en_above en_below latch_enable null power_on_reset d_en null logic_schmitt
.model logic_schmitt d_srlatch(sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=1p fall_delay=1p ic=0)

* COUNTER RTL IN ICARUS
* Inputs and outputs follow the module's port order, vectors MSB first.
adut [d_clk d_ref d_start d_periods d_en]
+ [d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7
+ d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_flag d_done]
+ logic_rtl
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/counter.vvp"] delay=10p)

* OUTPUT BRIDGES
aout [d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6
+ d_count7 d_count8 d_count9 d_count10 d_count11 d_count12 d_count13 d_flag d_done]
+ [%vd(count0 vss) %vd(count1 vss) %vd(count2 vss) %vd(count3 vss)
+ %vd(count4 vss) %vd(count5 vss) %vd(count6 vss) %vd(count7 vss)
+ %vd(count8 vss) %vd(count9 vss) %vd(count10 vss) %vd(count11 vss)
+ %vd(count12 vss) %vd(count13 vss) %vd(flag vss) %vd(done vss)] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)
.ends logic
