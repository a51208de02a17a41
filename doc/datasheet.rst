..
   ------------------------------------------------------------------------------
   datasheet.rst                 lofsartwin converter datasheet
   ------------------------------------------------------------------------------

=====================================================
lofsartwin 10-bit 10 MS/s two-channel SAR ADC, SKY130
=====================================================

1 Description
=============

lofsartwin is a fully differential 10-bit analog-to-digital converter for the
sky130A process. Two successive-approximation channels, each converting at
5 MS/s in a 12-cycle frame of a 60 MHz clock, sample in turn, so the converter
delivers 10 MS/s. It is the fast analog input of a general-purpose
microcontroller, where it reads motor-current shunts and sensor bridges
through the input multiplexer.

Each channel samples the input on the top plates of a capacitor DAC. The five
upper bits are binary cap_mim_m3_1 arrays with inverter drivers supplied from
vref, and the five lower bits come from one 32-segment res_high_po string that
both channels share, through a transmission-gate tree per side. A double-tail
latch comparator with a static 5-bit offset trim decides each bit. The two
channels are trimmed as a pair, so the offset difference that would appear as
a tone at half the sample rate stays below the noise. The SAR control and the
sequencing are synthesised onto sky130_fd_sc_hd.

2 Block diagram
===============

.. code-block:: text

               vinp  vinn                                      vref
                 |     |                                         |
         +-------+-----+--------+                 +--------------+-------------+
         |                      |                 | ladder (32 x res_high_po)  |
     +---v---------------+  +---v---------------+ | ref_decap      vdd_decap   |
     | channel A         |  | channel B         | +--------------+-------------+
     |  bootstrap_switch |  |  bootstrap_switch |                | taps t1..t31
     |  cdac      p, n   |  |  cdac      p, n   |<---------------+ (four tap_trees)
     |  tap_tree  p, n   |  |  tap_tree  p, n   |
     |  comparator, trim |  |  comparator, trim |<-- trim_a[4:0], trim_b[4:0]
     +---^----------+----+  +---^----------+----+
         | controls | decision  | controls | decision
     +---+----------v-----------+----------v-----------------+
     | lofsartwin_logic: sar_channel x2, sequencer            |<-- clk, rst_n
     +---------------------------+---------------------------+
                                 +--> data[9:0], data_valid, data_channel

3 Pins
======

The pins of the top cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - Differential input, 2.4 V peak-to-peak full scale about 0.9 V
   * - vref
     - in
     - 1.2 V reference, shared by both channels
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - clk
     - in
     - 60 MHz clock, 50 % duty cycle
   * - rst_n
     - in
     - Reset, active low
   * - trim_a[4:0], trim_b[4:0]
     - in
     - Comparator offset trim of each channel, bit 4 the sign (1 raises the
       threshold) and bits 3 to 0 the magnitude
   * - data[9:0]
     - out
     - Output word, offset binary, 512 just above 0 V
   * - data_valid
     - out
     - High for one clock cycle with each word of a complete frame
   * - data_channel
     - out
     - 0 for a word of channel A, 1 for channel B

4 Operating conditions
======================

The converter is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Supply vdd
     - 1.71 to 1.89 V, 1.8 V typical
   * - Temperature
     - -40 to 125 C
   * - Reference vref
     - 1.2 V
   * - Input
     - Differential, 2.4 V peak-to-peak full scale, common mode 0.9 V, source
       impedance 200 Ohm
   * - LSB
     - 2.4 V / 1024 = 2.34375 mV
   * - Clock
     - 60 MHz, 50 % duty cycle
   * - Full-scale input step between two samples of one channel
     - Allowed, the switch stays within its stress limit (section 5)

5 Electrical characteristics
============================

The characteristics below come from the CI run of commit 3fe62c1 on a clean
clone, where every figure of the CI run of commit 26ba318 came out the same,
unless the table names another run. Each figure names its bench, its
corner and the netlist that gave it: the extracted comparator layout, the
kit's standard cells from their extracted layout, the other blocks as
schematic transistors with wire-load estimates, and the model
fed with block runs at that corner. The corners are tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, high R and C) and ff_hot (1.89 V, 125 C, low R and C).
Comparator figures are the worst of -40 and 125 C at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Parameter
     - Limit
     - Value
     - Bench, corner, netlist
   * - SNDR at 0.9985 MHz, -0.5 dBFS, 10 MS/s
     - at least 57 dB
     - 58.87 dB at ss_cold (60.30 at tt, 59.99 at ff_hot)
     - model, every corner, from block runs, the lower of the two signs of
       the channel difference
   * - SNDR at 4.89 MHz, -0.5 dBFS
     - printed
     - 58.41 dB at ss_cold (59.49 at tt, 59.14 at ff_hot)
     - model, every corner, as above
   * - Tone at half the sample rate
     - printed
     - 0.110 LSB at ff_hot (0.099 at tt, 0.078 at ss_cold)
     - model, half the trim step as the channel difference, the larger of
       the two signs, as above
   * - DC error, eight levels per channel from -431.5 to +442.5 LSB about
       mid-scale (codes 80 to 954)
     - at most 4 LSB
     - 3 LSB at tt and ff_hot, 2 LSB at ss_cold, over this span only, and
       the error grows with the gain error nearer full scale
     - adc_dc, transistors with co-simulated logic
   * - Gain error, line fitted to the sixteen DC codes
     - printed
     - +0.684 % at ff_hot and in channel B at tt (+0.610 in channel A at
       tt, +0.538 at ss_cold)
     - adc_dc, as above
   * - Offset error, line fitted to the sixteen DC codes
     - printed
     - +0.07 LSB in channel A at tt (-0.06 in channel B at tt, -0.05 at
       ss_cold, -0.06 at ff_hot)
     - adc_dc, as above
   * - Model against transistors, DC codes
     - at most 1 LSB
     - 1 LSB at tt and ss_cold, 0 at ff_hot
     - model, its own converter run at four levels
   * - Largest DNL at the capacitor bits
     - at most 0.5 LSB
     - 0.162 LSB at ff_hot (0.134 at tt, 0.118 at ss_cold)
     - dac_weights, schematic
   * - Comparator noise
     - at most 0.6 mV
     - 0.295 mV at ff_hot, 125 C
     - comparator_noise, .noise estimate, extracted
   * - Comparator decision time, 1.2 mV
     - at most 3 ns
     - 2.45 ns at ss_cold, 125 C
     - comparator_speed, extracted
   * - Trim step
     - at most 1 mV
     - 0.94 mV at ff_hot (0.76 at tt, 0.60 at ss_cold)
     - comparator_trim, extracted
   * - Trim range, each sign
     - at least 8.34 mV
     - 8.48 mV at ss_cold (10.70 at tt, 13.16 at ff_hot)
     - comparator_trim, extracted
   * - Comparator offset sigma
     - at most 3.93 mV
     - 3.903 mV at ff_hot (3.855 at tt, 3.822 at ss_cold)
     - comparator_offset, 30 seeds at each corner, extracted
   * - Trim cover, in sigma of the pair
     - at least 3 (goal 3.6)
     - 3.12 at ss_cold (3.90 at tt, 4.74 at ff_hot)
     - comparator_offset, sqrt(2) over the sigma of offset over each seed's
       own trim range, 30 seeds, extracted
   * - Channel offset difference after trim
     - at most 1 mV
     - 0.34 mV (0.23 mV at ss_cold)
     - channel_offset, ten seeds, schematic with the extracted comparator
       (ss_cold by ``make channel-offset-cold`` on commit 2eadd14)
   * - Sampling switch SFDR, 0.9375 MHz full scale (3 cycles in 16
       samples, the coherent frequency nearest 1 MHz)
     - at least 68 dB
     - 94.69 dB at ss_cold (110.66 at tt, 104.93 at ff_hot)
     - switch_sfdr, schematic, against the bench's own floor of 120.86 dB
       (124.87 at tt, 116.43 at ff_hot)
   * - Switch device voltage, sine and full-scale steps
     - at most 1.95 V
     - 1.919 V at ff_hot, 1.924 V at ff, 1.89 V and -40 C
     - switch_sfdr with steps inside and outside a tracking window,
       schematic
   * - DAC, tree and vref residue at a decision
     - at most 0.25 LSB
     - 0.213 LSB at ss_cold
     - dac_settling in the model bench, schematic
   * - Fine-search residue at a decision
     - at most 0.25 LSB
     - 0.205 LSB at ss_cold (0.063 at tt, 0.042 at ff_hot)
     - fine_search in the model bench, schematic
   * - Tap residue, every tap
     - at most 0.25 LSB
     - 0.221 LSB at ss_cold
     - tap_sweep in the model bench, schematic

The whole specification is met at the three corners. The trim range stretch
goal of 15 mV is not met (8.48 mV at ss_cold), because the step must stay
below 1 mV at ff_hot while it shrinks by 0.65 times at ss_cold, and the same
tie keeps the trim cover at ss_cold short of its 3.6 sigma goal.

6 SNDR budget
=============

The model bench prints the budget below at each corner (CI run of commit
26ba318). Each term is turned on alone beside quantisation, in a record of the
same mismatch draw, and its input-referred differential rms is the record's
noise and distortion power less that of quantisation alone. The sum adds the
terms as powers, and the last line is the model's record with every term on.
The channel difference takes the sign that gives the lower SNDR, and the
settling term applies the worst residue of each kind of decision from that
corner's dac_settling, tap_sweep and fine_search runs where the frame puts
it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term, mV rms (SNDR with it alone)
     - tt
     - ss_cold
     - ff_hot
   * - Quantisation
     - 0.674 (61.50 dB)
     - 0.677 (61.46 dB)
     - 0.672 (61.53 dB)
   * - Comparator noise (.noise estimate)
     - 0.241 (60.98 dB)
     - 0.211 (61.06 dB)
     - 0.274 (60.86 dB)
   * - kT/C
     - 0.048 (61.48 dB)
     - 0.039 (61.45 dB)
     - 0.054 (61.50 dB)
   * - Channel difference, half the trim step
     - 0.201 (61.13 dB)
     - 0.135 (61.29 dB)
     - 0.247 (60.98 dB)
   * - Sampling distortion
     - 0.009 (61.50 dB)
     - 0.035 (61.45 dB)
     - 0.025 (61.52 dB)
   * - DAC mismatch (kit coefficients, one draw)
     - 0.081 (61.44 dB)
     - 0.111 (61.35 dB)
     - 0.076 (61.48 dB)
   * - Settling residue, each kind where it falls
     - 0.161 (61.26 dB)
     - 0.510 (59.51 dB)
     - 0.162 (61.29 dB)
   * - Sampling skew, 28.7 ps
     - 0.070 (61.45 dB)
     - 0.076 (61.41 dB)
     - 0.074 (61.48 dB)
   * - Sum of powers
     - 0.770 (60.35 dB)
     - 0.895 (59.04 dB)
     - 0.792 (60.09 dB)
   * - Full model record
     - 0.774 (60.30 dB)
     - 0.912 (58.87 dB)
     - 0.802 (59.99 dB)

The full record lies within 0.17 dB of the sum of powers at every corner, so
the terms add as independent errors. Settling is the largest term after
quantisation at ss_cold, where the worst fine residue (0.213 LSB, a tree
step of dac_settling) is charged at every fine decision. The skew is the routed 28.7 ps between
the two sampling edges with channel B late, an image tone of
A pi f delta / sqrt(2), about 0.073 mV at 0.9985 MHz and -0.5 dBFS. The
small terms of a single coherent record scatter by a few hundredths of a mV
against that arithmetic (0.070 to 0.076 mV for the skew), and the
distortion term reads about three times its harmonics' own rms, which these
runs did not explain. The switch's harmonics come from its tighter SFDR record, and a
harmonic below the bench's floor is fed to the model at the floor.

A coherent full-scale sine of 64 samples (5 cycles, 781.25 kHz) converted on
the whole converter at tt (``make sine``, on the tree of commit d38d3d5) is
compared below with the model's codes of the same held inputs, every random
term off, with the parameters of the model run at tt on the same tree. The
held input is read from each channel's top plates 4 ns after its track
buffer falls. The held difference lies 4.2 mV rms from the pins' at the
track buffer's edge. A first run that fed the model the pins' difference
gave 54 codes apart by up to 3 LSB, and shifting those inputs along the
fitted sine by hand matched best about 1 ns earlier than the edge.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Transistors
     - Model, noise off
   * - SNDR of the 64-sample record
     - 62.62 dB
     - 61.47 dB
   * - Codes that differ
     - 8 of 64
     -
   * - Largest difference
     - 1 LSB
     -

The model's output spectrum at tt is shown below, from the parameters of the
model run at tt on the tree of commit d38d3d5 (``make plots``, SNDR 60.35 dB
and SFDR 70.98 dB).

.. image:: model_spectrum.png
   :alt: Model output spectrum at tt

The DNL and INL below come from a code density test of channel A through the
same model, with the capacitor and string mismatch of one draw of the kit's
coefficients, one string draw shared by both channels. The worst DNL is
+0.11 LSB at code 255 and the worst INL -0.10 LSB at code 248, set by the
capacitor bits' weights.

.. image:: model_linearity.png
   :alt: Model DNL and INL at tt

7 Offset trim
=============

Each comparator carries a 5-bit sign and magnitude trim (trim_a, trim_b).
Bit 4 set raises the threshold, bits 3 to 0 set the magnitude, and code 0 is
the comparator's own offset. The two channels are trimmed as a pair at the
operating conditions. Channel A takes the code whose threshold lies nearest
zero, then channel B the code nearest channel A. Where channel B runs out of
range, channel A moves toward it and channel B is searched again. The
difference left is at most half of channel B's step.

The pair covers a channel difference of twice one comparator's trim range.
Each mismatch sample of comparator_offset is read against its own trim range
at each corner, and the cover in sigma of the pair is sqrt(2) over the sigma
of offset / range, as the table below gives (30 seeds at each corner,
extracted, CI run of commit 26ba318). Three sigma is the row and 3.6 sigma
the goal.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset sigma (mV)
     - 3.855
     - 3.822
     - 3.903
   * - Sigma of offset / range
     - 0.363
     - 0.454
     - 0.299
   * - Cover, sigma of the pair
     - 3.90
     - 3.12
     - 4.74

The trim step scales with the comparator's input overdrive, so it is 0.61 mV
at ss_cold, 0.76 mV at tt and 0.94 mV at ff_hot (comparator_trim, extracted),
and a pair trimmed at one temperature drifts apart at another. The trim must
therefore be found again after the temperature has moved. The table below
reads the ten pairs trimmed at tt by channel_offset at the other corners'
mean steps through the model (``make plots``).

The differences are channel B's threshold less channel A's, from the ten
seeds of channel_offset at tt (``signoff sim`` on the tree of commit d38d3d5),
read at each corner's mean step (range / 15 from comparator_trim, extracted)
with the untrimmed offsets taken as equal at every corner. The SNDR is the
model's at tt (the model run at tt on the same tree) with that difference in
place of half the trim step, the lower of its two signs.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 11 11 11 11 11 11

   * - Seed
     - Code A
     - Code B
     - tt (mV)
     - tt SNDR (dB)
     - ss_cold (mV)
     - ss_cold SNDR (dB)
     - ff_hot (mV)
     - ff_hot SNDR (dB)
   * - 1
     - +0
     - +6
     - +0.129
     - 60.63
     - -0.759
     - 59.52
     - +1.113
     - 58.56
   * - 2
     - +1
     - +5
     - -0.129
     - 60.63
     - -0.721
     - 59.58
     - +0.527
     - 60.01
   * - 3
     - +0
     - +6
     - +0.309
     - 60.40
     - -0.579
     - 59.92
     - +1.293
     - 57.96
   * - 4
     - +1
     - +2
     - +0.074
     - 60.66
     - -0.074
     - 60.66
     - +0.238
     - 60.54
   * - 5
     - +0
     - -2
     - -0.152
     - 60.62
     - +0.144
     - 60.62
     - -0.480
     - 60.12
   * - 6
     - -4
     - -4
     - +0.160
     - 60.61
     - +0.160
     - 60.61
     - +0.160
     - 60.61
   * - 7
     - -1
     - +5
     - -0.113
     - 60.62
     - -1.001
     - 58.88
     - +0.871
     - 59.19
   * - 8
     - +3
     - +3
     - -0.059
     - 60.69
     - -0.059
     - 60.69
     - -0.059
     - 60.69
   * - 9
     - +2
     - +6
     - -0.090
     - 60.64
     - -0.682
     - 59.65
     - +0.566
     - 59.94
   * - 10
     - +3
     - +4
     - +0.340
     - 60.37
     - +0.192
     - 60.59
     - +0.504
     - 60.05

A pair trimmed at tt keeps up to 1.29 mV at ff_hot and 1.00 mV at ss_cold,
against 0.34 mV at tt, and its SNDR falls to 57.96 dB (58.46 dB with the
other sign). The trim must therefore be found again once the temperature has
settled.

.. image:: trim_offsets.png
   :alt: Threshold against trim code at three corners

8 Frame timing
==============

Each channel converts in a frame of 12 clock cycles, and channel B runs six
cycles behind channel A. Both sampling instants are falling edges of the same
clock, so the duty cycle adds no skew between the channels. The frame of
channel A is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock edge
     - Channel A
   * - falling edge of cycle 11
     - Track starts, the DAC returns to code 512, the result register loads
       the ten bits of a complete frame
   * - falling edge of cycle 1
     - Sampling instant
   * - rising edges of cycles 2 to 11
     - Ten comparisons, the comparator evaluates while the clock is high
   * - falling edges of cycles 2 to 10
     - Decision registered, the DAC moves
   * - rising edge of cycle 0
     - data[9:0] and data_valid update

Reset opens both switches, holds both DACs at the tracking code and holds
data_valid low. The first word comes from channel B's first complete frame,
18 cycles after reset is released in the logic, and words alternate between
the channels every six cycles after that.

9 Power
=======

Power is drawn from vdd and vref. The figure below comes from adc_power, the
whole converter on transistors at tt with the routed logic (its clock tree,
gated clocks, buffers and wire loads from the flow) and every kit cell from
its extracted layout, in the CI run of commit 26ba318. The input is a
-0.5 dBFS sine at 1.015625 MHz through 200 Ohm and 1 pF per side, and the
power is averaged over two whole frames of each channel, from 12 to 36 clock
periods after the first rising edge of a frame after reset (266.7 to
666.7 ns).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Supply
     - Power
     - Bench, corner
   * - vdd
     - 0.562 mW
     - adc_power, tt
   * - vref
     - 0.180 mW
     - adc_power, tt
   * - Total
     - 0.741 mW (limit 0.8 mW)
     - adc_power, tt

The vref share follows the codes converted in the window, because the
arrays' drivers draw their charge from vref, so the figure holds for this
input and window. The clocks of the result and word registers
are gated, since those registers load once a frame, and the clock tree is
built of clkbuf_2 (design note 8.11). Before that change the converter drew
0.941 mW with the kit cells from their layout, of which the routed logic
took 0.447 mW of vdd power and the two comparators 0.204 mW (design note
8.10). 7.4 % of the limit is left.

The comparator layout is shown below.

.. image:: comparator_layout.png
   :alt: Comparator layout
