<!--
  README.md                  lofsartwin two-channel interleaved SAR ADC
-->

# lofsartwin

lofsartwin is a two-channel, time-interleaved, fully differential 10-bit SAR
ADC for SKY130 (sky130A). It converts at 10 MS/s from a 60 MHz clock and
serves as the fast analog input of a general-purpose microcontroller, where it
reads motor-current shunts and sensor bridges through the input multiplexer.

Each channel converts at 5 MS/s in a 12-cycle frame, and channel B runs six
cycles behind channel A. A channel's DAC has five binary cap_mim_m3_1 bits and
five bits from one res_high_po string of 32 segments that both channels share,
so their fine steps match. Each comparator carries a static 5-bit offset trim
set at pins, and the two channels are trimmed as a pair, so the offset tone at
half the sample rate stays below the noise. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the electrical characteristics,
the SNDR budget, the trim procedure and the frame timing.

## 1 Block diagram

```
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
```

## 2 Operation

The input is sampled on the top plates. Side n's bottom plates follow the
result code c and side p's follow 1023 - c, so while tracking side n holds 512
and side p holds 511. The frame of channel A is given in the table below, and
channel B's is the same frame six cycles later.

| Clock edge | Channel A |
|---|---|
| falling edge of 11 | track starts, DAC returns to 512, result register loads |
| falling edge of 1 | sampling instant |
| rising edges of 2 to 11 | ten comparisons |
| falling edges of 2 to 10 | decision registered, DAC moves |
| rising edge of 0 | data[9:0] updates, data_valid high for one cycle |

Reset opens both switches and holds the tracking code. data_valid stays low
until the first word from a complete frame, and data_channel gives the channel
of each word. The pair trim is found at the operating conditions: channel A
takes the code nearest zero offset, channel B the code nearest channel A, and
where B runs out of range A moves toward B and B is searched again. The trim
must be found again after the temperature has moved, because the trim step
scales with the comparator's input overdrive.

The ports of the top cell are listed below.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 2.4 V peak-to-peak full scale, 0.9 V common mode |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 60 MHz, 50 % duty cycle |
| rst_n | in | reset, low active |
| trim_a[4:0], trim_b[4:0] | in | comparator trim, bit 4 the sign (1 raises the threshold), bits 3 to 0 the magnitude |
| data[9:0] | out | offset binary, 512 just above 0 V |
| data_valid | out | high for one cycle with each complete word |
| data_channel | out | 0 for channel A, 1 for channel B |

## 3 Results

The results are listed in the table below. Unless the Run column says
otherwise, each figure comes from the CI run of commit 3fe62c1 on a clean
clone with an empty HOME, where every figure of the CI run of commit 26ba318
came out the same, and names the bench, the corner and the netlist that gave
it. The comparator is the extracted layout in every bench that
holds it, the kit's standard cells are simulated from their extracted
layout in every bench, and every other block is schematic transistors with
wire-load estimates. Comparator figures are the worst of both ends of the temperature
range at each corner, and mismatch figures come from fixed seeds.
`signoff/pending` lists every row that is not met or not built. It holds no
binding row of the specification, only the trim range stretch goal and the
project's 3.6 sigma trim cover goal.

| Row | Limit | Figure | Run (bench, corner, netlist) |
|---|---|---|---|
| convert_typical | at most 4 LSB | 3 LSB, both channels, at eight levels from -431.5 to +442.5 LSB, and the error grows with the gain error nearer full scale | adc_dc, tt, schematic with the extracted comparator and co-simulated logic |
| dc_codes | at most 4 LSB | 3 LSB at tt and ff_hot, 2 LSB at ss_cold, at eight levels from -431.5 to +442.5 LSB, and the error grows with the gain error nearer full scale | adc_dc, each corner, as above |
| power | at most 0.8 mW | 0.741 mW (vdd 0.562, vref 0.180) | adc_power, tt, schematic with the extracted comparator and the routed logic with its wire loads |
| comparator_noise | at most 0.6 mV | 0.295 mV, .noise estimate | comparator_noise, ff_hot at 125 C, extracted |
| comparator_noise_stretch | at most 0.4 mV | 0.295 mV, .noise estimate | comparator_noise, ff_hot at 125 C, extracted |
| comparator_resolve | at most 3 ns | 2.45 ns | comparator_speed, ss_cold at 125 C, extracted |
| trim_step | at most 1 mV | 0.94 mV (0.76 at tt, 0.60 at ss_cold) | comparator_trim, ff_hot, extracted |
| trim_range (stretch) | at least 15 mV | 8.48 mV, not met | comparator_trim, ss_cold, extracted |
| trim_cover (project) | at least 8.34 mV | 8.48 mV (10.70 at tt, 13.16 at ff_hot) | comparator_trim, ss_cold, extracted |
| offset_sigma (project) | at most 3.93 mV | 3.903 mV at ff_hot (3.855 at tt, 3.822 at ss_cold) | comparator_offset, 30 seeds at each corner, extracted |
| trim_cover_sigma (project) | at most 0.4714 | 0.454 at ss_cold (0.363 at tt, 0.299 at ff_hot), a cover of 3.12 sigma of the pair (3.90 and 4.74) | comparator_offset, sigma of offset over each seed's own trim range, 30 seeds at each corner, extracted |
| trim_cover_sigma_goal (project, stretch) | at most 0.3896 | 0.454 at ss_cold, not met | as above |
| channel_offset | at most 1 mV | 0.059 to 0.340 mV | channel_offset, tt, ten seeds, schematic with the extracted comparator |
| channel_offset_untrimmed | printed | 0.098 to 4.49 mV, within 0.05 mV | channel_offset, tt, ten seeds, as above |
| switch_sfdr | at least 68 dB | 94.69 dB, floor 120.86 dB (110.66 at tt, floor 124.87; 104.93 at ff_hot, floor 116.43) | switch_sfdr, ss_cold, schematic with the extracted comparator |
| switch_stress (project) | at most 1.95 V | 1.919 V (1.835 at tt, 1.771 at ss_cold) | switch_sfdr with full-scale steps inside and outside a tracking window, ff_hot, as above |
| dac_settling (project) | at most 0.25 LSB | 0.213 LSB (0.030 at tt, 0.057 at ff_hot) | dac_settling in the model bench, ss_cold, schematic with the extracted comparator |
| fine_settling (project) | at most 0.25 LSB | 0.205 LSB (0.063 at tt, 0.042 at ff_hot) | fine_search in the model bench, ss_cold, as above |
| tap_settling (project) | at most 0.25 LSB | 0.221 LSB (0.064 at tt, 0.062 at ff_hot) | tap_sweep in the model bench, ss_cold, as above |
| dac_dnl (project) | at most 0.5 LSB | 0.162 LSB at ff_hot (0.134 at tt, 0.118 at ss_cold) | dac_weights, every corner, schematic |
| model_sndr | at least 57 dB | 58.87 dB at ss_cold (60.30 at tt, 59.99 at ff_hot) | model, every corner, from this corner's block runs |
| model_sndr_stretch | at least 58.5 dB | as above | as above |
| model_agreement | at most 1 LSB | 1 LSB at tt and ss_cold, 0 at ff_hot | model against its own converter run at four levels, every corner |
| logic_bench | 0 failures | 0 | logic_bench, Icarus on the RTL and on the routed netlist |
| logic_reset | 0 unknown outputs | 0 | logic_bench, decisions unknown until their first evaluation |
| logic_routing | 0 violations | 0 | logic_flow, stock OpenROAD flow, DRC, routing, antenna, slew, capacitance and fanout (limit 16) |
| logic_slack_slow | at least 0 ns | 0.362 ns (0.398 at ss_100C_1v60) | logic_flow, ss_n40C_1v60 and ss_100C_1v60 with 5 % derate |
| logic_slack_fast | at least 0 ns | 0.148 ns at ff_100C_1v95 (0.150 at ff_n40C_1v95) | logic_flow, ff_n40C_1v95 and ff_100C_1v95 with 5 % derate |

The cover in sigma of the pair is sqrt(2) divided by the trim_cover_sigma
figure, and three sigma is the rule. The model runs half the trim step of
the corner as the channel difference with both signs and keeps the lower
SNDR, which the minus sign gives at every corner, and it also prints the
SNDR near 4.9 MHz (58.41 to 59.49 dB) and the tone at half the sample rate
(0.078 to 0.110 LSB). adc_dc's post script fits a line to the sixteen codes
of each corner and channel: a gain error of +0.538 % at ss_cold and +0.684 %
at ff_hot in both channels, and at tt +0.610 % in channel A and +0.684 % in
channel B, whose code at -431.5 LSB is one lower. The offset error is -0.05
and -0.06 LSB at ss_cold and ff_hot, and +0.07 and -0.06 LSB in the two
channels at tt.
logic_flow holds every DAC and tree control within 2.5 ns of the falling
clock edge at ss_n40C_1v60 with derate. Every control leaves a falling-edge
register on a leaf of the clock tree, which reaches it from clk through two
clkbuf_2 stages and no inverter. The MSB of each code leaves dfbbn_1, the
kit's falling-edge register with a set, the other 22 controls and both track
outputs leave dfrtn_1, and the reset synchroniser is two dfbbp_1. The result
registers of each channel and the output word load once a frame, so those 35
registers run on clocks gated by three dlclkp_2, and only 31 registers and
the gates take the free-running clock. The routed skew of the track outputs'
falling (sampling) edges is 28.7 ps at worst, and the controls of a corner
leave within 0.541 ns of each other (ss_n40C_1v60; logic_flow fails beyond
0.6 ns). logic_flow writes the latest
clock-to-control delay of each timed corner into build/flow/logic_delay.spice,
which every deck and the model read: 1.038 ns at tt_025C_1v80, 0.728 ns at
ff_100C_1v95 (ff_hot), 0.679 ns at ff_n40C_1v95 (the fast cold crossings),
and the 2.5 ns bound of the constraints below 1.75 V (routed 2.036 ns at
ss_n40C_1v60 and 2.002 ns at ss_100C_1v60). logic_flow fails when that file
disagrees with its own timing.

fine_search runs both channels through interleaved frames whose fine
searches land on the weakest taps (side n through taps 16, 24, 28, 26, 25 and
side p through taps 23 to 27, and searches that end at taps 14 to 17), with
the other channel sampling and taking its MSB down beside them. At ss_cold
the worst fine decision leaves 0.205 LSB (the move from tap 16 to 24), the
worst coarse decision beside the other channel's fine moves 0.130 LSB, and
the other channel's fine moves shift a sample by at most 0.020 LSB. The
model bench runs dac_settling, tap_sweep and fine_search at each corner for
its residues and prints each deck's figures again under the deck's name
(model.fine_search_residue_lsb and the like), and the three settling rows
read them there, so each deck runs once a corner. switch_sfdr takes
its SFDR from a 16-sample record of 3 cycles, run once at the deck's
tolerances and once at tighter ones. The largest bin of their difference is
the bench's floor, printed as floor_db, and an SFDR above it would be
printed as the floor. Its earlier figures (87.7 to 97.6 dB with bypass on)
were the bench's own error (design note 1.12). The circuit and the stress
runs are shared include files (benches/switch_front.spice and
benches/switch_stress.spice), and the crossed corners, which hold only the
stress row, run them without the SFDR records as switch_stress.

The first data_valid of adc_dc comes at 368.1 ns (tt), 369.7 ns (ss_cold) and
367.7 ns (ff_hot), with the first word of channel B's first complete frame
(366.7 ns plus the output delay). channel_offset at ss_cold
(`make channel-offset-cold`, the same ten seeds, commit 2eadd14) gave 0.008 to 0.231 mV after
the paired trim and 0.098 to 4.49 mV before it, with no channel at the end of
its range.

Crossed corners were run once outside CI on each block's shortest bench, with
the corners below (process, supply, temperature, passives). A case that
failed, or that sets the largest figure of its row, stays as a row in
`signoff/crossed.toml`. The DAC benches ran on commit 215ab2c, before the
array's pull-downs and the trees' NMOS were widened and the comparator was
drawn, the comparator benches on the schematic comparator of commit ada577e,
and switch_sfdr on commit 2eadd14 unless the table says otherwise. The runs
on the tree of commit 626085a are `signoff sim` runs of fine_search and
tap_sweep at the four crossings, from a copy of `signoff/crossed.toml` with
the two crossings of the passives added, and the kept rows come again from
the CI run.

| Corner | Bench and figure | Result |
|---|---|---|
| ss, 1.71 V, 125 C | dac_settling | 0.477 LSB before the array's pull-downs were widened, 0.190 LSB on the tree of commit 090ca4d, and 0.207 LSB with the kit cells from their layout (signoff/crossed.toml, CI run of commit 26ba318) |
| ss, 1.71 V, 125 C | tap_sweep | 0.193 LSB, and 0.247 LSB on the tree of commit 626085a, 0.263 LSB with the kit cells from their layout (design note 3.7), and 0.233 LSB with the selects on buf_2 and inv_2 (signoff/crossed.toml, CI run of commit 26ba318) |
| ff, 1.71 V, -40 C | dac_settling, tap_sweep | 0.178 LSB, 0.045 LSB, and tap_sweep 0.032 LSB on the tree of commit 626085a |
| ff, 1.89 V, 125 C, high R and C | dac_settling, tap_sweep | 0.028 LSB, 0.075 LSB, and tap_sweep 0.070 LSB on the tree of commit 626085a |
| ss, 1.71 V, -40 C, low R and C | dac_settling, tap_sweep | 0.207 LSB, 0.079 LSB, and tap_sweep 0.116 LSB on the tree of commit 626085a |
| all four | fine_search | at most 0.160 LSB (ss, 1.71 V, 125 C) on the tree of commit 626085a, and 0.163 LSB at ss, 1.71 V and 125 C on the tree of commit c3aba68 (`signoff sim` from a copy of `signoff/crossed.toml` with fine_search added), against 0.205 LSB at ss_cold |
| all four | comparator_trim, comparator_speed | step at most 0.83 mV, range at least 7.45 mV, decision at most 2.09 ns |
| ss, 1.71 V, 125 C; ss, 1.71 V, -40 C, low R and C; ff, 1.89 V, 125 C, high R and C | switch_sfdr | stress 1.741, 1.758 and 1.921 V, SFDR 84.2, 84.3 and 93.8 dB |
| ff, 1.71 V, -40 C | switch_sfdr, switch_stress | 2.171 V from a false operating point of the bench (vdd at 1.59 V), which now sets its supplies and fails on a false one; 1.747 V with the steps inside a tracking window (switch_stress in signoff/crossed.toml, CI run of commit 26ba318) |
| ff, 1.89 V, -40 C | switch_sfdr, switch_stress | 1.924 V with the steps inside a tracking window, the largest stress of any corner, at the switch's first turn-on (switch_stress in signoff/crossed.toml, CI run of commit 26ba318) |

The whole CI run of commit 3fe62c1 took 163.3 CPU minutes (9689 s user and
106 s system, `/usr/bin/time -v`) and 30.0 minutes of wall time on eight cores
with nothing else running. The run time of each bench is listed below, taken
from the times of the files in each run's folder (from its netlist to its last
output). A run among more runs than cores takes longer than its CPU time, so
these times sum to 185 minutes, and the model, which runs some of its decks
side by side, took 20.5 CPU minutes at tt alone in a separate run on a quiet
machine (`/usr/bin/time -v signoff sim`, on the tree of commit 26ba318). The
last column is the CPU time of each bench in the CI run of commit 465c53b,
123.2 CPU minutes in all, sampled from the kernel every 2 s.

The growth since 465c53b came with two changes, which were not timed apart in
CI. The kit cells from their extracted layout are in every bench (adc_power
took 10.3 minutes at tt in a `signoff sim` run with them on the logic of
commit 465c53b, against 8.3 CPU minutes without), and the switch benches and
the model's switch runs use the sparse solver, which took 6.0 minutes for
switch_sfdr at ff_hot against 3.9 CPU minutes a corner with KLU (design note
1.14). The CI runs of commits 26ba318, 580e72e, c06ac34 and c1b1ee7, whose
circuits and benches are alike, took 176.1, 164.4, 191.7 and 200.5 CPU minutes
on the same machine, up to 22 % apart, and the last was over the 200
CPU-minute budget. There the model and the settling rows each ran dac_settling
and tap_sweep at every corner and fine_search at ss_cold, with identical
figures, and the fault swapped_tree_selects ran tap_sweep three more times.
The rows now read the model's runs and the fault runs once in
`signoff/crossed.toml` (design review, R6-3). In the run of c1b1ee7 the runs
so removed took 24.5 run minutes, against 3.8 for the fault's one run now, and
the rest of the drop to 163.3 CPU minutes is the machine's spread. The CI run
of commit c3aba68, which changes only documents, took 152.6 CPU minutes and
27.5 minutes on eight cores. By arithmetic, a machine of two cores needs about
82 minutes of wall time for the run of 3fe62c1 (163.3 / 2), and about 100
minutes at 22 % more. The run of commit 626085a took 1.6 times the CPU time of
the same work on a slower machine, which would bring this run to about 261 CPU
minutes and over CI's 120 minutes on two cores. The model's switch runs repeat
switch_sfdr's records at the same corners, and they are the next cut.

| Bench | Runs in CI | Run minutes, 3fe62c1 | CPU minutes, 465c53b |
|---|---|---|---|
| model | 3, each with its own dac_settling, tap_sweep and fine_search | 50.9 (20.5 CPU minutes at tt alone) | 34.3 |
| switch_sfdr | 3 | 25.6 | 11.7 |
| channel_offset | 10 samples | 21.6 | 13.3 |
| adc_dc | 3 | 20.1 | 9.8 |
| adc_power | 1 | 14.2 | 8.3 |
| comparator_offset | 30 samples at each corner | 11.5 | 7.8 |
| switch_stress | 2 in `signoff/crossed.toml` | 11.3 | 4.0 |
| comparator_trim | 3, and 3 in `signoff/comparator.toml` | 4.6 and 5.1 | 2.3 and 2.3 |
| tap_sweep | 1 in `signoff/crossed.toml` (3 more on its own in 465c53b) | 4.6 | 3.7 and 1.6 |
| dac_settling | 1 in `signoff/crossed.toml` (3 more on its own in 465c53b) | 4.0 | 3.7 and 1.5 |
| fault swapped_tree_selects | 1 run of tap_sweep in `signoff/crossed.toml` (3 in 465c53b) | 3.8 | 3.5 |
| comparator_speed | 3, both temperatures | 3.8 | 1.8 |
| dac_weights | 3 | 1.8 | 0.9 |
| fault missing_array_unit | 3 runs of dac_weights | 1.1 | 0.9 |
| comparator_noise | 3, both temperatures | 0.4 | 0.1 |
| fine_search | in the model alone (1 more on its own at ss_cold in 465c53b) | in the model | 3.0 |
| stock flow | 1 in `make test` (2.5 CPU minutes, flow_cpu_min, in the CI run of commit c3aba68), 1 for the fault channel_b_five_behind | 1.9 and 2.2, from the file times of build/flow and of the fault's folder in the CI run of commit c3aba68 | 3.2 |
| logic_bench, logic_flow, the comparator's DRC, LVS and extraction, the tests and the builds | 1 each | not timed | about 5.5 together |

## 4 Use

The project needs the machine's ngspice 45 (with libngspice and vlnggen),
Verilator, Yosys with read_slang, Icarus Verilog, Magic, netgen and KLayout,
the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy (and
matplotlib for the plots), the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off command
that judges every row. Only a run that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that what failed is on the pending list.

On a fresh machine, the first command below converts the eight DC levels in
both channels at tt on transistors and prints the codes and errors, and the
second builds everything and passes the tests.

    make dc
    make test

`.ci/run` builds everything from source (the co-simulation library, and the
logic through the stock OpenROAD flow with its routed Verilog, JSON and
transistor netlists and the logic delays that the decks read), runs `make test`, prints the pending list and then runs `signoff run` on every configuration in `signoff/`:
`lofsartwin.toml` (every row of the specification, kind models),
`comparator.toml` (the drawn comparator's DRC, LVS and trim step, kind analog)
and `crossed.toml` (the crossed corners kept as rows, and the planted fault
swapped_tree_selects). The two small
configurations run beside the converter's, each to its own log, which
`.ci/run` prints once all three have finished.

Four planted faults run in CI, each a patch applied to a copy whose first
lines say that it is a deliberate test bug. swapped_tree_selects exchanges the
select inputs of levels 3 and 4 of tap_tree and fails tap_settling in
`signoff/crossed.toml`, where tap_sweep runs on its own (a 16.4 LSB step
error at ss, 1.71 V and 125 C in the CI run of commit 3fe62c1, as at every
corner in the CI run of commit 26ba318, and 0.322
LSB in fine_search at ss_cold, run once outside CI on commit 090ca4d). Run once in adc_dc at tt outside CI (commit 215ab2c), it
gave a 9 LSB error. missing_array_unit leaves one of the eight units of
capacitor bit 3 out of the array and fails dac_dnl (33.2 LSB at every corner
in the CI run of commit 26ba318). The model takes its DAC weights from the same
deck, so the fault moves the model's SNDR too, from 60.73 to 28.75 dB at tt
(the model computed with that run's weights in place of those of an
unpatched model run).
channel_b_five_behind runs channel B five cycles behind channel A, reruns the
stock flow on the patched RTL, and fails logic_bench on the routed netlist
(14172 failed checks in the CI run of commit 26ba318). trim_unit_open removes the via that joins one bit-3 trim unit to
drain_p in the layout, and fails LVS.

Four records run outside CI as make targets. `make channel-offset-cold` runs
channel_offset at ss_cold with the ten seeds of the row, `make layout`
redraws the comparator, and `make plots` draws the datasheet's spectrum,
DNL and INL, and trim plots through the model and prints the pairs trimmed
at tt read at the other corners (recorded in the datasheet, section 7).
`make sine` converts a coherent full-scale sine of 64 samples on the whole
converter at tt (benches/adc_sine.sp, through the study configuration
benches/adc_sine.toml, which lies outside signoff/ so that CI does not run
it) and compares it code by code with the model's noise-off codes of the
same held inputs (datasheet, section 6). Its transistor run took 11.5 CPU
minutes on the tree of commit d38d3d5, and the model run beside it 12.4.

## 5 Layout

The comparator is drawn in Magic by `layout/comparator.tcl` from the kit's
device generators. The script writes `layout/comparator.mag` and the device
cells `layout/sky130_fd_pr__*.mag`, which are committed as text and read by
the sign-off, and `make layout` also writes the picture
`doc/comparator_layout.png` through `doc/layout_picture.py`. The cell is
mirrored about its vertical axis: the input pair is a common centroid of eight
segments with dummies at both ends, and each first-stage output has its own
reset, node capacitor, trim bank and second-stage input in mirrored places.
Each trim unit is a separate nfet gate capacitor of one geometry, with a held
unit and a tied dummy at the ends of each bank. The extraction holds about
20 fF of wiring on each first-stage output, matched within 0.4 fF, and the
node capacitors are shorter than the first cut's by that amount.

![Comparator layout](doc/comparator_layout.png)

## 6 Files

The files are arranged as below.

| Path | Contents |
|---|---|
| cells/ | leaf cells (bootstrap_switch, cdac, ladder, tap_tree, comparator, ref_decap, vdd_decap) and the parents channel and lofsartwin |
| layout/ | the comparator's layout script and the .mag text it writes |
| rtl/ | sar_channel, sequencer, clock_gate, lofsartwin_logic and the co-simulation wrapper |
| benches/ | ngspice decks and the search scripts of the rows |
| flow/ | flow settings and constraints, the flow and timing scripts, and the routed netlist writers |
| python/lofsartwin/ | error and noise model, FFT and half-rate tone, INL and DNL, ngspice session, trim search and the logic delay of a corner |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| tests/ | tests of the model, the measurement code, the logic netlist and the search, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the plots and the scripts that draw them |
