LUNET channel through calibration, sleep, wake, a self-test, a pulse and a dark slot
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xlogic clk rst_n comp track test sleep c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off
vdd vdd 0 {vdd}

* CLOCK AND RESET
* The clock of lunet_clocks, held low from 1.92 to 4.02 us. The gate moves only while the
* clock is low, so no short pulse reaches the logic. Reset is released at 0.1 us, and done
* rises at 1.65 us.
vfree free 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vgate gate 0 pwl(0 1 1.92u 1 1.921u 0 4.02u 0 4.021u 1)
bclock clock 0 v = v(free) * v(gate)
rclk clock clk 1k
vrst reset 0 pwl(0 0 0.1u 0 0.101u {vdd})
rrst reset rst_n 1k

* SLEEP
* Raised after the rising edge at 1.65 us, so the logic sleeps from 1.75 us, and the clock
* stops after the second edge. The host restarts the clock and drops sleep after its first
* rising edge, at 4.05 us.
vsleep sleep_source 0 pwl(0 0 1.652u 0 1.653u {vdd} 4.052u {vdd} 4.053u 0)
rsleep sleep_source sleep 1k

* SELF-TEST
* One 600 ns gap with the light off, 400 ns after done. Steps L and D are registered on the
* rising edges at 7.55 and 7.75 us when done rises at 6.85 us.
vtest test_source 0 pwl(0 0 7.252u 0 7.253u {vdd} 7.852u {vdd} 7.853u 0)
rtest test_source test 1k

* AMBIENT
* 2.7 uA, stopped from 2.5 us until the clock restarts. In sleep the photocurrent lifts pd above
* vdd and returns into vdd through the op-amp, which hides the standby current, and the charge
* left on pd keeps returning for about 0.6 us after the source stops.
iamb 0 ambient pwl(0 2.7u 2.5u 2.7u 2.51u 0 4.03u 0 4.04u 2.7u)
vamb ambient pd 0

* LIGHT
* Dark from done to the test, then a 1 uA pulse of 400 ns a cycle after the test gap. The run
* ends once the first dark decision after the pulse that the host reads is registered.
ilight 0 light pwl(0 0 7.952u 0 7.954u 1u 8.352u 1u 8.354u 0)
vlight light pd 0

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(comp) v(done) v(sleep) v(test) v(track) v(pass) v(fault) v(enable)
+ v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(round) i(vdd) i(vlight)
* KLU, a 20 ns step limit and a 30 fC charge tolerance, as in the cal bench.
option klu chgtol=3e-14
tran 0.5n 8.56u 0 20n

* STANDBY
* The last 0.5 us of the sleep with the clock held low
meas tran supply avg i(vdd) from=3.52u to=4.02u
let standby_ua = -supply * 1e6
echo "standby_ua = $&standby_ua"

* WAKE
let half = vecmax(v(clk)) / 2
meas tran t_wake when v(sleep)=half fall=1
meas tran t_done when v(done)=half rise=2
let wake_us = (t_done - t_wake) * 1e6
echo "wake_us = $&wake_us"
let vdiff = v(outp) - v(outn)
let window_start = t_done + 150e-9
let window_end = t_done + 350e-9
meas tran wake_residual avg vdiff from=$&window_start to=$&window_end
let wake_residual_mv = wake_residual * 1e3
echo "wake_residual_mv = $&wake_residual_mv"

* RECORD
let light = i(vlight)
let code = (v(c5) gt half) * 32 + (v(c4) gt half) * 16 + (v(c3) gt half) * 8 + (v(c2) gt half) * 4 + (v(c1) gt half) * 2 + (v(c0) gt half)
wrdata modes.txt v(clk) v(comp) v(done) v(test) v(pass) v(fault) light vdiff code v(enable) v(round)
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
