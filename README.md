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
half the sample rate stays below the noise.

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

Every figure below comes from the named bench at the named corner on
schematic transistors (no block is drawn yet), in the `signoff run` of
`.ci/run` on a clean clone. `signoff/pending` lists every row that is not met
or not built.

The results are listed below. The comparator figures are the worst over
each corner at both ends of the temperature range, and the channel figures the
worst of ten fixed-seed mismatch samples at tt.

| Row | Limit | Figure | Run (bench, corner, netlist) |
|---|---|---|---|
| convert_typical | at most 4 LSB | 2 LSB | adc_dc, tt, schematic with co-simulated logic |
| dc_codes | at most 4 LSB | 2 LSB at tt, ss_cold and ff_hot | adc_dc, each corner, schematic with co-simulated logic |
| power | at most 0.8 mW | 0.616 mW (vdd 0.437, vref 0.179) | adc_power, tt, schematic with synthesised logic |
| comparator_noise | at most 0.6 mV | 0.302 mV, .noise estimate | comparator_noise, ff_hot at 125 C, schematic |
| comparator_noise_stretch | at most 0.4 mV | 0.302 mV, .noise estimate | comparator_noise, ff_hot at 125 C, schematic |
| comparator_resolve | at most 3 ns | 2.42 ns | comparator_speed, ss_cold at 125 C, schematic |
| trim_step | at most 1 mV | 0.87 mV | comparator_trim, ff_hot, schematic |
| trim_range (stretch) | at least 15 mV | 6.33 mV | comparator_trim, ss_cold, schematic |
| channel_offset | at most 1 mV | 0.217 mV | channel_offset, tt, ten samples, schematic |
| channel_offset_untrimmed | printed | 0.61 to 15.7 mV | channel_offset, tt, ten samples, schematic |
| switch_sfdr | at least 68 dB | 96.85 dB | switch_sfdr, ff_hot, schematic |
| switch_stress (project) | at most 1.95 V | 2.044 V, not met | switch_sfdr, ss_cold, schematic |
| dac_settling (project) | at most 0.25 LSB | 0.135 LSB | dac_settling, ff_hot, schematic |
| model_sndr, model_agreement | | not built | |
| logic_bench, logic_reset, logic_routing, logic_slack_slow, logic_slack_fast | | not built | |

The first data_valid of adc_dc comes at 368 ns, with the first word of channel
B's first complete frame (366.7 ns plus the output delay), at every corner.

## 4 Use

The project needs the machine's ngspice 45 (with libngspice and vlnggen),
Verilator, Yosys with read_slang, Python 3 with numpy, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a
run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that what
failed is on the pending list.

On a fresh machine, the first command below converts the eight DC levels in
both channels at tt on transistors and prints the codes and errors, and the
second builds everything and passes the tests.

    make dc
    make test

`.ci/run` builds everything from source, runs `make test`, prints the pending
list and then runs `signoff run` on every configuration in `signoff/`.

## 5 Files

The files are arranged as below.

| Path | Contents |
|---|---|
| cells/ | leaf cells (bootstrap_switch, cdac, ladder, tap_tree, comparator, ref_decap, vdd_decap) and the parents channel and lofsartwin |
| rtl/ | sar_channel, sequencer, lofsartwin_logic and the co-simulation wrapper |
| benches/ | ngspice decks and the search scripts of the rows |
| flow/ | logic synthesis to sky130_fd_sc_hd and its SPICE netlist writer |
| python/lofsartwin/ | FFT measurement, ngspice session and trim search |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table and design notes |
