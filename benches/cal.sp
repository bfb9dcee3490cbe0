LUNET calibration in the dark
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp
.param iamb=0

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xclocks clk rst_n 0 lunet_clocks
xlogic clk rst_n comp track 0 0 c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off
vdd vdd 0 {vdd}
iamb 0 pd {iamb}

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(clk) v(rst_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* KLU and a 20 ns step limit in place of the 0.5 ns print step cut the CPU time
* of the extracted core by half, with the same figures to four digits. A charge
* tolerance of 30 fC in place of 10 fC saves about a fifth more with the residual
* within 0.001 mV. At 100 fC a marginal comparator decision at fs_hot went the other
* way, so the tolerance goes no higher. The run ends 50 ns after the residual window.
option klu chgtol=3e-14
tran 0.5n 2.25u 0 20n

* CALIBRATION TIME
let half = v(vdd)[0] / 2
meas tran t_release when v(rst_n)=half rise=1
meas tran t_done when v(done)=half rise=1
let time_us = (t_done - t_release) * 1e6
echo "time_us = $&time_us"

* RESIDUAL AND STEP
let vdiff = v(outp) - v(outn)
let window_start = t_done + 150e-9
let window_end = t_done + 350e-9
let before_start = t_done - 40e-9
let before_end = t_done - 5e-9
meas tran residual avg vdiff from=$&window_start to=$&window_end
meas tran before avg vdiff from=$&before_start to=$&before_end
let residual_mv = residual * 1e3
let step_mv = 2 * (before - residual) * 1e3
echo "residual_mv = $&residual_mv"
echo "step_mv = $&step_mv"

* FINAL CODE
let bits = (v(c5) gt half) * 32 + (v(c4) gt half) * 16 + (v(c3) gt half) * 8 + (v(c2) gt half) * 4 + (v(c1) gt half) * 2 + (v(c0) gt half)
let final_code = bits[length(bits) - 1]
echo "final_code = $&final_code"

* FIRST TRIAL TO ITS DECISION
meas tran t_trial when v(c5)=half rise=1
meas tran t_first_fall when v(clk)=half fall=1 from=$&t_trial
let second_fall = t_first_fall + 100e-9
let decision_ns = (second_fall - t_trial) * 1e9
echo "decision_ns = $&decision_ns"

* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
