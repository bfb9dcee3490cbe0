LUNET channel model with the calibration logic and a behavioural comparator
.param vdd=${vdd}
.include ${fixture}
.include ${card}

* CHANNEL
* The fixture's reference current has no bias block to feed, so it ends in a source.
xfixture pd ibias outp outn 0 lunet_fixture
vibias ibias 0 0
xclocks clk rst_n 0 lunet_clocks
vdd vdd 0 {vdd}
nchannel pd code5 code4 code3 code2 code1 code0 round outp outn vdd 0 channel

* LIGHT AND OFFSET
iambient 0 ambient_in pwl(${ambient})
vambient ambient_in pd 0
ilight 0 light_in pwl(${light})
vlight light_in pd 0
ioffset 0 pd ${offset_current}

* TRACK
vtrack track_source 0 pwl(${track})
rtrack track_source track 1k

* CALIBRATION LOGIC
* Every bridge has one threshold, because Icarus takes 0 to X and X to 1 as two rising edges.
ainputs [clk rst_n comp track] [clk_d rst_d comp_d track_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
acal [clk_d rst_d comp_d track_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d round_d done_d guard_d over_d] calibration
.model calibration d_cosim(simulation="ivlng" sim_args=["${vvp}"])
aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d round_d done_d guard_d over_d]
+ [code5 code4 code3 code2 code1 code0 round done guard overrange] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* BEHAVIOURAL COMPARATOR
* Light reads 1. The threshold is the corner's step while guard is high and 0 otherwise.
boverdrive overdrive 0 v=v(outp, outn) + ${comparator_offset} - ${step} * u(v(guard) - {vdd/2})
asign [overdrive] [light_d] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=100p fall_delay=100p)
aclock [clk] [clk_c] clock_level
.model clock_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ainvert clk_c clk_n invert
.model invert d_inverter(rise_delay=100p fall_delay=100p)
adecide light_d clk_n zero zero comp_c comp_nc decide
.model decide d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
azero zero tie_low
.model tie_low d_pulldown
acomp [comp_c] [comp] comp_level
.model comp_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.control
set num_threads=1
pre_osdi ${osdi}
set wr_singlescale
set wr_vecnames
save clk rst_n comp track done guard outp outn code5 code4 code3 code2 code1 code0 round overrange
+ i(vambient) i(vlight)
tran 0.5n ${stop} 0 20n
let difference = v(outp) - v(outn)
let ambient = i(vambient)
let light = i(vlight)
wrdata ${data} clk rst_n comp track done guard ambient light difference code5 code4 code3 code2 code1 code0
+ round overrange
.endc
.end
