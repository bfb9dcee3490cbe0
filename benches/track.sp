LUNET channel following an ambient ramp with background re-trim
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp
.param drift=0.5u

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xclocks clk rst_n 0 lunet_clocks
xlogic clk rst_n comp track 0 0 c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vdd vdd 0 {vdd}

* AMBIENT
* 2.5 uA through calibration, then a ramp of {drift} over 6 us.
iamb 0 ambient pwl(0 2.5u 1.952u 2.5u 7.952u {2.5u + drift})
vamb ambient pd 0

* LIGHT
* A 1 us period from 1.952 us: a 400 ns slot and a 600 ns gap. The beam is blocked in the
* odd slots and the last, so dark samples are read while the code moves and after the ramp.
ilight 0 light pwl(0 0
+ 1.952u 0 1.954u 1u 2.352u 1u 2.354u 0
+ 3.952u 0 3.954u 1u 4.352u 1u 4.354u 0
+ 5.952u 0 5.954u 1u 6.352u 1u 6.354u 0)
vlight light pd 0

* TRACK
* The host's track is high through each gap, 2 ns after a rising edge, through 1 kOhm.
* The third gap ends after 300 ns, so its re-trim is cut short while test B is set.
vtrack track_source 0 pwl(0 0
+ 2.352u 0 2.353u {vdd} 2.952u {vdd} 2.953u 0
+ 3.352u 0 3.353u {vdd} 3.952u {vdd} 3.953u 0
+ 4.352u 0 4.353u {vdd} 4.652u {vdd} 4.653u 0
+ 5.352u 0 5.353u {vdd} 5.952u {vdd} 5.953u 0
+ 6.352u 0 6.353u {vdd} 6.952u {vdd} 6.953u 0
+ 7.352u 0 7.353u {vdd} 7.952u {vdd} 7.953u 0)
rtrack track_source track 1k

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(comp) v(done) v(track) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vlight)
* KLU, a 20 ns step limit and a 30 fC charge tolerance, as in the cal bench, where
* the 0.5 ns print step alone would limit the step.
option klu chgtol=3e-14
tran 0.5n 8.35u 0 20n
let vdiff = v(outp) - v(outn)
let light = i(vlight)
let half = vecmax(v(clk)) / 2
let code = (v(c5) gt half) * 32 + (v(c4) gt half) * 16 + (v(c3) gt half) * 8 + (v(c2) gt half) * 4 + (v(c1) gt half) * 2 + (v(c0) gt half)
wrdata track.txt v(clk) v(comp) v(done) v(track) light vdiff code
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
