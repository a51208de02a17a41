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
R2-1 to R2-3. Each row gives the failing case, its severity, the fix and the
run or test that covers it. A row whose cover is not built yet says so, and
the missing part is listed in ``signoff/pending``.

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
     - adc_dc. The planted fault that swaps two tree selects is not built yet.
   * - DR-3
     - Regular-threshold trees left a dead zone near 0.9 V at ss_cold.
     - Serious
     - Low-threshold transmission gates, every tap checked at ss_cold.
     - dac_settling sweeps all 32 taps, run at tt and once at ss_cold.
   * - DR-4
     - Top-plate parasitics gave a gain error that broke model agreement and
       clipped a full-scale sine.
     - Serious
     - Cu of 125 fF, Cp below 20 fF, sine at -0.5 dBFS, model carries the gain.
     - The model is not built yet.
   * - DR-5
     - The trim step scales with the corner, so a 1 mV step at tt breaks the
       limit at ff_hot, and a pair trimmed at 27 C drifts.
     - Serious
     - Step at most 1 mV at its largest corner, paired trim, trim found at the
       operating conditions.
     - comparator_trim at every corner, channel_offset. The datasheet run that
       trims at tt and reads the other corners is not built yet.
   * - DR-6
     - vref rang with 2L/R = 4 ns, leaving up to 2 LSB at the next decision
       on 100 pF.
     - Serious
     - About 1 nF of MOS decoupling on vref and 200 pF on vdd.
     - dac_settling prints the vref residue at a decision instant.
   * - DR-7
     - The DAC reset at falling edge 11 destroyed the result that rising edge
       0 was to read.
     - Serious
     - A result register loads at falling edge 11.
     - adc_dc reads every word from the data pins. logic_bench is not built yet.
   * - DR-8
     - The first frames after reset were converted from an uncharged
       bootstrap capacitor and half a conversion.
     - Serious
     - Reset opens both switches, holds the tracking code and keeps
       data_valid low until a complete frame.
     - adc_dc starts from reset and prints its first data_valid against the
       first complete frame. The Icarus reset test is not built yet.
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
     - Not built yet (logic_flow). The co-simulation uses 1.0 ns plus a kit
       cell until then.
   * - DR-15
     - A 10 fF comparator left no room for top-plate wiring at Cu = 100 fF.
     - Moderate
     - Cu = 125 fF with stated wire-load estimates.
     - The cells carry marked wire estimates. The model's gain run is not
       built yet.
   * - DR-16
     - The model bench and all runs need more CPU time than CI allows.
     - Moderate
     - Model budget of 20 minutes, CI aim of 30 minutes on 8 cores.
     - The CPU time of each run is recorded in the closing note of each
       piece of work.
   * - R2-1
     - Sampling skew between the channels is neither limited nor measured, so
       a 0.3 ns skew gives about 56.6 dB while every row passes.
     - Serious
     - Both track edges leave matched cells, the flow limits their routed
       skew, and the model takes that skew at a stated input frequency.
     - Not built yet (logic_flow and model), listed as pending.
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
