LUNET bias operating point
xbias ibias enable vref op_p op_n post buf comp dac vdd 0 lunet_bias
vdd vdd 0 {vdd}
iref 0 ibias 10u
venable enable 0 dc {vdd} pulse(0 {vdd} 20n 1n 1n 10u 20u)

* LOADS
* Each output is held where the channel holds it at tt.
vop_p op_p 0 0.72
vop_n op_n 0 0.72
vpost post 0 0.83
vbuf buf 0 0.75
vcomp vdd comp 1.17
vdac dac 0 1.16

.control
set num_threads=1
op
let i_op_p_ua = i(vop_p) * 1e6
let i_op_n_ua = i(vop_n) * 1e6
let i_post_ua = i(vpost) * 1e6
let i_buf_ua = i(vbuf) * 1e6
let i_comp_ua = i(vcomp) * 1e6
let i_dac_ua = i(vdac) * 1e6
let vref_v = v(vref)
let pbias_vsg_v = v(vdd) - v(xbias.pbias)
echo "i_op_p_ua = $&i_op_p_ua"
echo "i_op_n_ua = $&i_op_n_ua"
echo "i_post_ua = $&i_post_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_comp_ua = $&i_comp_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "vref_v = $&vref_v"
echo "pbias_vsg_v = $&pbias_vsg_v"
set op_p = $&i_op_p_ua op_n = $&i_op_n_ua post = $&i_post_ua buf = $&i_buf_ua comp = $&i_comp_ua dac = $&i_dac_ua vref = $&vref_v

* SLEEP
* Each switched load sits on the rail that its switch pulls it to, as the block's diode would, so each
* printed current is what still reaches that block. ib_dac floats in the channel and keeps its load.
alter venable dc=0
alter vop_p dc=0
alter vop_n dc=0
alter vpost dc=0
alter vbuf dc=0
alter vcomp dc=0
op
let sleep_idd_na = -i(vdd) * 1e9
let sleep_i_op_p_na = i(vop_p) * 1e9
let sleep_i_op_n_na = i(vop_n) * 1e9
let sleep_i_post_na = i(vpost) * 1e9
let sleep_i_buf_na = i(vbuf) * 1e9
let sleep_i_comp_na = i(vcomp) * 1e9
let sleep_i_dac_na = i(vdac) * 1e9
let sleep_ibias_mv = v(ibias) * 1e3
echo "sleep_idd_na = $&sleep_idd_na"
echo "sleep_i_op_p_na = $&sleep_i_op_p_na"
echo "sleep_i_op_n_na = $&sleep_i_op_n_na"
echo "sleep_i_post_na = $&sleep_i_post_na"
echo "sleep_i_buf_na = $&sleep_i_buf_na"
echo "sleep_i_comp_na = $&sleep_i_comp_na"
echo "sleep_i_dac_na = $&sleep_i_dac_na"
echo "sleep_ibias_mv = $&sleep_ibias_mv"

* WAKE
* From the settled sleep, enable rises at 20 ns with the loads back at their levels. Each figure is the
* time after that edge from which the output stays within 1% of its value above. Gear integration,
* because the trapezoidal rule leaves tens of nA of undamped ringing in the current of an ideal load
* source, which reads as a tail of microseconds.
alter vop_p dc=0.72
alter vop_n dc=0.72
alter vpost dc=0.83
alter vbuf dc=0.75
alter vcomp dc=1.17
option method=gear
tran 1n 1.5u
let start = 20n
let wake_op_p_ns = (vecmax(time * (abs(i(vop_p) * 1e6 - $op_p) gt 0.01 * $op_p)) - start) * 1e9
let wake_op_n_ns = (vecmax(time * (abs(i(vop_n) * 1e6 - $op_n) gt 0.01 * $op_n)) - start) * 1e9
let wake_post_ns = (vecmax(time * (abs(i(vpost) * 1e6 - $post) gt 0.01 * $post)) - start) * 1e9
let wake_buf_ns = (vecmax(time * (abs(i(vbuf) * 1e6 - $buf) gt 0.01 * $buf)) - start) * 1e9
let wake_comp_ns = (vecmax(time * (abs(i(vcomp) * 1e6 - $comp) gt 0.01 * $comp)) - start) * 1e9
let wake_dac_ns = (vecmax(time * (abs(i(vdac) * 1e6 - $dac) gt 0.01 * $dac)) - start) * 1e9
let wake_vref_ns = (vecmax(time * (abs(v(vref) - $vref) gt 0.01 * $vref)) - start) * 1e9
echo "wake_op_p_ns = $&wake_op_p_ns"
echo "wake_op_n_ns = $&wake_op_n_ns"
echo "wake_post_ns = $&wake_post_ns"
echo "wake_buf_ns = $&wake_buf_ns"
echo "wake_comp_ns = $&wake_comp_ns"
echo "wake_dac_ns = $&wake_dac_ns"
echo "wake_vref_ns = $&wake_vref_ns"

* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
