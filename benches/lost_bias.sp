LUNET self-test after the bias reference is lost
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
* The reference stops 150 ns after done at 1.65 us.
xfixture pd ibias outp outn 0 lunet_fixture iref_stop=1.8u
xclocks clk rst_n 0 lunet_clocks release=0.1u
xlogic clk rst_n comp track test sleep c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off
vsleep sleep 0 0
vdd vdd 0 {vdd}
iamb 0 pd 2.5u

* SELF-TEST
* One 600 ns gap, 0.55 us after the reference stops
vtest test_source 0 pwl(0 0 2.352u 0 2.353u {vdd} 2.952u {vdd} 2.953u 0)
rtest test_source test 1k

.control
set num_threads=1
save v(clk) v(comp) v(done) v(test) v(pass) v(fault) v(outp) v(outn)
option klu chgtol=3e-14
tran 0.5n 2.9u 0 20n
let half = vecmax(v(clk)) / 2
let last = length(v(clk)) - 1
let fault = v(fault)[last] gt half
let pass = v(pass)[last] gt half
echo "fault = $&fault"
echo "pass = $&pass"
* Steps L and D as registered at 2.65 and 2.85 us
meas tran light_step find v(comp) at=2.649u
meas tran dark_step find v(comp) at=2.849u
let light_read = light_step gt half
let dark_read = dark_step gt half
echo "light_read = $&light_read"
echo "dark_read = $&dark_read"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
