LUNET bias operating point
xbias ibias vref op_p op_n post buf comp dac vdd 0 lunet_bias
vdd vdd 0 {vdd}
iref 0 ibias 10u
vop_p op_p 0 0.7
vop_n op_n 0 0.7
vpost post 0 0.7
vbuf buf 0 0.7
vcomp vdd comp 1.3
vdac dac 0 0.7

.control
set num_threads=1
op
let i_op = i(vop_p)*1e6
let i_comp = i(vcomp)*1e6
let i_dac = i(vdac)*1e6
let vr = v(vref)
let vsg = v(vdd) - v(xbias.pbias)
echo "vref_v = $&vr"
echo "i_op_ua = $&i_op"
echo "i_comp_ua = $&i_comp"
echo "i_dac_ua = $&i_dac"
echo "pbias_vsg_v = $&vsg"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
