# LUNET

LUNET is the photodiode receiver channel of an industrial light-curtain and proximity sensor, in
transistors on SKY130 (sky130A, 1.8 V devices). A photodiode current enters a pseudo-differential
shunt-feedback transimpedance stage, a resistively loaded post-amplifier and a source-follower
buffer, and leaves as a differential voltage of about 48 kOhm (93.7 dBOhm) over 44 MHz at typical.
After reset the channel nulls its own offset and the ambient light with a 6-bit current-steering
DAC, set by a successive-approximation search in SystemVerilog that reads a clocked comparator on
the buffer output. It runs from 1.71 to 1.89 V over -40 to 125 C, with a 10 uA bias current and a
10 MHz clock from outside.

```
            ibias                                             clk      rst_n
              |                                                |         |
          lunet_bias --- vref and bias currents to every block |         |
                                                               |         |
  pd ----+--[ lunet_tia: op-amp, Rf, Cf ]--+                   |         |
         |                                 +--[ lunet_postamp ]--[ lunet_buffer ]--+-- outp, outn
  dummy -+--[ lunet_tia: op-amp, Rf, Cf ]--+                                       |
  1 pF MIM                                                     [ lunet_comparator ]--- comp
         |                                                        threshold +15 mV at done
         +--[ lunet_dac: 63 Iu + Iu/2, signal or dummy side ]<-- code, round --[ lunet_cal ]-- done,
                                                                                           overrange
```

## Results

The core, `lunet_tia` (both op-amps with their Rf strings and Cf), is drawn by
`layout/lunet_tia.py` and signed off by `signoff run signoff/lunet_tia.toml` with zero DRC errors
in KLayout and Magic, an LVS match and a capacitance-only extraction. Every channel bench
simulates that extraction. The other blocks are schematics with junction areas, and estimated
wire loads stand for the runs between blocks.

Each figure below comes from `signoff sim signoff/lunet.toml BENCH --corner CORNER --samples 0`
(nominal devices, no mismatch) on commit e56dee5, with the bench named in the first column. The
last row comes from `make pdcap` at 1 pF on the same commit. In CI, `signoff run
signoff/lunet.toml` judges every row again with the mismatch runs, and `signoff run
signoff/lunet_tia.toml` judges the last.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Transimpedance, dBOhm (ac), extracted core | at least 90 | 93.67 | 95.32 | 95.21 | 91.90 | 91.64 |
| Bandwidth, MHz (ac), extracted core | at least 20, stretch 28 | 44.4 | 33.0 | 32.1 | 62.3 | 63.3 |
| Loop phase margin, degrees, lower half (loop), extracted core | at least 50 | 85.2 | 91.1 | 88.3 | 78.7 | 61.7 |
| Input noise, pA/rtHz, from .noise (noise), extracted core | at most 3, stretch 2.5 | 1.88 | 1.55 | 2.02 | 1.81 | 2.36 |
| Residual offset at 0 uA, mV (cal), extracted core | within 15 | 2.06 | 2.49 | 2.48 | 1.67 | 1.59 |
| Residual offset at 4 uA, mV (cal), extracted core | within 15 | 1.74 | -0.81 | 2.99 | 0.40 | -2.51 |
| Final code at 0 and 4 uA (cal) | | 31, 54 | 31, 55 | 31, 54 | 31, 54 | 31, 54 |
| Calibration time, us (cal), extracted core | at most 2 | 1.551 | 1.552 | 1.551 | 1.551 | 1.551 |
| Wrong comparator samples (channel), extracted core | 0 | 0 | 0 | 0 | 0 | 0 |
| Dark margin, mV (channel), extracted core | at least 2.7 | 18.7 | 15.6 | 22.3 | 16.5 | 12.5 |
| Power, mW (power), extracted core | at most 8 at tt | 4.10 | | | | |
| TIA loop phase margin, degrees (tia), lunet_tia alone, extracted | at least 50 | 86.9 | 94.2 | 91.1 | 80.3 | 63.1 |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The residual offset includes the comparator's offset.

The mismatch rows come from `.ci/run` on a clean clone of commit f4ff465, on a machine with 8
cores. Over every corner, both ambient currents and the ten fixed seeds, the residual offset lies
from -5.16 to 5.74 mV (worst at ss_hot, 4 uA) and the calibration time is at most 1.5515 us. The
comparator offset over its own ten seeds at tt lies from -0.93 to 1.47 mV. The same run met every
other row with the figures above, signed off lunet_tia with SIGNOFF PASS (phase margin 86.87 to
63.06 degrees, 729 fF of wiring, 8091 um2), caught both planted faults, and left open only the
parts in `signoff/pending`. `make test` took 1281 s on those 8 cores: 997 s for the rows of
`signoff/lunet.toml`, 14 s for `signoff/lunet_tia.toml` and 257 s for the CPU-time stage. One
`signoff sim` at tt took 6.5 CPU seconds for ac, 8.5 for loop, 7.3 for noise, 42.6 for power,
133.3 for channel and 58.9 for cal.

`signoff run signoff/lunet.toml` prints these rows as met "on the schematic", because each bench
still holds schematic blocks. Its note lists the blocks that it simulated from SPICE, and
`lunet_tia` is not among them. Runs outside CI, with their commands and results, failures too,
are in the datasheet: the twelve crossed corners (`make crossed`), 40 more mismatch seeds at
ss_hot and ff_hot (`make yield`), and the photodiode capacitance over which the loop stays stable
(`make pdcap`). More figures are in [doc/datasheet.md](doc/datasheet.md).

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
| `make records` | the model's records: pulse trains, ambient steps and 200 calibrations a corner |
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
