..
   ------------------------------------------------------------------------------
   design_notes.rst              Design failures met, with cause and fix
   ------------------------------------------------------------------------------

========================
lofsartwin design notes
========================

Each note gives a failure met while the first cut was built at the typical
corner, while the corners and the drawn comparator were closed, while the
model, the logic's bench and its routing were built, or while the worst cases
were closed, with its cause and its fix. Figures name the bench, the corner and the netlist that
showed them.

1 Sampling switch
=================

1.1 Discharge device over the stress limit
   The gate-discharge device of the bootstrapped switch reached 2.24 V at
   turn-off, because it conducts only once its source is a threshold below vdd
   while the boosted gate still sits near vin + vdd. A low-threshold device
   4 um wide and a boot capacitor cut from 208 fF to 103 fF bring it to 1.88 V
   at tt (switch_sfdr). At ss_cold it still reached about 2.05 V, which 1.6
   closes.

1.2 Main switch gate to drain at turn-on
   The full boost arrived while the top plate still held the previous sample,
   up to 0.7 V from vin, and gave 1.94 V gate to drain. A weaker gate-charging
   PMOS (1 um) and the smaller boot capacitor slow the boost enough.

1.3 Internal track inverter
   Its output dipped about 0.1 V below ground while track overshot vdd at the
   edges, giving 1.96 V. A 16 fF MOS load on that output removes the dip.

1.4 False stress peak in the bench
   The first frame started from top plates at 0.09 V out of the operating
   point and showed 2.08 V. The bench now starts the top plates at the common
   mode with an initial condition.

1.5 Boost outran the top plate on a full-scale step
   With the boot capacitor's bottom plate pulled to vin at once, the gate
   reached vin plus the boost within 0.4 ns while the top plate still held
   the previous sample, and a full-scale step between two samples gave xmain
   2.04 to 2.23 V from gate to drain. The 1 MHz sine of switch_sfdr never
   moves that far between samples, so the row did not see it. xin is now a
   long weak device (0.42/4 um) that brings the bottom plate to vin over 10
   to 17 ns, and the top plate, with a time constant near 2 ns, follows
   first. switch_sfdr now adds full-scale steps in both directions, and the
   worst stress is 1.920 V at ff_hot (schematic).

1.6 Discharge in two steps
   The low-threshold discharge device from gate to track still reached
   1.99 V at ss_cold, because it conducts only once track has fallen by its
   threshold while the gate is fully boosted. A native cascode now sits over
   a 1.8 V device, and follows the discharge node down as soon as the lower
   device conducts, so neither holds more than about 1.42 V.

1.7 Bench driver stronger than the channel's
   switch_sfdr drove track from a buf_4, whose edge overshot vdd at ff_hot,
   while the channel drives both switches from one buf_2 and a 20 fF wire
   estimate. With the channel's driver and the real string, trees and
   comparator, SFDR at ss_cold is 93.1 dB instead of 105.6 dB.

1.8 False operating point at the fast cold crossing
   At ff, 1.71 V and -40 C, a crossing of the locked corners, switch_sfdr
   read 2.171 V of stress. With bypass on, its operating point had settled
   with vdd at 1.59 V and 0.24 A drawn, and the first edges then overshot.
   The bench now sets the supplies and track with .nodeset and quits when
   the supply at the first point is off by more than 10 mV. The same corner
   then reads 1.746 V (switch_sfdr, schematic).

1.9 Full-scale step inside a tracking window
   A full-scale step between two samples of one channel lands inside the
   other channel's tracking window, where the gate is fully boosted and the
   boot capacitor's bottom plate follows a falling input only through the
   weak xin (note 1.5). A lumped estimate put the gate 1.82 to 2.09 V above
   the input there. switch_sfdr now also steps the input in both directions
   at the start and in the middle of a tracking window, with a 1 ns edge at
   the source. The gate led the input by at most 1.841 V at ff_hot, 1.799 V
   at tt and 1.770 V at ss_cold, and 1.800 V and 1.678 V at ff and -40 C
   with 1.89 V and 1.71 V (switch_sfdr, schematic with the extracted
   comparator), about 0.3 V over the settled boost, so the switch was left as
   it was. The middle of the window is the worse place at every corner. A
   0.2 ns edge gave 1.865 V at ff_hot. The largest stress of any device is
   1.924 V at ff, 1.89 V and -40 C, at the switch's first turn-on, and that
   case is kept as a row in signoff/crossed.toml.

1.10 Track vector in the stress bench
   In ngspice ``let track = ...`` replaces the vector that ``v(track)``
   names. Once switch_sfdr read its stress part by part, the later parts read
   track as zero and showed a false 2.43 V from drain to source on the
   discharge device at every turn-off (ff_hot). The vector is now named
   track_level. In the earlier deck the same overwrite moved one figure by
   0.1 mV and no stress maximum.

1.11 False operating point at the fast cold crossing, high supply
   The CI run of commit 090ca4d failed the new switch_stress row at ff,
   1.89 V and -40 C, because the bench's own supply check fired. With bypass
   on, the operating point of the step run, with the input at full scale at
   time zero, had every inverter near mid supply, vdd at 1.75 V and 0.27 A
   drawn. The same case had passed on the earlier tree, so it hangs on the
   solver's path rather than on the circuit. The bench now also sets the
   switches' trackb nodes and the array and tree controls with .nodeset, and
   starts the step run's input at the common mode, reaching full scale 5 ns
   before the first window. That case then reads 1.924 V and ff, 1.71 V and
   -40 C reads 1.746 V, as before (switch_sfdr, schematic).

1.12 Switch SFDR read the bench's own error
   With bypass and the default tolerances, the held samples carried an error
   that read as a third harmonic at -98.6 dBc at tt, so switch_sfdr printed
   97.6 dB at tt and 87.7 dB at ss_cold against 111.4 and 94.4 dB for the
   tightest run that finished (reltol 1e-5). Its harmonics moved by 1.2 to
   1.4 dB from reltol 1e-4 and by 0.13 dB with a five times finer step cap,
   and a run at reltol 1e-6 did not finish within 30 minutes, so the
   tolerance itself was not carried to a step under 1 dB. Bypass is off, and the SFDR comes from a 16-sample record of 3
   cycles run at reltol 1e-4 and again at 3e-5. The largest bin of their
   difference is the floor, printed beside the SFDR, and its third harmonic
   agrees with the converged run's within 0.6 dB at every corner
   (``signoff sim`` of switch_sfdr at tt, ss_cold and ff_hot on the
   schematic, on the tree that became commit d38d3d5).

1.13 Steps inside the tracking window read low
   At the old tolerances the step run under-resolved the overshoot of a
   step in mid-window and read 1.808 V against 1.835 V converged at tt, and
   1.902 V against 1.923 V at ff, 1.89 V and -40 C. The step run takes the
   tighter tolerances and reads within 1.1 mV of the converged run (the same
   runs as 1.12).

1.14 Solver stopped at the switch's turn-on
   Once the kit cells were simulated from their extracted layout, KLU
   stopped with a time step too small about 1.3 ns after track rose, in the
   step run at ff, 1.89 V and -40 C and in the tight SFDR record at ff_hot.
   The failure followed the extracted capacitance at the input and inner
   node of the track buffer (buf_2), and it moved or vanished with the print
   step, while the sparse solver ran through. With KLU, itl4 = 100, rshunt,
   maxord = 2 and a tenfold chgtol each stopped within 0.1 ns of the same
   instant, and a tenfold abstol or reltol passed it but crawled on in steps
   of about 1 ps near 30 ns (scratch runs of the step run's first 40 ns).
   The switch benches now use the sparse solver, which read
   1.924 V of stress at ff, 1.89 V and -40 C and 104.93 dB at ff_hot
   (floor 116.43 dB, stress 1.919 V), against 1.924 V and 104.73 dB before
   (``signoff sim`` of switch_stress and switch_sfdr on the tree that became
   commit 26ba318, and the same in its CI run). switch_sfdr took 6.0 minutes
   at ff_hot, against 3.9 CPU minutes a corner with KLU in the CI run of
   commit 465c53b.

2 Capacitor array
=================

2.1 Driver pull-up too slow at ss_cold
   With 1.2 V of gate drive the driver PMOS is saturated and slew-limited, so
   sizing it from its small-signal on-resistance left 0.47 LSB at 6 ns. The
   PMOS widths were doubled (48 um on the MSB), which leaves 0.018 LSB in a
   scratch run and 0.063 LSB in dac_settling at ss_cold.

2.2 Reference ringing at the other channel's decision
   The return to 512 from code 480 draws about 4.65 pC from vref while the
   other channel holds its sample. With half of ref_decap behind 1 Ohm, the
   held channel still saw 0.213 LSB half a cycle later (dac_settling, tt,
   vref 0.51 mV from its settled value), because the 1 nH feed and 1 nF ring
   near 160 MHz with an impedance of about 1 Ohm. A lumped scan of the split
   and the resistor, with that charge drawn from the same feed, brought the
   late ring from 0.42 mV to a few microvolts with four fifths of the
   capacitance behind 2 Ohm. ref_decap now has 0.2 nF direct and 0.8 nF
   behind a 2 Ohm metal1 resistor, which leaves 0.023 LSB at tt and
   0.203 LSB at ss_cold (dac_settling, schematic arrays with the extracted
   comparator), without more area.

2.3 Falling MSB at the hot slow crossing
   At ss, 1.71 V and 125 C, a crossing of the locked corners, the falling MSB
   of the array was 0.48 LSB short at the decision (dac_settling, schematic),
   because the 2 um pull-down loses mobility when hot and gets 5.6 ns after the
   slow logic's 2.5 ns. Twice the pull-down width on bits 1 to 4 leaves
   0.035 LSB there, and the case stays in signoff/crossed.toml.

3 String and tap trees
======================

3.1 Step from tap 0 to tap 31 at ss_cold
   Above about 0.95 V only the PMOS conducts, and the low-threshold PMOS is
   weak at its 0.35 um minimum length, so the step left 0.44 LSB. Widening it
   from 6 um to 10 um gives 0.076 LSB (dac_settling, ss_cold).

3.2 Low threshold alone not enough near 0.9 V
   At ss_cold a 1 um low-threshold NMOS measures 44 kOhm and the PMOS
   28 kOhm at tap 0.9 V, so the gate sizes are set by the middle taps at
   ss_cold. Tying the PMOS wells to vref gained only about 15 %, so they stay
   at vdd.

3.3 String resistance
   The kit's combined resistor model adds a head resistance to the body
   value, so segments of l = 4.2 um gave 9.9 kOhm in all and 145 uW. Segments
   of l = 5.3 um give 11.9 kOhm and 121 uW.

3.4 Eight-tap move to the middle taps
   A fine search moves side n's tree from tap 16 to tap 24 (0.6 to 0.9 V) at
   falling edge 7, and fine_search left 0.410 LSB at the next decision at
   ss_cold (code 568, schematic with the extracted comparator). The nodes
   below the switched level already sit at the new tap, so the output and the
   level-3 node charge through the whole path and the string, where neither
   device of a gate conducts well near 0.9 V. Wider PMOS helped little,
   because a 0.35 um device adds channel capacitance in step with its
   conductance, and wider PMOS on levels 3 and 4 made the move slower (scratch
   runs on one channel's trees and the string). Three attempts were run at
   ss_cold. NMOS of 6 um on every level left 0.186 LSB, with dac_settling at
   0.213 LSB. NMOS of 4 um on level 0 and 6 um on levels 1 to 4 left
   0.199 LSB, with tap_sweep at 0.235 LSB. NMOS of 6 um on levels 1 to 3 and
   4 um on levels 0 and 4 leave 0.202 LSB (fine_search), 0.228 LSB in
   tap_sweep and 0.204 LSB in dac_settling, for 12.4 uW more from vdd
   (adc_power at tt, 0.785 mW). Level 0 stays at 4 um because its 16 gates
   on each select line set most of that power.

3.5 Jump to tap 31 slowed by the wider NMOS
   The jump between taps 0 and 31 charges every node of the new path, and
   only the PMOS conducts at its end, so each added junction slows it. With
   6 um NMOS at the output as well, tap_sweep read 0.235 LSB at ss_cold
   (0.198 LSB before). NMOS of 8 um on levels 1 and 2 read 0.245 LSB, and
   PMOS of 14 um on levels 3 and 4 read 0.253 LSB. With 4 um NMOS at the
   output the jump reads 0.228 LSB (tap_sweep, ss_cold).

3.6 Jump to tap 31 at the hot slow crossing
   The crossings were rerun on the wider tree (tap_sweep and fine_search,
   schematic with the extracted comparator). At ss, 1.71 V and 125 C the jump
   from tap 0 to tap 31 left 0.247 LSB in tap_sweep, against 0.193 LSB on the
   earlier tree and 0.228 LSB at ss_cold, which meets the 0.25 LSB limit by
   3 mLSB, so the case is kept as a row in signoff/crossed.toml. fine_search
   read at most 0.160 LSB at the four crossings. No further widening was
   tried, because note 3.5 shows each added junction slowing this jump and
   the power row keeps 1.8 % of margin.

3.7 Tap jumps slowed by the extracted interface cells
   With the kit cells simulated from their extracted layout, the buf_1 and
   inv_1 that drive each tree's select inverters slowed the jump between
   taps 0 and 31. tap_sweep read 0.243 LSB at ss_cold (0.228 LSB before)
   and 0.263 LSB at ss, 1.71 V and 125 C, over the 0.25 LSB limit, and
   fine_search read 0.212 LSB at ss_cold. The select lines now take buf_2 and
   inv_2, as the coarse bits do, and read 0.221 and 0.233 LSB in tap_sweep,
   0.205 LSB in fine_search and 0.213 LSB in dac_settling at ss_cold
   (``signoff sim``, schematic with the extracted comparator and the kit
   cells from their layout, and the same in the CI run of commit 26ba318).

4 Comparator
============

4.1 Random decisions near the threshold
   A NOR set-reset latch directly on the regenerative nodes kicked back into
   them and made decisions at 0.1 mV random. Inverter buffers now isolate a
   NAND set-reset latch.

4.2 Trim step too large
   With the input pair in strong inversion and about 50 fF on each
   first-stage output, one trim count moved the threshold by 2.3 mV. A narrower
   tail, which moves the pair toward moderate inversion, and larger
   integration capacitors give 0.63 mV at tt and 0.87 mV at ff_hot
   (comparator_trim).

4.3 Offset sigma
   Short devices multiply the kit's threshold mismatch, and small
   second-stage devices added their own, so a 30-seed run gave 5.6 mV. An input
   pair of 6.2/0.3 um and second-stage devices 4 um wide give 4.06 mV in the
   same scratch run, which is at the 4 mV budget rather than within it.

4.4 Threshold moved with the time step
   With trapezoidal integration the threshold moved by up to 2 mV between
   steps of 0.2 ns and finer ones. Every threshold search (comparator_speed,
   comparator_trim, channel_offset) uses Gear with steps of at most 50 ps,
   which agrees with 10 ps steps within 0.02 mV.

4.5 Noise bench aborted
   The transient that finds the integration operating point stopped with
   "timestep too small" while 1 GH hold inductors sat on the first-stage
   outputs. They are 1 nH in the transient and altered to 1 GH before .noise.

4.6 Step ratio between the corners
   The trim step at ff_hot was 2.07 times the step at ss_cold, so the range
   at ss_cold could not cover three sigma of the pair. The MIM node capacitor
   moves about 11.5 % with the capacitor corner while MOS units do not, and
   the PMOS unit lost half its capacitance at -40 C once drain_p fell to
   vdd/2. The node capacitor and every unit are now nfet gate capacitors, the
   units driven at source and drain by their bit, which took the ratio to
   1.55 (comparator_trim, schematic). Low-threshold units gave 1.53 and were
   not kept.

4.7 Bit 3 light
   With minimum NAND pull-downs the kickback of the falling first-stage
   output lifted the far node of the eight bit-3 units, and that bit weighed
   15 % less than eight units. The pull-downs now widen with the bank (0.42 um
   times 2 to the bit).

4.8 Offset sigma against the three-sigma rule
   The rule asks for a trim range of at least 2.121 times one comparator's
   offset sigma at every corner. The attempts, with the 30-seed sigma, the
   range at ss_cold and the step at ff_hot, were:

   ========================================  =======  =======  =======
   Comparator                                Sigma    Range    Step
   ========================================  =======  =======  =======
   first cut, schematic                      4.73 mV  6.33 mV  0.87 mV
   gate-capacitor units, schematic           4.74 mV  6.49 mV  0.73 mV
   input pair 8/0.4 um, schematic            3.56 mV  7.53 mV  0.83 mV
   and xm11, xm12 8/0.3 um, schematic        3.37 mV  7.45 mV  0.82 mV
   drawn, extracted                          3.40 mV  6.57 mV  0.73 mV
   node capacitors 0.9 um, extracted         3.85 mV  7.74 mV  0.86 mV
   units 0.46 um wide, extracted             3.85 mV  8.50 mV  0.94 mV
   ========================================  =======  =======  =======

   The pair's area costs input capacitance (16.3 fF while evaluating against
   10.2 fF, about 0.66 LSB more gain error at the largest DC level). The
   drawn wiring added about 16 fF to each first-stage output and cut the
   range by 16 %, so the node capacitors were shortened by that amount.
   Each extracted finger draws its own mismatch, so the 30 seeds give
   another sample of the same sigma on every drawn version, and the
   estimate itself is uncertain by about 13 %. The rows hold the rule as a
   pair, sigma at most 3.93 mV and range at least 2.121 x 3.93 = 8.34 mV,
   with about 2 % of margin on each.

4.9 Decisions read before the latch had passed them on
   comparator_trim and comparator_offset read outp - outn 2.9 ns after the
   clock edge. At ss_cold a probe a few microvolts from the threshold
   resolved as late as 3.82 ns (21 of 1140 decisions after 3.2 ns,
   comparator_offset with 30 seeds read at 8 ns, extracted), while the
   set-reset latch still showed its preset, so those probes read low and 20 of
   the 32 trim thresholds at ss_cold came out 0.02 mV high. In one case
   latch_p - latch_n was already 1.48 V while the outputs had not followed.
   Every threshold search (comparator_trim, comparator_offset,
   comparator_speed, channel_offset and the model's front end) now reads
   4.7 ns after the clock edge or later, and fails when latch_p and latch_n
   lie less than half the supply apart or on the other side from the
   outputs. The range at ss_cold reads 8.48 mV instead of 8.50 mV.

4.10 Trim cover at 3.6 sigma
   Each mismatch sample of comparator_offset now finds its own trim range,
   and the sigma of offset over range is 0.453 at ss_cold (cover 3.12 sigma
   of the pair) and 0.362 at tt (3.90), against 0.3896 for the 3.6 sigma
   goal (30 seeds, extracted). Three scratch attempts at ss_cold scaled the
   input pair's area by 1.3 on the schematic, with the figures projected on
   the extracted comparator by their ratio to the schematic base:

   =================  =======  =======  =====  ========  ======================
   Input pair         Sigma    Range    Cover  Step      Input C (evaluating)
   =================  =======  =======  =====  ========  ======================
   8/0.4 um, landed   3.82 mV  8.46 mV  3.12   0.94 mV   21.4 fF
   10.4/0.4 um        3.34 mV  7.77 mV  3.28   0.84 mV   +6.2 fF
   8/0.52 um          3.31 mV  9.06 mV  3.85   0.997 mV  +4.8 fF
   9.15/0.455 um      3.32 mV  8.37 mV  3.55   0.92 mV   +5.4 fF
   =================  =======  =======  =====  ========  ======================

   Range is taken at ss_cold and step at ff_hot, and the cover is sqrt(2)
   over the sigma of offset over range. Sigma scales with the pair's
   area as expected, so all of it comes from the pair. The wider pair
   cuts the range below the trim_cover row, and only the longer pair meets 3.6 sigma, with its step at ff_hot
   3 uV under the trim_step limit. Each adds 4.8 to 6.2 fF at the input while
   evaluating, by estimate about 0.5 to 0.7 LSB of gain error at the largest DC
   level of the dc_codes row, which already spends 2.4 to 3.1 LSB there. Range and step
   scale together, so a 1 mV step at ff_hot caps the range at ss_cold near
   9.0 mV, where 3.6 sigma needs a sigma of at most 3.54 mV. The comparator
   was left as it is, and the goal stands in signoff/pending.

5 Logic and co-simulation
=========================

5.1 Library name from vlnggen
   vlnggen names its library after the first argument ending in .v, so with
   SystemVerilog sources alone it wrote a hidden file named .so. The Makefile
   links the wrapper under a .v name and parses it as SystemVerilog.

5.2 Output vector width
   The bridge code that vlnggen compiles sets and reads port bits with 32-bit
   shifts and orders ports by width, so a single output vector of 36 bits
   would have been garbled. The wrapper has two output vectors of 12 and 24
   bits, and the Makefile stops if Verilator orders them differently.

5.3 Undriven ports after synthesis
   Yosys reported every output port as undriven because the mapped cells were
   unknown to its check. The Liberty file is read as a cell library first.

6 Benches
=========

6.1 Whole-converter CPU time
   adc_dc took 21.6 minutes of CPU at tt, twice its 10 minute budget, because
   ngspice caps the step at the print step (50 ps) and the circuit holds about
   1400 MOSFETs. A 0.5 ns print step saved only 15 % and moved two codes by
   one LSB, so the 50 ps cap stays and the budget is not met yet.

6.2 Power bench too slow
   With the synthesised logic on transistors (353 kit cells) and the 50 ps
   step cap, adc_power had not finished 667 ns after 25 minutes of CPU. Power
   is an average over two frames, which single decisions do not move, so that
   bench uses a 0.5 ns print step and took 17.1 minutes of CPU at tt, run on
   its own, within its 20 minute budget.

6.3 Channel offset search too slow
   The first channel_offset simulated both whole channels (with trees and
   interface cells) for 58 ns per decision, about 28 s each. The trees hold
   t0 and t31 throughout that search, so the front ends are now built from the
   switches, arrays and comparators alone with one tracking cycle, about 1 s a
   decision.

6.4 vref ringing read high
   dac_settling read the vref ringing 15 to 25 % high with a 0.2 ns step. At
   0.1 ns it agrees within 1 % with a 0.05 ns step.

6.5 DAC bench with whole channels too slow
   With both whole channels (switches, clocked comparators, clock gates and
   interface cells) on the string, dac_settling ran at about 1.3 CPU seconds
   per simulated nanosecond with the sparse solver, 5959 equations and a
   clock edge every half cycle, so its 550 ns would have taken over 10
   minutes. KLU cut the factor time from 41 s to 9 s on the first 83 ns.
   The bench now holds the moves that need the clocked comparators (about
   250 ns), and tap_sweep sweeps every tap with the clock stopped, so only
   the trees move.

6.6 Single-ended residues read the ground feed
   With vss fed through 0.5 Ohm and 1 nH, every top plate read against the
   bench's ground moved with the ring of that feed. Single-ended residues read
   0.5 to 1.3 LSB and changed threefold between reltol 1e-3 and 1e-4. The
   comparator sees only the difference of its two plates, so both DAC benches
   read each channel's difference, and vref against vss. The differential
   figures of reltol 1e-3 and 1e-4 agree within 0.006 LSB (dac_settling, tt).

6.7 Residue loop read zero
   In ngspice's control language ``$name[k]`` indexes a list variable, so a
   loop over plate names read every residue as zero, and ``if {$name} > x``
   did not compare. The benches write ``{$name}[k]`` and copy a variable into
   a vector before a comparison.

6.8 Solver of the whole-converter run
   KLU and ``xtrtol=7``, which restores the default trtol that ngspice cuts
   to 1 for XSPICE devices, gave adc_dc the same sixteen codes at tt in
   22.3 minutes of CPU against 48.6 minutes for the sparse solver, both on
   the landed netlist and on the same loaded machine.

6.9 Power bench on the drawn comparator
   With the extracted comparator and the new switch, adc_power took 40.2
   minutes of CPU with the sparse solver, near its 50-minute time-out. KLU
   gave the same 0.600 mW (vdd 0.4206 mW, vref 0.1796 mW) in 12.5 minutes.
   A 100 ps step cap on adc_dc, tried for the same reason, saved 38 % but
   moved one code by one LSB, so adc_dc keeps its 50 ps cap.

6.10 Aborted transient passed silently
   A threshold search whose transient stopped with "Timestep too small" read
   the last point as a decision, because ngspice reports that abort on stderr
   without the word error. The session now raises on an abort message and on
   a last time point short of the stop time, and the two-channel bisection
   raises on a decision list of the wrong length or a decision other than
   0 or 1.

6.11 A frame after reset spent on no level
   adc_dc converted 0 V in the first complete frame of each channel and read
   nothing from it, 12 of its 125 cycles. The first level now lands before
   channel B's first complete frame samples, so the run takes 113 cycles and
   gave the same sixteen codes at tt (commit e01358c).

6.12 Step cap of the whole-converter run
   Three settings were tried against the landed 50 ps cap, each in a whole
   adc_dc run with the first frame removed (note 6.11). ``bypass=1`` saved no
   CPU time in a side by side run and moved level 8 (-431.5 LSB) at tt from
   78 to 77. A 100 ps cap with bypass saved about 40 % and moved the same
   code. A 75 ps cap gave the landed sixteen codes at tt, ss_cold and ff_hot
   in 17.4 CPU minutes at tt against 22.7 for 50 ps, side by side on a
   machine under a load of about eight (the deck of commit e01358c), so adc_dc and the model's converter
   run take it. With the measured DAC weights and comparator offset at tt
   the model puts level 8 about 0.35 LSB from the transition between 77 and
   78, so a decision error near 1 mV from the integration settles it. The
   plan's 12 CPU minutes for this run is not reached.

6.13 Model's converter run without its logic
   The model's first whole-converter run read no valid word. The included
   co-simulation file names its library under $ROOT, which ngspice does not
   expand, so d_cosim failed to load it, printed a message and the transient
   ran on with every logic output at 0 V. The read check of the adc_dc deck
   failed the run. The model now inlines the project files that a deck
   includes with $ROOT resolved, and fails if $ROOT is left in the deck.

6.14 CI over its CPU budget
   With the model's three converter runs, its block runs and adc_power on the
   routed logic, the whole CI run of commit 1a8db36 took 279 CPU minutes on
   eight cores (289 for commit a17442b), against the 200 that let a 2-core
   machine finish within 120 minutes. Notes 6.15 and 6.16 cut the trim
   search and the converter runs, and the CI run of commit 9157d61 took 268
   CPU minutes (53 minutes on eight cores), that of commit 8f517d5 274. By the times in the README's
   table, the runs that the rows need add up to about 230 CPU minutes: the
   six whole-converter runs 89 (three adc_dc of 12.4 to 13.5 and three model
   runs, each taken at the 16.9 measured at tt), the ten channel_offset samples 40, adc_power 20, tap_sweep
   and dac_settling with the fault and crossed runs 35, switch_sfdr 16, the
   comparator benches 16, dac_weights 7 and the flow 8. The converter runs
   spend their time loading about 1180 MOSFETs at each of 27 000 points, a
   coarser step or bypass moved a code (note 6.12), and the power bench
   takes no looser tolerance (note 6.17). With the step cap judged at the
   decision instants (note 6.18), KLU in the threshold searches (note 6.19)
   and the small configurations run beside the converter's, the CI run of
   commit 626085a took 158.7 CPU minutes and 28.1 minutes on eight cores,
   with fine_search and comparator_offset at two corners added and nothing
   else running on the machine. The CI run of commit b78e01a, 40 minutes
   later with comparator_offset at every corner and one more crossed row,
   took 99.9 CPU minutes and 16.8 minutes, with the same figures, so the
   machine's own speed moves these totals by about 1.6 times.

6.15 Trim search spent its decisions on the farther code
   channel_offset took 75 decisions a sample, about 5 s each. The search over
   codes started from the ends of the range, both straddling thresholds were
   bisected to 6 uV, and the side-by-side run bracketed each trimmed threshold
   by 1 mV. The search now starts at the code that the untrimmed offset
   predicts with the largest step at tt (0.76 mV), bisects the farther threshold only
   until the nearer code is plain, and brackets the side-by-side run by
   0.25 mV. Samples 1 and 10 at tt took 48 decisions and gave the same codes
   and after-trim figures (0.1289 and 0.3398 mV), the untrimmed figures
   within their 0.05 mV resolution.

6.16 Solver settings of the whole-converter run
   The adc_dc run at tt holds 6411 equations and about 1180 MOSFETs, takes
   about 29 000 time points at 3.5 iterations each, and spends 73 % of its
   time loading the matrix, so only fewer points or iterations save CPU.
   Each setting below was tried alone on the landed deck, six or seven runs
   side by side. reltol 1.5e-3 and 2e-3 gave the same sixteen codes in 5 to
   7 % less time, abstol 1e-11 with vntol 5e-6 in 3 % less, and Gear moved
   level 8 of channel A from 78 to 77. bypass saved no iterations in three
   runs, and alone and with reltol 5e-4 it moved the same code (with abstol
   1e-13 and vntol 1e-7 it kept the codes). A charge tolerance of 1e-13 C, ten
   times the default, left no step rejected and gave the same codes at tt,
   ss_cold and ff_hot in 6 to 9 % less time, so adc_dc and the model's
   converter run take it. The run took 13.5 CPU minutes at tt (807 s, six
   runs side by side), 12.5 at ss_cold and 12.4 at ff_hot (750 and 745 s,
   three runs side by side), above the plan's 12.

6.17 Power moved by loosened tolerances
   The power bench was tried with the settings of note 6.16 to cut its 20
   CPU minutes. bypass read 0.796 mW (vref 0.211 mW against 0.179 mW) and
   reltol 2e-3 with a charge tolerance of 1e-13 C read 0.805 mW (vdd
   0.625 mW against 0.593 mW), neither in less time. Halving the step cap to
   0.25 ns gave 0.7726 mW and reltol 1e-4 gave 0.7729 mW, against 0.7725 mW,
   so the landed settings stand and adc_power takes no looser tolerance.

6.18 Step cap judged at the decision instants
   The step cap of the whole-converter run was judged by the differential
   top-plate voltage of both channels 0.1 ns before each of the 175 decision
   instants of the adc_dc run, against a run with a 25 ps cap, trtol = 1 and
   the default charge tolerance (31 CPU minutes at each corner). A 150 ps cap
   stays within 0.019 LSB at tt, 0.044 LSB at ss_cold and 0.045 LSB at
   ff_hot, inside the 0.05 LSB that the plan allows, and gives the landed
   sixteen codes at every corner. It took 7.0 to 7.3 CPU minutes a corner
   (six runs side by side on eight cores with other work), where the 75 ps
   cap took 12.4 to 13.5 in the runs of note 6.16, so adc_dc and the model's
   converter run take it.
   The adc_dc deck also saves only the output word, data_valid and
   data_channel. The model's run at tt then took 6.1 CPU minutes in all
   (its converter run and block runs) under a load of about two, against
   16.9 recorded before under a load of five to ten, with the same figures.

6.19 Sparse solver in the threshold searches
   The channel_offset search and the model's front end ran on ngspice's
   sparse solver. KLU gave the same untrimmed and trimmed offsets, codes and
   decision counts on two seeds at tt, in 241 s against 260 s for both
   (signoff sim, two runs side by side), so both take it.

6.20 Floor of the long switch record checked on a short one
   A first cut kept the SFDR on the 64-sample record and checked its floor
   on a 16-sample record at two tolerances. Single samples of the long
   record carried errors up to 15.5 uV that the short record never saw, so
   the floor read 124.4 dB against a true 119.7 dB at tt (the same runs as
   1.12). The SFDR is now
   taken from the record on which the floor is measured.

6.21 Tighter switch record identical to the first
   ``if $setting eq tight`` in the control section compares vectors, not
   strings, so both SFDR records ran at the deck's tolerances and their
   difference was zero. The pass is told by a number, and the post script
   and the model fail when the two records are identical.

6.22 Model bench without the settling decks' register
   Once the model ran dac_settling, tap_sweep and fine_search, every model
   run stopped on an unknown subcircuit, because those decks register the
   decisions in dfxtp_1 and the model's cell list lacked it. The cell is on
   the list.

6.23 CI over its CPU budget with the settling decks run twice
   The CI run of commit c1b1ee7 took 200.5 CPU minutes, over the budget of
   200, while three runs of the same circuits took 164.4 to 191.7. The
   model and the settling rows each ran dac_settling and tap_sweep at every
   corner and fine_search at ss_cold, with identical figures. The model
   now prints each deck's figures under the deck's name and the rows read
   them there. The fault swapped_tree_selects, which would otherwise rerun
   the model, is caught by tap_sweep in ``signoff/crossed.toml`` (16.4 LSB
   at ss, 1.71 V and 125 C, ``signoff run --only faults``). The CI run of
   commit 3fe62c1 took 163.3 CPU minutes with every earlier figure
   unchanged.

7 Comparator layout
===================

7.1 Wiring on full-width tracks
   The first drawing routed every net on horizontal tracks across the cell,
   which put 44 fF on each first-stage output, 24 fF on each latch node and
   9 fF from drain_p to latch_n against 0.26 fF on the mirrored side. No trim
   step could be measured on the extraction. The redraw places each row by
   signal flow with lanes listed by hand, and leaves about 20 fF on each
   first-stage output, matched within 0.4 fF, and 0.002 fF across.

7.2 Gate contacts on both sides
   At 0.15 um and more than one finger the kit's generator puts gate
   contacts on alternate sides, and joining them shorted clk_b and tail2 to
   vdd. Wide minimum-length devices are drawn as parallel single fingers,
   which LVS merges, and the script stops if a gate contact lands on the
   diffusion side.

7.3 Supply beside the first-stage outputs
   A vdd lane and ring stubs beside the drain lanes gave 9.4 fF from drain_p
   to vdd. Sources on the body net are now tied to their guard rings, with
   one ring stub for each run of rings, routed to the quiet channel.

7.4 Metal1 spacing at the bank's end
   Units of 0.32, 0.33 or 0.34 um length left two via pads 0.06 um apart
   where the bank meets the node capacitor (m1.2 in both decks). The units
   grow in width instead (0.46 um), which keeps the row's pitch.

8 Logic and flow
================

8.1 MSB control late by a clock inverter
   The code register resets to 512 on the falling edge, and the kit has no
   falling-edge register with a set, so synthesis built the MSB from a
   rising-edge set register behind a clock inverter, 0.3 ns after the other
   controls. The project's synthesis script then mapped every control to
   dfbbn_1, clocked straight from clk (1.18 to 1.23 ns at ss_n40C_1v60 in a
   timing run of that netlist). That script is gone (8.7), and the routed
   netlist's MSB leaves dfbbn_1 through the clock tree (8.4).

8.2 Unknown data after reset
   result loaded at falling edge 11 and data at rising edge 0 whether or not
   the frame was complete, so with a comparator output that is unknown before
   its first evaluation data[0] was unknown for 200 ns after reset (672
   unknown outputs in the reset test). Both now load only from a complete
   frame.

8.3 Track outputs behind unlike buffers
   In the first flow run the resizer put track_a behind clkdlybuf4s15_2 and
   track_b behind dlymetal6s4s_1, 140 ps apart at ss_n40C_1v60. The flow now
   leaves the ports unbuffered, and both track outputs leave dfrtn_1
   registers (28.7 ps of routed skew on the sampling edge).

8.4 Flow's own synthesis
   The stock flow synthesises the RTL itself and ignores the project's
   synthesis script, so its MSB came from dfstp_2 behind an inverter again,
   with 0.091 ns of slack at ss_n40C_1v60. The rising-edge set registers are
   on the flow's don't-use list, and its MSB leaves dfbbn_1 (0.319 ns of
   slack). Excluding dfrtn as well, to put every control on dfbbn_1, turned
   the other registers into rising-edge ones behind inverters, so the routed
   logic keeps two kinds of falling-edge register.

8.5 Power of the routed logic
   With the routed netlist (clock tree, hold buffers and 1.27 pF of routed
   wire) in place of the synthesised one, adc_power rose from 0.600 to
   0.773 mW at tt, 3.4 % below the limit. The vref share is unchanged
   (0.179 mW), so the rise is the logic's.

8.6 Derate in one command
   This OpenSTA rejects ``set_timing_derate -early 0.95 -late 1.05`` in one
   command (STA-0110), so the constraints set the early and late derates in
   two.

8.7 Two syntheses
   The logic bench, its reset test and the netlist tests read the netlist of
   the project's own synthesis script (24 dfbbn_1, 24 dfrtn_1 and 2 dfstp_1,
   a cell that the flow's don't-use list forbids), while the flow routed its
   own synthesis (2 dfbbn_1, 46 dfrtn_1 and 2 dfbbp_1). The script is gone.
   The routed netlist, written from the final database without tap and fill
   cells, is the one that Icarus, the tests, adc_power and the timing read,
   and the don't-use list is the platform's with the project's additions.

8.8 Fanout check crashed the timing
   With no fanout limit set by the platform, the SDC or the Liberty views,
   ``sta::max_fanout_violation_count`` ended OpenROAD with signal 11. The
   constraints set a limit of 16, above the clock tree's leaf fanout of 11,
   and the timing script fails when no limit is found. A trial limit of 10
   counted 18 violations.

8.9 Power over its limit after the fanout repair
   With the fanout limit, the repair replaced the reset synchroniser's single
   buffer (64 loads) by a tree of buf_4, and the new placement gave the clock
   tree other dummy loads (three bufinv_16, a clkinv_4 and more) that switch
   every cycle. adc_power at tt rose from 0.785 to 0.8125 mW, over the
   0.8 mW limit. The clock tree is now built without dummy loads, which gave
   0.765 mW, 17.0 ps of routed skew on the sampling edges and 0.313 and
   0.149 ns of derated slack at the slow and fast corners.

8.10 Kit cells simulated without their layout
   The kit's plain SPICE of sky130_fd_sc_hd gives its transistors no drain
   and source areas and leaves out the wiring inside each cell, and the
   sign-off takes that netlist for a kit cell unless told otherwise. So
   adc_power read 0.765 mW at tt while the cells switched far less
   capacitance than drawn. A lone dfrtn_1 clocked at 60 MHz with 53 ps
   edges, D low and 2 fF on Q, drew 0.017 pJ a cycle from the plain netlist
   and 0.043 pJ from its extracted layout (scratch ngspice runs at tt). With
   every kit cell simulated from its extracted
   layout, adc_power read 0.941 mW (vdd 0.761, vref 0.180 mW), over the
   0.8 mW limit. Separate feeds in a scratch copy of the bench put 0.447 mW
   of the vdd power in the routed logic, 0.204 mW in the two comparators,
   0.056 mW in the trees' select inverters and 0.053 mW in the clock buffer,
   clock gates, interface cells and switches together (``signoff sim`` at
   tt on the logic of commit 465c53b). Every bench now takes the kit cells
   from their layout, and a test fails when a kit cell in use is missing
   from that list.

8.11 Clock power of the logic
   The routed logic clocked all 66 registers every cycle through a root and
   eight leaf clkbuf_16, which OpenSTA put at 0.153 mW for the tree and
   0.169 mW for the registers at tt (report_power on the routed database of
   commit 465c53b with the typical Liberty and an input activity of 0.05,
   run once outside CI). The result registers load
   only at the falling edge of cycle 11 and the output word only when a
   channel ends its frame, so those 35 registers now run on clocks gated by
   three dlclkp_2, the result registers as rising-edge registers behind an
   inverted clock. The controls, data_valid, the counter and the reset
   synchroniser keep the free-running clock. With 31 sinks left, the tree
   is a root and four leaves of clkbuf_2. The hold repair added 19 delay
   cells, and logic_flow gives 0.362 and 0.148 ns of derated slack at the
   slow and fast corners and 0.541 ns of control spread at ss_n40C_1v60.
   adc_power then reads 0.741 mW at tt (vdd 0.562, vref 0.180 mW), with the
   selects of note 3.7 (``signoff sim`` at tt with the kit cells from their
   layout, and the same in the CI run of commit 26ba318).
