# LUNET

LUNET is the photodiode receiver channel of an industrial light-curtain and proximity sensor, in
transistors on SKY130 (sky130A, 1.8 V devices). A photodiode current enters a pseudo-differential
shunt-feedback transimpedance stage, a resistively loaded post-amplifier and a source-follower
buffer, and leaves as a differential voltage of about 48 kOhm (93.7 dBOhm) over 44 MHz at typical.
After reset the channel nulls its own offset and the ambient light with a 6-bit current-steering
DAC, set by a successive-approximation search in SystemVerilog that reads a clocked comparator on
the buffer output. While the host's light source is off it raises `track`, and the same logic
re-trims the code by at most one step in each idle gap, so the channel follows ambient drift. In
a gap the host may instead raise `test`, and the logic checks with the DAC alone that a light step
reads light and the dark input dark, setting `pass` or `fault`. `sleep` turns every bias current
off between bursts, and its fall starts a new calibration. The channel runs from 1.71 to 1.89 V
over -40 to 125 C, with a 10 uA bias current and a 10 MHz clock from outside.

```
            ibias                                             clk      rst_n
              |                                                |         |
          lunet_bias --- vref and bias currents to every block |         |
              ^ enable, low in sleep, from lunet_cal           |         |
  pd ----+--[ lunet_tia: op-amp, Rf, Cf ]--+                   |         |
         |                                 +--[ lunet_postamp ]--[ lunet_buffer ]--+-- outp, outn
  dummy -+--[ lunet_tia: op-amp, Rf, Cf ]--+                                       |
  1 pF MIM                                                     [ lunet_comparator ]--- comp
         |                                                threshold step +15 mV  ^
         |                                                                guard  |
         +--[ lunet_dac: 63 Iu + Iu/2, signal or dummy side ]<-- code, round --[ lunet_cal ]-- done, overrange,
                                                                                 ^             pass, fault
                                                                       track, test, sleep
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| pd | input | photodiode anode, the photocurrent flows into the chip |
| ibias | input | 10 uA reference current into the chip |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset, calibration starts on its release |
| outp, outn | output | differential output |
| comp | output | comparator decision, 1 for light |
| code[5:0], round | output | DAC code and rounding cell |
| done | output | calibration complete |
| overrange | output | with `done`, the code stands at 0 or 63 |
| track | input | high in an idle gap with the light source off: re-trim |
| test | input | high in an idle gap with the light source off: self-test |
| pass | output | the last self-test passed, cleared when a test is asked for, at reset and in sleep |
| fault | output | a self-test failed, held until reset |
| sleep | input | high: every bias current off; on its fall the channel calibrates again |

The host's rules for `track`, `test` and `sleep` are in the datasheet, section Host rules.

## Results

Every analog block of the channel is drawn, each by its own klayout.db script in `layout/` and
signed off extracted by its own configuration: the core `lunet_tia` (both op-amps with their Rf
strings and Cf, with the op-amp also drawn alone as `lunet_opamp`), `lunet_postamp`,
`lunet_buffer`, `lunet_comparator`, `lunet_dac` and `lunet_bias`. Each ends in SIGNOFF PASS with
zero DRC errors in KLayout and Magic, an LVS match, a capacitance-only extraction and its own rows
at every corner. Every channel bench simulates all of these extractions, and estimated wire loads
stand only for the runs between blocks, until the top level is drawn. The Verilog-A model
(`model/`) is fitted from the block benches at each corner, and the calibration logic is checked
in Icarus and taken through the stock OpenROAD flow (`flow/`).

Every figure below comes from `.ci/run` on a clean clone of commit a2c14c1, on a machine with 8
cores, where all seven `signoff run` commands ended in SIGNOFF PASS. "All blocks extracted" means
the six blocks from their extractions. The channel benches run with nominal devices, and the cal
and comparator rows over ten fixed mismatch seeds. The modes and lost_bias rows are the
project's own, outside the locked limits.

| Row (bench) | Limit | View | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBOhm (ac) | at least 90 | all blocks extracted | 93.67 | 95.29 | 95.18 | 91.92 | 91.66 |
| Bandwidth, MHz (ac) | at least 20, stretch 28 | all blocks extracted | 44.7 | 33.0 | 32.2 | 62.7 | 64.0 |
| Loop phase margin, degrees, lower half (loop) | at least 50 | all blocks extracted | 82.0 | 88.9 | 85.3 | 75.8 | 59.3 |
| Input noise, pA/rtHz, from .noise (noise) | at most 3, stretch 2.5 | all blocks extracted | 1.91 | 1.57 | 2.05 | 1.82 | 2.39 |
| Residual offset, mV, 0 and 4 uA, ten seeds (cal) | within 15 | all blocks extracted | -4.42 to 5.27 | -4.70 to 5.70 | -5.33 to 5.83 | -4.71 to 4.68 | -5.89 to 4.67 |
| Calibration time, us, ten seeds (cal) | at most 2 | all blocks extracted | 1.551 | 1.551 | 1.551 | 1.551 | 1.551 |
| Wrong comparator samples (channel) | 0 | all blocks extracted | 0 | 0 | 0 | 0 | 0 |
| Dark margin, mV (channel) | at least 2.7 | all blocks extracted | 18.7 | 15.6 | 24.0 | 16.5 | 12.5 |
| Power, mW (power) | at most 8 at tt | all blocks extracted | 4.10 |  |  |  |  |
| Model bandwidth error, % (model) | at most 10 | model against all blocks extracted | 1.08 | 0.12 | 0.44 | 1.14 | 1.25 |
| Model transimpedance, dBOhm (model) | at least 90 | model | 93.67 | 95.29 | 95.19 | 91.92 | 91.66 |
| Wrong samples with 0.5 uA of drift over 6 us, up and down, re-trim on (track) | 0 | all blocks extracted | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Residual after the drift, mV, up and down (track) | within 15 | all blocks extracted | 4.06, -2.22 | -0.58, 0.44 | 4.97, -2.55 | 3.10, -1.98 | 0.72, -3.57 |
| Self-test errors after sleep and wake, 2.7 uA (modes) | 0 | all blocks extracted | 0 | 0 | 0 | 0 | 0 |
| Sleep falling to done, us (modes) | at most 3.0 | all blocks extracted | 2.799 | 2.799 | 2.799 | 2.799 | 2.799 |
| Residual after the wake, mV (modes) | within 15 | all blocks extracted | -2.06 | 1.76 | -2.20 | -1.91 | -4.08 |
| Wrong samples after the wake, dark and a 1 uA pulse (modes) | 0 | all blocks extracted | 0 | 0 | 0 | 0 | 0 |
| Standby current, uA (modes) | at most 1 at tt | all blocks extracted | 0.13 | 0.12 | 0.31 | 0.14 | 1.94 |
| Self-test with the reference lost: fault, pass (lost_bias) | 1 and 0, at tt | all blocks extracted | 1, 0 |  |  |  |  |
| TIA loop phase margin, degrees (tia, lunet_tia.toml) | at least 50 | lunet_tia extracted alone | 84.3 | 93.3 | 88.3 | 78.0 | 61.3 |
| Post-amplifier gain (postamp, lunet_postamp.toml) | at least 2.9 | lunet_postamp extracted | 3.50 | 3.84 | 3.50 | 3.42 | 3.05 |
| Follower gain (buffer, lunet_buffer.toml) | at least 0.95 | lunet_buffer extracted | 0.989 | 0.989 | 0.987 | 0.989 | 0.988 |
| Follower sink Vds, V (buffer, lunet_buffer.toml) | at least 0.15 | lunet_buffer extracted | 0.69 | 0.52 | 0.55 | 0.83 | 0.88 |
| Threshold step, mV (comparator, lunet_comparator.toml) | 10 to 20 | lunet_comparator extracted | 14.7 | 15.8 | 18.1 | 12.3 | 13.6 |
| Preamplifier tail Vsd, V (comparator, lunet_comparator.toml) | at least 0.15 | lunet_comparator extracted | 0.57 | 0.45 | 0.70 | 0.49 | 0.72 |
| DAC full scale, uA (dac, lunet_dac.toml) | at least 5.19 | lunet_dac extracted | 5.53 | 5.36 | 5.50 | 5.56 | 5.67 |
| Bias currents of 10 uA, uA (bias, lunet_bias.toml) | 9 to 11 | lunet_bias extracted | 9.87 to 9.92 | 9.67 to 9.81 | 9.87 to 9.92 | 9.88 to 9.97 | 10.00 to 10.08 |
| Bias current into the DAC, uA (bias, lunet_bias.toml) | 2.571 to 3.143 | lunet_bias extracted | 2.81 | 2.75 | 2.81 | 2.81 | 2.86 |
| vref, V (bias, lunet_bias.toml) | 0.80 to 1.10 | lunet_bias extracted | 0.941 | 1.020 | 0.983 | 0.901 | 0.852 |

| Row (bench) | Limit | View | Figure |
|---|---|---|---|
| Failures of the self-checking testbench, 2685 cases (logic) | 0 | RTL in Icarus | 0, and 2 listed misses |
| Unknown outputs after reset (reset) | 0 | RTL in Icarus | 0 |
| Violations after detailed routing (flow) | 0 | routed, sky130hd | 0 |
| Worst setup slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 7.022 ns |
| Worst hold slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 0.147 ns |
| Comparator offset at the buffer output, ten seeds at tt (comparator, lunet_comparator.toml) | within 4 mV | lunet_comparator extracted | -2.36 to 2.59 mV |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The residual offset includes the comparator's offset. The
two listed misses of the logic bench are cases of a comparator one clock edge late on a 20 MHz
channel, which end one code off the settled reference with the residual inside its bound
(design notes, section Calibration logic). The standby current row holds at tt only, and the
bench prints it at every corner.

Against the previous CI run (85f88ad), before the self-test and sleep, every nominal figure is the
same to the digits printed. The figures over the ten seeds moved within their limits: the
residual offset from -6.53 to 6.08 mV to -5.89 to 5.83 mV, and the comparator offset from -3.04
to 1.64 mV to -2.36 to 2.59 mV. The bias block's ten new devices are in every mismatch sample
(the comparator's configuration reads the bias block too), and the cause was not traced further.
Two of the 100 cal runs (ff_cold, sample 9 with no ambient and sample 5 with 4 uA) reached their
operating point only through ngspice's transient fallback, which `signoff run` notes. In the CI
run of f108d74, before the fixture's reference became a source that can be stopped, it was sample
8 with no ambient, whose initial solution differs from those of the other ff_cold seeds only in
the comparator's latches, which hold the other of their two states. Every one of these runs
ended on the same code and residual in both CI runs (31 and 2.71 mV, 55 and -2.45 mV, 31 and
-2.12 mV), and 12 of the 100 runs already needed gmin or source stepping before the sleep
switches.

Over 20 seeds apart from CI's ten (`make comparator-seeds`, outside CI, commit 28e4bbf), the drawn
comparator's offset has a mean of -0.16 mV and a sigma of 1.07 mV, so the mean and three sigma
reach 3.35 mV against the 4 mV row.

The same run caught all eight planted faults: post-amplifier degeneration doubled in the
schematic and the layout (transimpedance 89.43 dBOhm at ff_cold), post-amplifier loads at a third
of their length in both (model transimpedance 83.37 dBOhm at ff_hot), a search that ends one step
early (2685 failures of the logic bench), a re-trim that sets test B one cycle early (534
failures), a self-test that takes step D at k + 6 in place of k (230 failures, among them every
lane of the stuck DAC group case of design review U2), an Rf segment wired into the dummy string
(LVS of lunet_tia), the comparator's latch cross-coupling wired to its own side (LVS of
lunet_comparator) and a diode finger of the bias mirror drawn on ib_dac, three fingers in place of
two (LVS of lunet_bias).

`make test` took 1175 s on the 8 cores, and `.ci/run` 19.6 minutes, against the aim of 30: 1009 s
for `signoff/lunet.toml`, 91 s for `signoff/lunet_comparator.toml`, 25 s for
`signoff/lunet_dac.toml` and 6 to 10 s for each other block. The run before it, on f108d74 with
the same figures, took 1085 s. Every deck prints the CPU time of
its ngspice process, and `make cputime` prints them from the sign-off's own runs, with eight
runs side by side:

| Deck | Cap, s | Median of all runs, s | At ff_cold, s | Largest elsewhere, s |
|---|---|---|---|---|
| cal, 100 runs | 60 | 35.8 | median 62.2, largest 85.0, 13 of 20 over the cap | 46.7 (ss_hot) |
| channel | 180 | 116.7 | 198.4 | 123.2 (tt) |
| track, 10 runs | 180 | 154.6 | 171.4 and 189.4 | 165.1 (tt) |
| modes | 180 | 90.5 | 117.4 | 105.0 (ss_cold) |
| lost_bias, tt only | 180 | 29.1 | | |

The ff_cold runs break the caps of design review R10 in this run, as in the runs before, and
which ff_cold runs of channel and track cross 180 s varies from run to run (173.1 and 172.1 s at
most on f108d74, 197.0 and 191.6 s on 85f88ad). The channel's analog blocks now hold 579 MOSFETs, 102 of them
shorted dummies, against 569 before the sleep switches and 472 with the DAC and bias block as
schematics. The same cal deck needs about 45% more Newton iterations at ff_cold than at tt. The
cal, channel, track, power, modes and lost_bias decks run with a charge tolerance of 30 fC,
which saved about a fifth with the same figures, while 100 fC moved a comparator decision
(design notes, section Drawing the DAC and the bias block). No block can lose fingers without
losing its matching: the bias block's 44 PMOS fingers carry the 2 in 7 ratio of ib_dac at one
finger width, and the DAC holds 96 separate units and the 44 dummies of its ring. CI's time is
set by lunet.toml's 100 cal runs and the ff_cold runs of channel and track.

`signoff run signoff/lunet.toml` notes only the kit's buffer and inverter cells
(sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__inv_1, in the logic's bridge) as simulated from
their SPICE netlists, so every analog block, and the op-amp in the model bench, is simulated from
its extraction. Runs outside CI, with their commands and results, failures too, are in the
datasheet: the twelve crossed corners (`make crossed`) and 40 more mismatch seeds at ss_hot and
ff_hot (`make yield`), both run with every block extracted on 9d9f597, before the sleep
switches, the model's records (`make records`) and the photodiode capacitance over which the loop
stays stable (`make pdcap`), the last two made with only the core drawn, none of them run again.
More figures are in [doc/datasheet.md](doc/datasheet.md).

## What remains open

`signoff/pending` is empty: every row of the specification is built and met. These limits of
the design are known and left as they are:

- The op-amp's gain in place is 45 to 50 dB, below the 60 dB of the plan. The closed-loop
  transimpedance is set by Rf, and every row is met with it.
- The extraction is capacitance-only, so the gate resistance of the 20 um input fingers (about
  19 Ohm a device, by hand) and the supply drops are not simulated. The drops are worked by hand
  in the datasheet, 2.9 mV at most in lunet_tia at ss_cold.
- Magic puts a net's whole diffusion area on one shorted dummy as well as on every finger, so
  nets with dummies carry their junction area about twice in the extraction. In the comparator
  this moves the offset by about -0.15 mV at tt, and it is simulated as extracted.
- The model's outputs have no swing limit, so it cannot show overload recovery, and the
  comparator is behavioural in the model's records.
- The op-amp is not unity-gain stable. The loop keeps 45 degrees from 0.3 to 5 pF of photodiode
  (with only the core drawn).
- The background re-trim moves the code by one step in each gap, so it follows drift of up to
  0.169 to 0.179 uA/us for as long as it lasts (model records), twice the rated 0.085 uA/us. An
  ambient step of more than about 220 nA, or faster drift, reads wrong until the re-trims catch
  up or a reset runs a new calibration. `track` at x is a fault of the host: the simulated RTL
  gives no unknown output, but a gate netlist may.
- The ff_cold runs of cal break their CPU cap in CI, and those of channel and track do in some
  runs, as above.
- In the benches `enable` reaches lunet_bias through a kit inverter, not a buffer as `guard`
  does, because the co-simulation shell passes it inverted. Every digital output stands at 0 in
  the operating point, and the bias must be on there (design notes, section Self-test and sleep).
- The calibration logic grew to 2441 um2 of cells with the self-test and sleep, and its core to
  85 x 85 um, 41% full (79% of 50 x 50 um before), and routes without violations.
- The standby current is 0.13 uA at tt, the only corner of its row, and 1.94 uA at ff_hot. The
  ff_hot current was not traced to its devices.
- In sleep under ambient light, devices of lunet_tia and lunet_dac carry more than the 1.95 V
  of the kit's range for 1.8 V devices, because `pd` and the op-amp outputs rise above `vdd`
  (datasheet, section Sleep).
- A reset released with the bias just turned on, after power-up or after `sleep` falls under
  reset, needs the 1.4 us of the wake wait first. This is a host rule in the datasheet, and no
  bench simulates it: every bench starts from the operating point with the bias settled.
- The sleep switches made the DAC block bench about 50% slower (its DC sweep converges slowly with
  the switches off on the diode nodes), about 5 s a corner.
- The post-amplifier's loads are mirrored about the degeneration on the axis (D A R B D), not
  interleaved. Split into series segments, each load gains about 255 Ohm of end resistance a
  segment, which took the gain from 3.50 to 3.73 at tt, so interleaving them needs shorter
  segments in the schematic too, and the planted load fault made again.
- The DAC's own noise is 0.56 to 0.76 pA/rtHz over the corners, above the 0.7 of the noise
  budget at ss_hot and ff_hot, because the wiring on its source nodes shunts the degeneration at
  high frequency. The channel's noise row holds with 2.39 pA/rtHz at ff_hot.
- Over the ten mismatch seeds at tt, one DAC gave 5.17 uA of full scale, under the 5.19 uA of the
  range row, which is held without mismatch. Its unit current was 82.1 nA against 87.7 nA, with
  the bias block's mismatch simulated too, and the devices that set it were not traced. At
  ff_cold, where the range is needed, the nominal full scale is 5.56 uA.
- The bias block's NMOS mirror is interdigitated (A BB CC A) rather than common-centroid, with
  xn1 and xn2 one pitch either side of the diode's centroid.
- The top level is not drawn, so the channel simulates estimated wire loads between blocks, and
  the LEF of the macro (design review V2) and the case T3 wait for it.

## Setting up and testing

The machine must have `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim,
Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with its stock flow scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout with its Python module in `$PYTHON_EXE`, make and the sky130A PDK under
`$PDK_ROOT`. On such a machine two commands do everything:

```
make sim
make test
```

Each first installs what it uses and the machine lacks: Python with pip from apt, NumPy for the
model bench and the klayout module for the layout scripts from PyPI (`make setup`), and `make
plots` adds matplotlib. `make test` builds the calibration logic for co-simulation, compiles the
Verilog-A model, draws every drawn block, runs the project's own tests, runs `signoff run` on each
configuration in `signoff/`, and prints each bench's CPU time from those runs and each stage's
time. `.ci/run` installs make where it is missing, does the same from a fresh clone, prints the
core count, and then prints `signoff/pending`. The last line of a `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which also names every part of the specification not built yet.

| Command | What it runs |
|---|---|
| `make sim` | the channel bench at typical: calibration at 2.5 uA, then four 1 uA pulses |
| `make test` | what CI runs |
| `make review` | every block bench at all five corners |
| `make range` | calibration at ff_cold with 5.2 uA (4 uA of ambient and a 4 sigma offset) |
| `make layout` | draws every script of layout/ into build/gds/ |
| `make crossed` | block benches and ac, loop, noise and cal at twelve crossed corners, outside CI |
| `make yield` | cal at ss_hot and ff_hot, 0 and 4 uA, over 40 seeds apart from CI's ten |
| `make comparator-seeds` | the drawn comparator's offset over 20 seeds apart from CI's ten |
| `make pdcap` | the tia bench at five corners over 0 to 10 pF of photodiode |
| `make model` | compiles the Verilog-A model into build/lunet_channel.osdi |
| `make records` | the model's records: pulse trains, ambient steps, 200 calibrations a corner, and ambient drift and lamp flicker with re-trim, each running its benches afresh |
| `make plots` | the datasheet plots, including the layouts of the core and the signal path; `PLOTS=modes` makes one |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE file a block, and the top level lunet_afe.spice |
| layout/ | one klayout.db script a drawn block, and draw.py with the drawing functions they share |
| crossed/ | the configuration of the crossed corners, which CI does not run |
| rtl/ | lunet_cal.sv and its co-simulation shell |
| model/ | the Verilog-A channel model, its fitting bench and its records |
| flow/ | the OpenROAD configuration, constraints and script of lunet_cal |
| benches/ | ngspice decks, the logic's bridge subcircuit, the measurement scripts, the CPU reader, and the logic testbenches in benches/logic/ |
| signoff/ | lunet.toml, one configuration a drawn block, the copies of the locked limits and corners, and pending |
| tests/ | tests of the measurement scripts and of the generated DAC netlist, and the planted faults |
| doc/ | datasheet, design notes and the design review |
