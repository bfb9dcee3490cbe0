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

The core, `lunet_tia` (both op-amps with their Rf strings and Cf), is drawn by
`layout/lunet_tia.py` and signed off by `signoff run signoff/lunet_tia.toml` with zero DRC errors
in KLayout and Magic, an LVS match and a capacitance-only extraction. Every channel bench
simulates that extraction. The other blocks are schematics with junction areas, and estimated
wire loads stand for the runs between blocks. The Verilog-A model (`model/`) is fitted from the
block benches at each corner, and the calibration logic is checked in Icarus and taken through
the stock OpenROAD flow (`flow/`).

Every figure below comes from `.ci/run` on a clean clone of commit e9d7180, on a machine with 8
cores, where both `signoff run signoff/lunet.toml` and `signoff run signoff/lunet_tia.toml` ended
in SIGNOFF PASS. The channel benches run with nominal devices, and the cal and comparator rows
over ten fixed mismatch seeds. The third column says what each figure simulates.

| Row (bench) | Limit | View | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Transimpedance, dBOhm (ac) | at least 90 | extracted core | 93.67 | 95.32 | 95.21 | 91.89 | 91.64 |
| Bandwidth, MHz (ac) | at least 20, stretch 28 | extracted core | 44.4 | 33.0 | 32.1 | 62.3 | 63.3 |
| Loop phase margin, degrees, lower half (loop) | at least 50 | extracted core | 85.2 | 91.1 | 88.3 | 78.7 | 61.7 |
| Input noise, pA/rtHz, from .noise (noise) | at most 3, stretch 2.5 | extracted core | 1.88 | 1.55 | 2.02 | 1.81 | 2.36 |
| Residual offset, mV, 0 and 4 uA, ten seeds (cal) | within 15 | extracted core | -3.88 to 4.25 | -5.16 to 4.98 | -4.70 to 5.74 | -5.16 to 3.78 | -4.55 to 4.10 |
| Calibration time, us, ten seeds (cal) | at most 2 | extracted core | 1.551 | 1.552 | 1.551 | 1.551 | 1.551 |
| Wrong comparator samples (channel) | 0 | extracted core | 0 | 0 | 0 | 0 | 0 |
| Dark margin, mV (channel) | at least 2.7 | extracted core | 18.7 | 15.6 | 22.3 | 16.5 | 12.5 |
| Power, mW (power) | at most 8 at tt | extracted core | 4.10 | | | | |
| Model bandwidth error, % (model) | at most 10 | model against extracted core | 1.80 | 0.59 | 1.07 | 1.93 | 2.47 |
| Model transimpedance, dBOhm (model) | at least 90 | model | 93.67 | 95.32 | 95.21 | 91.89 | 91.64 |
| Threshold step, mV (comparator) | 10 to 20 | schematic | 14.7 | 15.8 | 18.1 | 12.2 | 13.6 |
| DAC full scale, uA (dac) | at least 5.19 | schematic | 5.53 | 5.36 | 5.51 | 5.57 | 5.67 |
| Wrong samples with 0.5 uA of drift over 6 us, up and down, re-trim on (track) | 0 | extracted core | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Residual after the drift, mV, up and down (track) | within 15 | extracted core | 3.98, -2.28 | 0.04, 0.85 | 5.42, -2.26 | 2.51, -2.38 | 0.33, -3.84 |
| TIA loop phase margin, degrees (tia, in lunet_tia.toml) | at least 50 | extracted core alone | 86.9 | 94.2 | 91.1 | 80.3 | 63.1 |

| Row (bench) | Limit | View | Figure |
|---|---|---|---|
| Failures of the self-checking testbench, 2365 cases (logic) | 0 | RTL in Icarus | 0, and 2 listed misses |
| Unknown outputs after reset (reset) | 0 | RTL in Icarus | 0 |
| Violations after detailed routing (flow) | 0 | routed, sky130hd | 0 |
| Worst setup slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 7.844 ns |
| Worst hold slack, slow and fast, 5% derate (flow) | at least 0 | routed, sky130hd | 0.090 ns |
| Comparator offset at the buffer output, ten seeds at tt (comparator) | within 4 mV | schematic | -0.93 to 1.47 mV |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The residual offset includes the comparator's offset. The
two listed misses of the logic bench are cases of a comparator one clock edge late on a 20 MHz
channel, which end one code off the settled reference with the residual inside its bound
(design notes, section Calibration logic).

The same run caught all five planted faults: post-amplifier degeneration doubled (transimpedance
89.41 dBOhm at ff_cold), post-amplifier loads at a third of their length (model transimpedance
83.35 dBOhm at ff_hot), a search that ends one step early (2365 failures of the logic bench), a
re-trim that sets test B one cycle early (214 failures), and an Rf segment wired into the dummy
string (LVS of lunet_tia). `make test` took 1646 s on the 8 cores: 1460 s for
`signoff/lunet.toml`, 16 s for `signoff/lunet_tia.toml` and 157 s for the CPU-time stage, which
runs its benches side by side. One `signoff sim` at tt took 8.3 CPU seconds for ac, 6.8 for
loop, 7.2 for noise, 13.0 for model, 46.8 for cal, 51.2 for power, 150.0 for channel and 154.2
for track, measured while the others ran. Cal and channel ran 1.37 and 1.19 times slower than in
the CI run of commit 8ecb348 (34.1 and 125.8 s), and a CI run of commit 55603d6 with other runs
beside it for its first seven minutes took 2018 s.

`signoff run signoff/lunet.toml` prints the channel rows as met "on the schematic", because each
bench still holds schematic blocks. Its note lists the blocks that it simulated from SPICE, and
`lunet_tia` is not among them. Runs outside CI, with their commands and results, failures too,
are in the datasheet: the model's records of pulse trains, ambient steps, 200 calibrations a
corner and ambient drift with the re-trim (`make records`), the twelve crossed corners (`make crossed`), 40 more mismatch seeds at
ss_hot and ff_hot (`make yield`), and the photodiode capacitance over which the loop stays stable
(`make pdcap`). More figures are in [doc/datasheet.md](doc/datasheet.md).

## What remains open

`signoff/pending` is empty: every row of the specification is built and met. These limits of
the design are known and left as they are:

- The op-amp's gain in place is 45 to 50 dB, below the 60 dB of the plan. The closed-loop
  transimpedance is set by Rf, and every row is met with it.
- The extraction is capacitance-only, so the gate resistance of the 20 um input fingers (about
  19 Ohm a device, by hand) is not simulated. The drawn core has no dummy MOS fingers at the ends
  of its strips, and its 0.5 um vdd rail, which carries about 0.9 mA an op-amp, has had no
  electromigration check.
- The model's outputs have no swing limit, so it cannot show overload recovery, and the
  comparator is behavioural in the model's records.
- The op-amp is not unity-gain stable. The loop keeps 45 degrees from 0.3 to 5 pF of photodiode.
- The background re-trim moves the code by one step in each gap, so it follows drift of up to
  0.169 to 0.179 uA/us for as long as it lasts (model records), twice the rated 0.085 uA/us. An
  ambient step of more than about 220 nA, or faster drift, reads wrong until the re-trims catch
  up or a reset runs a new calibration. `track` at x is a fault of the host: the simulated RTL
  gives no unknown output, but a gate netlist may.
- CI took 1646 s on 8 cores alone and 2018 s with other runs beside it for seven minutes, against
  the 30 minutes it aims at. The track and channel benches take 150 to 180 CPU seconds each and a
  cal run 47 to 60 on this machine, from run to run, at the plan's caps of 180 and 60 s.
- The calibration logic fills 79% of its 50 x 50 um core after the re-trim, and routes without
  violations.
- Only lunet_tia is drawn. The other analog blocks and the top level are schematics, and the
  cases of design review T2 to T4, which belong to drawing them, are open.

## Setting up and testing

The machine must have `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim,
Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with its stock flow scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout with its Python module in `$PYTHON_EXE` and the sky130A PDK under `$PDK_ROOT`. On such a machine:

```
apt-get install -y make python3 python3-pip time
python3 -m pip install numpy matplotlib klayout
make test
```

NumPy serves the model bench, and matplotlib and klayout serve `make plots`. `make test` builds
the calibration logic for co-simulation, compiles the Verilog-A model, draws the core, runs the
project's own tests, runs `signoff run` on each configuration in `signoff/`, and prints each
channel bench's CPU time and each stage's time. `.ci/run` does the same from a fresh clone,
prints the core count, and then prints `signoff/pending`. The last line of a `signoff run` is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which also names every part of the specification not built yet.

| Command | What it runs |
|---|---|
| `make sim` | the channel bench at typical: calibration at 2.5 uA, then four 1 uA pulses |
| `make test` | what CI runs |
| `make review` | every block bench at all five corners |
| `make range` | calibration at ff_cold with 5.2 uA (4 uA of ambient and a 4 sigma offset) |
| `make layout` | draws lunet_tia into build/gds/lunet_tia.gds |
| `make crossed` | block benches and ac, loop, noise and cal at twelve crossed corners, outside CI |
| `make yield` | cal at ss_hot and ff_hot, 0 and 4 uA, over 40 seeds apart from CI's ten |
| `make pdcap` | the tia bench at five corners over 0 to 10 pF of photodiode |
| `make model` | compiles the Verilog-A model into build/lunet_channel.osdi |
| `make records` | the model's records: pulse trains, ambient steps, 200 calibrations a corner, and ambient drift and lamp flicker with re-trim |
| `make plots` | the datasheet plots, including the layout of the core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE file a block, and the top level lunet_afe.spice |
| layout/ | lunet_tia.py, the klayout.db script of the drawn core |
| crossed/ | the configuration of the crossed corners, which CI does not run |
| rtl/ | lunet_cal.sv and its co-simulation shell |
| model/ | the Verilog-A channel model, its fitting bench and its records |
| flow/ | the OpenROAD configuration, constraints and script of lunet_cal |
| benches/ | ngspice decks, the logic's bridge subcircuit, the measurement scripts, and the logic testbenches in benches/logic/ |
| signoff/ | lunet.toml, lunet_tia.toml, the copies of the locked limits and corners, and pending |
| tests/ | tests of the measurement scripts and of the generated DAC netlist, and the planted faults |
| doc/ | datasheet, design notes and the design review |
