LUNET channel following an ambient ramp with background re-trim
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp
.param drift=0.5u

xdut pd ibias clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xclocks clk rst_n 0 lunet_clocks
xlogic clk rst_n comp track c5 c4 c3 c2 c1 c0 round done guard overrange vdd 0 lunet_logic
vdd vdd 0 {vdd}

* AMBIENT
* 2.5 uA through calibration, then a ramp of {drift} over 6 us.
iamb 0 ambient pwl(0 2.5u 2.052u 2.5u 8.052u {2.5u + drift})
vamb ambient pd 0

* LIGHT
* A 1 us period from 2.052 us: a 400 ns slot and a 600 ns gap. The beam is blocked in the
* odd slots, so dark samples are read while the code moves.
ilight 0 light pwl(0 0
+ 2.052u 0 2.054u 1u 2.452u 1u 2.454u 0
+ 4.052u 0 4.054u 1u 4.452u 1u 4.454u 0
+ 6.052u 0 6.054u 1u 6.452u 1u 6.454u 0
+ 8.052u 0 8.054u 1u 8.452u 1u 8.454u 0)
vlight light pd 0

* TRACK
* The host's track is high through each gap, 2 ns after a rising edge, through 1 kOhm.
* The third gap ends after 300 ns, so its re-trim is cut short while test B is set.
vtrack track_source 0 pwl(0 0
+ 2.452u 0 2.453u {vdd} 3.052u {vdd} 3.053u 0
+ 3.452u 0 3.453u {vdd} 4.052u {vdd} 4.053u 0
+ 4.452u 0 4.453u {vdd} 4.752u {vdd} 4.753u 0
+ 5.452u 0 5.453u {vdd} 6.052u {vdd} 6.053u 0
+ 6.452u 0 6.453u {vdd} 7.052u {vdd} 7.053u 0
+ 7.452u 0 7.453u {vdd} 8.052u {vdd} 8.053u 0
+ 8.452u 0 8.453u {vdd} 9.052u {vdd} 9.053u 0)
rtrack track_source track 1k

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(comp) v(done) v(track) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vlight)
* KLU and a 20 ns step limit, as in the cal bench, where the 0.5 ns print step alone
* would limit the step.
option klu
tran 0.5n 9.5u 0 20n
let vdiff = v(outp) - v(outn)
let light = i(vlight)
let half = vecmax(v(clk)) / 2
let code = (v(c5) gt half) * 32 + (v(c4) gt half) * 16 + (v(c3) gt half) * 8 + (v(c2) gt half) * 4 + (v(c1) gt half) * 2 + (v(c0) gt half)
wrdata track.txt v(clk) v(comp) v(done) v(track) light vdiff code
rusage totcputime
.endc
.end
