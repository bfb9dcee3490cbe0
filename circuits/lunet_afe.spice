.subckt lunet_afe_open pd ibias enable clk code5 code4 code3 code2 code1 code0 round guard outp outn comp amp_p amp_n fb_p fb_n vdd vss

* BIAS
xbias ibias enable vref ib_op_p ib_op_n ib_post ib_buf ib_comp ib_dac vdd vss lunet_bias

* SIGNAL PATH
xtia vref pd sum_n amp_p amp_n fb_p fb_n ib_op_p ib_op_n vdd vss lunet_tia
xpost fb_p fb_n post_p post_n ib_post vdd vss lunet_postamp
xbuffer post_p post_n outp outn ib_buf vdd vss lunet_buffer
xcomp outp outn clk guard comp ib_comp vdd vss lunet_comparator

* CALIBRATION
xdac pd sum_n code5 code4 code3 code2 code1 code0 round ib_dac vdd vss lunet_dac
xdummy sum_n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF, matches the photodiode

* ESTIMATED WIRE LOADS
* Each block's extraction holds the wiring inside it. What is left here is the run between
* blocks, until the top level is drawn.
cw_sum_p pd vss 20f  ; core to the DAC and the photodiode pad
cw_sum_n sum_n vss 20f  ; core to the DAC and the dummy capacitor
cw_tia_p fb_p vss 10f  ; core to the post-amplifier
cw_tia_n fb_n vss 10f
cw_post_p post_p vss 20f
cw_post_n post_n vss 20f
cw_out_p outp vss 20f
cw_out_n outn vss 20f
cw_vref vref vss 20f  ; bias block to the core
cw_clk clk vss 10f
cw_comp comp vss 5f

.ends lunet_afe_open

.subckt lunet_afe pd ibias enable clk code5 code4 code3 code2 code1 code0 round guard outp outn comp vdd vss
* Each op-amp output meets its feedback network here, outside lunet_tia, so the loop bench can open it.
xcore pd ibias enable clk code5 code4 code3 code2 code1 code0 round guard outp outn comp tia_p tia_n tia_p tia_n vdd vss lunet_afe_open
.ends lunet_afe
