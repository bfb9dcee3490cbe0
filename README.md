# LUNET

LUNET is the photodiode receiver channel of an industrial light-curtain and proximity sensor, in
transistors on SKY130 (sky130A, 1.8 V devices). A photodiode current enters a pseudo-differential
shunt-feedback transimpedance stage, a resistively loaded post-amplifier and a source-follower
buffer, and leaves as a differential voltage of about 47 kOhm (93.7 dBOhm) over 47 MHz at typical.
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
         +--[ lunet_dac: 63 Iu + Iu/2, signal or dummy side ]<-- code, round --[ lunet_cal ]-- done
```

## Results

All figures are from the schematic with junction areas and estimated wire loads. Nothing is drawn
or extracted yet. Each figure comes from `signoff sim signoff/lunet.toml BENCH --corner CORNER
--samples 0` (nominal devices, no mismatch) with the bench named in the first column, except where
a row says otherwise. `signoff run signoff/lunet.toml` judges every row again in CI, with the
mismatch runs.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Transimpedance, dBOhm (ac) | at least 90 | 93.67 | 95.32 | 95.21 | 91.90 | 91.63 |
| Bandwidth, MHz (ac) | at least 20, stretch 28 | 47.0 | 34.6 | 33.7 | 66.6 | 65.6 |
| Loop phase margin, degrees, lower half (loop) | at least 50 | 82.1 | 99.9 | 85.4 | 74.7 | 59.7 |
| Input noise, pA/rtHz, from .noise (noise) | at most 3, stretch 2.5 | 1.89 | 1.56 | 2.03 | 1.81 | 2.36 |
| Residual offset at 0 uA, mV (cal) | within 15 | 2.06 | 2.49 | 2.48 | 1.67 | 1.59 |
| Residual offset at 4 uA, mV (cal) | within 15 | 1.74 | -0.81 | 2.99 | 0.40 | -2.51 |
| Final code at 0 and 4 uA (cal) | | 31, 54 | 31, 55 | 31, 54 | 31, 54 | 31, 54 |
| Calibration time, us (cal) | at most 2 | 1.551 | 1.552 | 1.551 | 1.551 | 1.551 |
| Wrong comparator samples (channel) | 0 | 0 | 0 | 0 | 0 | 0 |
| Dark margin, mV (channel) | at least 2.7 | 18.7 | 15.6 | 22.3 | 16.5 | 12.5 |
| Power, mW (power) | at most 8 at tt | 3.89 | | | | |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The residual offset includes the comparator's offset.

The mismatch rows come from `signoff run signoff/lunet.toml` in `.ci/run` on a clean clone of
commit 14fb690 (schematic, ten fixed seeds, 473 s for the whole `make test` on 8 cores). Over
every corner, both ambient currents and all seeds, the residual offset lies from -5.29 to
5.45 mV (worst at ss_hot, 4 uA) and the calibration time is at most 1.5515 us. The comparator
offset over its own ten seeds at tt lies from -0.93 to 1.48 mV. The same run met every other row
of the table with the figures above, and left open only the parts in `signoff/pending`. More
figures are in [doc/datasheet.md](doc/datasheet.md).

## Setting up and testing

The machine must have `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim,
Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. On such a machine:

```
apt-get install -y make python3 time
make test
```

`make test` builds the calibration logic for co-simulation, runs the project's own tests,
runs `signoff run` on each configuration in `signoff/`, and prints each channel bench's CPU time.
`.ci/run` does the same from a fresh clone and then prints `signoff/pending`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which also names every part of the
specification not built yet.

| Command | What it runs |
|---|---|
| `make sim` | the channel bench at typical: calibration at 2.5 uA, then four 1 uA pulses |
| `make test` | what CI runs |
| `make review` | every block bench at all five corners |
| `make range` | calibration at ff_cold with 5.2 uA (4 uA of ambient and a 4 sigma offset) |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE file a block, and the top level lunet_afe.spice |
| rtl/ | lunet_cal.sv and its co-simulation shell |
| benches/ | ngspice decks, the logic's bridge subcircuit and the measurement scripts |
| signoff/ | lunet.toml, the copies of the locked limits and corners, and pending |
| tests/ | tests of the measurement scripts and of the generated DAC netlist |
| doc/ | datasheet, design notes and the design review |
