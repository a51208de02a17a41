..
   ------------------------------------------------------------------------------
   design_review.rst             Review findings of the plan and their cover
   ------------------------------------------------------------------------------

==============================
lofsartwin design review table
==============================

1 Scope
=======

The plan was reviewed before design by reviewers who had only the
specification and the plan, and who worked concrete cases through it by
reading and arithmetic. A second reading of the plan later added the cases
R2-1 to R2-3. After the first cut, a review of its netlists and of short
benches rerun at ss_cold and ff_hot, and a review of the revised plan by
arithmetic, added R3-1 to R3-15, and the review of the model, the measurement
code and the logic added R4-1 to R4-9. A review of the built converter, its
model, logic and claims, and of the plan's sections on worst cases and the
drawn channel, found R5-1 to R5-16, of which the worst cases, the comparator's
reads, the CI time, the logic netlist and delays, the model's terms and the
switch bench's floor are covered here (R5-1 to R5-12, R5-14 and R5-15). A
review of the power bench found R6-1, one of the documents found R6-2, and a
CI run over its CPU budget found R6-3. Each row gives the failing case, its
severity, the fix and the run or test that covers it. A row whose cover is not
built yet says so, and the missing part is listed in ``signoff/pending``.

2 Findings
==========

The findings and their cover are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - With top-plate sampling, side p following the code moved the DAC the
       wrong way, so +150 mV converted to 1023.
     - Serious
     - Side n follows the code, side p its complement, tracking at 512 and 511.
     - adc_dc (convert_typical).
   * - DR-2
     - The old DC levels had fine bits 00000 or 11111, so a broken fine DAC
       gave no error.
     - Serious
     - Eight levels whose fine bits vary and whose decisions alternate.
     - adc_dc. The planted fault swapped_tree_selects (levels 3 and 4 of
       tap_tree) fails tap_settling with a 16.5 LSB step error at tt, and
       was run once in adc_dc at tt outside CI (see R3-12).
   * - DR-3
     - Regular-threshold trees left a dead zone near 0.9 V at ss_cold.
     - Serious
     - Low-threshold transmission gates, every tap checked at ss_cold.
     - tap_sweep (row tap_settling) reaches every tap of every tree at
       every corner, 0.194 LSB at ss_cold.
   * - DR-4
     - Top-plate parasitics gave a gain error that broke model agreement and
       clipped a full-scale sine.
     - Serious
     - Cu of 125 fF, Cp below 20 fF, sine at -0.5 dBFS, model carries the gain.
     - The model bench takes the DAC weights, with their attenuation, from
       dac_weights at each corner and compares its codes with its own
       whole-converter run (model_agreement).
   * - DR-5
     - The trim step scales with the corner, so a 1 mV step at tt breaks the
       limit at ff_hot, and a pair trimmed at 27 C drifts.
     - Serious
     - Step at most 1 mV at its largest corner, paired trim, trim found at the
       operating conditions.
     - comparator_trim at every corner, channel_offset. ``make plots`` reads
       the pairs trimmed at tt at the other corners' steps through the
       model, recorded in the datasheet.
   * - DR-6
     - vref rang with 2L/R = 4 ns, leaving up to 2 LSB at the next decision
       on 100 pF.
     - Serious
     - About 1 nF of MOS decoupling on vref and 200 pF on vdd.
     - dac_settling with the heaviest event, see R3-1.
   * - DR-7
     - The DAC reset at falling edge 11 destroyed the result that rising edge
       0 was to read.
     - Serious
     - A result register loads at falling edge 11.
     - adc_dc reads every word from the data pins, and logic_bench checks
       data against its reference model.
   * - DR-8
     - The first frames after reset were converted from an uncharged
       bootstrap capacitor and half a conversion.
     - Serious
     - Reset opens both switches, holds the tracking code and keeps
       data_valid low until a complete frame.
     - adc_dc starts from reset and prints its first data_valid against the
       first complete frame, and the Icarus reset test of logic_bench
       (logic_reset) fails on any unknown output.
   * - DR-9
     - Comparator noise rises by about 1.4 times from tt to ff_hot.
     - Moderate
     - 0.42 mV at tt.
     - comparator_noise at both ends of the temperature range.
   * - DR-10
     - Gate to bulk of the main switch reaches about 3.2 V in any bootstrapped
       switch, so the stress rule could not be met.
     - Moderate
     - The rule holds Vgs, Vgd and Vds to 1.95 V.
     - switch_sfdr prints the largest of each.
   * - DR-11
     - A systematic offset near 1 mV turned the speed test's 1.2 mV into 0.2
       and 2.2 mV.
     - Moderate
     - Test about the measured threshold, both polarities, slower counting.
     - comparator_speed.
   * - DR-12
     - A bisection with the offset outside its bracket returned the bracket
       end.
     - Moderate
     - The search fails when both ends decide alike.
     - The threshold tests of tests/test_trim.py, used by channel_offset.
   * - DR-13
     - The CDAC driver PMOS with its n-well at vdd was nearly off at ss_cold.
     - Moderate
     - n-well at vref, minimum length.
     - dac_settling (CDAC step).
   * - DR-14
     - The logic's output delay was unchecked.
     - Moderate
     - Bridge delays from the slow corner's timing, and a flow constraint of
       1.5 ns to every DAC and tree control.
     - Superseded by R3-7.
   * - DR-15
     - A 10 fF comparator left no room for top-plate wiring at Cu = 100 fF.
     - Moderate
     - Cu = 125 fF with stated wire-load estimates.
     - The cells carry marked wire estimates, and the drawn comparator's
       extraction replaces its own (R3-9). dac_weights measures the
       attenuation at each corner (gain 0.9931 to 0.9946).
   * - DR-16
     - The model bench and all runs need more CPU time than CI allows.
     - Moderate
     - Model budget of 20 minutes, CI aim of 30 minutes on 8 cores.
     - Superseded by R3-4.
   * - R2-1
     - Sampling skew between the channels is neither limited nor measured, so
       a 0.3 ns skew gives about 56.6 dB while every row passes.
     - Serious
     - Both track edges leave matched cells, the flow limits their routed
       skew, and the model takes that skew at a stated input frequency.
     - logic_flow checks that both track outputs leave the same register
       (dfrtn_1, no buffer) and prints the routed skew of the sampling edges
       (28.7 ps at worst). The model takes that skew at 0.9985 and
       4.89 MHz, and model_sndr judges its effect.
   * - R2-2
     - The paired trim left 2.5 mV between a channel at 0 and one at +13 mV,
       because channel A never moved.
     - Serious
     - Where B reaches the end of its range, A moves toward B's remaining
       offset and B is searched again.
     - tests/test_trim.py plants that pair in both orders and both signs,
       and channel_offset uses the same procedure.
   * - R2-3
     - comparator_speed ran only at mid trim, where the trim adds no load.
     - Moderate
     - Speed measured at mid trim and at both full-scale codes, each about
       its own threshold, slowest reported.
     - comparator_speed.
   * - R3-1
     - vref ringing was timed from the clock edge. The return to 512 from
       480 draws about 4.65 pC when the controls reach the drivers, 5.5 to
       7.8 ns before the other channel's decision, which leaves up to
       0.38 LSB on the undamped feed.
     - Serious
     - Residues are timed from the control edge of the corner's logic
       delay, and four fifths of ref_decap sit behind a 2 Ohm metal1
       resistor, with vss fed like vdd and vref.
     - dac_settling at every corner (heavy_event_residue_lsb 0.023 at tt,
       0.203 at ss_cold, schematic DAC with the extracted comparator).
   * - R3-2
     - A drawn trim capacitor is 5 to 10 times one unit, and the first
       cut's unit of a PMOS channel and floating junction lost half its
       capacitance at ss_cold and merged in layout.
     - Serious
     - Each unit is a separate nfet gate capacitor of one geometry whose
       source and drain are driven by the bit, with a dummy at each bank
       end, and the node capacitor is a gate capacitor too.
     - trim_step on the extracted comparator at every corner (0.61 to
       0.94 mV), and in signoff/comparator.toml.
   * - R3-3
     - The three-sigma trim rule (2 x range at least 3 x sqrt(2) x sigma)
       failed at ss_cold with 4.06 mV sigma and a 6.33 mV range.
     - Serious
     - Gate-capacitor units took the step ratio k from 2.07 to about 1.55,
       and a larger input pair and second-stage inputs took the sigma from
       4.7 to 3.4 mV on the schematic (3.85 mV on the drawn cell's seeds).
       offset_sigma is at most 3.93 mV and trim_cover at least
       2.121 x 3.93 = 8.34 mV, so the rows hold the rule together.
     - comparator_offset (30 seeds, row offset_sigma) and comparator_trim at
       every corner (row trim_cover), on the extracted comparator, and
       channel_offset at ss_cold (make channel-offset-cold).
   * - R3-4
     - The whole CI run did not fit 120 minutes on a 2-core machine.
     - Serious
     - KLU with the default XSPICE trtol in adc_dc, and the settling sweep
       split from the clocked DAC bench. adc_dc then loses its unread frame
       after reset and takes a 75 ps step cap, and the model's converter run
       takes four of the eight levels. The converter runs then take a looser
       charge tolerance and the trim searches fewer decisions. The CI run of
       commit 9157d61 still took 268 CPU minutes, and the runs that the rows
       need add up to about 230, so the budget stands open with its attempts.
       The CPU time of each bench is in the README.
     - The README's CPU table, the CI run of commit 9157d61, and the
       ci_cpu_budget row of the pending list.
   * - R3-5
     - A full-scale change between two samples of one channel drove the
       main switch's gate 2.04 to 2.23 V above its drain at turn-on, and
       the discharge device reached 1.99 V at ss_cold.
     - Serious
     - A long weak xin ramps the boost over 10 to 17 ns, so the top plate
       follows vin first, and the gate discharges through a native cascode
       over a 1.8 V device. switch_sfdr drives track from the channel's own
       buffer and adds a full-scale step in both directions to the stress
       figure.
     - switch_sfdr at every corner: switch_stress 1.920 V at ff_hot,
       switch_sfdr 93.1 dB at ss_cold (schematic).
   * - R3-6
     - The benches loaded blocks with ideal stand-ins (10 GOhm to vcm, an
       ideal 10 fF comparator, ideal string and tree resistors).
     - Serious
     - dac_settling and tap_sweep hold two whole channels on the string and
       decoupling, and switch_sfdr holds the real string, trees and
       comparator.
     - dac_settling, tap_sweep and switch_sfdr at every corner.
   * - R3-7
     - The co-simulation used 1.0 ns of logic delay at every corner, against
       1.77 to 2.36 ns at ss_n40C_1v60 in a flow trial.
     - Serious
     - The flow holds every control within 2.5 ns of the falling edge at
       ss_n40C_1v60 with 5 % derate. The bridge delay is that 2.5 ns bound at
       ss_cold and the routed latest at tt and ff_hot (1.02 and 0.70 ns), and
       the DAC benches use the same figures.
     - logic_flow (logic_slack_slow 0.319 ns), adc_dc and dac_settling at
       ss_cold.
   * - R3-8
     - An aborted transient and a short decision list passed silently.
     - Serious
     - The session raises on an abort and on a run that ends short, and the
       bisection checks the count and values of its decisions.
     - tests/test_spice.py (an aborted case in tests/cases) and
       tests/test_trim.py.
   * - R3-9
     - The first drawn comparator routed every net on full-width tracks,
       with 44 fF on each first-stage output and 9 fF from drain_p to
       latch_n against 0.26 fF mirrored, so no trim step could be measured.
     - Serious
     - A mirrored layout by signal flow, about 20 fF on each first-stage
       output, matched within 0.4 fF, node capacitors shortened by the drawn
       wiring, and units 0.46 um wide.
     - signoff/comparator.toml (DRC, LVS, trim_step) and every comparator
       bench on the extracted cell.
   * - R3-10
     - Crossed corners: at ss, 125 C and 1.71 V the array's falling MSB was
       0.48 LSB short at the decision.
     - Serious
     - The array's pull-down drivers are twice as wide.
     - signoff/crossed.toml keeps the case (dac_settling at ss_hot_low).
   * - R3-15
     - Crossed corners: at ff, -40 C and 1.71 V switch_sfdr read 2.171 V of
       stress from a false operating point (vdd at 1.59 V).
     - Moderate
     - The bench sets its supplies with .nodeset and fails on a false
       operating point.
     - signoff/crossed.toml keeps the case (switch_stress at ff_cold_low).
   * - R3-11
     - The paired-trim tests checked only the difference, so returning the
       channels swapped or searching A with B's decisions passed.
     - Moderate
     - The tests assert each channel's code and threshold (A at +4 and
       2.80 mV, B at -15 and 2.50 mV for 0 and +13 mV), and the two-channel
       bisection runs with unequal offsets in both orders. channel_offset
       prints the range-end flags and measures the final pair side by side.
     - tests/test_trim.py, channel_offset.
   * - R3-12
     - A fault in the fine DAC is caught only by the 22-minute whole
       converter run at every corner.
     - Moderate
     - The planted swap of two tree selects is aimed at tap_sweep.
     - The fault swapped_tree_selects (tap_settling in
       ``signoff/crossed.toml``). Run once in adc_dc at tt outside CI, see
       the README.
   * - R3-13
     - A layout slip in the comparator could pass unseen.
     - Moderate
     - A planted open trim unit in the .mag text.
     - The fault trim_unit_open, caught by LVS in signoff/comparator.toml.
   * - R3-14
     - Stale size comments (boot capacitor, input pair, latch division) and
       1 fF latch wire estimates.
     - Minor
     - Comments corrected, latch estimates replaced by the drawn cell's
       extraction.
     - Read in cells/bootstrap_switch.spice and cells/comparator.spice.
   * - R4-1
     - The spectrum code had no measurement of the tone at half the sample
       rate.
     - Moderate
     - A signed measurement, mean((-1)^n x_n), positive when channel A reads
       high.
     - tests/test_spectrum.py with 0.5 and 0.2 mV in either channel, both
       orders.
   * - R4-2
     - The SNDR tests did not catch DC counted as noise, a skipped bin or a
       harmonic next to the signal.
     - Moderate
     - Tests with a record near 511.5, equal tones in every bin at N = 64 and
       the 4th harmonic of 13 cycles in 64.
     - tests/test_spectrum.py. The 4th and 6th harmonics together on both
       neighbours are refused as incoherent, a listed known miss (xfail).
   * - R4-3
     - There was no INL and DNL code.
     - Moderate
     - Code density from a sine or a slow ramp, with the worst values signed.
     - tests/test_linearity.py, and the linearity plot of ``make plots``.
   * - R4-4
     - The MSB register reset to one on a falling edge, built from a
       rising-edge set cell behind a clock inverter, left 0.3 ns after the
       other controls.
     - Moderate
     - The stock flow, the one synthesis since R5-6, has the rising-edge
       set registers on its don't-use list, so the MSB leaves dfbbn_1 and
       the other controls dfrtn_1, each fed from clk through clock-tree
       buffers and no inverter.
     - tests/test_routed_netlist.py, logic_flow (latest control 2.08 ns at
       ss_n40C_1v60, controls within 0.53 ns of each other).
   * - R4-5
     - result and data loaded undefined values before the first complete
       frame, so data[0] was unknown for 200 ns after reset.
     - Moderate
     - Both load only from a complete frame.
     - logic_bench with decisions unknown until their first evaluation
       (logic_reset).
   * - R4-6
     - Synthesis had no don't-use list and mapped lpflow isolation cells.
     - Minor
     - The stock flow's don't-use list, with the project's additions, in
       the one synthesis (R5-6).
     - tests/test_routed_netlist.py.
   * - R4-7
     - The logic had no bench, no reset test and no routed timing.
     - Serious
     - logic_bench around a reference cycle model in Icarus, and logic_flow
       through the stock flow at slow and fast with 5 % derate.
     - logic_bench, logic_reset, logic_routing, logic_slack_slow,
       logic_slack_fast.
   * - R4-8
     - A circuit slip that moves a model figure would be caught only by
       rerunning the model's converter runs.
     - Moderate
     - The model takes its DAC weights from dac_weights, whose row dac_dnl
       catches a slip in the array.
     - The fault missing_array_unit (dac_dnl 33.2 LSB at tt). Outside CI it
       takes model_sndr at tt from 60.73 to 28.75 dB.
   * - R4-9
     - A slip in the logic could pass unseen.
     - Moderate
     - A planted channel B five cycles behind A.
     - The fault channel_b_five_behind, caught by logic_bench.
   * - R5-1
     - A conversion's fine search lands mid-string (tap 0 to 16, 16 to 24),
       where the trees are weakest near 0.9 V, but tap_sweep stepped one tap a
       cycle and dac_settling jumped only between taps 0 and 31. The move from
       tap 16 to 24 left 0.410 LSB at the next decision at ss_cold.
     - Serious
     - fine_search drives both channels through whole fine searches on the
       weakest taps and reads every decision. The trees' NMOS widened to
       6 um on levels 1 to 3 and 4 um on levels 0 and 4, which leaves
       0.202 LSB at ss_cold (design notes 3.4 and 3.5).
     - fine_settling at every corner in CI, from the model's fine_search
       runs; tap_settling and dac_settling rerun on the new tree.
   * - R5-2
     - A full-scale step between two samples of one channel lands inside the
       other channel's tracking window with the gate fully boosted, which no
       bench stepped. A lumped estimate gave 1.82 to 2.09 V.
     - Serious
     - switch_sfdr steps the input both ways at the start and in the middle
       of a tracking window. The gate leads the input by at most 1.841 V, so
       the switch stands as it is (design note 1.9).
     - switch_stress at every corner and at ff and -40 C with 1.71 V and
       1.89 V (signoff/crossed.toml).
   * - R5-3
     - The trim cover took sigma at tt and range at ss_cold, with 2 % of
       margin inside the 13 % scatter of a 30-sample sigma.
     - Moderate
     - Each comparator_offset sample finds its own trim range, and the
       sigma of offset over range is held at every corner, so each corner's
       range covers three sigma with its own sigma.
     - offset_sigma and trim_cover_sigma at every corner, and the goal
       trim_cover_sigma_goal printed.
   * - R5-4
     - CI took 268 to 274 CPU minutes, above the 200 that a 2-core machine
       finishes in 120 minutes.
     - Moderate
     - A 150 ps step cap accepted within 0.045 LSB at every decision instant
       of the whole-converter run (design note 6.18), KLU in the threshold
       searches (6.19), the new rows at their binding corner, and the small
       configurations run beside the converter's.
     - The CI runs of commits 626085a and b78e01a took 158.7 and 99.9 CPU
       minutes and 28.1 and 16.8 minutes on eight cores, with each bench's
       time in the README's CPU table.
   * - R5-5
     - The threshold searches read the set-reset latch at 3.2 ns, and at
       ss_cold a probe near the threshold resolved as late as 3.82 ns, so
       its preset was read as the decision.
     - Moderate
     - Every search reads 4.7 ns after the clock edge or later, and a read
       whose latch_p and latch_n lie less than half the supply apart or on
       the other side from the outputs fails the run (design note 4.9).
     - comparator_trim, comparator_offset, comparator_speed, channel_offset
       and the model, and tests/test_decision.py.
   * - R5-6
     - The logic bench, its reset test and the netlist tests read the
       netlist of a second synthesis, which differed from the routed one and
       used a cell of the flow's don't-use list.
     - Moderate
     - One synthesis, the flow's. The routed netlist, written from the final
       database without tap and fill cells, is the one that Icarus, the
       tests, adc_power and the timing read, and the don't-use list is the
       platform's with the project's additions (design note 8.7).
     - logic_bench and logic_reset on the routed netlist,
       tests/test_routed_netlist.py (every control a falling-edge register
       fed through buffers alone from clk, no don't-use cell), and the fault
       channel_b_five_behind, which now reruns the flow on the patched RTL.
   * - R5-7
     - The decks and the model typed in the logic delays, nothing compared
       them with the flow, ff_hot took the -40 C figure, and the electrical
       checks counted in no row.
     - Moderate
     - logic_flow writes the latest clock-to-control delay of every timed
       Liberty corner (ff_100C_1v95 now included) into one generated file,
       which every deck and the model read. The slow corner keeps the 2.5 ns
       bound. Slew, capacitance and fanout violations count in
       logic_routing, under a fanout limit of 16 (design notes 8.8 and 8.9).
     - logic_flow fails when the generated file disagrees with its own
       timing, tests/test_logic_delay.py runs the file through ngspice at
       five supplies and temperatures against the model's reading, and
       logic_routing counts the electrical violations.
   * - R5-8
     - The half-step channel difference took the sign that the fixed
       mismatch draw partly cancels.
     - Moderate
     - The model runs both signs and keeps the lower SNDR and the larger
       tone, here and in the trim-drift record.
     - model_sndr at every corner, and tests/test_model.py.
   * - R5-9
     - The settling term came from one move of one channel read at one
       instant, 34 times below dac_settling at ss_cold.
     - Serious
     - The model runs dac_settling, tap_sweep and fine_search at its corner
       and applies the worst residue of each kind of decision (own coarse
       and tree moves, the other channel's tree move, return to 512,
       sampling edge and coarse moves, and the shift of the held sample) at
       full size with a random sign where the frame puts it.
     - model_sndr at every corner, whose budget prints the settling term
       alone, and tests/test_model.py.
   * - R5-10
     - The datasheet charged the skew as if every sample were late, and its
       reason for the record beating the sum of powers was not what the
       model does.
     - Minor
     - The model bench prints each term of the budget alone with
       quantisation, their sum of powers and the full record, and the
       datasheet's budget is those figures.
     - model at every corner, and tests/test_model.py (skew as the image
       tone, noise terms at their own rms).
   * - R5-11
     - The switch bench's SFDR read its own numerical error (a third
       harmonic at -98.6 dBc at tt with bypass), and the model took its
       harmonics from the same run.
     - Serious
     - Tolerances were tightened as far as a run finished (reltol 1e-5, its
       harmonics 1.2 to 1.4 dB from reltol 1e-4 and 0.13 dB from a finer
       step cap). The SFDR now comes from a 16-sample record run at two
       tolerances, whose difference is the floor printed beside it, and the
       model is fed the floor for a harmonic below it (design note 1.12).
     - switch_sfdr at every corner with floor_db beside sfdr_db, and
       tests/test_switch_sfdr_post.py.
   * - R5-12
     - 3.6 sigma of cover cannot hold beside a 1 mV step at ff_hot with the
       landed sigma, since range and step scale together.
     - Minor
     - Three sigma at each corner's own sigma is the row, and 3.6 sigma a
       goal. The trade was worked out on three pairs of 1.3 times the area
       (design note 4.10), and the comparator stands as it is.
     - trim_cover_sigma_goal, printed and listed in ``signoff/pending``.
   * - R5-14
     - The new cases add CPU to a CI run already over its budget.
     - Moderate
     - fine_search runs once a corner, in the model bench, with the levers
       of R5-4.
     - The README's CPU table: fine_search 4.3 CPU minutes and
       comparator_offset 7.8 at three corners in the run of 99.9 minutes
       (8.3 and 9.6 at two corners in the slower run of 158.7).
   * - R5-15
     - Forcing both channels' fine searches at once would fail a row on a
       state that the logic never makes.
     - Minor
     - fine_search runs the frames that the logic makes. Each channel's
       fine search meets the other channel's return to 512, sampling edge
       and coarse moves, and the other channel's fine moves meet this
       channel's sampling edge and first coarse decisions.
     - fine_settling, and fine_search's sample_shift figures.
   * - R6-1
     - adc_power simulates the kit's standard cells from their plain SPICE,
       which gives no junction areas or wiring inside a cell, so the power
       row is read on less capacitance than is drawn. With the cells from
       their extracted layout the converter draws 0.941 mW at tt, over the
       0.8 mW limit.
     - Major
     - Every bench takes the kit cells from their extracted layout. The
       rarely loaded result and word registers run on gated clocks, and the
       clock tree is built of clkbuf_2 (design notes 8.10 and 8.11). The
       tree selects take buf_2 and inv_2 to hold the tap residue (design
       note 3.7).
     - power, tests/test_kit_cells.py, and tests/test_routed_netlist.py for
       the gated registers.
   * - R6-2
     - The DC error figures named no span, though adc_dc's eight levels
       reach only -431.5 to +442.5 LSB and the error grows with the gain
       error toward full scale.
     - Minor
     - The datasheet and README rows name the span.
     - dc_codes and convert_typical, adc_dc.
   * - R6-3
     - The CI run of commit c1b1ee7 took 200.5 CPU minutes, over the
       200-minute budget, while the model and the settling rows each ran
       dac_settling, tap_sweep and fine_search.
     - Major
     - The settling rows read the model's runs, and swapped_tree_selects
       moved to ``signoff/crossed.toml``.
     - The README's CPU figures, 163.3 CPU minutes for commit 3fe62c1.
