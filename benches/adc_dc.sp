lofsartwin adc_dc: whole converter on transistors, eight DC levels per channel

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------
* t0 is rising edge 0 of the first frame after reset, two edges after rst_n rises.
.param period = 16.6667n
.param t0     = {4*period}
.param lsb    = {2*vref/1024}
.param edge   = 1n
.param level0 =   21.5
.param level1 =  170.5
.param level2 =  299.5
.param level3 =  442.5
.param level4 =  -10.5
.param level5 = -139.5
.param level6 = -278.5
.param level7 = -431.5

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
* Differential input, 200 Ohm and 1 pF per side
*-------------------------------------------------------------------------------
* Each level changes two cycles after channel A's sampling instant, so channel B
* takes it four cycles later and channel A ten cycles later. The first level is
* in place before channel B's first complete frame samples, so no frame after
* reset is spent on a level that is not read.
vinp  inp_source  0  pwl(
+ 0 {vcm}  {t0+3.5*period} {vcm+0*lsb/2}  {t0+3.5*period+edge} {vcm+level0*lsb/2}
+ {t0+12*period+3.5*period} {vcm+level0*lsb/2}  {t0+12*period+3.5*period+edge} {vcm+level1*lsb/2}  {t0+24*period+3.5*period} {vcm+level1*lsb/2}  {t0+24*period+3.5*period+edge} {vcm+level2*lsb/2}
+ {t0+36*period+3.5*period} {vcm+level2*lsb/2}  {t0+36*period+3.5*period+edge} {vcm+level3*lsb/2}  {t0+48*period+3.5*period} {vcm+level3*lsb/2}  {t0+48*period+3.5*period+edge} {vcm+level4*lsb/2}
+ {t0+60*period+3.5*period} {vcm+level4*lsb/2}  {t0+60*period+3.5*period+edge} {vcm+level5*lsb/2}  {t0+72*period+3.5*period} {vcm+level5*lsb/2}  {t0+72*period+3.5*period+edge} {vcm+level6*lsb/2}
+ {t0+84*period+3.5*period} {vcm+level6*lsb/2}  {t0+84*period+3.5*period+edge} {vcm+level7*lsb/2}
+ )
rinp  inp_source  vinp  200
cinp  vinp  0  1p
vinn  inn_source  0  pwl(
+ 0 {vcm}  {t0+3.5*period} {vcm-0*lsb/2}  {t0+3.5*period+edge} {vcm-level0*lsb/2}
+ {t0+12*period+3.5*period} {vcm-level0*lsb/2}  {t0+12*period+3.5*period+edge} {vcm-level1*lsb/2}  {t0+24*period+3.5*period} {vcm-level1*lsb/2}  {t0+24*period+3.5*period+edge} {vcm-level2*lsb/2}
+ {t0+36*period+3.5*period} {vcm-level2*lsb/2}  {t0+36*period+3.5*period+edge} {vcm-level3*lsb/2}  {t0+48*period+3.5*period} {vcm-level3*lsb/2}  {t0+48*period+3.5*period+edge} {vcm-level4*lsb/2}
+ {t0+60*period+3.5*period} {vcm-level4*lsb/2}  {t0+60*period+3.5*period+edge} {vcm-level5*lsb/2}  {t0+72*period+3.5*period} {vcm-level5*lsb/2}  {t0+72*period+3.5*period+edge} {vcm-level6*lsb/2}
+ {t0+84*period+3.5*period} {vcm-level6*lsb/2}  {t0+84*period+3.5*period+edge} {vcm-level7*lsb/2}
+ )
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
* KLU, the default trtol for the co-simulated logic (which ngspice would
* otherwise cut to 1), a charge tolerance ten times the default and a 150 ps
* step cap keep the top-plate difference at every decision instant within
* 0.045 LSB of a run with a 25 ps cap, trtol = 1 and the default charge
* tolerance, at tt, ss_cold and ff_hot, in about a quarter of its CPU time.
.option klu xtrtol=7 chgtol=1e-13

.control
save word data_valid data_channel
tran 50p 1883.3n 0 150p

* frame timing as in the parameters
let period = 16.6667e-9
let t0 = 4*period
let lsb_levels = vector(8)
let lsb_levels[0] = 21.5
let lsb_levels[1] = 170.5
let lsb_levels[2] = 299.5
let lsb_levels[3] = 442.5
let lsb_levels[4] = -10.5
let lsb_levels[5] = -139.5
let lsb_levels[6] = -278.5
let lsb_levels[7] = -431.5

* first valid word, expected from channel B's first complete frame
meas tran first_valid when v(data_valid)=0.9 rise=1
let first_valid_ns = first_valid*1e9
let expected_first_valid_ns = (t0 + 18*period)*1e9
echo "first_valid_ns = $&first_valid_ns"
echo "expected_first_valid_ns = $&expected_first_valid_ns"

* codes and errors, B reads each level before A
let max_error = 0
let invalid_reads = 0
let k = 0
repeat 8
  let level = lsb_levels[k]
  let ideal = floor(512 + level)
  let read_b = t0 + (12*(1+k) + 6.5)*period
  let read_a = t0 + (12*(2+k) + 0.5)*period
  meas tran code_b find v(word) at=$&read_b
  meas tran valid_b find v(data_valid) at=$&read_b
  meas tran channel_b find v(data_channel) at=$&read_b
  meas tran code_a find v(word) at=$&read_a
  meas tran valid_a find v(data_valid) at=$&read_a
  meas tran channel_a find v(data_channel) at=$&read_a
  if valid_a < 0.9 or channel_a > 0.9 or valid_b < 0.9 or channel_b < 0.9
    let invalid_reads = invalid_reads + 1
  end
  let error_a = code_a - ideal
  let error_b = code_b - ideal
  let level_number = k + 1
  echo "level $&level_number: vd_lsb = $&level ideal = $&ideal code_a = $&code_a code_b = $&code_b"
  echo "error_a_$&level_number = $&error_a"
  echo "error_b_$&level_number = $&error_b"
  if abs(error_a) > max_error
    let max_error = abs(error_a)
  end
  if abs(error_b) > max_error
    let max_error = abs(error_b)
  end
  let k = k + 1
end

* A read without data_valid or from the wrong channel voids the figure.
if invalid_reads > 0
  echo "error: $&invalid_reads reads found no valid word of the expected channel"
  quit 1
end
echo "max_error_lsb = $&max_error"
.endc
.end
