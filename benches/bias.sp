LUNET bias operating point
xbias ibias vref op_p op_n post buf comp dac vdd 0 lunet_bias
vdd vdd 0 {vdd}
iref 0 ibias 10u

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
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
