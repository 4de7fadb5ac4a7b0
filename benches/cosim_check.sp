Test counter through the d_cosim wrapper, 300 MHz over one 40 MHz period

.include $ROOT/benches/logic.inc

* SUPPLIES AND STIMULUS
* START at 4 ns and the first REF rise at 9 ns, as in the whole-circuit run.
* The second START at 50 ns must clear the result at once.
vddl vddl 0 1.2
vss vss 0 0
vclk clk 0 pulse(0 1.2 0.5n 20p 20p 1.64667n 3.33333n)
vref ref 0 pulse(0 1.2 9n 20p 20p 12.48n 25n)
vstart start 0 pwl(0 0 4n 0 4.02n 1.2 6n 1.2 6.02n 0
+ 50n 0 50.02n 1.2 55n 1.2 55.02n 0)
vperiods periods 0 0
ven en 0 1.2

xlogic clk ref start periods en
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13
+ flag done vddl vss logic

* COUNT AS ONE NUMBER
btotal total 0 v = (v(count0) > 0.6) + 2 * (v(count1) > 0.6) + 4 * (v(count2) > 0.6)
+ + 8 * (v(count3) > 0.6) + 16 * (v(count4) > 0.6) + 32 * (v(count5) > 0.6)
+ + 64 * (v(count6) > 0.6) + 128 * (v(count7) > 0.6) + 256 * (v(count8) > 0.6)
+ + 512 * (v(count9) > 0.6) + 1024 * (v(count10) > 0.6) + 2048 * (v(count11) > 0.6)
+ + 4096 * (v(count12) > 0.6) + 8192 * (v(count13) > 0.6)

.tran 5p 100n

* FIRST COUNT, FINAL BY 46 NS
.meas tran count find v(total) at=45.5n
.meas tran done_v find v(done) at=45.5n
.meas tran flag_v find v(flag) at=45.5n
.meas tran early_v find v(done) at=30n
.meas tran done_at when v(done)=0.6 rise=1
.meas tran done param='done_v > 0.6'
.meas tran flag param='flag_v > 0.6'
.meas tran done_early param='early_v > 0.6'
.meas tran done_ns param='done_at * 1e9'

* SECOND START CLEARS AT ONCE, THEN COUNTS AGAIN
.meas tran count_cleared find v(total) at=50.5n
.meas tran cleared_v find v(done) at=50.5n
.meas tran count_again find v(total) at=99n
.meas tran again_v find v(done) at=99n
.meas tran done_cleared param='cleared_v > 0.6'
.meas tran done_again param='again_v > 0.6'

.end
