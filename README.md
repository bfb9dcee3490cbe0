# LUNET

LUNET is the photodiode receiver channel of an industrial light-curtain and proximity sensor, in
transistors on SKY130 (sky130A, 1.8 V devices). A photodiode current enters a pseudo-differential
shunt-feedback transimpedance stage, a resistively loaded post-amplifier and a source-follower
buffer, and leaves as a differential voltage of about 48 kOhm (93.7 dBOhm) over 44 MHz at typical.
After reset the channel nulls its own offset and the ambient light with a 6-bit current-steering
DAC, set by a successive-approximation search in SystemVerilog that reads a clocked comparator on
the buffer output. While the host's light source is off it raises `track`, and the same logic
re-trims the code by at most one step in each idle gap, so the channel follows ambient drift. It
runs from 1.71 to 1.89 V over -40 to 125 C, with a 10 uA bias current and a 10 MHz clock from
outside.

```
            ibias                                             clk      rst_n
              |                                                |         |
          lunet_bias --- vref and bias currents to every block |         |
                                                               |         |
  pd ----+--[ lunet_tia: op-amp, Rf, Cf ]--+                   |         |
         |                                 +--[ lunet_postamp ]--[ lunet_buffer ]--+-- outp, outn
  dummy -+--[ lunet_tia: op-amp, Rf, Cf ]--+                                       |
  1 pF MIM                                                     [ lunet_comparator ]--- comp
         |                                                threshold step +15 mV  ^
         |                                                                guard  |
         +--[ lunet_dac: 63 Iu + Iu/2, signal or dummy side ]<-- code, round --[ lunet_cal ]-- done, overrange
                                                                                 ^
                                                                               track
```

## Results

Four analog blocks are drawn, each by its own klayout.db script in `layout/` and signed off
extracted by its own configuration: the core `lunet_tia` (both op-amps with their Rf strings and
Cf), `lunet_postamp`, `lunet_buffer` and `lunet_comparator`. Each ends in SIGNOFF PASS with zero
DRC errors in KLayout and Magic, an LVS match, a capacitance-only extraction and its own rows at
every corner. Every channel bench simulates all four extractions. The DAC and the bias block are
still schematics with junction areas, and estimated wire loads stand for the runs between blocks.
The Verilog-A model (`model/`) is fitted from the block benches at each corner, and the
calibration logic is checked in Icarus and taken through the stock OpenROAD flow (`flow/`).

Every figure below comes from `.ci/run` on a clean clone of commit 019bccf, on a machine with 8
cores, where all five `signoff run` commands ended in SIGNOFF PASS. "Drawn blocks extracted" means
lunet_tia, lunet_postamp, lunet_buffer and lunet_comparator from their extractions with the DAC
and bias block as schematics. The channel benches run with nominal devices, and the cal and
comparator rows over ten fixed mismatch seeds.

| Row (bench) | Limit | View | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBOhm (ac) | at least 90 | drawn blocks extracted | 93.67 | 95.29 | 95.19 | 91.92 | 91.66 |
| Bandwidth, MHz (ac) | at least 20, stretch 28 | drawn blocks extracted | 44.6 | 33.0 | 32.2 | 62.7 | 64.0 |
| Loop phase margin, degrees, lower half (loop) | at least 50 | drawn blocks extracted | 82.2 | 88.8 | 85.5 | 76.0 | 59.5 |
| Input noise, pA/rtHz, from .noise (noise) | at most 3, stretch 2.5 | drawn blocks extracted | 1.88 | 1.55 | 2.02 | 1.81 | 2.36 |
| Residual offset, mV, 0 and 4 uA, ten seeds (cal) | within 15 | drawn blocks extracted | -4.30 to 4.64 | -5.31 to 5.51 | -4.62 to 4.62 | -3.09 to 4.63 | -4.66 to 2.43 |
| Calibration time, us, ten seeds (cal) | at most 2 | drawn blocks extracted | 1.551 | 1.552 | 1.551 | 1.551 | 1.551 |
| Wrong comparator samples (channel) | 0 | drawn blocks extracted | 0 | 0 | 0 | 0 | 0 |
| Dark margin, mV (channel) | at least 2.7 | drawn blocks extracted | 18.7 | 15.6 | 22.3 | 9.4 | 12.6 |
| Power, mW (power) | at most 8 at tt | drawn blocks extracted | 4.10 | | | | |
| Model bandwidth error, % (model) | at most 10 | model against drawn blocks extracted | 1.18 | 0.19 | 0.54 | 1.28 | 2.05 |
| Model transimpedance, dBOhm (model) | at least 90 | model | 93.67 | 95.29 | 95.19 | 91.92 | 91.66 |
| DAC full scale, uA (dac) | at least 5.19 | schematic | 5.53 | 5.36 | 5.51 | 5.57 | 5.67 |
| Wrong samples with 0.5 uA of drift over 6 us, up and down, re-trim on (track) | 0 | drawn blocks extracted | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Residual after the drift, mV, up and down (track) | within 15 | drawn blocks extracted | 3.98, -2.28 | 0.04, 0.85 | -4.58, -2.25 | 2.52, -2.39 | 0.33, -3.85 |
| TIA loop phase margin, degrees (tia, lunet_tia.toml) | at least 50 | lunet_tia extracted alone | 84.3 | 93.2 | 88.3 | 78.1 | 61.3 |
| Post-amplifier gain (postamp, lunet_postamp.toml) | at least 2.9 | lunet_postamp extracted | 3.50 | 3.84 | 3.50 | 3.42 | 3.05 |
| Follower gain (buffer, lunet_buffer.toml) | at least 0.95 | lunet_buffer extracted | 0.989 | 0.989 | 0.987 | 0.989 | 0.988 |
| Follower sink Vds, V (buffer, lunet_buffer.toml) | at least 0.15 | lunet_buffer extracted | 0.69 | 0.52 | 0.55 | 0.83 | 0.88 |
| Threshold step, mV (comparator, lunet_comparator.toml) | 10 to 20 | lunet_comparator extracted | 14.7 | 15.8 | 18.1 | 12.3 | 13.6 |
| Preamplifier tail Vsd, V (comparator, lunet_comparator.toml) | at least 0.15 | lunet_comparator extracted | 0.57 | 0.45 | 0.70 | 0.49 | 0.72 |

| Row (bench) | Limit | View | Figure |
|---|---|---|---|
| Failures of the self-checking testbench, 2365 cases (logic) | 0 | RTL in Icarus | 0, and 2 listed misses |
| Unknown outputs after reset (reset) | 0 | RTL in Icarus | 0 |
| Violations after detailed routing (flow) | 0 | routed, sky130hd | 0 |
| Worst setup slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 7.844 ns |
| Worst hold slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 0.090 ns |
| Comparator offset at the buffer output, ten seeds at tt (comparator, lunet_comparator.toml) | within 4 mV | lunet_comparator extracted | -3.04 to 1.64 mV |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The residual offset includes the comparator's offset. The
two listed misses of the logic bench are cases of a comparator one clock edge late on a 20 MHz
channel, which end one code off the settled reference with the residual inside its bound
(design notes, section Calibration logic). The dark margin at ff_cold fell from 16.5 mV (CI on
e9d7180) to 9.4 mV when the blocks were drawn, with the dark level at 3.5 mV after calibration. A
small change of offset can move a calibration's residual by up to a step, 6.9 mV at ff_cold, and
the cause was not traced further.

Over 20 seeds apart from CI's ten (`make comparator-seeds`, outside CI, commit 28e4bbf), the drawn
comparator's offset has a mean of -0.16 mV and a sigma of 1.07 mV, so the mean and three sigma
reach 3.35 mV against the 4 mV row.

The same run caught all six planted faults: post-amplifier degeneration doubled in the schematic
and the layout (transimpedance 89.43 dBOhm at ff_cold), post-amplifier loads at a third of their
length in both (model transimpedance 83.37 dBOhm at ff_hot), a search that ends one step early
(2365 failures of the logic bench), a re-trim that sets test B one cycle early (214 failures), an
Rf segment wired into the dummy string (LVS of lunet_tia) and the comparator's latch
cross-coupling wired to its own side (LVS of lunet_comparator).

`make test` took 884 s on the 8 cores: 773 s for `signoff/lunet.toml`, 78 s for
`signoff/lunet_comparator.toml`, 5 to 12 s for each other block and no measurable time for the
CPU stage, which reads the sign-off's own runs. Every deck prints the CPU time of its ngspice
process. In that run, with eight runs side by side, the largest were 42.8 s for a cal run (cap
60, median 33.3 s over its 100 runs), 147.4 s for channel at ff_cold and 135.0 s for track (cap
180 a deck), and 39.1 s for the comparator bench. In the CI run of commit 01a8b55, before the
channel deck was shortened from 7.9 to 7.4 us, channel at ff_cold took 175.9 s.

The last `.ci/run`, on a clean clone of a116d30 (the same netlists and benches as 019bccf, with
the drawing functions tidied and the notes added), passed in the same way with the same figures,
in 959 s. There one cal run took 61.3 CPU seconds, over the 60 s cap, against a median of 39.0 s
over its 100 runs, and channel and track took 145.8 and 155.8 s at most. The channel's analog
blocks hold 468 MOSFETs, and this cal deck ran 33.3 s at the median in the run of 019bccf, so
the difference between the two runs comes from the machine, not the netlist.

`signoff run signoff/lunet.toml` prints the channel rows as met "on the schematic", because each
bench still holds schematic blocks. Its note lists the blocks that it simulated from SPICE, which
are now lunet_bias, lunet_dac and the kit's buffer cells. Runs outside CI, with their commands and
results, failures too, are in the datasheet: the model's records (`make records`), the twelve
crossed corners (`make crossed`), 40 more mismatch seeds at ss_hot and ff_hot (`make yield`) and
the photodiode capacitance over which the loop stays stable (`make pdcap`). Those four were made
with only the core drawn and were not run again. More figures are in
[doc/datasheet.md](doc/datasheet.md).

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
- The cal deck is at its CPU cap: one run of 100 took 61.3 s in CI's run of a116d30 (cap 60, median
  39.0 s), and channel took 147.4 s of 180 at ff_cold in the run of 019bccf. The channel's analog
  blocks now hold 468 MOSFETs, and CPU seconds of the same deck vary by 20 to 40% from run to
  run on this machine with the load beside it, so drawing the DAC (about a third of the devices)
  must come with a saving in the cal, channel and track decks.
- The calibration logic fills 79% of its 50 x 50 um core after the re-trim, and routes without
  violations.
- The post-amplifier's loads are mirrored about the degeneration on the axis (D A R B D), not
  interleaved. Split into series segments, each load gains about 255 Ohm of end resistance a
  segment, which took the gain from 3.50 to 3.73 at tt, so interleaving them needs shorter
  segments in the schematic too, and the planted load fault made again.
- lunet_dac, lunet_bias and the top level are schematics, so the channel simulates estimated wire
  loads between blocks, and the LEF of the macro (design review V2) and the cases T3 and T4 wait
  for them.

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
| `make plots` | the datasheet plots, including the layouts of the core and the signal path |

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
