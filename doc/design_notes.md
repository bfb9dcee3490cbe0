# Design notes

Each note is a design failure met while building the channel, with its cause and fix. Figures are
from the schematic and name the bench and corner of the run (`signoff sim signoff/lunet.toml BENCH
--corner CORNER`), or say that they came from a scratch run outside the benches.

## lunet_opamp and lunet_tia

- **Op-amp noise over budget.** The first cut had a 200 uA tail and en of about 5 nV/rtHz at tt.
  The kit's lvt device shows an excess noise factor of about 1.4 (1.5 at ff_hot) at every length
  tried, and the plan's conversion from en to input current left out the en/Rf term (0.33
  pA/rtHz a half at ff_hot). The tail went to 640 uA with a 240/0.35 pair, which gives 4.2
  nV/rtHz at 125 C (`opamp`, ss_hot and ff_hot). Each op-amp now draws 817 uA against the plan's
  320 uA, and the channel draws 3.9 mW (`power`, tt).
- **Phase margin at ff_hot, not ff_cold.** With Cf of 0.3 pF the first cut gave 47 degrees at tt
  and 40 at ff_cold. At ff_hot Rf·Cf is lowest while weak-inversion gm, and with it the GBW,
  falls with temperature, so ff_hot is the worst corner. PMOS lengths went to 0.5 um (lower
  mirror pole and first-stage load), the output stage to 200 uA, Rz to 1.7 kOhm (its zero now
  sits near the loop crossover in the left half plane) and Cc to 1.17 pF. The TIA alone then
  holds 61.9 degrees at ff_hot and 14 dB or more of gain margin at every corner (`tia`).
  A longer Rz, or PMOS L of 1 um, gives a flat 0 dB stretch in the loop gain at ss_cold, so the
  crossover jumps to about 300 MHz and the gain margin falls under 10 dB.
- **Open-loop gain under 60 dB.** A0 is 51.7 to 56.7 dB (`opamp`, all corners). L = 0.6 um on
  the PMOS gained about 3 dB and L = 1 um brought back the ss_cold problem, so L = 0.5 um stays.
  The loop gain at 100 kHz is still about 50 dB, so the transimpedance error is under 0.3%.
- **Input capacitance.** Each op-amp input adds about 195 fF (scratch run of `opamp`, tt),
  against 60 fF in the plan. It is counted in every TIA and channel figure.
- **Not unity-gain stable.** The op-amp is compensated for the TIA noise gain of about five. The
  TIA with only 0.11 pF on its input (no photodiode) keeps 35 degrees at ss_cold (scratch run).

## lunet_dac

- **Sink noise.** Five series 16 um devices gave gm/Id of 4.6 and 0.71 pA/rtHz below 100 kHz,
  but 1.74 pA/rtHz integrated at ff_hot against a budget of 0.7. The kit's models stop at
  L = 20 um, and in a series stack the inner nodes are shorted by gate capacitance at high
  frequency, so the drain-end device's noise takes over. The units became small lvt devices in
  weak inversion over res_high_po degeneration of about 0.35 V, which gives 0.50 to 0.66 pA/rtHz
  (`dac`, all corners).
- **Settling.** With the steering gates driven from the cascode rail, each code change left a
  20 nA error 150 ns later (scratch run, step 52 to 50, tt). The drivers drew their gate charge
  from ibn and pulled the sink bias down. The switches now sit below the cascodes, whose gates
  stay still, and the drivers run from vdd.
- **Input capacitance.** An open switch leaves its cascode conducting at zero current, so the
  whole channel of group 5 hung on sig (62 fF at ss_hot). The cascodes are now 0.105 um wide a
  unit, which gives 7 to 10 fF (`dac`, all corners).
- **Step matching.** Step errors reached 0.43 LSB with mismatch while group 5 and the reference
  each had a single resistor segment. They now use arrays of 4 x 4 and 2 x 4 segments, and the
  worst step error over eight seeds at tt is 0.36 LSB (scratch run).
- **Half cell.** Doubling L gave 0.54 units. Halving W gives 0.50.
- **Iu over corners.** The bias block first made the DAC current with a PMOS of another width than
  its diode, so Iu ran from 85.6 nA (ss_hot) to 94.1 nA (ff_cold) (`dac`). The DAC output is now
  two of the diode's seven fingers, 2.83 uA at every corner (`bias`, tt, ss_hot, ff_cold).
- **Trapezoidal ringing.** Ringing in the source currents flipped decisions in `logic_dac`, so that
  bench integrates with gear.

## lunet_postamp, lunet_buffer and lunet_comparator

- **Post-amplifier gain low.** The first cut gave 3.39 at tt. The loads went from 16.1 to 16.6 um
  long, which gives 3.50 (`postamp`, tt).
- **Post-amplifier noise.** At ff_hot the first cut gave 10.85 nV/rtHz averaged to 20 MHz. The
  tails went from L = 2 to L = 4 um, which gives 10.28 nV/rtHz, or 0.82 pA/rtHz through 12.6 kOhm
  (`postamp`, ff_hot), still just over its 0.8 pA/rtHz budget. A wider pair does not help,
  because the larger degeneration that holds the gain adds the same noise back. The channel's
  noise row is met with room (`noise`, ff_hot, 2.36 pA/rtHz).
- **Post-amplifier drop.** The load drop is 0.43 V at ss_cold and 0.48 V at ss_hot, over the
  plan's 0.4 V, and the gain is 3.85 at ss_cold (`postamp`). The comparator tails keep 0.46 V or
  more, so no headroom problem follows.
- **Preamplifier in triode at ss_hot.** With 17.8 kOhm loads the input pair had 0.055 V of Vsd and
  the step read 32 mV (`comparator`, ss_hot). The loads went to 14.4 kOhm and the followers from
  10 to 20 um wide.
- **Comparator hysteresis.** About 1 mV at ff_hot, because the SR latch loaded the two StrongARM
  outputs differently according to its state. An inverter now sits on each latch output and the
  SR latch is a NOR pair, and the hysteresis measures 0 (`comparator`, all corners).
- **Comparator offset.** Sigma was 2.14 mV with one sample at 4.17 mV (scratch run, ten seeds, tt).
  The preamplifier pair went from 120/1 to 160/1 and the latch inputs from 8/0.5 to 16/1, which
  gives about 0.9 mV sigma (`comparator`, ten seeds at tt, ss_cold and ff_hot). The heavier input
  took the buffer to 199.6 MHz at ss_hot, so the followers went from 20 to 30 um (221 MHz).
- **NMOS StrongARM.** A PMOS StrongARM would need over 1 V of Vsg, and the preamplifier output
  sits near 0.65 V, so the latch has lvt NMOS inputs.
- **Threshold step.** The step is a 20 uA current that `done` steers into one source of the
  degenerated preamplifier, so it is 20 uA times 750 Ohm whatever gm is and moves only with the
  resistor corner (12.2 to 18.1 mV, `comparator`, all corners).

## Channel

- **vref above the plan.** The bias block's replica first ran at three times the post-amplifier's
  current density, so vref was 0.96 V at tt (`bias`). The replica is now the post-amplifier input
  at a tenth of its width and current, with 36 kOhm above it, which gives 0.94 V at tt, 1.02 V at
  ss_cold and 0.85 V at ff_hot (`bias`), about 0.36 V over the post-amplifier tails.

## lunet_tia layout

Figures in this section come from `signoff run signoff/lunet_tia.toml` (extracted core) and from
single runs of `signoff sim signoff/lunet.toml BENCH --corner tt --samples 0` with the CPU time
of the whole command.

- **xn0 drain open in LVS.** The drain column of xn0 (net ibn) stopped 15 nm short of the gate
  bar that starts at the first finger. A met1 jog now joins the column to the bar.
- **licon.1 to licon.3.** The vss tap strips ran over the sides of the guard ring, so two licon
  arrays overlapped out of step. The strips now end at the ring's inner edge.
- **npc.2.** The mirror and xp3 gate bars had separate NPC strips 0.19 um apart. Each side of a
  diffusion strip now gets one NPC strip.
- **licon.9 and psdm.5a in Magic.** PMOS gate contacts sat 0.22 um from the p-diffusion, where
  Magic wants 0.235 um. Gate contacts now sit 0.25 um from the diffusion on every device.
- **LU.2 in Magic.** The top of the input pair was about 15.4 um from the nearest p-tap. A p-tap
  strip was added below the pair.
- **Row judged on the schematic.** With lunet_bias listed as a cell without a layout, the tool
  judged the analog row on the schematic. The bias block is now read as a plain include in
  `signoff/lunet_tia.toml`, and only lunet_tia is a listed cell there.
- **Extraction slowed every channel bench.** Magic keeps one transistor per finger, so the first
  extracted core held 350 MOSFETs against 16 in the schematic. The calibration transient went
  from 50.7 to 143 CPU seconds. Two fixes were taken. The long transients (cal, channel, power)
  now use KLU and a 20 ns step limit in place of the 0.5 ns print step, which gave the same
  residual, code and time to four digits (1.7432 mV, code 54, 1.5513 us) at 65 s. The op-amp was
  then redrawn with 67 fingers in place of 175 (xn1 16 x 16 um, xn2 5 x 16 um, the input pair
  12 x 20 um each with gate contacts at both ends, xp1 and xp2 8 x 7.2 um, xp3 5 x 7.2 um), and
  the schematic took the same nf. The extracted core now has 134 MOSFETs, and cal takes 28 s and
  channel 83 s (tt, one run each while another ran beside it).
- **Bias currents moved with the finger width.** The kit selects its models by the width of one
  finger, so the 16 um bias fingers no longer match the 4 um diode xn0. The op-amp tail went
  from 601 to 649 uA and the output stage from 200.6 to 214.5 uA at tt, and the power rose from
  3.89 to 4.10 mW (`power`, tt). The new tail is nearer the planned 640 uA, so the ratio was kept.
  The op-amp bench at ff_hot gives A0 of 52.5 dB, 524 MHz and 4.13 nV/rtHz (`opamp`, schematic,
  before 51.7 dB, 477 MHz and 4.19 nV/rtHz).
- **Gate resistance.** The 20 um input fingers are contacted at both ends, which keeps the gate
  resistance near 19 Ohm a device (48 Ohm/sq poly, by hand). The extraction is capacitance-only,
  so no simulation shows it.
- **Wire loads counted twice.** Once the channel simulated the extracted core, the estimated loads
  of lunet_afe still put 50 fF on each summing node, 30 fF on each TIA output and 50 fF on vref,
  where the extraction already holds 50, 20 and 53 fF inside the core. The estimates now stand for
  the runs between blocks alone (20, 10 and 20 fF).

## Calibration logic

- **Unknown outputs counted on known values.** The first logic bench run counted every output as
  unknown, because `$isunknown` of a concatenation returns 1 in Icarus 12 and 13 even when every
  bit is known. The benches test for unknown bits with a reduction xor (`^{...} === 1'bx`).
- **Reset at time zero unseen.** With `rst_n` low from its declaration, Icarus sees no falling
  edge, so the asynchronous reset never acts and the outputs stay unknown until the first clock
  edge. The reset test drives `rst_n` low from an initial block at time zero, which Icarus takes
  as a falling edge from x, and then checks every output bit every 10 ns.
- **A late comparator on a slow channel.** With the comparator output one clock edge late, the
  decision that is used is taken 50 ns after the code change. At 20 MHz the output is then still
  0.4 mV short of its settled value, so two of 422 cases end one code off the settled reference
  (`logic` bench, lane late_slow). Their residual is inside half a step plus the comparator
  offset, so the design is kept, and the bench lists them as misses. The channel's bandwidth is
  32 MHz or more at every corner (ac, extracted), where the same lane at 45 MHz ends every case on
  the reference.
- **A bench left on the old port list.** When `overrange` joined lunet_logic, the power bench
  still instantiated it with twelve nodes, which ngspice rejects. A search of the decks
  found it before CI. Every deck that instantiates lunet_logic now passes `overrange`, and the
  power bench at tt gave 4.10 mW again.
- **Synthesis aimed at 100 ps.** The stock flow takes the SDC's clock period as picoseconds, so
  our 100 ns clock gave ABC a 100 ps target. `flow/config.mk` sets ABC_CLOCK_PERIOD_IN_PS to
  100000. For this block the netlist was the same size either way (61 cells, 708 um2).

## Channel model

- **Second pole pushed away.** A least-squares two-pole fit of the op-amp put the second pole at
  infinity, because the nulling-resistor zero lifts the phase to -80 degrees at 100 MHz. The
  second pole is now placed where the op-amp bench's phase reaches -135 degrees, so it is an
  effective value.
- **Bandwidth from the dummy half.** Fitting the input capacitance alone to the TIA left ff_hot 6
  to 11% low, and tuning it to the bandwidth gave 2 dB of peaking. In the extracted core vref
  moves by about 0.3 times the summing node at 10 MHz, and the dummy output picks up 5.5 to 8% of
  the signal output at 30 to 45 MHz, which widens the differential bandwidth by 3.5% at tt and 8%
  at ff_hot. The model's vref is ideal, so Cf and the input capacitance are fitted together on the
  differential output of the extracted TIA.
- **TIA loaded by a capacitor.** With a capacitor in place of the post-amplifier, the TIA deck ran
  0.75% slow at tt and 3% at ff_cold, because the post-amplifier's input couples one half into the
  other. The TIA deck is loaded with the post-amplifier's schematic.
- **Stale results after a crash.** When ngspice stopped on a BSIM4 error, `wrdata` left the
  previous file in place. The bench deletes every output before each run and scans the log for
  errors.
- **Post-amplifier fault too small.** Load resistors at half their length left ss_cold at 90.07
  dBOhm, inside the row. The planted fault draws them at a third of their length.
- **Op-amp gain in place.** The op-amp bench, whose Rf ends on a capacitor, gives A0 of 55.6 dB at
  tt, and in the TIA, where Rf returns to the virtual ground, the fit gives 49.6 dB (45.1 dB at
  ff_hot). The plan's 60 dB is not met, and the rows are: the closed-loop transimpedance is set by
  Rf, and the model with the fitted gain agrees with the transistors within 2.5%. The summing node
  holds about 1.43 pF at 100 MHz (tt), so the op-amp input is near 0.4 pF, not the 60 fF of the
  plan.

## Background re-trim

- **Search fault out of context.** The re-trim's registers went into the reset branch of the
  search, so the planted search fault's patch no longer applied (`git apply --check`: patch does
  not apply at rtl/lunet_cal.sv:43). The patch was made again against the new file, with the
  same one-line change.
- **Overrange one re-trim late.** In the first cut a re-trim that stepped onto code 63 (or 0)
  counted as one that ends inside the range and cleared `overrange`, and only the next re-trim,
  which asks for 64, set it again. For one gap the channel stood at 63 with the input beyond the
  range and no flag. A re-trim now asserts `overrange` whenever it leaves the code at 0 or 63, as
  the search does, and clears it when it leaves the code inside. The logic bench's model of the
  re-trim follows the same rule, and the first cut fails 12 of its cases (scratch run of the
  bench against the first cut).
- **Unknown track after done.** With `track` at x, the simulated RTL reads it as not low in a
  running re-trim, which then completes, and as not high while idle, so nothing starts. The reset
  test drives x on `track` in every state and finds no unknown output. A gate netlist may pass the
  x on, so x on `track` remains a host fault.
- **Host schedule.** A 600 ns gap of `track` and a 400 ns slot fill the 1 us period, so the light
  slot starts as `track` falls, not one cycle later as the plan's host rule asks. The host reads
  from the second rising edge after `track` falls, so the slot's first decision is not read. That
  decision is the one after the light edge that the channel bench excuses, so nothing is lost.
- **Track bench over its CPU cap.** The first deck ran to 9.5 us, with a last re-trim after the
  ramp and the residual read after it, and took 192.1 CPU seconds in CI's CPU-time stage on
  commit 8e35da9, over the plan's 180 s a deck (channel 147.9 s in the same stage). The ramp now
  ends with the sixth gap, the residual is read in a seventh slot kept dark, and the deck runs
  8.35 us. In the CI run of commit e9d7180 it took 154.2 s beside a channel run of 150.0 s (181.6
  and 172.2 s in the run of 55603d6, on a machine loaded by other runs at its start). The deck
  costs about as much as the channel bench, and a further cut would need a shorter ramp than the
  rated drift over 6 us.

## Drawing the signal path

Figures in this section come from `signoff run signoff/BLOCK.toml` on the extracted block, from
single runs of `signoff sim signoff/lunet.toml BENCH --corner tt --samples 0`, or from scratch
runs outside the benches where they say so.

- **Strip ends of lunet_tia.** The outer fingers of the input pairs, the PMOS loads and the bias
  mirrors had no neighbour beyond them. Each strip now ends in a dummy finger whose gate, source
  and drain sit on the strip's end column, which LVS drops as shorted. A dummy tied to vss with
  its other side on the tail was refused by LVS as a device of its own (scratch layout), so every
  dummy takes its end column's net. xn1 and xn2 now share one strip, because two dummies
  between them would not fit, and the load moved 1.0 um outward from the pair to keep its n-well
  0.34 um and its n-tap implant 0.38 um from the pair's dummy. The core went from 134 to 150
  MOSFETs and from 729 to 756 fF of wiring, and the lower phase margin at ff_hot from 63.1 to
  61.3 degrees (`signoff run signoff/lunet_tia.toml`).
- **Supply current through li.** Each op-amp returned about 0.88 mA from its bias tap strip to
  the ring bottom through the 0.41 um li sides of its guard ring, about 410 Ohm. The bias sources
  now return on a 1.0 um rail of met1 and met2 over the tap strip, and the load sources on a
  1.26 um rail of met1 and met2 over the n-tap strip, each pinned on met2 at the axis and at both
  outer ends. The resistor ring and the op-amp rings carry no DC current.
- **One via2 under the tail strap.** The 0.65 mA tail current and the 0.21 mA output current each
  passed one via2 at each end of their met3 straps, five and 1.6 times the 0.13 mA that the
  project's 125 C rule allows a via2. The tail strap is now 1.8 um wide with eight via2 at each
  end, and the output strap 1.0 um wide with four.
- **met4 past the MIM capacitors.** The op-amp's Cc and the core's Cf reached their top plates
  through met4 runs 4.0 and 6.8 um long. Each top plate now drops to met3 1.8 um past its
  capacitor, the nearest that capm.11 (1.34 um from capm to other met3) and capm.2b (1.2 um from
  the bottom plate) allow.
- **Comparator bench cost.** The bench bisected each trip point 11 times over 18 mV at the
  post-amplifier input, on transients of 196 ns at a 0.05 ns step, and took 64 CPU seconds at tt
  (schematic). The rising trip now searches +-2.5 mV in 8 steps, the falling trip +-0.5 mV round
  it in 7 and the stepped trip 2.5 to 7 mV above it in 7, which resolves 0.07, 0.03 and 0.12 mV
  at the buffer output, and comp is read at 175 ns. With a 0.05 ns step this gave the same
  figures to within those steps. A 0.2 ns step gave 0.6 mV of false hysteresis at ss_hot, and
  0.5 ns moved the offset by 0.23 mV and the step by 0.5 mV at tt, so the step is 0.1 ns. At tt
  the bench now gives offset 0.017 mV, hysteresis 0.034 mV, step 14.71 mV and decision 2.49 ns
  (before -0.005, 0, 14.69 and 2.52) in 19.5 CPU seconds, and at ss_hot hysteresis 0.034 mV and
  step 18.00 mV (before 0 and 18.08), all on the schematic in scratch copies of the deck.
- **CPU check.** The CPU-time stage of CI ran eight benches again after the sign-off run, for
  157 to 181 s of CI time. Every deck now prints the CPU time of its own ngspice process, read
  from /proc by `benches/cpu_time.py` through ngspice's `shell`, and the stage reads those
  figures from the runs that sign-off has just made. ngspice substitutes every `$` in a control
  line, so the reading sits in a script rather than in an awk line.
- **Post-amplifier pair in one strip.** The degeneration splits the two sources, so A and B of the
  pair share no column and ABBA cannot sit in one diffusion strip as the op-amp pair does. Each
  unit of two 15 um fingers round its drain has its own strip with a dummy at each end, which
  also gives src_p and src_n the same surroundings. The pair went from six fingers of 10 um a
  device to four of 15 um, which moved the tt gain by less than 0.01% (`postamp`, schematic).
- **Split post-amplifier loads ran high.** The first row, D A B B A D with the loads in two 8.3 um
  segments, gave 4328 Ohm a load and a gain of 3.73 at tt. The kit's res_high_po model adds
  about 255 Ohm of end resistance to every segment, and LVS merges series segments without a
  complaint. Each load is now one 16.6 um segment (4074 Ohm), mirrored about the degeneration on
  the axis, and the gain is 3.50 at tt (`signoff run signoff/lunet_postamp.toml`).
- **One via1 at the load heads.** The post-amplifier's first load heads passed 96 uA through one
  via1, 1.19 times the rule. The heads now carry 1.2 um stacks of nine via1 and nine via2.
- **Comparator search window.** The cheaper bench first searched the rising trip within +-2.5 mV
  of zero at the post-amplifier input. With the drawn comparator, mismatch in the post-amplifier
  and the buffer put CI's samples 7 to 9 outside it, and they printed 500 and 1000 mV
  (`signoff run signoff/lunet_comparator.toml`). The bench now takes the chain's own offset and
  gain from two operating points and centres the window on the input that nulls the buffer
  output. The ten samples then read -3.04 to 1.64 mV, as a scratch copy with a +-8 mV window in
  11 steps had given.
- **Junction area on shorted dummies.** Magic puts the whole diffusion area of a net on the
  zero-length terminal of one shorted dummy and still gives every finger its own share, so a
  net with a dummy carries its junction area about twice in the extraction. In the comparator
  the area of src_n landed on a tail-mirror dummy in the vdd well, a 98.6 um2 junction from
  src_n to vdd that does not exist, which moves the offset by about -0.15 mV at tt and -0.31 mV
  at ss_hot (scratch copy of the extraction with that area zeroed). Which dummy takes the area
  follows Magic's device order, so the layout cannot steer it, and the extraction is simulated
  as Magic writes it.
- **Narrow columns.** draw.py gave each source or drain column 0.26 um of met1, which fails
  met1.5 over the single mcon of a 0.42 um device. The comparator first widened those columns in
  its own script. draw.py now draws 0.29 um of met1 on every column of a strip under 0.47 um,
  which gave the same geometry in all four blocks.
- **Gates shorter than a contact.** The core's strip function put a 0.17 um licon on the middle
  of each gate, which on a 0.15 um gate left it outside the poly, li and met1 (licon.8, li.5,
  met1.4 and met1.5 in Magic on a scratch strip). Poly, li and met1 now reach 0.05, 0.08 and
  0.06 um round each contact of a narrow gate, which changes nothing on gates of 0.35 um and
  more.
- **Post-amplifier outputs.** The out_n strap first started at the height of the out_p bus and
  left one drain open in LVS, so each strap now starts on its own bus. out_p then carried 14.2 fF
  of wiring against 12.6 fF on out_n, and the out_n bus now spans all four pair strips, which
  gives 14.9 and 15.4 fF.
- **Comparator rule checks.** The first drawing failed via.1a and via.2 where the load heads'
  own via1 overlapped the rail's row, via.4a and m3.2 at the pre buses, nsdm.1 and psdm.1
  between the latch rows, m3.4 at the small met1 to met3 stacks, rpm.3 between the n-tap under
  the vdd rail and the degeneration resistors, and via.5a at the step switch. Each was mended in
  place (heads joined to the rail on met1, buses moved 0.3 um apart, implants bridged or rows
  moved 0.1 um, a 0.33 um met3 pad, the tap moved 0.3 um, one centred via).
- **CPU as the blocks landed.** Single runs at tt took 21.2 CPU seconds of ngspice for cal (4 uA)
  and 60.2 for channel before the core's dummies and the buffer were drawn, then 30.9, 85.1 and
  93.6 for cal, channel and track with both, three side by side, and with all four blocks drawn
  24.4, 109.1 and 114.3 beside five other runs. The post-amplifier and the comparator landed
  together, so no run measured them apart. The same cal deck gave 21.2 and 28.6 s on two runs of the same netlist
  as the machine's load changed, so these figures carry about 20% of noise. In CI on 01a8b55, with
  eight runs side by side, channel at ff_cold took 175.9 s of its 180 s cap, and the deck was
  shortened from 7.9 to 7.4 us by starting the pulses 0.5 us earlier, which keeps every pulse and
  the ramp and gave the same errors and dark margins at tt and ff_cold (18.72 and 9.42 mV).


## Drawing the DAC and the bias block

- **DAC noise from wiring.** The first extraction of lunet_dac gave 0.727 pA/rtHz at tt against
  0.571 on the schematic, with about 100 fF on every source node. Every row of the unit array
  carried all 16 source and tail tracks across its whole width, and capacitance on a source node
  shunts that group's degeneration above its pole. Tracks now run only over the rows that hold
  their units, spread over eight slots, the row pitch went from 7.6 to 5.2 um, the tracks below
  the resistor row from 0.6 to 1.0 um pitch, the large groups moved to the row's centre and the
  steering column beside the array. Source nodes now carry 13 to 66 fF, and the DAC gives 0.648
  pA/rtHz at tt and 0.758 at ff_hot (`dac`), still over the 0.7 of the noise budget at ss_hot
  and ff_hot. A scratch copy of the extraction at ff_hot gave 0.661 with no wiring capacitance,
  0.719 with that of the source nodes alone and 0.726 with that of the tail nodes alone. The
  channel's noise row holds, 2.39 pA/rtHz at ff_hot (`noise`).
- **Half cell in LVS.** The half cell was first drawn at the unit's 1.68 um, and LVS refused it.
  It is 0.84 um wide on the gate side of its slot, so its surroundings stay those of a unit.
- **DAC rule checks.** The first drawing failed npc.2 between the gate contacts of the switches
  and cascodes (the islands moved from 1.25 to 1.35 um apart), capm.2b and capm.11 at the tail5
  trunk and the top plate's via stack (the MIM moved 0.9 um west and its top plate leaves on a
  met4 stub to a stack 1.4 um beyond capm), Magic's capm.8 where a via2 sat under capm (it moved
  to a met3 tab below the plate), via and metal enclosure rules at the ends of narrow lines
  (lines extended by 0.1 to 0.3 um), m2.2 between the tail tracks and a switch gate line, and
  via2.1a_b where xrbias had its own via2 on the bias trunk (it shares the gate bar's).
- **Tail stacks across tracks.** With the steering beside the array, the via stacks of the tail
  wires shorted the row tracks that pass under the trunks. Each tail wire now leaves its trunk in
  the gap between two rows of tracks.
- **Bias block rule checks.** The met3 under the vref capacitor's top-plate via3 sat 1.3 um
  beyond capm, where Magic wants 1.34 um (it is 1.45 um now). The met3 output straps ended flush
  with their 0.32 um buses and left 0.06 um round the via2 (they run 0.1 um past now), and the
  diode link of xn3 passed 0.015 um from the source column (it crosses at the gate bar now).
- **Bias mirror fingers.** xn0, xn1 and xn2 share source columns on one strip, which forces two
  fingers on each, so the schematic gives them nf=2. The PMOS mirror keeps its 1.715 um fingers,
  seven to each 10 uA output and two to ib_dac, because a DAC current from a device of another
  finger width moved Iu by 10% over the corners (section lunet_dac). It extracts as 61 MOSFETs
  against 11 devices in the schematic.
- **CPU with every block drawn.** With eight cal runs at tt side by side, the schematic DAC and
  bias gave 40.4 to 46.1 CPU seconds, the extracted DAC alone 48.0 to 54.1, the extracted bias
  alone 43.7 to 50.3 and both 57.3 to 61.0. The channel went from 472 to 569 MOSFETs, 54 of the
  97 new ones shorted dummies. `rusage` showed 75% of the time in device evaluation over 13,567
  iterations and 3,252 time points, 840 of them rejected.
- **Charge tolerance and the comparator.** Raising ngspice's charge tolerance (chgtol) from 10 to
  100 fC halved the iterations and the CPU time of cal, channel and track, with the same figures
  at tt, ss_cold and ff_hot. In `make crossed`, though, the search ended one code off at fs_hot
  (32 and 55 in place of 31 and 54, with -6.25 and -7.45 mV in place of 2.09 and 0.92 mV), at
  ss_lowrc_hot with no ambient and at ff_low_cold with 4 uA. At fs_hot the MSB trial puts -1.96
  mV on the comparator, whose threshold there is -0.37 mV, and the output at the decision
  differed by 10 uV between the two runs, so the looser tolerance had moved the comparator's
  regeneration, not the signal. Those crossed and yield runs were discarded. At 20, 30 and 50 fC
  the fs_hot decisions came out as at 10 fC, the other two crossings did so at 30 fC in the new
  `make crossed`, and ff_low_cold run at 10, 20 and 30 fC ended at code 55 with -2.85 mV each
  time. At 30 fC eight runs side by side at ss_hot took 40.8 to 43.8 s against 49.6 to 58.7 s,
  with the residual within 0.001 mV, so the cal, channel, track and power decks run at 30 fC.
  Device bypass saved more but moved the threshold step of cal by 0.23 mV at tt and the
  comparator's hysteresis by 0.1 mV at ss_hot, and gear integration and 30 iterations a step
  were slower.

## Self-test and sleep

- **Bias off in the operating point.** With `enable` passed through the bridge like the other
  outputs, the first calibration at tt ended on code 32 with -6.31 mV in place of 31 with 2.07 mV,
  and the channel bench's closing ramp never read light. Every digital output of d_cosim stands
  at 0 in the operating point and changes only at the logic's first event, 1.4 ns into the
  transient, so the bias started from off at time zero and the DAC's cascode rail had not settled
  when the search began at 0.3 us. `enable` now leaves the co-simulation shell inverted and is
  inverted again by a kit inverter, so the operating point has the bias on, as under a long
  reset with `sleep` low. The cal figures at tt came back exactly.
- **Standby hidden by the photocurrent.** The first `modes` run read -0.157 uA of standby at tt.
  In sleep the 2.7 uA of ambient lifts `pd` to about 2.1 V, above `vdd`, and returns into `vdd`
  through the op-amps. Stopping the source at the start of the window was not enough, because the
  charge left on `pd` kept returning for about 0.6 us. The source now stops 1 us before the
  window, and the standby current reads 0.13 uA at tt.
- **Logic area.** The self-test, the sleep and the wake wait took synthesis from 1723 to 2441 um2
  of cells, and placement stopped at 114% of the 50 x 50 um core. The core is now 85 x 85 um.
- **`sleep` to `enable`.** During reset `enable` follows `sleep` through logic alone. In the
  group of clocked outputs that path got 10 ns of input delay and 90 ns of output delay in a
  100 ns period, which leaves nothing for the logic, so it has a maximum delay of its own, 110 ns
  from `sleep`.
- **Bias pulse at release in sleep.** With `awake` reset by the synchronised reset, a reset
  released in sleep with the clock running turned the bias on for one cycle. `awake` is reset
  by `rst_n` itself and samples `sleep` from the first edge after release. The logic bench fails
  the other version in its sleep_reset and sleep_search cases.
- **Stuck DAC group in the behavioural lanes.** Group 2 stuck on the dummy side lifts the dark
  output only 0.5 to 3 mV over the threshold at most inputs of the logic bench's lanes, too
  little to stand for the case of design review U2 in every lane. The stuck_group cases use
  group 3 at 0, 2.5 and 4 uA and group 2 at 1.22 uA, where every lane clears the threshold by
  3 mV or more, and each case checks that at the start of its test. The searches end below code
  58, where step D at k + 6 would still fit.
- **DAC bench and the sleep switches.** With 0.5 um switches the DAC block bench took 2.5 times
  its CPU time (12.5k to 31.0k Newton iterations), because its DC sweep converged slowly with the
  ibias and pbias switches sitting off on those diode nodes. The inverter and the switches of
  ibias, pbias and ib_comp are 1 um long, which brought it to 18.4k iterations, still about 50%
  over the old time (about 5 s a corner).
- **Wake in the bias bench.** The first extracted wake times read 0.6 to 1.5 us. Trapezoidal
  integration left an undamped ringing of about 20 nA in the current of the ideal load sources,
  so the bias bench's wake transient uses gear integration.
