Design review
=============

The plan was read against the specification before design work began, and each fault was worked
as a concrete failing case. The table keeps each case, its severity, the fix taken into the design
and the run that covers it. Runs named ``signoff sim BENCH`` are made with
``signoff sim signoff/lunet.toml BENCH --corner CORNER``; ``make review`` runs the block benches at
all five corners. The T cases come from a second reading, of the background re-trim and of
drawing every block, the U cases from a third, of the self-test and sleep, and the V cases from a
fourth, of the top level, its LEF and the metal of each block, all made in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pfet_01v8 preamplifier pair needs about 1.37 V of Vsg plus its tail at ss_cold, more than
       the post-amplifier drop and the follower leave, so the tail drops into triode.
     - blocks offset and function
     - pfet_01v8_lvt input pair. The drop plus the follower Vgs less the preamplifier Vsg stays
       above 0.25 V at every corner.
     - Rows ``preamp_tail_headroom`` and ``buffer_tail_headroom`` on the ``comparator`` bench
       (buffer driving the comparator) at all five corners.
   * - R2
     - With Rf of 13 kOhm, a follower on the substrate and a gm-set post-amplifier gain, the
       transimpedance falls to 88.6 to 90.0 dBOhm at the fast corners.
     - blocks transimpedance
     - Rf of 14 kOhm, post-amplifier gain of 3.5, followers with the body on the source.
     - ``ac`` row at every corner. ``postamp`` and ``buffer`` benches print the gains at all five
       corners.
   * - R3
     - ``comp`` passed a kit inverter, so the search ran the wrong way, and bridges with default
       levels never read 1.8 V logic as 1.
     - blocks offset, time and function
     - A kit buffer on ``comp``. One bridge threshold at half the corner's vdd, output at vdd,
       100 ps delays.
     - ``cal`` at tt without mismatch prints the final code at 0 and 4 uA.
   * - R4
     - With the comparator and the logic on one edge, the stored decision is 100 ns old and races
       the logic clock.
     - erodes time and offset
     - The comparator decides on the falling edge, the logic registers ``comp`` on the rising
       edge, so each used decision comes 150 ns after the code change.
     - ``cal`` prints ``decision_ns``, from the first trial (bit 5) to the decision that is stored.
       The ``logic`` bench runs two lanes whose comparator output comes one clock edge late, at
       45 and 20 MHz. At 20 MHz two of 422 cases end one code off the settled reference, with
       the residual inside its bound, and are printed as listed misses.
   * - R5
     - Ambient 5 nA under a code boundary leaves the dark output 0.2 mV under the threshold, so
       noise reads a third of dark samples as light.
     - erodes function in silicon
     - ``done`` raises the threshold by 15 mV through an imbalance current in the preamplifier.
     - Row ``dark_margin`` on ``channel``, from a slow light ramp after the pulses, held against
       five times the largest output rms that ``noise`` prints. Row ``threshold_step`` on
       ``comparator``.
   * - R6
     - A Cf for a Butterworth response at typical limits the bandwidth at ss_hot to about 24 MHz.
     - erodes bandwidth
     - GBW of 200 MHz loaded, Cf of about 0.3 pF sized for phase margin at ff_cold.
     - ``ac`` at ss_hot and ``loop`` at ff_cold and ff_hot, in the rows at every corner, on the
       extracted core (32.1 MHz at ss_hot, 78.7 and 61.7 degrees at ff_cold and ff_hot).
   * - R7
     - At ss_cold and 4 uA a search that stops on the dark side leaves -12.7 mV or worse.
     - erodes offset
     - A half-unit rounding cell on the dummy side during the search, moved to the signal side
       at ``done``.
     - ``cal`` at ss_cold, 4 uA, ten seeds, prints the final code and ``step_mv``.
   * - R8
     - The DAC range had 3% of headroom for a 4 sigma offset at ff_cold and 4 uA.
     - erodes offset
     - Iu of 90 nA (5.67 uA of range) from a reference of the same unit devices. The plain
       search reaches 0 and 63 by itself.
     - Row ``dac_range`` on the ``dac`` bench at all five corners. ``make range`` runs cal at
       ff_cold with 1.2 uA of added offset (code 61). The ``logic`` bench drives every lane
       beyond both ends and requires code 63 or 0 with ``overrange``.
   * - R9
     - The nfet_01v8 flicker noise of four input devices and undercounted op-amp and
       post-amplifier noise give 3.4 pA/rtHz at ff_hot.
     - blocks noise
     - lvt input pairs in the op-amps and the post-amplifier, flicker in every budget line.
     - ``noise`` row at every corner, with each device's share printed. ``tia`` bench at ff_hot
       and ss_hot.
   * - R10
     - The whole run takes about 181 CPU minutes only if each cal transient stays under one CPU
       minute.
     - minor
     - The cap is kept.
     - ``make cputime`` (part of ``make test``) prints each channel bench's CPU time at tt, and
       ``.ci/run`` prints each stage's time and the core count. On commit e9d7180, with the
       ``track`` rows and five planted faults, it took 1646 s on 8 cores, with a cal run of 46.8
       CPU seconds, a channel run of 150.0 and a track run of 154.2. On commit 55603d6, with the
       drift record and two scratch runs beside it for seven minutes, it took 2018 s (59.8, 172.2
       and 181.6), and on commit 8e35da9 1651 s (51.7, 147.9 and 192.1 for the longer track deck
       of that commit). Since commit 72207c6 the stage reads the CPU time that every deck prints
       in the sign-off's own runs. On commit 019bccf, with four blocks drawn, ``make test`` took
       884 s, and the largest runs took 42.8 s (cal), 147.4 s (channel) and 135.0 s (track), with
       eight runs side by side.
   * - S1
     - The loop bench opens each loop at the op-amp output. Once lunet_tia is extracted, the
       op-amp output and the output end of Rf and Cf are one net inside the drawn block, so no
       outside bench can open it.
     - blocks phase margin after layout
     - lunet_tia has separate pins for each op-amp output and the output end of its Rf and Cf.
       They are joined only in lunet_afe, and ``lunet_afe_open`` leaves them apart for the bench.
     - ``loop`` instantiates ``lunet_afe_open`` and breaks each loop between the two pins.
   * - S2
     - Magic extracts one transistor per finger, so the first drawn core held 350 MOSFETs against
       16 in the schematic. A calibration run took 143 CPU seconds and a channel run over 220,
       and the 100 cal runs alone would fill the 30 minutes of CI on 8 cores.
     - blocks CI time
     - The op-amp has 67 wider fingers in place of 175, with the schematic's nf to match, and the
       cal, channel and power transients use KLU and a 20 ns step limit.
     - The ``cputime`` stage of ``make test`` prints the CPU time of each bench's runs in the
       sign-off, and ``.ci/run`` prints each stage's time and the core count.
   * - S3
     - The op-amp is compensated for the TIA noise gain and is not unity-gain stable. With no
       photodiode (0.11 pF of DAC on the input) the extracted loop keeps 31.7 degrees at ss_cold,
       and with 10 pF it keeps 38.8 degrees at ff_hot.
     - erodes stability with another photodiode
     - None in the circuit, which meets its rows with the specified 1 pF. The datasheet states
       the range, 0.3 to 5 pF, over which the loop keeps 45 degrees at every corner.
     - ``make pdcap`` runs ``tia`` at the five corners over 0 to 10 pF.
   * - S4
     - The corners lock supply and resistor corners to the process. A part may fail at a
       crossing inside the specification's ranges, such as ss at 1.89 V, sf and fs at 1.71 V, or
       ss with low resistors and capacitors.
     - could hide a fault
     - Crossed corners in a configuration of the project's own, outside CI.
     - ``make crossed`` runs every block bench and ac, loop, noise and cal at twelve crossings.
       Nothing failed, and the table is in the datasheet.
   * - T1
     - Drift at one step a re-trim at ss_cold (9.8 mV a step, 9.9 mV of drift a period). One
       re-trim cut short by ``track`` leaves the next test B at 22.3 mV and the dark samples
       after it at 16.4 and 17.4 mV, over the 15.8 mV threshold step, in every later period.
     - blocks the re-trim mode's function
     - The drift that the channel follows is rated at half a step a re-trim, 0.085 uA/us with a
       1 us period and a 600 ns gap, so every second re-trim can recover one that was cut short.
     - Rows ``track_errors`` and ``track_residual`` on the ``track`` bench at every corner, with
       the ambient ramped by +0.5 and -0.5 uA over 6 us and the third re-trim cut short while
       test B is set. The ``logic`` bench ramps faster than one step a re-trim and requires the
       code to follow one step a re-trim, monotonically. ``make records`` (drift) finds the
       fastest ramp followed at each corner on the model.
   * - T2
     - Drawing every block with today's fingers takes the channel from 351 to over 500 extracted
       devices, a cal run to 65 to 75 CPU seconds and a channel run to 240 to 280.
     - erodes CI time
     - Each block is drawn with no more fingers than its matching needs, and a block that breaks
       the caps of 60 s for cal and 180 s for any deck is redrawn before the next is started.
     - lunet_tia, lunet_postamp, lunet_buffer and lunet_comparator are drawn, and the DAC and
       the bias block are not yet. Every deck prints its own ngspice CPU time, and the
       ``cputime`` stage of ``make test`` lists each bench's runs in the sign-off with their
       median and largest time against the caps.
   * - T3
     - Drawing ``lunet_afe_open`` as one cell removes the estimated wire loads that the model
       bench reads from ``circuits/lunet_afe.spice``, so the ``model_agreement`` row fails.
     - blocks model agreement once the top level is drawn
     - The model bench lists the drawn parent among its cells and takes each net's wiring from
       its extraction, less the blocks' own capacitance.
     - Not built yet: the top level is not drawn. The ``model`` bench at every corner once it is.
   * - T4
     - A bias row holding vref within 10% of nominal fails at ss_cold, because vref follows the
       post-amplifier's Vgs (0.85 to 1.02 V over the corners).
     - blocks the drawn bias block's row
     - The row holds each output current within 10% of nominal and vref from 0.80 to 1.10 V.
     - Not built yet: lunet_bias is not drawn. The ``bias`` bench on its extraction at every
       corner once it is.
   * - U1
     - ss_cold, 2.5 uA, wake after 5 cycles. The DAC's cascode rail (1 pF through about
       120 kOhm and the reference's degeneration, a time constant of 260 to 360 ns after about
       250 ns of charging) leaves Iu 14 to 17% low at the bit-4 decision, so trial 48 reads light
       and the search ends at 48 in place of 46, -20 mV (-25 mV at ss_hot) once the rail settles.
     - blocks the residual after wake
     - The wake waits 14 cycles, so the rail is within 1% at the bit-3 decision, and ``done``
       comes 2.8 us after ``sleep`` falls. ``ib_dac`` floats in sleep.
     - Rows ``modes_wake_time`` and ``modes_wake_residual`` on the ``modes`` bench at every
       corner, at 2.7 uA, inside the failing window.
   * - U2
     - tt, 2.5 uA, DAC group 2 stuck on the dummy side. The search ends at 47 (acting as 43),
       every dark sample reads light at 25 mV, and a test D at k + 6 reads dark, so the self-test
       passes a channel that reads a blocked beam as clear.
     - blocks the self-test's purpose
     - Step D runs at k itself with ``guard`` high and the rounding cell on the signal side, so
       it fails whenever a dark sample would read light.
     - The ``logic`` bench's stuck-group lane, which catches the planted fault
       ``selftest_dark_step_above_trim``; ``modes`` and ``lost_bias`` on transistors.
   * - U3
     - ss_cold at the rated 0.085 uA/us: a complete re-trim, then a self-test gap, then a
       re-trim cut by the host. The dark sample 2.5 us after the last test B sits at 17.3 mV
       against the 15.8 mV threshold, the failure of T1.
     - blocks the re-trim at its rated drift
     - Host rule: at most one gap on a self-test or a cut re-trim between two complete
       re-trims.
     - The ``logic`` bench's self-tests among re-trims at the rated drift; the host rules in
       the datasheet.
   * - U4
     - ``sleep`` high, ``clk`` stopped, a reset pulse. A registered ``enable`` reset high turns
       the bias on (about 4 mW) with no clock to turn it off, reset low delays every power-on
       calibration past 2 us, and no reset leaves it unknown in the reset test.
     - blocks sleep under reset or the calibration time
     - ``enable = run ? awake : !sleep``, with ``awake`` reset high.
     - The ``reset`` bench with ``sleep`` and ``test`` at 0, 1 and x; the ``logic`` bench's reset
       in sleep; the cal rows unchanged.
   * - U5
     - Sleep as first planned, with the standby current read in the first microseconds. Each
       block's floating diode node decays as C n Ut / t through mirrors of up to 64, so the
       supply draws 4 to 5 uA at 1 us, and 2.5 uA of ambient flowing back into ``vdd`` through the
       op-amp output would hide up to 3.5 uA of real standby current.
     - blocks the standby row, or passes it falsely
     - lunet_bias pulls each current output to its block's rail in sleep. The standby current is
       averaged over the last 0.5 us of a sleep of at least 2 us, with the ambient stopped in
       that window.
     - ``modes`` prints ``standby_ua`` at every corner, with the row ``modes_standby`` at tt.
   * - U6
     - ``test`` rising in a re-trim, before ``done`` after a wake, or cut by the host or by
       ``sleep``: no verdict, ``fault`` stays low, and a dropped test reads as a pass.
     - erodes the self-test's use
     - A ``pass`` output, cleared when a test is asked for, at reset and in sleep, and set only
       by a passing verdict.
     - The ``logic`` bench's dropped-test lanes; the ``reset`` bench.
   * - U7
     - CI time. The spec stage used about 8,550 CPU seconds at 73% of 8 cores, and six new runs
       of 150 s add about 150 s of wall time.
     - erodes CI time
     - The lost-bias case stays one short run at tt, and the modes deck stays under 180 CPU
       seconds.
     - CI's time and the CPU of each deck in the README.
   * - V1
     - The two post-amplifier faults edit only the schematic. Once the post-amplifier is drawn,
       ``ac`` and the model bench simulate its extraction, so neither fault moves a figure and the
       faults check fails.
     - blocks sign-off
     - A schematic fault on a drawn block is planted in its layout script too, with
       ``build = "make layout"``, so LVS still matches.
     - The faults check of ``signoff run signoff/lunet.toml``: the doubled degeneration fails
       ``transimpedance`` and the short loads fail ``model_transimpedance``.
   * - V2
     - Port labels on the label datatype are plain text to Magic, so ``lef write`` finds no
       port, and a pin written without ``-hide`` exposes its whole net.
     - blocks the lef check of the top level
     - Every port is a pin shape with its text on the metal's pin datatype (68/16 to 71/16),
       drawn by ``pin`` in ``layout/draw.py``, on met2 or met3 in every drawn block.
     - LVS of each drawn block matches every port. The LEF and its check wait for the top level,
       which is not drawn yet.
   * - V3
     - With the matching kept, the channel needs about 490 extracted devices, which takes cal
       and channel past their CPU caps and CI past its 30 minutes.
     - erodes CI time
     - The comparator's mismatch run moved to ``signoff/lunet_comparator.toml`` and its bench
       shrank from 34 transients at 0.05 ns to 23 at 0.1 ns, the channel, cal and power decks
       end once their rows have what they read, and the CPU check reads the sign-off's own runs.
     - The ``cputime`` stage of ``make test`` and CI's time in the README.
   * - V4
     - lunet_tia returned 0.87 mA an op-amp through the li sides of its guard ring, about
       0.3 V at ss_cold that a capacitance-only extraction cannot show, and its vss strap ran
       over the electromigration limit.
     - erodes headroom in silicon
     - Every drawn block returns its supply current on met1 and met2 rails to pins on met2,
       with rails and vias sized by one 125 C rule.
     - The worst supply drop at ss_cold and the worst current ratio of each drawn block, worked
       by hand, in the datasheet.
   * - V5
     - The via3 to a MIM top plate lands on met3 at least 1.34 um from capm, so met4 cannot stay
       over the capacitor alone.
     - minor
     - met4 only over a MIM and within 2 um of it, and no met5, in every drawn block.
     - DRC of each drawn block. In lunet_tia met4 now ends 1.8 um past Cc and Cf.
