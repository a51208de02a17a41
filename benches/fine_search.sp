lofsartwin fine_search
*-------------------------------------------------------------------------------
* fine_search.sp                     Tree residue in interleaved conversions
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------

* 60 MHz clock, falling edge 0 at tfall0, 120 grid points a cycle
.param period = {100n/6}
.param tfall0 = {2.4*period}
.param tedge  = 0.15n

* logic clock-to-control at this corner, from the clock source edge
.include $ROOT/build/flow/logic_delay.spice

* Every rising edge that is read is followed by a pause cycle in which no
* control of either channel moves, so a residue is read against the same
* instant a cycle later without changing the history before it. A pause comes
* before falling edge 2 and before every falling edge from 7 to 29 but 12, 18
* and 24, and pauses(g) counts those up to edge g.
.func pauses(g) {(g >= 2)
+                + (g >= 7)  + (g >= 8)  + (g >= 9)  + (g >= 10) + (g >= 11)
+                + (g >= 13) + (g >= 14) + (g >= 15) + (g >= 16) + (g >= 17)
+                + (g >= 19) + (g >= 20) + (g >= 21) + (g >= 22) + (g >= 23)
+                + (g >= 25) + (g >= 26) + (g >= 27) + (g >= 28) + (g >= 29)}

* controls of falling edge g change from ta(g) to tb(g), at the logic side of
* the interface cells
.param tevent = {tfall0 + tco - tedge/2}
.func  ta(g)  {tevent + (g + pauses(g))*period}
.func  tb(g)  {ta(g) + tedge}

*-------------------------------------------------------------------------------
* Supplies, 0.5 Ohm and 1 nH feeds on vdd, vref and vss
*-------------------------------------------------------------------------------

vvdd      vdd_pad    0          {vdd}
rvdd      vdd_pad    vdd_wire   0.5
lvdd      vdd_wire   vdd        1n
vvref     vref_pad   0          {vref}
rvref     vref_pad   vref_wire  0.5
lvref     vref_wire  vref       1n
rvss      0          vss_wire   0.5
lvss      vss_wire   vss        1n

*-------------------------------------------------------------------------------
* Clock and input
*-------------------------------------------------------------------------------

* clock tree of the top cell
vclock    clock_src  0    pulse(0 {vdd} {tfall0 - period/2 - tedge/2} {tedge} {tedge} {period/2 - tedge} {period})
xclock    clock_src  vss vss vdd vdd  clk  sky130_fd_sc_hd__clkbuf_8
cwire_clk clk        vss  30f    $ wire estimate of the top cell

* +100 mV differential, 200 Ohm and 1 pF per side, shared by both channels
vinp      inp_src    0    {vcm + 0.05}
rinp      inp_src    inp  200
cinp      inp        0    1p
vinn      inn_src    0    {vcm - 0.05}
rinn      inn_src    inn  200
cinn      inn        0    1p

*-------------------------------------------------------------------------------
* Logic outputs
*-------------------------------------------------------------------------------
* Both channels track from 3 ns and run interleaved frames with prescribed
* codes, which need not agree with the decisions. Falling edge g counts from
* channel A's first frame, so edge k of frame A0 is g = k and edge k of frame
* B0 is g = 6 + k. Each frame samples at its edge 1 and returns to 512 and
* tracks at its edge 11. The codes after each falling edge are listed below.
*
*   frame  edge 2 to 10                               fine codes  edges g
*   A0     768 640 576 544 560 568 572 570 569        16 24 28 26 25   1 to 11
*   B0     256 128  64  96  80  72  68  70  71        16  8  4  6  7   7 to 17
*   A1     256 384 320 352 336 328 332 334 335        16  8 12 14 15  13 to 23
*   B1     256 128 192 224 240 248 244 242 241        16 24 20 18 17  19 to 28
*   A2     256 128 192                                                25 to 28
*
* Side n's tree lands near tap 24 in A0 and side p's in B0 (taps 23 to 27).
* The other two searches pass taps 7 and 8 and end at taps 14 to 17. While
* one channel makes its fine moves the other samples and takes its MSB down,
* and B0 and A1 clear bit 5 at the edge that sets bit 4.

vtrack_a  track_a    0  pwl(0 0 3n 0 {3n + tedge} {vdd} {ta(1)} {vdd} {tb(1)} 0
+                           {ta(11)} 0 {tb(11)} {vdd} {ta(13)} {vdd} {tb(13)} 0
+                           {ta(23)} 0 {tb(23)} {vdd} {ta(25)} {vdd} {tb(25)} 0)
venable_a enable_a   0  pwl(0 0 {ta(1)} 0 {tb(1)} {vdd} {ta(11)} {vdd} {tb(11)} 0
+                           {ta(13)} 0 {tb(13)} {vdd} {ta(23)} {vdd} {tb(23)} 0
+                           {ta(25)} 0 {tb(25)} {vdd})
vtrack_b  track_b    0  pwl(0 0 3n 0 {3n + tedge} {vdd} {ta(7)} {vdd} {tb(7)} 0
+                           {ta(17)} 0 {tb(17)} {vdd} {ta(19)} {vdd} {tb(19)} 0)
venable_b enable_b   0  pwl(0 0 {ta(7)} 0 {tb(7)} {vdd} {ta(17)} {vdd} {tb(17)} 0
+                           {ta(19)} 0 {tb(19)} {vdd})

* channel A code
vcode_a9  code_a9    0  pwl(0 {vdd} {ta(14)} {vdd} {tb(14)} 0 {ta(23)} 0 {tb(23)} {vdd}
+                           {ta(26)} {vdd} {tb(26)} 0)
vcode_a8  code_a8    0  pwl(0 0 {ta(2)} 0 {tb(2)} {vdd} {ta(3)} {vdd} {tb(3)} 0
+                           {ta(14)} 0 {tb(14)} {vdd} {ta(23)} {vdd} {tb(23)} 0
+                           {ta(26)} 0 {tb(26)} {vdd} {ta(27)} {vdd} {tb(27)} 0)
vcode_a7  code_a7    0  pwl(0 0 {ta(3)} 0 {tb(3)} {vdd} {ta(4)} {vdd} {tb(4)} 0
+                           {ta(15)} 0 {tb(15)} {vdd} {ta(16)} {vdd} {tb(16)} 0
+                           {ta(27)} 0 {tb(27)} {vdd})
vcode_a6  code_a6    0  pwl(0 0 {ta(4)} 0 {tb(4)} {vdd} {ta(5)} {vdd} {tb(5)} 0
+                           {ta(16)} 0 {tb(16)} {vdd} {ta(23)} {vdd} {tb(23)} 0
+                           {ta(28)} 0 {tb(28)} {vdd})
vcode_a5  code_a5    0  pwl(0 0 {ta(5)} 0 {tb(5)} {vdd} {ta(11)} {vdd} {tb(11)} 0
+                           {ta(17)} 0 {tb(17)} {vdd} {ta(18)} {vdd} {tb(18)} 0)
vcode_a4  code_a4    0  pwl(0 0 {ta(6)} 0 {tb(6)} {vdd} {ta(11)} {vdd} {tb(11)} 0
+                           {ta(18)} 0 {tb(18)} {vdd} {ta(19)} {vdd} {tb(19)} 0)
vcode_a3  code_a3    0  pwl(0 0 {ta(7)} 0 {tb(7)} {vdd} {ta(11)} {vdd} {tb(11)} 0
+                           {ta(19)} 0 {tb(19)} {vdd} {ta(23)} {vdd} {tb(23)} 0)
vcode_a2  code_a2    0  pwl(0 0 {ta(8)} 0 {tb(8)} {vdd} {ta(9)} {vdd} {tb(9)} 0
+                           {ta(20)} 0 {tb(20)} {vdd} {ta(23)} {vdd} {tb(23)} 0)
vcode_a1  code_a1    0  pwl(0 0 {ta(9)} 0 {tb(9)} {vdd} {ta(10)} {vdd} {tb(10)} 0
+                           {ta(21)} 0 {tb(21)} {vdd} {ta(23)} {vdd} {tb(23)} 0)
vcode_a0  code_a0    0  pwl(0 0 {ta(10)} 0 {tb(10)} {vdd} {ta(11)} {vdd} {tb(11)} 0
+                           {ta(22)} 0 {tb(22)} {vdd} {ta(23)} {vdd} {tb(23)} 0)

* channel B code
vcode_b9  code_b9    0  pwl(0 {vdd} {ta(8)} {vdd} {tb(8)} 0 {ta(17)} 0 {tb(17)} {vdd}
+                           {ta(20)} {vdd} {tb(20)} 0)
vcode_b8  code_b8    0  pwl(0 0 {ta(8)} 0 {tb(8)} {vdd} {ta(9)} {vdd} {tb(9)} 0
+                           {ta(20)} 0 {tb(20)} {vdd} {ta(21)} {vdd} {tb(21)} 0)
vcode_b7  code_b7    0  pwl(0 0 {ta(9)} 0 {tb(9)} {vdd} {ta(10)} {vdd} {tb(10)} 0
+                           {ta(21)} 0 {tb(21)} {vdd})
vcode_b6  code_b6    0  pwl(0 0 {ta(10)} 0 {tb(10)} {vdd} {ta(17)} {vdd} {tb(17)} 0
+                           {ta(22)} 0 {tb(22)} {vdd})
vcode_b5  code_b5    0  pwl(0 0 {ta(11)} 0 {tb(11)} {vdd} {ta(12)} {vdd} {tb(12)} 0
+                           {ta(23)} 0 {tb(23)} {vdd})
vcode_b4  code_b4    0  pwl(0 0 {ta(12)} 0 {tb(12)} {vdd} {ta(13)} {vdd} {tb(13)} 0
+                           {ta(24)} 0 {tb(24)} {vdd})
vcode_b3  code_b3    0  pwl(0 0 {ta(13)} 0 {tb(13)} {vdd} {ta(14)} {vdd} {tb(14)} 0
+                           {ta(25)} 0 {tb(25)} {vdd} {ta(26)} {vdd} {tb(26)} 0)
vcode_b2  code_b2    0  pwl(0 0 {ta(14)} 0 {tb(14)} {vdd} {ta(17)} {vdd} {tb(17)} 0
+                           {ta(26)} 0 {tb(26)} {vdd} {ta(27)} {vdd} {tb(27)} 0)
vcode_b1  code_b1    0  pwl(0 0 {ta(15)} 0 {tb(15)} {vdd} {ta(17)} {vdd} {tb(17)} 0
+                           {ta(27)} 0 {tb(27)} {vdd} {ta(28)} {vdd} {tb(28)} 0)
vcode_b0  code_b0    0  pwl(0 0 {ta(16)} 0 {tb(16)} {vdd} {ta(17)} {vdd} {tb(17)} 0
+                           {ta(28)} 0 {tb(28)} {vdd})

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
* Two whole channels (switches, arrays, trees, comparators, clock gates and
* interface cells) on the shared string and decoupling, mid trim.

.include $ROOT/cells/channel.spice

xladder     vref vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+           t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  ladder
xref_decap  vref  vss  ref_decap
xvdd_decap  vdd   vss  vdd_decap

xchannel_a  inp inn clk track_a enable_a
+           code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+           decision_a vss vss vss vss vss
+           t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+           vref vdd vss  channel
xchannel_b  inp inn clk track_b enable_b
+           code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+           decision_b vss vss vss vss vss
+           t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+           vref vdd vss  channel

* decision registers of the logic
xflop_a   clk  decision_a  vss vss vdd vdd  decision_a_reg  sky130_fd_sc_hd__dfxtp_1
xflop_b   clk  decision_b  vss vss vdd vdd  decision_b_reg  sky130_fd_sc_hd__dfxtp_1

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------

.save v(xchannel_a.top_p) v(xchannel_a.top_n) v(xchannel_b.top_p) v(xchannel_b.top_n)
.save v(code_a9) v(code_a8) v(code_a7) v(code_a6) v(code_a5)
.save v(code_a4) v(code_a3) v(code_a2) v(code_a1) v(code_a0)
.save v(code_b9) v(code_b8) v(code_b7) v(code_b6) v(code_b5)
.save v(code_b4) v(code_b3) v(code_b2) v(code_b1) v(code_b0)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------

.option klu

.control
let period = 100e-9/6
let grid   = period/120
let first  = 288
let stop   = (first + 120*49 + 72)*grid
tran $&grid $&stop 0 0.1n
if length(time) < 2
  echo "fine_search: the transient gave no points"
  quit 1
end
let reached = time[length(time) - 1]
if reached < stop*0.999999
  echo "fine_search: the transient stopped early"
  quit 1
end

* held differences and the codes that the logic drives
* Ground bounce of the vss feed moves every plate alike, so each channel is
* read as the difference its comparator sees.
let held_a = v(xchannel_a.top_p) - v(xchannel_a.top_n)
let held_b = v(xchannel_b.top_p) - v(xchannel_b.top_n)
let half   = 0.5*vecmax(v(code_a9))
let code_a = 0*time
let code_b = 0*time
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let code_a = code_a + weight*(v(code_a$bit) gt half)
  let code_b = code_b + weight*(v(code_b$bit) gt half)
  let weight = weight/2
end
linearize held_a held_b code_a code_b

* The k-th pause follows the rising edge just before falling edge g, and that
* edge is rising edge g mod 12 of channel A's frame and (g - 6) mod 12 of
* channel B's. Rising edges 2 to 5 are read as coarse decisions and 7 to 11 as
* fine ones, and the held value a cycle after rising edge 2 is the settled
* sample. Channel B has no frame before g = 7. The worst read of each kind is
* printed with its code, rising edge, channel (0 for A, 1 for B) and g.
compose pause values 2 7 8 9 10 11 13 14 15 16 17 19 20 21 22 23 25 26 27 28 29
let lsb = 2.4/1024

let fine_residue   = 0
let fine_code      = -1
let fine_edge      = -1
let fine_channel   = -1
let fine_g         = -1
let coarse_residue = 0
let coarse_code    = -1
let coarse_edge    = -1
let coarse_channel = -1
let coarse_g       = -1
let fine_reads     = 0
let coarse_reads   = 0
let sample_reads   = 0
let sample_low_a   = 1e3
let sample_high_a  = -1e3
let sample_low_b   = 1e3
let sample_high_b  = -1e3

let k = 0
while k < length(pause)
  let g      = pause[k]
  let decide = first + 120*(g - 1 + k) + 60
  let final  = decide + 120
  let edge_a = g % 12
  let edge_b = (g + 6) % 12
  if g lt 7
    let edge_b = 0
  end
  let signed_a = (held_a[decide] - held_a[final])/lsb
  let signed_b = (held_b[decide] - held_b[final])/lsb
  let word_a   = code_a[decide]
  let word_b   = code_b[decide]
  let level_a  = held_a[final]/lsb
  let level_b  = held_b[final]/lsb
  echo "read $&g: edge_a = $&edge_a edge_b = $&edge_b code_a = $&word_a code_b = $&word_b residue_a = $&signed_a residue_b = $&signed_b held_a = $&level_a held_b = $&level_b"
  let number = 0
  foreach channel a b
    let edge    = edge_{$channel}
    let residue = abs(held_{$channel}[decide] - held_{$channel}[final])/lsb
    let code    = code_{$channel}[decide]
    if edge ge 7
      let fine_reads = fine_reads + 1
      if residue > fine_residue
        let fine_residue = residue
        let fine_code    = code
        let fine_edge    = edge
        let fine_channel = number
        let fine_g       = g
      end
    end
    if edge ge 2 and edge le 5
      let coarse_reads = coarse_reads + 1
      if residue > coarse_residue
        let coarse_residue = residue
        let coarse_code    = code
        let coarse_edge    = edge
        let coarse_channel = number
        let coarse_g       = g
      end
    end
    if edge eq 2
      let sample_reads = sample_reads + 1
      let settled = held_{$channel}[final]
      let low     = sample_low_{$channel}
      let high    = sample_high_{$channel}
      if settled < low
        let sample_low_{$channel} = settled
      end
      if settled > high
        let sample_high_{$channel} = settled
      end
    end
    let number = number + 1
  end
  let k = k + 1
end

* four fine searches of five reads, 17 coarse reads and five samples
if fine_reads ne 20 or coarse_reads ne 17 or sample_reads ne 5
  echo "fine_search: the pauses do not match the frames"
  quit 1
end

* The other channel's move at a sampling instant is frozen into the sample, so
* the settled samples of one channel are compared over its frames.
let sample_shift_a = (sample_high_a - sample_low_a)/lsb
let sample_shift_b = (sample_high_b - sample_low_b)/lsb
let sample_shift   = sample_shift_a
if sample_shift_b > sample_shift
  let sample_shift = sample_shift_b
end

let residue_lsb = fine_residue
foreach figure coarse_residue sample_shift
  let value = $figure
  if value > residue_lsb
    let residue_lsb = value
  end
end

echo "fine_residue_lsb = $&fine_residue"
echo "fine_worst_code = $&fine_code"
echo "fine_worst_edge = $&fine_edge"
echo "fine_worst_channel = $&fine_channel"
echo "fine_worst_g = $&fine_g"
echo "coarse_residue_lsb = $&coarse_residue"
echo "coarse_worst_code = $&coarse_code"
echo "coarse_worst_edge = $&coarse_edge"
echo "coarse_worst_channel = $&coarse_channel"
echo "coarse_worst_g = $&coarse_g"
echo "sample_shift_a_lsb = $&sample_shift_a"
echo "sample_shift_b_lsb = $&sample_shift_b"
echo "sample_shift_lsb = $&sample_shift"
echo "residue_lsb = $&residue_lsb"
.endc

.end
