# LUNET datasheet

LUNET turns a photodiode current into a differential voltage and nulls its own offset and the
ambient light after reset. Every figure here is from the schematic (junction areas and estimated
wire loads, no extraction) and names the bench that made it. Benches run with
`signoff sim signoff/lunet.toml BENCH --corner CORNER`; "nominal" means `--samples 0`, and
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
| done | output | calibration complete, raises the comparator threshold by 15 mV |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 125 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot | ff | 1.89 V | 125 C | low |

## Performance

| Parameter | Bench | tt | Worst corner | Limit |
|---|---|---|---|---|
| Transimpedance | ac, nominal | 93.67 dBOhm | 91.63 dBOhm (ff_hot) | at least 90 dBOhm |
| -3 dB bandwidth | ac, nominal | 47.0 MHz | 33.7 MHz (ss_hot) | at least 20 MHz, stretch 28 MHz |
| Loop phase margin | loop, nominal | 82.1 degrees | 59.7 degrees (ff_hot) | at least 50 degrees |
| Input noise, 1 kHz to 20 MHz, from .noise | noise, nominal | 1.89 pA/rtHz | 2.36 pA/rtHz (ff_hot) | at most 3, stretch 2.5 |
| Output noise, rms | noise, nominal | 0.41 mV | 0.52 mV (ss_hot) | |
| Residual offset, 0 and 4 uA | cal, mismatch | -2.73 to 4.94 mV | -5.29 to 5.45 mV (all corners) | within 15 mV |
| Calibration time from reset release | cal, mismatch | 1.551 us | 1.552 us (ss_cold, nominal) | at most 2 us |
| DAC full scale, 63 Iu | dac, nominal | 5.53 uA | 5.36 uA (ss_cold) | at least 5.19 uA |
| Comparator threshold step at done | comparator, nominal | 14.7 mV | 12.2 to 18.1 mV | 10 to 20 mV |
| Comparator offset at the buffer output | comparator, mismatch at tt | -0.93 to 1.48 mV | | within 4 mV |
| Supply power, clock running | power, nominal | 3.89 mW | | at most 8 mW at tt |

The noise figure is the output noise from .noise, integrated from 1 kHz to 20 MHz, divided by the
transimpedance at 100 kHz and by the square root of the band. It is an estimate, because ngspice
has no periodic noise analysis and its devices make no noise in transient. The two feedback
resistors give about 60% of the output noise power at tt (noise bench, device shares).

The residual offset is the mean of outp - outn in the dark over 200 ns after `done`, so it
includes the comparator's own offset. The mismatch spreads come from
`signoff sim signoff/lunet.toml cal --corner tt` and `--corner ss_cold` (20 runs each, both
ambient currents). The spread over all five corners is from `signoff run signoff/lunet.toml` in
CI on commit 14fb690, where the worst run was ss_hot at 4 uA.

![Transimpedance over corners](transimpedance.png)

![Calibration and light pulses at tt](channel.png)

The lower plot shows the search after reset release at 0.3 us: `comp` is registered on each rising
edge, one bit is decided every two clock cycles, and `done` rises 1.55 us after release. The four
1 uA pulses then read as light on every sample, and the slow ramp at the end finds the threshold,
about 19 mV above the dark level. Both plots are made by `make plots` (doc/plots.py).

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

The first three columns are from cal, nominal, and the last from cal with mismatch. The step is
twice the output change when the rounding cell moves. At ff_cold with 5.2 uA (4 uA of ambient and
1.2 uA more for a 4 sigma offset) the code is 61 and the residual -0.66 mV (`make range`).

## Blocks

| Block | Contents | Supply current |
|---|---|---|
| lunet_bias | 10 uA mirrors, vref from a post-amplifier input replica plus 0.36 V | 20 uA, and 10 uA into each block |
| lunet_opamp (2) | lvt NMOS pair, PMOS mirror, PMOS second stage, Cc with a nulling resistor | 818 uA each |
| lunet_tia | both op-amps, Rf of 14 kOhm in four res_high_po segments, Cf of 0.3 pF MIM | |
| lunet_postamp | lvt pair, split tails, 0.98 kOhm degeneration, 4.1 kOhm loads | 200 uA |
| lunet_buffer | NMOS followers with the body on the source | 200 uA |
| lunet_comparator | lvt PMOS preamplifier with a 20 uA step current, NMOS StrongARM, NOR latch | 100 uA |
| lunet_dac | 63 lvt units and a half unit over res_high_po degeneration, cascodes, steering switches | 5.7 uA in the sinks |
