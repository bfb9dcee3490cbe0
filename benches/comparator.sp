comparator driven by the post-amplifier and the buffer

* SUPPLY AND BIAS
* The op-amp and DAC outputs of the bias block end in sources near their working levels.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref 0 ibias 10u
xbias ibias vdd vref ib_op_p ib_op_n ibn_post ibn_buf ibp ib_dac vdd 0 lunet_bias
vop_p ib_op_p 0 0.7
vop_n ib_op_n 0 0.7
vdac ib_dac 0 0.7

* DIFFERENTIAL INPUT AT VREF
* The post-amplifier inverts, so din is applied with a minus sign and moves the buffer output up.
ein_p in_p vref din 0 -0.5
ein_n in_n vref din 0 0.5
vdin din dstep 0
vstep dstep 0 pwl(0 0 1 0)

* CLOCK AND GUARD
* The clock is high for the first 50 ns, so every run starts in the precharge phase.
vclk clk_src 0 pulse({vdd} 0 49.5n 1n 1n 49n 100n)
rclk clk_src clk 1k
vguard guard 0 0

* CHAIN
xpost in_p in_n mid_p mid_n ibn_post vdd 0 lunet_postamp
xbuf mid_p mid_n outp outn ibn_buf vdd 0 lunet_buffer
cload_p outp 0 200f
cload_n outn 0 200f

* ESTIMATED WIRE LOADS
cw_post_p mid_p 0 20f
cw_post_n mid_n 0 20f
cw_out_p outp 0 20f
cw_out_n outn 0 20f
xcomp outp outn clk guard comp ibp vddc 0 lunet_comparator
ccomp comp 0 5f

.control
set num_threads=1
save clk comp outp outn vdd vddc xcomp.src_p xcomp.src_n i(vddc)
op
let supply = v(vdd)
set supply = "$&supply"
let offset_at_zero = v(outp) - v(outn)
set chain_offset = "$&offset_at_zero"
destroy all

* CHAIN OFFSET
* The post-amplifier and buffer mismatch moves the trip point at the input by several mV, so the
* search is centred on the input that nulls the buffer output, found from two operating points.
alter vdin = 1m
op
let offset_at_zero = $chain_offset
let chain_gain = (v(outp) - v(outn) - offset_at_zero) / 1m
let centre = 0 - offset_at_zero / chain_gain
set centre = "$&centre"
destroy all
alter vdin = 0

* TRIP POINT SEARCH
* Bisection on the post-amplifier input, one fresh transient a trial. The first falling edge
* (50 ns) sets comp to a known prior state, the trial level follows at 100 ns, and comp is read
* 25 ns after the second falling edge. The trip point is taken at the buffer output, where the
* chain gains about 3.4.
* Cases: 1 rising from comp = 0, within +-8.5 mV of the centre to 0.07 mV; 2 falling from comp = 1,
* within +-1.7 mV of the rising trip to 0.03 mV; 3 rising with guard high, from 8.5 to 24 mV
* over the rising trip to 0.12 mV. A search that never sees both decisions reports 1000 mV.
foreach case_id 1 2 3
  let guard_level = 0
  let prior = -5m
  let lo = $centre - 0.0025
  let hi = $centre + 0.0025
  set lo = "$&lo"
  set hi = "$&hi"
  let trials = 8
  if $case_id = 2
    let prior = 5m
    let lo = $trip_input - 0.0005
    let hi = $trip_input + 0.0005
    set lo = "$&lo"
    set hi = "$&hi"
    let trials = 7
  end
  if $case_id = 3
    let guard_level = $supply
    let lo = $trip_input + 0.0025
    let hi = $trip_input + 0.007
    set lo = "$&lo"
    set hi = "$&hi"
    let trials = 7
  end
  alter vguard = guard_level
  alter @vstep[pwl] = [ 0 $&prior 100n $&prior 101n 0 176n 0 ]
  set buf_lo = 1
  set buf_hi = -1
  let k = 0
  * A 0.1 ns step gives the figures of a 0.05 ns one, and 0.2 ns shows 0.6 mV of false
  * hysteresis at ss_hot.
  while k < trials
    let trial = ($lo + $hi) / 2
    alter vdin = trial
    tran 0.1n 176n
    let buf_diff = v(outp) - v(outn)
    meas tran decision find v(comp) at=175n
    meas tran buf_at_edge find buf_diff at=149n
    if decision > $supply / 2
      set hi = "$&trial"
      set buf_hi = "$&buf_at_edge"
    else
      set lo = "$&trial"
      set buf_lo = "$&buf_at_edge"
    end
    destroy all
    let k = k + 1
  end
  let trip = ($buf_lo + $buf_hi) / 2 * 1000
  if $buf_lo = 1
    let trip = 1000
  end
  if $buf_hi = -1
    let trip = 1000
  end
  if $case_id = 1
    set trip_rise = "$&trip"
    set trip_input = $hi
  end
  if $case_id = 2
    set trip_fall = "$&trip"
  end
  if $case_id = 3
    set trip_step = "$&trip"
  end
end

* DECISION TIME AND OPERATING POINT
* comp is forced low at the first falling edge, then the input moves to about 1 mV above the
* trip point during the precharge phase, and the second falling edge (150 ns) sets comp high.
alter vguard = 0
alter vdin = 0
let over = $trip_input + 0.3m
alter @vstep[pwl] = [ 0 -5m 100n -5m 101n $&over 176n $&over ]
tran 0.1n 176n
let buf_diff = v(outp) - v(outn)
meas tran buf_decide find buf_diff at=149n
meas tran t_edge when v(clk)=$supply/2 fall=2
meas tran t_settled when v(comp)=$supply*0.9 rise=1 td=140n
let tail_vsd_p = v(vddc) - v(xcomp.src_p)
let tail_vsd_n = v(vddc) - v(xcomp.src_n)
meas tran vsd_p find tail_vsd_p at=140n
meas tran vsd_n find tail_vsd_n at=140n
meas tran vds_p find v(outp) at=140n
meas tran vds_n find v(outn) at=140n
meas tran idd avg i(vddc) from=100n to=176n
let decide_ns = (t_settled - t_edge) * 1e9
let overdrive_mv = buf_decide * 1000 - $trip_rise
let pre_tail_vsd_v = min(vsd_p, vsd_n)
let buf_tail_vds_v = min(vds_p, vds_n)
let idd_ua = -idd * 1e6
echo "decide_ns = $&decide_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "pre_tail_vsd_v = $&pre_tail_vsd_v"
echo "buf_tail_vds_v = $&buf_tail_vds_v"
echo "idd_ua = $&idd_ua"

let offset_mv = ($trip_rise + $trip_fall) / 2
let hysteresis_mv = $trip_rise - $trip_fall
let step_mv = $trip_step - $trip_rise
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "step_mv = $&step_mv"
* CPU
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
