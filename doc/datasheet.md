# LUNET datasheet

LUNET turns a photodiode current into a differential voltage and nulls its own offset and the
ambient light after reset. Every analog block is drawn (the core lunet_tia, the post-amplifier,
the buffer, the comparator, the DAC and the bias block), and every channel figure here simulates
their extractions (capacitance only). Estimated wire loads stand for the runs between blocks
until the top level is drawn. Each figure says what it simulates and names the run that made
it. "All blocks extracted" means the six blocks from their extractions, "four blocks extracted"
a run made while the DAC and the bias block were schematics, and "extracted core" one made when
only lunet_tia was drawn. "CI on a2c14c1" is `.ci/run` on a clean clone of commit a2c14c1 on 8 cores, which
ended in SIGNOFF PASS for all seven configurations. Other runs are `signoff sim
signoff/lunet.toml BENCH --corner CORNER` on the commit given; "nominal" means `--samples 0`, and
"mismatch" means the ten fixed seeds that `signoff run` also uses.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| pd | input | photodiode anode, the photocurrent flows into the chip |
| ibias | input | 10 uA reference current into the chip |
| clk | input | 10 MHz clock, the comparator decides on its falling edge |
| rst_n | input | active-low reset, calibration starts on its release |
| outp, outn | output | differential output, rises with light |
| comp | output | comparator decision, 1 for light |
| code[5:0], round | output | DAC code and rounding cell, from lunet_cal |
| done | output | calibration complete |
| overrange | output | asserted with done while the code stands at 0 or 63, after the search or a re-trim, so the residual may lie outside the range |
| track | input | high while the host's light source is off, so lunet_cal may re-trim the code |
| test | input | high for one idle gap with the light source off, so lunet_cal runs a self-test |
| pass | output | the last self-test passed, cleared when a test is asked for, at reset and in sleep |
| fault | output | a self-test failed, held until reset |
| sleep | input | high: every bias current is off, and on its fall the channel calibrates again |

Inside the channel, lunet_cal drives the comparator's threshold step through `guard`, which is
high after `done` except while a re-trim test runs, and lunet_bias through `enable`, which is low
in sleep and follows the inverse of `sleep` during reset. In the benches `guard` reaches the
comparator through a kit buffer cell, and `enable` reaches lunet_bias through a kit inverter,
because the co-simulation shell passes it inverted so that the operating point has the bias on
(design notes, section Self-test and sleep).

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 125 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot | ff | 1.89 V | 125 C | low |

## Performance

| Parameter | View | Run | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| Transimpedance | all blocks extracted | ac, nominal, CI on a2c14c1 | 93.67 dBOhm | 91.66 dBOhm (ff_hot) | at least 90 dBOhm |
| -3 dB bandwidth | all blocks extracted | ac, nominal, CI on a2c14c1 | 44.7 MHz | 32.2 MHz (ss_hot) | at least 20 MHz, stretch 28 MHz |
| Loop phase margin | all blocks extracted | loop, nominal, CI on a2c14c1 | 82.0 degrees | 59.3 degrees (ff_hot) | at least 50 degrees |
| Input noise, 1 kHz to 20 MHz, from .noise | all blocks extracted | noise, nominal, CI on a2c14c1 | 1.91 pA/rtHz | 2.39 pA/rtHz (ff_hot) | at most 3, stretch 2.5 |
| Output noise, rms | all blocks extracted | noise, nominal, CI on a2c14c1 | 0.41 mV | 0.53 mV (ss_hot) | |
| Residual offset, 0 and 4 uA | extracted core | cal, nominal, e56dee5 | 2.06, 1.74 mV | -2.51 to 2.99 mV (all corners) | within 15 mV |
| Residual offset, 0 and 4 uA | all blocks extracted | cal, mismatch, CI on a2c14c1 | -4.42 to 5.27 mV | -5.89 to 5.83 mV (all corners) | within 15 mV |
| Residual offset, 0 and 4 uA, 40 seeds apart from CI's | all blocks extracted | make yield, 9d9f597 | | -9.60 to 5.39 mV (ss_hot, ff_hot) | within 15 mV |
| Residual offset, 200 seeded offsets and ambients | model | make records, b0e6725 | -6.43 to 7.75 mV | -7.37 to 7.55 mV (ss_hot) | within 15 mV |
| Calibration time from reset release | all blocks extracted | cal, mismatch, CI on a2c14c1 | 1.551 us | 1.551 us (every corner) | at most 2 us |
| Wrong comparator samples, calibration then four 1 uA pulses | all blocks extracted | channel, nominal, CI on a2c14c1 | 0 | 0 (every corner) | 0 |
| Dark margin | all blocks extracted | channel, nominal, CI on a2c14c1 | 18.7 mV | 12.5 mV (ff_hot) | at least 2.7 mV |
| DAC full scale, 63 Iu | lunet_dac extracted | dac, nominal, CI on a2c14c1 | 5.53 uA | 5.36 uA (ss_cold) | at least 5.19 uA |
| DAC full scale, ten seeds at tt | lunet_dac extracted | dac, mismatch, 9d9f597 | 5.17 to 5.70 uA | | |
| DAC step error, worst of the major carries | lunet_dac extracted | dac, nominal, CI on a2c14c1 | 0.011 LSB | 0.022 LSB (ff_hot) | |
| DAC step error, ten seeds at tt | lunet_dac extracted | dac, mismatch, 9d9f597 | 0.03 to 0.25 LSB | | |
| DAC capacitance on sig, all groups on or off | lunet_dac extracted | dac, nominal, CI on a2c14c1 | 23.6 fF | 28.3 fF (ff_hot) | |
| DAC noise at code 31, sig less dum, 1 kHz to 20 MHz | lunet_dac extracted | dac, nominal, CI on a2c14c1 | 0.648 pA/rtHz | 0.758 pA/rtHz (ff_hot) | |
| Bias output currents, 10 uA nominal | lunet_bias extracted | bias, nominal, CI on a2c14c1 | 9.87 to 9.92 uA | 9.67 uA (ss_cold) | within 10% |
| Bias current into the DAC, 2.86 uA nominal | lunet_bias extracted | bias, nominal, CI on a2c14c1 | 2.81 uA | 2.75 uA (ss_cold) | within 10% |
| vref | lunet_bias extracted | bias, nominal, CI on a2c14c1 | 0.941 V | 0.852 to 1.020 V | 0.80 to 1.10 V |
| Comparator threshold step with guard high | lunet_comparator extracted | comparator, nominal, CI on a2c14c1 | 14.7 mV | 12.3 to 18.1 mV | 10 to 20 mV |
| Comparator offset at the buffer output | lunet_comparator extracted | comparator, mismatch at tt, CI on a2c14c1 | -2.36 to 2.59 mV | | within 4 mV |
| Comparator offset, 20 seeds apart from CI's | lunet_comparator extracted | make comparator-seeds, 28e4bbf | -2.34 to 1.95 mV, mean -0.16, sigma 1.07 | | within 4 mV |
| Supply power, clock running | all blocks extracted | power, nominal, CI on a2c14c1 | 4.10 mW | | at most 8 mW at tt |
| Supply power, clock running | extracted core | power, nominal, e56dee5 | | 4.32 mW (ff_hot) | |
| Model bandwidth against the transistors | model against all blocks extracted | model, nominal, CI on a2c14c1 | 1.08% | 1.25% (ff_hot) | at most 10% |
| Model transimpedance | model | model, nominal, CI on a2c14c1 | 93.67 dBOhm | 91.66 dBOhm (ff_hot) | at least 90 dBOhm (project row) |
| Ambient rise tolerated after calibration | model | make records, b0e6725 | 260 nA | 220 nA (ss_cold, 0 uA) | |
| Wrong comparator samples, 0.5 uA of ambient drift over 6 us up and down, re-trim on | all blocks extracted | track, nominal, CI on a2c14c1 | 0 | 0 (every corner) | 0 |
| Residual offset after the drift | all blocks extracted | track, nominal, CI on a2c14c1 | 4.06, -2.22 mV | -3.57 to 4.97 mV (all corners) | within 15 mV |
| Self-test errors after a sleep and a wake, 2.7 uA | all blocks extracted | modes, nominal, CI on a2c14c1 | 0 | 0 (every corner) | 0 (project row) |
| `sleep` falling to `done` | all blocks extracted | modes, nominal, CI on a2c14c1 | 2.799 us | 2.799 us (every corner) | at most 3.0 us (project row) |
| Residual offset after the wake | all blocks extracted | modes, nominal, CI on a2c14c1 | -2.06 mV | -4.08 to 1.76 mV (all corners) | within 15 mV (project row) |
| Wrong comparator samples after the wake | all blocks extracted | modes, nominal, CI on a2c14c1 | 0 | 0 (every corner) | 0 (project row) |
| Standby current, last 0.5 us of a 2 us sleep | all blocks extracted | modes, nominal, CI on a2c14c1 | 0.13 uA | 1.94 uA (ff_hot) | at most 1 uA at tt (project row) |
| Self-test with the reference lost: `fault`, `pass` | all blocks extracted | lost_bias, nominal, CI on a2c14c1 | 1, 0 | | 1, 0 at tt (project rows) |
| Ambient ramp of 1.2 uA followed with no wrong sample | model | make records, 55603d6 | 0.2 uA/us | 0.2 uA/us (every corner) | rated 0.085 uA/us |
| Logic testbench failures, 2685 cases | RTL in Icarus | logic, CI on a2c14c1 | 0, and 2 listed misses | | 0 |
| Unknown outputs after reset | RTL in Icarus | reset, CI on a2c14c1 | 0 | | 0 |
| Violations after detailed routing | routed, sky130hd | flow, CI on a2c14c1 | 0 | | 0 |
| Setup and hold slack, slow and fast, 5% derate | routed, sky130hd | flow, CI on a2c14c1 | | 7.022 ns, 0.147 ns | at least 0 |

The noise figure is the output noise from .noise, integrated from 1 kHz to 20 MHz, divided by the
transimpedance at 100 kHz and by the square root of the band. It is an estimate, because ngspice
has no periodic noise analysis and its devices make no noise in transient. The two feedback
resistors give about 60% of the output noise power at tt (noise bench, device shares).

The residual offset is the mean of outp - outn in the dark over 200 ns after `done`, so it
includes the comparator's own offset. `signoff run` in CI holds it, and the calibration time, over
the ten fixed seeds at every corner and both ambient currents.

The DAC rows come from its own bench on the extracted DAC, fed by the bias block's schematic.
The step error is the worst departure from one Iu over the steps at codes 1, 2, 4, 8, 16, 32 and
63, and the capacitance on sig is the larger with every group on the signal side or none. One of
the ten mismatch seeds at tt gives 5.17 uA of full scale, under the 5.19 uA that the range row
holds without mismatch at every corner, with a unit current of 82.1 nA against 87.7 nA. The
DAC's own noise exceeds the 0.7 pA/rtHz of its budget line at ss_hot and ff_hot (design notes,
section Drawing the DAC and the bias block), and the channel's noise row holds.

![Transimpedance over corners](transimpedance.png)

![Calibration and light pulses at tt](channel.png)

The lower plot shows the search after reset release at 0.3 us: `comp` is registered on each rising
edge, one bit is decided every two clock cycles, and `done` rises 1.55 us after release. The four
1 uA pulses then read as light on every sample, and the slow ramp at the end finds the threshold,
about 19 mV above the dark level. Both plots, and the track, model and layout plots below, are
made by `make plots` (doc/plots.py) on commit 0f6bb3f, with all blocks extracted and the bias
block's sleep switches drawn.

## Calibration

The search sets each bit from the MSB down over two clock cycles. A trial bit is set at a rising
edge, the comparator decides on the falling edges 50 ns and 150 ns later, and the logic keeps the
bit if the decision registered at the second rising edge is light. During the search the rounding
cell sinks half a unit from the dummy side. At `done` it moves to the signal side, which lowers
the output by half a step, and the comparator threshold rises by 15 mV so that a dark channel reads
0. The calibration takes 2 cycles of reset synchroniser, 1 cycle to start, 12 of trials and 1 for
`done`.

| Corner | Final code at 0 and 4 uA | Step, mV | Over the mismatch seeds |
|---|---|---|---|
| tt | 31, 54 | 8.4 | codes 30 to 32 and 53 to 55, step 7.6 to 8.8 mV |
| ss_cold | 31, 55 | 9.8 | codes 30 to 32 and 54 to 56, step 8.7 to 10.2 mV |
| ss_hot | 31, 54 | 9.9 | |
| ff_cold | 31, 54 | 6.9 | |
| ff_hot | 31, 54 | 6.9 | |

The first three columns are from cal, nominal, on the extracted core. The last is from cal with
mismatch on the schematic of commit 14fb690, before the core was drawn. The step is twice the
output change when the rounding cell moves. At ff_cold with 5.2 uA (4 uA of ambient and 1.2 uA
more for a 4 sigma offset) the code is 61 and the residual -0.66 mV (`make range`, schematic,
commit 14fb690).

## Background re-trim

After calibration the channel tolerates about 220 nA of ambient rise before a dark sample reads
light (model records, ss_cold). The re-trim follows slower drift in the idle gaps between light
pulses. The host raises `track` while its light source is off, synchronous with `clk`, and
lunet_cal samples it on the rising edge and ignores it until `done`. At a rising edge with `track`
high, lunet_cal keeps the code k, puts the rounding cell on the dummy side and drops `guard`, so
the comparator compares against its own zero. Two tests follow, each timed like one bit of the
search.

| Test | Code | Output against zero | Registered | Action |
|---|---|---|---|---|
| A | k | residual + half a step | 2nd rising edge | |
| B | k + 1 | residual - half a step | 4th rising edge | k - 1 if A and B read dark, k + 1 if both read light, else k |

At the edge that registers test B the new code is set, the rounding cell returns to the signal
side and `guard` rises, four cycles after the start. A re-trim thus moves the code by at most one
step (2 Iu, about 175 nA). The next one starts only after `track` has been low for a rising edge,
so one gap holds one re-trim. If `track` is low at any edge before test B is registered, lunet_cal
restores k, the rounding cell and `guard` at that edge and drops the re-trim. At code 63 test B
repeats test A, because code 64 does not exist. A re-trim that leaves the code at 0 or 63 asserts
`overrange`, whether it stepped there, stayed or asked for a code beyond, and one that leaves the
code inside clears it, so after `done` the flag stands exactly while the code is at either end, as
after the search. Reset runs the full search again.

The host reads `comp` only while `track` is low, from the second rising edge after it falls. We
rate the drift that the channel follows at half a step a re-trim, 0.085 uA/us with a 1 us period
and a 600 ns gap, so every second re-trim can recover one that the host cut short. In the `track`
bench the host keeps `track` high for the whole 600 ns gap and the 400 ns light slot starts as
`track` falls. The first decision of each slot is not read, and it is the one after the light
edge that the channel bench excuses as well.

The `track` bench calibrates at 2.5 uA and then runs six periods of 1 us with the beam blocked
in every second slot, so dark samples are read while the code moves. The ambient ramps by
+0.5 or -0.5 uA over those 6 us, and the third re-trim is cut short after 300 ns of `track`, while
test B is set. A seventh slot follows in the dark. Errors count the samples that the host reads,
and the residual is the mean output 150 to 350 ns into the seventh slot.

| Figure (track, nominal, all blocks extracted, CI on a2c14c1) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Wrong samples of 24 read, drift +0.5 and -0.5 uA (limit 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Residual after the drift, mV, +0.5 and -0.5 uA (limit 15) | 4.06, -2.22 | -0.58, 0.44 | 4.97, -2.55 | 3.10, -1.98 | 0.72, -3.57 |
| Code at `done`, and at the end for +0.5 and -0.5 uA | 46, 48, 43 | 46, 49, 43 | 46, 48, 43 | 46, 48, 43 | 45, 48, 43 |
| Highest dark output read, mV, +0.5 uA | 10.12 | 6.43 | 4.96 | 8.08 | 5.75 |
| Threshold step, mV (comparator, lunet_comparator extracted) | 14.7 | 15.8 | 18.1 | 12.3 | 13.6 |

Every read sample was right at every corner and both drifts, and the dark output stayed 4.2 mV or
more under the threshold step (ff_cold). In the run of e9d7180, with only the core drawn, the
highest dark read at tt, ff_cold and ff_hot came in the blocked slot just after the re-trim that
was cut short, as design review case T1 expects, and the next complete re-trim moved the code up.
The slot of the highest read was not looked up again on 85f88ad.

![Ambient drift with re-trim at tt](track.png)

The model's drift record (`make records`, drift, on commit 55603d6, with the co-simulated logic
and the host of the `track` bench) ramps the ambient by 1.2 uA up and down from 2.5 uA at slopes
of 0.05 to 0.5 uA/us, and then holds it for six periods or more. No read was wrong at any corner
up to 0.2 uA/us in either direction. The re-trim moves the code by one step a period, 0.169 to
0.179 uA/us by corner, so a ramp faster than that falls further behind every period, and 0.2
uA/us passes only because the 1.2 uA ramp ends before its lag uses up the threshold step. The
drift that the channel follows for any length is therefore one step a period, twice the rated
0.085 uA/us, and 0.085 uA/us covers the 220 nA tolerated without re-trim in 2.6 us.

| Corner | Step rate, uA/us | Fastest ramp up, uA/us (first failing) | Fastest ramp down, uA/us (first failing) |
|---|---|---|---|
| tt | 0.174 | 0.2 (0.25, 1 wrong of 43) | 0.3 (0.4, 3 of 37) |
| ss_cold | 0.169 | 0.2 (0.25, 3 of 43) | 0.5 or more |
| ss_hot | 0.174 | 0.2 (0.25, 1 of 43) | 0.3 (0.4, 3 of 37) |
| ff_cold | 0.175 | 0.25 (0.3, 3 of 37) | 0.3 (0.4, 3 of 37) |
| ff_hot | 0.179 | 0.2 (0.25, 3 of 43) | 0.5 or more |

A ramp up fails as dark samples read light, and a ramp down as light samples read dark, which
are read in every second slot only. Lamp flicker of 2 uA peak to peak (1 to 3 uA) was run with a
period of 80 us in place of 10 ms, a peak slope of 0.0785 uA/us, 125 times that of 100 Hz
flicker of the same depth. The code followed it over 37 to 49 with no wrong read of 247 at any
corner.

## Self-test

A safety light curtain must notice a receiver that can no longer see its beam. The host raises
`test` in place of `track` for one idle gap with its light source off, and lunet_cal tests the
channel with the DAC alone, since a lower code acts as light. A test starts only while lunet_cal
is idle after `done`, one for each rising edge of `test`, and when `test` and `track` rise
together the self-test takes the gap and no re-trim runs in it. Both steps are timed like one bit
of the search, with `guard` high and the rounding cell on the signal side, so the comparator
works at its real threshold.

| Step | Code | Input seen | Registered | Must read |
|---|---|---|---|---|
| L | k - 6, at least 0 | 12 Iu (about 1.08 uA) of light | 2nd rising edge | light |
| D | k | the calibrated dark input | 4th rising edge | dark |

At the edge that registers D the code returns to k. A passing verdict sets `pass`, and a failing
one sets `fault`, which stands until reset and through a sleep. The rising edge at which `test`
is first sampled high clears `pass`, whether or not a test can start, so a test asked for during
a search, a wake wait, a re-trim or in sleep is refused and leaves `pass` low. If `test` is low at
any edge up to and including the one that registers D, k returns at that edge and no verdict is
taken.

## Sleep

The host raises `sleep` to stop the channel between bursts. At the next rising edge lunet_cal
drops `enable`, `done`, `guard` and `pass`, sets the code and the rounding cell to their reset
values and stops any search, re-trim or self-test. `fault` and `overrange` keep their values. With
`enable` low, lunet_bias takes its mirror gates to their rails, routes the 10 uA of `ibias` to
`vss` and pulls each current output to the rail of the diode it feeds (`ib_op_p`, `ib_op_n`,
`ib_post` and `ib_buf` to `vss`, `ib_comp` to `vdd`). `ib_dac` floats, because a tied DAC rail
starts more slowly, and `vref` decays. The outputs are not valid in sleep.

Under ambient light the photocurrent has no path left but the output junctions of the two TIA
op-amps, so it lifts `pd` and the op-amp outputs above `vdd` until those junctions conduct into
`vdd`. Devices of lunet_tia and lunet_dac on these nodes then carry more than 1.95 V, the top of
the kit's range for its 1.8 V FETs (SkyWater SKY130 PDK documentation, device details, 1.8 V
NMOS and PMOS FET), for as long as the sleep lasts.

To wake, the host runs `clk` again and then drops `sleep`. At the next rising edge `enable` rises,
lunet_cal waits 14 cycles for the DAC's cascode rail and runs the full search, and `done` rises on
the 28th rising edge after `sleep` falls. The code from before the sleep is not reused, because
the ambient light may have moved by any amount. During reset `enable` follows the pin
(`enable = run ? awake : !sleep`, with `awake` reset high), so a reset in sleep leaves the bias
off with the clock stopped, and a reset out of sleep keeps the calibration time of 1.55 us.

## Host rules

| Input | Rule |
|---|---|
| `track`, `test`, `sleep` | synchronous with `clk`, changed 2 to 10 ns after a rising edge and sampled on the next |
| `track` | high for an idle gap (600 ns, six rising edges) while the light source is off |
| `test` | in place of `track` for one gap, with the light source off, and high through at least five rising edges, the fifth registering step D |
| `track` and `test` | at most one gap spent on a self-test or a cut re-trim between two complete re-trims, at the rated drift of 0.085 uA/us |
| `comp` | read only while `track` and `test` are low, from the second rising edge after they fall, and a light pulse starts at least one cycle after they fall |
| `pass` | read after each test gap, and a test counts only if `pass` is high and `fault` low |
| `sleep` | `clk` may be held low from the second rising edge after `sleep` rises. To wake, `clk` runs for at least one rising edge with `sleep` high, then `sleep` falls, and the light source stays off until `done`, 2.8 us later |
| `rst_n` | released with the bias on for at least 1.4 us, the wait of a wake, after power-up or after `sleep` falls with `rst_n` low |

The benches start from the operating point, with the bias settled, and release reset with it on.
The rule on `rst_n` after power-up or after a sleep ended under reset follows from the wake wait
of design review U1 and is not simulated.

## Modes bench

The `modes` bench calibrates at 2.7 uA of ambient, inside the failing window of design review U1,
with reset released at 0.1 us. `sleep` rises after `done` and the clock is held low from 1.92 to
4.02 us. The ambient source stops from 2.5 us until the clock restarts, because in sleep the
photocurrent returns into `vdd` through the op-amps (section Sleep), which hides the standby
current, and the charge left on `pd` keeps returning for about 0.6 us after the source stops. The standby current is the mean current from `vdd` over the last 0.5 us with the clock
low, 3.52 to 4.02 us, with `ibias` still driven. The clock then restarts, `sleep` falls at
4.052 us, and the wake residual is the mean output 150 to 350 ns after `done`. A self-test gap
follows 400 ns after `done`, then a 1 uA pulse of 400 ns a cycle after the gap, and the host
reads `comp` as in the `track` bench, from `done` after the wake through the first dark decision
after the pulse.

| Figure (modes, nominal, all blocks extracted, 72ac838 and CI on a2c14c1, the same figures) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Self-test errors: step L light, step D dark, `pass` 1, `fault` 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `sleep` falling to `done`, us | 2.799 | 2.799 | 2.799 | 2.799 | 2.799 | at most 3.0 |
| Residual after the wake, mV | -2.06 | 1.76 | -2.20 | -1.91 | -4.08 | within 15 |
| Wrong samples of 8 read after the wake | 0 | 0 | 0 | 0 | 0 | 0 |
| Standby current, uA | 0.13 | 0.12 | 0.31 | 0.14 | 1.94 | at most 1 at tt |
| Code after calibration, after the wake, at step L | 47, 47, 41 | 47, 47, 41 | 47, 47, 41 | 47, 47, 41 | 47, 47, 41 | |
| Output at step L, less the threshold step, mV | 33.6 | 45.0 | 39.5 | 27.1 | 23.2 | |
| Threshold step, less the output at step D, mV | 16.8 | 14.1 | 20.4 | 14.2 | 17.7 | |
| CPU, s, CI on a2c14c1, eight runs side by side | 90.5 | 105.0 | 80.8 | 117.4 | 72.4 | 180 |

The step outputs are the mean output over the 50 ns before the edge that registers each step,
against the threshold steps of the comparator bench on its extraction (CI on a2c14c1). The
standby current at ff_hot is over 1 uA, and the row holds it at tt only. It was not traced to its
devices, and the bias block alone draws 1.35 nA of it (`bias` bench, nominal, lunet_bias extracted,
on 9da3732, the commit of its sleep switches), against 0.11 nA at tt. The bias outputs return to
within 1% 106 to 116 ns after `enable` rises at every corner, and `vref` within 1% in 387 to
619 ns (same run), both well inside the 1.4 us wait.

![Sleep, wake and self-test at tt](modes.png)

The plot is made by `make plots PLOTS=modes` (doc/plots.py), which runs `signoff sim
signoff/lunet.toml modes --corner tt --samples 0`, on commit 72ac838 with the plot's own legend
moved, and with all blocks extracted.

## What the self-test catches

Step L gives 23 to 45 mV over the threshold step, so a healthy channel reads it with room to
spare, and step D holds the channel exactly as it runs in the dark, so it fails whenever a dark
sample would read light. The `lost_bias` bench calibrates at tt, stops the reference current with
a 1 ns edge 150 ns after `done`, and runs a self-test 0.55 us later. `comp` reads dark at both
steps, and the test fails with `fault` 1 and `pass` 0 (row at tt). The
same run at the other four corners gave the same verdict (`signoff sim signoff/lunet.toml
lost_bias`, 72ac838). The logic bench shows in its behavioural lanes that the test fails on a dead
stage, on a comparator stuck at light or at dark, and on a DAC group stuck on the dummy side that
lifts the dark output over the threshold step (design review U2).

The self-test does not catch a gain loss of less than about half, which leaves step L over the
threshold, nor a stuck unit group that leaves the dark output under the threshold step, nor a
loss of bandwidth, because each step is decided 150 ns after its code changed. It checks the
channel at the moment of the test only.

## Mismatch beyond the CI seeds

`make yield` runs cal at ss_hot and ff_hot, with 0 and 4 uA of ambient, over 40 seeds (10001 to
10040) apart from the ten that CI runs, with every analog block extracted. It ran outside CI as
`make yield JOBS=5` on commit 9d9f597, in 20.2 minutes on five cores beside `make crossed` on
three more (95 CPU minutes, 35.8 s a run at the median and 54.0 s at most). Every one of the 160
runs ended within 15 mV, and the calibration time lay from 1.5512 to 1.5514 us.

| Corner | Ambient | Residual offset, mV | Mean, mV | Sigma, mV | Within 15 mV | Final codes |
|---|---|---|---|---|---|---|
| ss_hot | 0 uA | -9.60 to 5.39 | 0.32 | 3.70 | 40 of 40 | 29 to 33 |
| ss_hot | 4 uA | -6.75 to 4.51 | -0.28 | 3.12 | 40 of 40 | 52 to 56 |
| ff_hot | 0 uA | -6.24 to 4.34 | -0.33 | 2.62 | 40 of 40 | 29 to 33 |
| ff_hot | 4 uA | -7.20 to 4.63 | -1.62 | 2.25 | 40 of 40 | 51 to 56 |

The worst run was -9.60 mV at ss_hot and 0 uA (seed 10010, code 32). The sigma over 40 seeds is
2.3 to 3.7 mV, and the limit lies four sigma from the mean at ss_hot and 0 uA. A first run on e2284e0, with a looser
charge tolerance in the cal deck, was discarded (design notes).

## Stability against photodiode capacitance

The op-amp is compensated for the noise gain of the TIA with a photodiode, and it is not
unity-gain stable. `make pdcap` runs the tia bench (extracted core, 0.11 pF of DAC on each input)
at the five corners with 0 to 10 pF in place of the 1 pF photodiode, on commit e56dee5. The table
gives the phase margin of the signal half, with its -3 dB bandwidth in MHz in brackets.

| Photodiode | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 60.4 (39) | 31.7 (30) | 56.4 (29) | 69.4 (54) | 70.2 (54) |
| 0.1 pF | 69.1 (40) | 37.8 (30) | 64.9 (29) | 77.1 (55) | 70.1 (55) |
| 0.2 pF | 77.0 (40) | 44.0 (31) | 73.0 (29) | 82.2 (56) | 69.7 (56) |
| 0.3 pF | 83.2 (40) | 50.0 (31) | 80.3 (30) | 84.7 (56) | 69.0 (57) |
| 0.5 pF | 89.2 (41) | 62.3 (31) | 90.1 (30) | 85.4 (57) | 67.3 (58) |
| 1 pF | 86.9 (43) | 94.2 (32) | 91.1 (31) | 80.3 (59) | 63.1 (58) |
| 2 pF | 76.3 (43) | 99.1 (33) | 80.5 (32) | 70.2 (57) | 56.1 (52) |
| 5 pF | 59.1 (37) | 74.9 (31) | 62.4 (28) | 54.7 (48) | 45.2 (40) |
| 10 pF | 48.1 (30) | 59.3 (27) | 50.5 (23) | 45.0 (37) | 38.8 (30) |

The loop keeps 45 degrees at every corner for a photodiode of 0.3 to 5 pF. Below 0.2 pF the
ss_cold corner falls under 45 degrees, because the noise gain approaches one, and above 5 pF
ff_hot does, because the input pole of Rf and the photodiode moves down towards the crossover.
The 50 degrees of the specification hold at every corner from 0.3 to 2 pF.

## Crossed corners

The locked corners tie the supply and the resistor corner to the process. We also ran every part
once at twelve crossings inside the specification's ranges, without mismatch, with `make crossed`
(configuration `crossed/lunet_crossed.toml`, outside CI). It runs the block benches and ac, loop,
noise and cal at each crossing, with every analog block extracted. Nothing failed and every row
was met, so no crossing became a row of its own.

| Crossing | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_high_cold, ss_high_hot | ss | 1.89 V | -40 C, 125 C | high |
| ff_low_cold, ff_low_hot | ff | 1.71 V | -40 C, 125 C | low |
| sf_cold, sf_hot | sf | 1.71 V | -40 C, 125 C | typical |
| fs_cold, fs_hot | fs | 1.71 V | -40 C, 125 C | typical |
| ss_lowrc_cold, ss_lowrc_hot | ss | 1.71 V | -40 C, 125 C | low |
| ff_highrc_cold, ff_highrc_hot | ff | 1.89 V | -40 C, 125 C | high |

| Crossing | Zt, dBOhm | BW, MHz | Loop PM, deg | TIA PM, deg | Noise, pA/rtHz | Post-amp gain | Preamp tail, V | Follower sink, V | Step, mV | DAC full scale, uA | Bias currents, worst error | vref, V | Residual at 0 and 4 uA, mV | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_high_cold | 95.37 | 32.9 | 86.2 | 89.5 | 1.57 | 3.87 | 0.46 | 0.70 | 16.0 | 5.49 | 2.1% | 1.028 | 2.56, 3.84 | 31, 54 |
| ss_high_hot | 95.27 | 32.2 | 86.3 | 89.3 | 2.05 | 3.53 | 0.71 | 0.72 | 17.9 | 5.60 | 0.3% | 0.989 | 2.54, -0.98 | 31, 54 |
| ff_low_cold | 91.85 | 63.1 | 74.7 | 76.9 | 1.83 | 3.39 | 0.49 | 0.66 | 12.1 | 5.44 | 3.4% | 0.894 | 1.63, -2.85 | 31, 55 |
| ff_low_hot | 91.59 | 64.2 | 58.6 | 60.5 | 2.39 | 3.03 | 0.72 | 0.70 | 13.6 | 5.58 | 1.2% | 0.847 | 1.57, -0.07 | 31, 54 |
| sf_cold | 93.78 | 43.8 | 92.7 | 95.5 | 1.68 | 3.64 | 0.30 | 0.62 | 13.7 | 5.41 | 3.9% | 0.925 | 2.02, -2.25 | 31, 55 |
| sf_hot | 93.62 | 43.5 | 76.0 | 77.8 | 2.20 | 3.30 | 0.55 | 0.65 | 15.6 | 5.55 | 1.6% | 0.883 | 1.98, 0.92 | 31, 54 |
| fs_cold | 93.78 | 44.9 | 85.5 | 88.5 | 1.68 | 3.64 | 0.64 | 0.56 | 14.2 | 5.42 | 3.4% | 0.996 | 2.12, -2.66 | 31, 55 |
| fs_hot | 93.59 | 44.8 | 69.0 | 70.8 | 2.21 | 3.29 | 0.87 | 0.59 | 17.8 | 5.55 | 1.3% | 0.954 | 2.09, 0.92 | 31, 54 |
| ss_lowrc_cold | 91.57 | 63.0 | 77.0 | 79.2 | 1.85 | 3.33 | 0.34 | 0.64 | 11.7 | 5.41 | 3.9% | 0.921 | 1.63, -1.89 | 31, 55 |
| ss_lowrc_hot | 91.30 | 64.9 | 60.3 | 62.3 | 2.41 | 2.97 | 0.57 | 0.68 | 13.3 | 5.55 | 1.6% | 0.873 | 1.57, 0.66 | 31, 54 |
| ff_highrc_cold | 95.62 | 32.7 | 91.0 | 94.9 | 1.55 | 3.92 | 0.60 | 0.72 | 16.3 | 5.52 | 1.7% | 1.009 | 2.59, 2.78 | 31, 54 |
| ff_highrc_hot | 95.52 | 32.1 | 83.7 | 86.6 | 2.03 | 3.58 | 0.85 | 0.74 | 18.7 | 5.63 | 0.8% | 0.972 | 2.55, -2.08 | 31, 54 |

The calibration took 1.551 us at every crossing. The closest figures to their limits are the
transimpedance at ss_lowrc_hot (91.30 dBOhm), where low resistors meet slow transistors at 125 C,
the threshold step at ff_highrc_hot (18.7 mV of at most 20 mV), which follows the resistor corner,
the preamplifier tail at sf_cold (0.30 V of at least 0.15 V) and the loop phase margin at
ff_low_hot (58.6 degrees of at least 50). The bias column gives the largest departure of the six
bias currents from their nominal values. The run took 13.8 minutes on three cores, beside `make
yield` on five more (36.3 CPU minutes), as `make crossed JOBS=3` on commit 9d9f597. A first run
on e2284e0, with a looser charge tolerance in the cal deck, ended the search one code off at
fs_hot, ff_low_cold and ss_lowrc_hot and was discarded (design notes).

## Layout

Each drawn block is a short klayout.db script in `layout/` (`make layout`), built from the
drawing functions of `layout/draw.py`, and is signed off by `signoff run signoff/BLOCK.toml` with
zero DRC errors in KLayout and Magic, an LVS match and a capacitance-only extraction. Figures are
from CI on 019bccf for the first four blocks, on 85f88ad for the DAC, and from `signoff run
signoff/lunet_bias.toml` on 9da3732 for the bias block with its sleep switches, and from
`signoff extract` on the same commits.

| Block | Size, um | MOSFETs, of them shorted dummies | Resistors | Wiring | Worst current ratio | Worst supply drop at ss_cold |
|---|---|---|---|---|---|---|
| lunet_tia | 86.5 x 97.2 | 150, 16 | 12 | 756 fF | 0.71 | 1.6 mV on vdd, 1.3 mV on vss |
| lunet_opamp, the core's op-amp alone | 43.2 x 70.6 | 75, 8 | 1 | 346 fF | | |
| lunet_postamp | 59.7 x 53.2 | 41, 12 | 5 | 148 fF | 0.29 | 0.5 mV on vdd, 0.7 mV on vss |
| lunet_buffer | 53.9 x 36.8 | 33, 8 | 0 | 155 fF | 0.31 | 0.5 mV on vdd, 0.2 mV on vss |
| lunet_comparator | 78.3 x 54.5 | 79, 12 | 8 | 396 fF | 0.30 | 0.15 mV on vdd, 0.17 mV on vss |
| lunet_dac | 209.4 x 149.9 | 201, 44 | 167 | 757 fF | 0.04 | under 0.1 uV on vss, no DC current on vdd |
| lunet_bias | 61.4 x 57.0 | 71, 10 | 3 | 388 fF | 0.13 | 0.45 mV on vdd, 0.18 mV on vss |

Magic extracts one transistor per finger, and the channel's analog blocks now hold 579 MOSFETs,
102 of them shorted dummies, against 569 before the sleep switches, 472 with the DAC and the bias block as schematics and 353
with only the core drawn. Every matched strip ends in a dummy finger whose gate,
source and drain sit on the strip's end net, which LVS drops as shorted and the simulation keeps.

- **lunet_tia.** The two op-amps are one cell placed twice, mirrored about the vertical axis, each
  in a p-tap guard ring with its PMOS in an n-tap ring. The same script writes that cell alone,
  with the ports of lunet_opamp, as `build/gds/lunet_opamp.gds`, which lunet_tia.toml signs off
  beside the core and which the op-amp's block bench and the model bench simulate. Each input pair is interdigitated in
  units of two fingers round a shared drain, ABBA three times, with gate contacts at both ends of
  the 20 um fingers. The loads and the output device share one strip, and xn1 and xn2 share the
  bias strip beside xn0. The eight Rf segments of both halves lie in one row, D A B B A B A A B D,
  with a grounded dummy at each end, and each Cf sits beside the row on its own side. The op-amp
  outputs (amp_p, amp_n) and the output ends of Rf and Cf (fb_p, fb_n) are separate pins, joined
  in lunet_afe, so the loop bench can open the loop.
- **lunet_postamp.** The input pair is ABBA in four strips, one unit of two 15 um fingers round
  its drain each, because the split degeneration leaves A and B no shared source. The tail mirror
  is two rows of 4 um fingers that read the same from either end, so both tails are centred on
  the axis. The resistor row is D A R B D, with the degeneration R on the axis and each load one
  16.6 um segment.
- **lunet_buffer.** Each follower is two 15 um fingers in its own p-well over deep n-well, with a
  p-tap joined to its source and an n-well ring on vdd, and the second follower is the first
  mirrored about the axis. The sinks are one strip of two-finger units, PNNPPNNPPN, which is its
  own mirror image with the outputs exchanged.
- **lunet_comparator.** The preamplifier pair is an ABBA quad, each quarter two 40 um fingers in
  its own n-well tied to its device's source. The tail mirror is one strip of 4 um fingers, the
  loads are split into two segments each in a row D A B B A D, and the degeneration resistors
  sit side by side. The StrongARM, the latch buffers, the SR latch and the output inverters are
  one half-cell placed again as its mirror image, so pre, x and lat of the two sides carry the
  same wiring within 0.5% (35.7 and 35.6 fF, 3.33 and 3.32 fF, 3.84 and 3.83 fF).
- **lunet_dac.** The 96 unit sinks lie in an 8 x 12 array inside a ring of 44 dummy units, each
  on its own 1.08 x 1.68 um island in the same orientation, the half cell 0.84 um wide on the
  gate side of its slot. One 4 x 6 quadrant pattern is mirrored about both centre lines, so the
  reference and groups 5 to 2 are common-centroid. Group 1 takes one diagonal of the central
  2 x 2 and group 0 and the half cell the other. The 164 degeneration bars (0.35 x 120 um) lie in
  one row at 0.8 um pitch with a grounded dummy at each end. Its west half holds half of every
  string and its east half the mirror image, with the large groups at the centre, so a linear
  gradient along the row cancels. The cascode and switch pairs of each group sit beside the
  array in one cell for the sig side, placed again as its mirror image for the dum side, so sig
  and dum carry 15.49 fF each. The drivers sit in the south-east corner. A 2.5 um met3 band on
  vss runs along the whole south edge with no other met3 over it, and the code and round pins
  enter under it on met2, so the digital lines that the top level brings from the south stay
  behind a grounded shield.
- **lunet_bias.** The PMOS mirror is three strips of 1.715 x 2 um fingers in one n-well. Each
  device holds one two-finger unit in every strip and one single finger at a strip end, and the
  two ib_dac fingers sit at the centre of the middle strip, so every centroid lies within 0.5 um
  of the array's centre along the strips and 0.9 um across them. The NMOS mirror is one strip,
  A BB CC A, with the diode at both ends, so it is interdigitated rather than common-centroid.
  The vref replica sits under its 37.6 um shift resistor, with a dummy bar on each side, and
  the 1.8 pF MIM fills the south-east corner. The sleep switches sit where the first drawing kept
  room for them, so no matched device moved: the inverter and the switches of ibias, pbias and
  ib_comp north of the NMOS mirror, with the PMOS in their own n-well, and the four pull-downs of
  the NMOS-fed outputs in two strips east of the output straps. `enable` enters on met2 at the
  west edge.

Every port is a pin shape with its text on the metal's pin datatype, on met2 or met3, and vdd and
vss run as met2 rails with pins on them, apart from the DAC's vss, which is its met3 band. No
block uses met5, and met4 lies only over the MIM capacitors of lunet_tia, lunet_dac and
lunet_bias and within 1.95 um of them.

Supply current returns to the pins on met1 and above, never through li or a tap ring. Rails and
vias are sized by one rule for 125 C: the 90 C limits of the kit's technology LEF (2.8 mA/um for
met1 and met2, 6.8 mA/um for met3, 0.36 mA a mcon, 0.29 mA a via1, 0.48 mA a via2) scaled by
Black's equation with 0.9 eV and a current exponent of 2, a factor of 0.28. The worst current
ratio of the core is its 0.66 mA tail current at ss_hot in the 1.2 um met2 bus at the strap, and
the tail strap carries it on eight via2 at each end (0.63). The supply drops are worked by hand
from the sheet resistances (met1 and met2 0.125 Ohm/sq, met3 0.047 Ohm/sq) and the currents at
ss_cold, 0.88 mA an op-amp in the core, with the level above landing on one pin of each rail,
the nearest to the axis for the core and the far one for the bias block. The DAC carries only
its 8.6 uA of sink and reference current, so its rails are sized by the rules of the kit, not
by current, and its worst ratio is one via1 carrying the 2.88 uA of group 5. The bias block's
worst is one via1 carrying a whole 10 uA branch.

![Layout of lunet_tia](lunet_tia.png)

![Layout of lunet_postamp, lunet_buffer and lunet_comparator](signal_path.png)

![Layout of lunet_dac and lunet_bias](calibration_blocks.png)

## Channel model

`model/lunet_channel.va` is a continuous-time Verilog-A model of the analog channel, compiled by
OpenVAF (`make model`). Each TIA half is an op-amp of DC gain A0 and two poles with Rf and Cf
round it and the input capacitance at its input, the dummy half carries the dummy capacitor, the
post-amplifier and the buffer are a gain and a pole each, and the DAC sinks k + round/2 units
from the signal input and the rest from the dummy input, with k read from the code pins through
a tanh threshold at vdd/2. The comparator is not part of the model.

The bench `model` fits every parameter at the corner it runs, from the blocks alone: the op-amp
with its TIA load (A0 at 1 kHz, the gain at 10 MHz and the -135 degree point), the extracted
lunet_tia with the real DAC at its input and the post-amplifier as its load (Rf from its network
current, Cf and the input capacitance fitted together), the post-amplifier and buffer with the
comparator as load, and the DAC at codes 0 and 63. It then runs the model and the transistor
channel of the ac bench, and prints the bandwidth error. Figures from `signoff sim
signoff/lunet.toml model --corner CORNER` on commit e6e4a51, nominal:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Bandwidth, model, MHz | 43.72 | 32.83 | 31.84 | 61.22 | 61.78 |
| Bandwidth, transistors (extracted core), MHz | 44.53 | 33.02 | 32.18 | 62.43 | 63.35 |
| Bandwidth error, % (row at most 10) | 1.80 | 0.59 | 1.07 | 1.93 | 2.47 |
| Transimpedance, model, dBOhm (project row at least 90) | 93.670 | 95.319 | 95.208 | 91.895 | 91.635 |
| Transimpedance, transistors (extracted core), dBOhm | 93.669 | 95.319 | 95.207 | 91.895 | 91.635 |
| Op-amp A0 in place, dB | 49.61 | 50.29 | 48.46 | 49.78 | 45.14 |
| Op-amp poles, MHz | 2.08, 497 | 2.02, 565 | 1.74, 411 | 2.62, 588 | 2.88, 372 |
| Rf, kOhm | 14.01 | 15.39 | 16.73 | 11.73 | 12.75 |
| Cf and input capacitance, fF | 323, 434 | 362, 310 | 362, 398 | 287, 484 | 276, 553 |
| Post-amplifier gain and pole, MHz | 3.49, 487 | 3.84, 468 | 3.50, 398 | 3.40, 591 | 3.05, 508 |
| Buffer gain and pole, MHz | 0.989, 284 | 0.989, 348 | 0.988, 220 | 0.989, 347 | 0.988, 228 |
| Iu, nA | 87.1 | 84.5 | 86.8 | 87.7 | 89.4 |

The model reads 0.6 to 2.5% low in bandwidth. The post-amplifier's gain rises by 0.9% before its
pole, the op-amp's nulling zero lifts its phase above what two poles give, and in the core vref
follows the summing node, so the dummy half widens the differential response. The second pole and
the input capacitance are therefore effective values. Neither the model nor the transistors peak.
A 1 uA step at tt rises in 7.80 ns in the model and 7.70 ns in the transistors. The model does
not compress, so at code 0 it gives 266.9 mV against 262.8 mV. A bench run takes 12 to 17 CPU
seconds a corner.

![Model against transistors](model.png)

## Records made with the model

Runs too long for CI use the model with the calibration logic co-simulated from
`build/lunet_cal.vvp` and a behavioural comparator. The comparator decides on the falling edge
against 0 while `guard` is low and against the threshold step of the comparator bench at that
corner while it is high. `make records` (model/records.py) first runs the model and comparator
benches at each corner, then the three records below and the drift record of the background
re-trim. The three below ran on commit b0e6725 in 45 s of wall time with the benches' results
reused (187 s with them), and every run ended without a failure. With `track` low the first cut
of the re-trim logic gave the same pulse record at tt, value for value (`python3
model/records.py pulses --corner tt`, run on the working tree just before commit 8e35da9). The
other records were not run again. The drift record took 6.9 minutes of wall time with the
benches rerun, beside a CI run.

**Pulse trains.** After calibration at 2.5 uA of ambient, four pulses 1 us apart, each light edge
30 ns before a falling clock edge so that a 150 ns pulse holds a counted sample. No comparator
sample was wrong in any train at any corner (38 counted samples a train, the first after each
light edge excused).

| Corner | Threshold step, mV | Dark level, mV | Code | 1 uA pulse, mV | 0.6 uA pulse, mV | Margin at 1 and 0.6 uA, mV |
|---|---|---|---|---|---|---|
| tt | 14.69 | -3.38 | 46 | 48.25 | 28.95 | 30.18, 10.88 |
| ss_cold | 15.79 | 0.42 | 46 | 58.34 | 35.00 | 42.97, 19.64 |
| ss_hot | 18.07 | -3.44 | 46 | 57.60 | 34.56 | 36.08, 13.04 |
| ff_cold | 12.22 | -3.41 | 46 | 39.33 | 23.60 | 23.70, 7.96 |
| ff_hot | 13.62 | 1.62 | 45 | 38.17 | 22.90 | 26.17, 10.90 |

The pulse is the output at the pulse's end above the dark level, equal at 150 and 400 ns, and
the margin is the dark level plus the pulse less the step. The 0.6 uA pulse keeps 7.96 mV at
ff_cold, where the transimpedance is lowest.

**Ambient change after calibration.** After calibration at 0, 2 and 4 uA, the ambient rises in
stairs of 20 nA held for 1 us each. The rise is the last stair at which no dark sample reads
light. A second staircase falls with a 1 uA, 400 ns pulse on each stair, and the fall is the last
stair at which every pulse sample still reads light.

| Corner | Code at 0, 2, 4 uA | Residual, mV | Rise tolerated, nA | Fall tolerated, nA |
|---|---|---|---|---|
| tt | 31, 43, 54 | 2.10, -2.28, 1.74 | 260, 340, 260 | 720, 640, 720 |
| ss_cold | 31, 43, 55 | 2.46, 0.83, -0.80 | 220, 240, 280 | 760, 740, 700 |
| ss_hot | 31, 43, 54 | 2.50, -2.26, 2.99 | 260, 340, 260 | 720, 640, 720 |
| ff_cold | 31, 43, 54 | 1.72, -2.38, 0.41 | 260, 360, 300 | 720, 620, 680 |
| ff_hot | 31, 42, 54 | 1.71, 3.01, -2.52 | 300, 260, 420 | 680, 720, 560 |

After calibration the channel tolerates a rise of the ambient light of 220 nA at every corner
before a dark sample reads light, and a fall of 560 nA before a 1 uA pulse reads dark, with
`track` low. A step beyond these needs a new calibration (a reset), while slower drift is
followed by the background re-trim. The rise is the threshold step less the
residual, over the transimpedance, so it follows the residual of each calibration. At 0 uA the
falling staircase drives the photocurrent below zero, and stands for a drift of the offset.

**Calibration over offsets and ambient light.** 200 calibrations a corner with seed 1, the same
draws at every corner: ambient uniform from 0 to 4 uA, an input offset of sigma 0.28 uA (4 sigma
is the 1.1 uA of design review case R8), and a comparator offset of sigma 1.33 mV (the 4 mV limit
as 3 sigma).

| Corner | Residual mean, mV | Sigma, mV | Range, mV | Within 15 mV | Codes | Overrange |
|---|---|---|---|---|---|---|
| tt | 0.00 | 2.94 | -6.43 to 7.75 | 200 of 200 | 30 to 56 | 0 |
| ss_cold | -0.04 | 3.18 | -6.56 to 6.34 | 200 of 200 | 29 to 57 | 0 |
| ss_hot | -0.08 | 3.30 | -7.37 to 7.55 | 200 of 200 | 30 to 56 | 0 |
| ff_cold | -0.01 | 2.41 | -5.59 to 6.37 | 200 of 200 | 30 to 56 | 0 |
| ff_hot | 0.27 | 2.37 | -5.13 to 6.35 | 200 of 200 | 30 to 56 | 0 |

Every calibration took 1.551 us. Fixed cases at the ends of the range: 4 uA of ambient with
1.1 uA of offset ends at code 60 or 61 with -4.03 to 4.22 mV, and 1.1 uA the other way at code 25
with -2.55 to 0.65 mV, without `overrange`. Inputs beyond both ends (7 uA, and -7 uA) end at code
63 and 0 with `overrange` asserted at every corner, and leave 51 to 100 mV at the output.

## Calibration logic

lunet_cal is checked in Icarus by the `logic` bench (`benches/logic/`), a self-checking testbench
around a behavioural channel that follows the model's equations, with a comparator that decides
on the falling edge. Five lanes run side by side, each with its own lunet_cal:

| Lane | Iu | Zt | Bandwidth | Comparator offset | Threshold step | Comparator output |
|---|---|---|---|---|---|---|
| typical | 90 nA | 38 kOhm | 30 MHz | 0 | 15 mV | at the falling edge |
| low_gain | 82.4 nA | 31.6 kOhm | 45 MHz | +4 mV | 20 mV | at the falling edge |
| high_gain | 90 nA | 39.8 kOhm | 20 MHz | -4 mV | 10 mV | at the falling edge |
| late | 90 nA | 38 kOhm | 45 MHz | +2 mV | 15 mV | one clock edge late |
| late_slow | 90 nA | 38 kOhm | 20 MHz | +2 mV | 15 mV | one clock edge late |

Each lane runs 537 cases. The 422 cases of the search are 256 seeded offsets and ambient
currents over the range, 126 on both sides of every code boundary, eight all-light and all-dark
cases beyond both ends, and 32 resets after each of the first 16 rising edges. Each checks the
code against a reference search of the settled channel, `overrange` exactly at code 0 or 63 and
always at the ends, the residual within half a step plus the comparator offset, `done` 15 cycles
after the first edge and within 2 us, the reset values while `rst_n` is low, and known, held
outputs after `done` with `track` low.

The 51 re-trim cases drive `track` as the host does, high for six rising edges in each 1 us
period. A model of the re-trim steps on the same `track` and `comp` as the logic, and every output
is held to it every 10 ns, so `guard` and the rounding cell are low exactly while a test runs and
the kept code returns after a cut.

| Cases | Count | Held |
|---|---|---|
| track_search | 8 pairs | `track` high from before release to after `done` ends the search on the same code and edge as `track` low |
| slow_ramp | 8 | ambient ramps of 0.7 uA up or down over 10 us: the code moves monotonically, at most one step a re-trim, to the reference code |
| fast_ramp | 4 | ramps of 2.5 uA over 5 us, about three steps a re-trim: exactly one step a re-trim in the ramp's direction, then the reference code |
| retrim_cut | 8 | `track` low at each of the four edges of a re-trim: code, `overrange`, round and `guard` as before it |
| retrim_rearm | 4 | a cut re-trim, then a full one after a single low edge |
| range_end | 3 | inputs beyond 63 and 0 set `overrange`, and back inside clear it |
| retrim_reset | 8 | a reset in each cycle of a re-trim runs the full search to the reference code |

The 64 cases of the self-test and sleep drive `test` and `sleep` as the host does. The model of
the re-trim also steps the self-test, the sleep and the wake, so every output, `pass`, `fault` and
`enable` among them, is held to it every 10 ns. The behavioural channel can be given a dead stage,
a comparator stuck at either level or DAC groups stuck on the dummy side.

| Cases | Count | Held |
|---|---|---|
| selftest | 8 | healthy channels at 0 and 4 uA: the test passes between re-trims, with L light, D dark and the code back to k |
| selftest_bottom | 1 | step L held at code 0 near the bottom of the range |
| dead_stage, stuck_light, stuck_dark | 6 | a test before the failure passes and one after it fails, at both ends of the ambient range |
| stuck_group | 4 | a DAC group stuck on the dummy side, so every dark sample reads light: the test fails (design review U2) |
| selftest_cut | 4 | `test` low at each edge of a test: no verdict, `pass` low, the trim back |
| selftest_track | 4 | `test` and `track` together: the test takes the gap |
| selftest_busy, selftest_search | 8 | `test` rising in a re-trim, in the search or on the edge of `done`: refused, `pass` low |
| ramp_selftest | 4 | self-tests among re-trims at 0.085 uA/us with one cut, by the host rule (design review U3): every test passes and the code follows the ramp |
| sleep_search, sleep_idle, sleep_retrim, sleep_selftest | 16 | sleep in the synchroniser, the search, idle, each cycle of a re-trim and of a test, with the clock held low and the input moving: `enable` low, then the wake searches again and `done` rises on the 28th edge |
| sleep_wake, sleep_request | 4 | sleep again during a wake wait, and `test` raised during it: refused |
| sleep_reset | 2 | a reset in sleep with the clock stopped leaves `enable` low, and the wake calibrates |
| sleep_fault, sleep_overrange | 3 | `fault` and `overrange` held through a sleep |

On commit eb4ef49, and again in CI on a2c14c1, `sh benches/logic/logic.sh` printed 2685 cases, 0
failures and 2 listed misses, the same two as before the self-test and sleep. The misses are in the late_slow lane, where a decision taken 50 ns after the code
change is 0.4 mV short of the settled output and the code ends one off the reference, with the
residual inside its bound. No re-trim case misses in the late lanes, which decide each test 50 ns
after its code changed, with `guard` already low. The `reset` bench holds reset from time zero
with the clock stopped and running, in mid-search, after `done`, during re-trims, self-tests and
sleeps, with `comp`, `track`, `test` and `sleep` at 0, 1 and x in all 81 pairings, and found no
unknown output in 6705 samples (eb4ef49 and CI on a2c14c1). Under reset `enable` follows the inverse of `sleep` by
design, so the bench holds it to that and counts an unknown `enable` only where `sleep` is known. With `track` at x after
`done` the simulated RTL finishes a running re-trim and starts none, and x on `track` is a fault
of the host.

`flow/run.sh` takes lunet_cal through the stock OpenROAD flow on sky130hd, with the slow corner
at ss, 1.60 V, -40 C and the fast corner at ff, 1.95 V, -40 C (the nearest Liberty views outside
1.71 to 1.89 V), a 5% derate on both, `comp` arriving 55 ns after the rising edge, `track`,
`test` and `sleep` 2 to 10 ns after it from the host, and outputs switching within 10 ns of it.
`enable` follows `sleep` through logic alone during reset, so that path has a maximum delay of
110 ns from `sleep`, the outputs' 10 ns after its latest change. On commit eb4ef49 synthesis gave
2441 um2 of cells against 1723 um2 before, placement stopped at 114% of the old 50 x 50 um core,
and the core was grown to 85 x 85 um, where the placed design takes 2902 um2, 41%. The flow gave,
there and in CI on a2c14c1,
no violation after detailed routing, 7.022 ns of setup slack (the path from `sleep` to `enable`)
and 0.147 ns of hold slack. Before the self-test and sleep, on commit e9d7180 in CI, it gave 7.844
ns of setup slack and 0.090 ns of hold slack with 79% of the 50 x 50 um core. The re-trim had
doubled the area of the search alone (901 um2 on commit d051c69).

## Blocks

| Block | Contents | Supply current |
|---|---|---|
| lunet_bias | 10 uA mirrors, vref from a post-amplifier input replica plus 0.36 V, sleep switches and their inverter | 20 uA, and 10 uA into each block |
| lunet_opamp (2) | lvt NMOS pair, PMOS mirror, PMOS second stage, Cc with a nulling resistor | 879 uA each at tt |
| lunet_tia | both op-amps, Rf of 14 kOhm in four res_high_po segments, Cf of 0.3 pF MIM | |
| lunet_postamp | lvt pair, split tails, 0.98 kOhm degeneration, 4.1 kOhm loads | 200 uA |
| lunet_buffer | NMOS followers with the body on the source | 200 uA |
| lunet_comparator | lvt PMOS preamplifier with a 20 uA step current, NMOS StrongARM, NOR latch | 100 uA |
| lunet_dac | 63 lvt units and a half unit over res_high_po degeneration, cascodes, steering switches | 5.7 uA in the sinks |
