buffer driven by the post-amplifier and loaded by the comparator

* SUPPLY AND BIAS
* The op-amp and DAC outputs of the bias block end in sources near their working levels.
vdd vdd 0 {vdd}
iref 0 ibias 10u
xbias ibias vdd vref ib_op_p ib_op_n ibn_post ibn_buf ibp ib_dac vdd 0 lunet_bias
vop_p ib_op_p 0 0.7
vop_n ib_op_n 0 0.7
vdac ib_dac 0 0.7

* DIFFERENTIAL INPUT AT VREF
ein_p in_p vref din 0 0.5
ein_n in_n vref din 0 -0.5
vdin din 0 0 ac 1

* CHAIN
* The comparator sits in its precharge phase (clk high) with guard low.
xpost in_p in_n mid_p mid_n ibn_post vdd 0 lunet_postamp
xbuf mid_p mid_n outp outn ibn_buf vdd 0 lunet_buffer
cload_p outp 0 200f
cload_n outn 0 200f

* ESTIMATED WIRE LOADS
cw_post_p mid_p 0 20f
cw_post_n mid_n 0 20f
cw_out_p outp 0 20f
cw_out_n outn 0 20f
rclk vdd clk 1k
vguard guard 0 0
xcomp outp outn clk guard comp ibp vdd 0 lunet_comparator

.control
set num_threads=1
save vdd mid_p mid_n outp outn
op
let buf_tail_vds_v = min(v(outp), v(outn))
let buf_out_cm_v = (v(outp) + v(outn)) / 2
let buf_vgs_v = (v(mid_p) + v(mid_n)) / 2 - buf_out_cm_v
echo "buf_tail_vds_v = $&buf_tail_vds_v"
echo "buf_out_cm_v = $&buf_out_cm_v"
echo "buf_vgs_v = $&buf_vgs_v"

* Gain from the buffer's own input, so the post-amplifier pole is left out
ac dec 40 10k 3g
let buf = mag((v(outp) - v(outn)) / (v(mid_p) - v(mid_n)))
meas ac buf_gain find buf at=100k
let buf_ref = buf_gain / sqrt(2)
meas ac buf_bw_hz when buf=buf_ref fall=1
let buf_bw_mhz = buf_bw_hz / 1e6
echo "buf_bw_mhz = $&buf_bw_mhz"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
