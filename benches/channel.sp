LUNET channel calibrating at 2.5 uA and reading a pulse train
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xclocks clk rst_n 0 lunet_clocks
xlogic clk rst_n comp track 0 0 c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off
vdd vdd 0 {vdd}
iamb 0 pd 2.5u

* LIGHT
* Four 1 uA pulses of 400 ns, 1 us apart, then a slow ramp to 0.6 uA that finds the threshold.
* The run stops at 7.4 us and 0.51 uA, past the first light read at every corner.
ilight 0 light pwl(0 0
+ 2.02u 0 2.022u 1u 2.42u 1u 2.422u 0
+ 3.02u 0 3.022u 1u 3.42u 1u 3.422u 0
+ 4.02u 0 4.022u 1u 4.42u 1u 4.422u 0
+ 5.02u 0 5.022u 1u 5.42u 1u 5.422u 0
+ 5.7u 0 7.7u 0.6u)
vlight light pd 0

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(comp) v(done) i(vlight)
* KLU, a 20 ns step limit and a 30 fC charge tolerance, as in the cal bench, where
* the 0.5 ns print step alone would limit the step.
option klu chgtol=3e-14
tran 0.5n 7.4u 0 20n
let vdiff = v(outp) - v(outn)
let light = i(vlight)
wrdata channel.txt v(clk) v(comp) v(done) light vdiff
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
