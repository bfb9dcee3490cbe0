Calibration logic and DAC against a bench model of the channel
.param iamb=4e-6 vref=0.85
.include benches/lunet_logic.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ibn 2.88u

* CLOCK AND RESET
* Rising edges at 50 ns + k x 100 ns, reset released halfway between two of them.
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

* CHANNEL MODEL
* The TIA inputs are held at vref, and the net current into them decides comp.
vsig sig 0 {vref}
vdum dum 0 {vref}
iamb 0 sig {iamb}
xdac sig dum code5 code4 code3 code2 code1 code0 round ibn vdd 0 lunet_dac
xlogic clk rst_n comp track 0 0 code5 code4 code3 code2 code1 code0 round done guard overrange pass fault enable vdd 0 lunet_logic
vtrack track 0 0  ; re-trim off

* BENCH COMPARATOR
* Light (more current into sig than into dum) reads 1, decided on the falling clock edge.
blight light 0 v=1e6*(i(vsig)-i(vdum))
alight [light] [light_d] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=100p fall_delay=100p)
aclock [clk] [clk_d] clock_level
.model clock_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ainvert clk_d clk_n invert
.model invert d_inverter(rise_delay=100p fall_delay=100p)
adecide light_d clk_n zero zero comp_d comp_nd decide
.model decide d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
azero zero tie_low
.model tie_low d_pulldown
acomp [comp_d] [comp] comp_level
.model comp_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* Gear integration, because trapezoidal ringing in the source currents can flip a decision.
.option method=gear

.control
set num_threads=1
save vdd clk rst_n done code5 code4 code3 code2 code1 code0 round
tran 1n 2.4u
let half = v(vdd)[0] / 2
meas tran release when v(rst_n)=$&half rise=1
meas tran finish when v(done)=$&half rise=1
let time_us = (finish - release) * 1e6
echo "time_us = $&time_us"
let final_code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  let level = v($bit)[length(time) - 1]
  if level > half
    let final_code = final_code + weight
  end
  let weight = weight / 2
end
let final_round = v(round)[length(time) - 1] / v(done)[length(time) - 1]
echo "final_code = $&final_code"
echo "final_round = $&final_round"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
