lofsartwin adc_sine: whole converter on transistors, coherent full-scale sine

*-------------------------------------------------------------------------------
* adc_sine.sp                        Whole converter on a coherent sine
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------
* t0 is rising edge 0 of the first frame after reset, two edges after rst_n
* rises. 64 samples at 10 MS/s hold 5 cycles, so the sine is 781.25 kHz, and
* -0.5 dBFS is 1.1328 V of differential peak at vref = 1.2 V.
.param period = 16.6667n
.param t0     = {4*period}
.param fin    = 781.25k
.param amp    = {10**(-0.5/20)*vref/2}

*-------------------------------------------------------------------------------
* Supplies, 0.5 Ohm and 1 nH feeds
*-------------------------------------------------------------------------------
vsupply  vdd_source  0  {vdd}
rsupply  vdd_source  vdd_feed  0.5
lsupply  vdd_feed    vdd       1n
vref_source  vref_source  0  {vref}
rref         vref_source  vref_feed  0.5
lref         vref_feed    vref       1n

*-------------------------------------------------------------------------------
* Clock and reset through kit buffers
*-------------------------------------------------------------------------------
vclock  clock_source  0  pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclock  clock_source  0  0  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_4
vreset  reset_source  0  pwl(0 0 {2*period+5n} 0 {2*period+5.2n} {vdd})
xreset  reset_source  0  0  vdd  vdd  rst_n  sky130_fd_sc_hd__buf_2

*-------------------------------------------------------------------------------
* Antiphase sine, 200 Ohm and 1 pF per side
*-------------------------------------------------------------------------------
vinp  inp_source  0  sin({vcm} {amp}  {fin})
rinp  inp_source  vinp  200
cinp  vinp  0  1p
vinn  inn_source  0  sin({vcm} {-amp} {fin})
rinn  inn_source  vinn  200
cinn  vinn  0  1p

*-------------------------------------------------------------------------------
* Device under test, mid trim in both channels
*-------------------------------------------------------------------------------
.include $ROOT/cells/channel.spice
.include $ROOT/cells/lofsartwin.spice
.include $ROOT/build/flow/logic_delay.spice
.include $ROOT/benches/lofsartwin_logic_cosim.spice
xdut  vinp  vinn  vref  vdd  0  clk  rst_n
+ 0 0 0 0 0
+ 0 0 0 0 0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0  data_valid  data_channel  lofsartwin

*-------------------------------------------------------------------------------
* Output word, read from the data pins
*-------------------------------------------------------------------------------
bword  word  0  v = 512*u(v(data9)-{vdd/2}) + 256*u(v(data8)-{vdd/2}) + 128*u(v(data7)-{vdd/2}) + 64*u(v(data6)-{vdd/2}) +
+ 32*u(v(data5)-{vdd/2}) + 16*u(v(data4)-{vdd/2}) + 8*u(v(data3)-{vdd/2}) +
+ 4*u(v(data2)-{vdd/2}) + 2*u(v(data1)-{vdd/2}) + 1*u(v(data0)-{vdd/2})

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* The solver settings of adc_dc, accepted there at the decision instants.
.option klu xtrtol=7 chgtol=1e-13

.control
save word data_valid data_channel vinp vinn xdut.xchannel_a.track_buf xdut.xchannel_b.track_buf
+ xdut.xchannel_a.top_p xdut.xchannel_a.top_n xdut.xchannel_b.top_p xdut.xchannel_b.top_n
tran 50p 6684n 0 150p
let last = time[length(time) - 1]
if last < 6683n
  echo "error: the run stopped at $&last s"
  quit 1
end

* Channel B samples at about t0 + (12 j + 7.5) periods and channel A six
* cycles later, and each word is on the pins eleven cycles after its sample.
* The sampling instant is the falling crossing of the channel's track buffer
* through half of the 1.8 V supply of tt, the one corner that make sine runs.
* The top plates follow the input about a nanosecond behind, so the sample
* that a channel converts is read from its top plates 4 ns after that
* instant, once the switches are off and before the first decision.
let period = 16.6667e-9
let t0 = 4*period
let half = 0.9
let vd = v(vinp) - v(vinn)
let top_a = v(xdut.xchannel_a.top_p) - v(xdut.xchannel_a.top_n)
let top_b = v(xdut.xchannel_b.top_p) - v(xdut.xchannel_b.top_n)
let invalid_reads = 0
let j = 0
repeat 32
  let window_b = t0 + (12*j + 6.5)*period
  let window_a = t0 + (12*(j + 1) + 0.5)*period
  meas tran sample_b when v(xdut.xchannel_b.track_buf)=$&half fall=1 td=$&window_b
  meas tran sample_a when v(xdut.xchannel_a.track_buf)=$&half fall=1 td=$&window_a
  meas tran vd_b find vd at=$&sample_b
  meas tran vd_a find vd at=$&sample_a
  let held_at_b = sample_b + 4e-9
  let held_at_a = sample_a + 4e-9
  meas tran held_b find top_b at=$&held_at_b
  meas tran held_a find top_a at=$&held_at_a
  let read_b = t0 + (12*(1 + j) + 6.5)*period
  let read_a = t0 + (12*(2 + j) + 0.5)*period
  meas tran code_b find v(word) at=$&read_b
  meas tran valid_b find v(data_valid) at=$&read_b
  meas tran channel_b find v(data_channel) at=$&read_b
  meas tran code_a find v(word) at=$&read_a
  meas tran valid_a find v(data_valid) at=$&read_a
  meas tran channel_a find v(data_channel) at=$&read_a
  if valid_a < 0.9 or channel_a > 0.9 or valid_b < 0.9 or channel_b < 0.9
    let invalid_reads = invalid_reads + 1
  end
  let index_b = 2*j
  let index_a = 2*j + 1
  let time_b = sample_b*1e9
  let time_a = sample_a*1e9
  let volts_b = vd_b
  let volts_a = vd_a
  let top_volts_b = held_b
  let top_volts_a = held_a
  echo "sample $&index_b: channel b time_ns = $&time_b vd_v = $&volts_b held_v = $&top_volts_b code = $&code_b"
  echo "sample $&index_a: channel a time_ns = $&time_a vd_v = $&volts_a held_v = $&top_volts_a code = $&code_a"
  let j = j + 1
end

* A read without data_valid or from the wrong channel voids the record.
if invalid_reads > 0
  echo "error: $&invalid_reads reads found no valid word of the expected channel"
  quit 1
end
echo "samples = 64"
.endc
.end
