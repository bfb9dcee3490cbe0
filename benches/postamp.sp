post-amplifier loaded by the buffer and the comparator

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
* The comparator sits in its precharge phase (clk high) with done low.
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
vdone done 0 0
xcomp outp outn clk done comp ibp vdd 0 lunet_comparator

.control
set num_threads=1
save vdd mid_p mid_n outp outn xpost.src_p xpost.src_n
op
let drop = v(vdd) - (v(mid_p) + v(mid_n))/2
let tail_vds = min(v(xpost.src_p), v(xpost.src_n))
echo "post_drop_v = $&drop"
echo "post_tail_vds_v = $&tail_vds"

ac dec 40 10k 2g
let post = mag(v(mid_p) - v(mid_n))
let chain = mag(v(outp) - v(outn))
meas ac post_gain find post at=100k
meas ac chain_gain find chain at=100k
let post_ref = post_gain / sqrt(2)
let chain_ref = chain_gain / sqrt(2)
meas ac post_bw_hz when post=post_ref fall=1
meas ac chain_bw_hz when chain=chain_ref fall=1
let post_bw_mhz = post_bw_hz / 1e6
let chain_bw_mhz = chain_bw_hz / 1e6
echo "post_gain = $&post_gain"
echo "post_bw_mhz = $&post_bw_mhz"
echo "chain_gain = $&chain_gain"
echo "chain_bw_mhz = $&chain_bw_mhz"

* INPUT NOISE
* Averaged over 1 kHz to 20 MHz, flicker included. KLU is avoided because it breaks .noise, and
* the save list is reset because .noise saves nothing under a node list.
option sparse
save all
noise v(mid_p, mid_n) vdin dec 20 1k 20meg
setplot noise2
let post_en_nv_rthz = inoise_total / sqrt(20meg - 1k) * 1e9
echo "post_en_nv_rthz = $&post_en_nv_rthz"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
