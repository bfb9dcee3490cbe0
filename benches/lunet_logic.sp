.subckt lunet_logic clk rst_n comp track test sleep code5 code4 code3 code2 code1 code0 round done guard overrange pass fault enable vdd vss

* INPUTS
xbufclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xbufrst rst_n vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_1
xbufcomp comp vss vss vdd vdd comp_buf sky130_fd_sc_hd__buf_1
xbuftrack track vss vss vdd vdd track_buf sky130_fd_sc_hd__buf_1
xbuftest test vss vss vdd vdd test_buf sky130_fd_sc_hd__buf_1
xbufsleep sleep vss vss vdd vdd sleep_buf sky130_fd_sc_hd__buf_1

* One threshold only. A bridge with two reports an unknown level between them, and
* Icarus takes 0 to X and X to 1 as two rising edges.
aclk [clk_buf rst_buf comp_buf track_buf test_buf sleep_buf] [clk_d rst_d comp_d track_d test_d sleep_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* CALIBRATION LOGIC
acal [clk_d rst_d comp_d track_d test_d sleep_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d done_d guard_d over_d pass_d fault_d bias_off_d] calibration
.model calibration d_cosim(simulation="ivlng" sim_args=["$ROOT/build/lunet_cal.vvp"])

* OUTPUTS
aout [code5_d code4_d code3_d code2_d code1_d code0_d round_d done_d guard_d over_d pass_d fault_d bias_off_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a round_a done_a guard_a over_a pass_a fault_a bias_off_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xbuf5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xbuf4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xbuf3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xbuf2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xbuf1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xbuf0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xbufround round_a vss vss vdd vdd round sky130_fd_sc_hd__buf_1
xbufdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xbufguard guard_a vss vss vdd vdd guard sky130_fd_sc_hd__buf_1
xbufover over_a vss vss vdd vdd overrange sky130_fd_sc_hd__buf_1
xbufpass pass_a vss vss vdd vdd pass sky130_fd_sc_hd__buf_1
xbuffault fault_a vss vss vdd vdd fault sky130_fd_sc_hd__buf_1
xinvenable bias_off_a vss vss vdd vdd enable sky130_fd_sc_hd__inv_1  ; enable crosses inverted, see the shell
.ends
