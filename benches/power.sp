LUNET supply power with the clock running
.include circuits/lunet_afe.spice
.include benches/fixture.sp
.include benches/lunet_logic.sp

xdut pd ibias enable clk c5 c4 c3 c2 c1 c0 round guard outp outn comp vdd 0 lunet_afe
xfixture pd ibias outp outn 0 lunet_fixture
xclocks clk rst_n 0 lunet_clocks
xlogic clk rst_n comp track 0 0 c5 c4 c3 c2 c1 c0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off
vdd vdd 0 {vdd}

.control
set num_threads=1
save i(vdd) v(vdd)
* KLU, a 20 ns step limit and a 30 fC charge tolerance, as in the cal bench, where
* the 0.5 ns print step alone would limit the step.
option klu chgtol=3e-14
tran 0.5n 2.2u 0 20n
* Two clock periods after calibration, so the latch and the logic buffers count.
meas tran supply avg i(vdd) from=2.0u to=2.2u
let p_mw = -supply * v(vdd)[0] * 1e3
echo "p_mw = $&p_mw"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
