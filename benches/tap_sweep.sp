lofsartwin tap_sweep
*-------------------------------------------------------------------------------
* tap_sweep.sp                       Every tap of every tree, settled
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------

* 60 MHz cycle, falling edge 0 at tfall0, 120 grid points a cycle
.param period = {100n/6}
.param tfall0 = {2.4*period}
.param tedge  = 0.15n

* logic clock-to-control at this corner, read back by the control section
.include $ROOT/build/flow/logic_delay.spice
vtco      tco_probe  0    {tco}

* controls of step k change at ta(k), at the logic side of the interface cells
.param tevent = {tfall0 + tco - tedge/2}
.func  ta(k)  {tevent + k*period}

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
* Input
*-------------------------------------------------------------------------------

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
* Both channels track from 3 ns and sample at falling edge 0. The clock is
* stopped low, so the comparators stay in reset and only the trees move. From
* step 1 both fine codes count one step a cycle, channel A from 16 to 31 and on
* to 0, channel B from 0 to 16, so the n trees reach every tap from below and
* the p trees every tap from above. The coarse codes stay at 0.

vtrack    track      0  pwl(0 0 3n 0 {3n + tedge} {vdd} {ta(0)} {vdd} {ta(0) + tedge} 0)

vcount_a0 count_a0   0  pulse(0 {vdd} {ta(1)}  {tedge} {tedge} {1*period - tedge}  {2*period})
vcount_a1 count_a1   0  pulse(0 {vdd} {ta(2)}  {tedge} {tedge} {2*period - tedge}  {4*period})
vcount_a2 count_a2   0  pulse(0 {vdd} {ta(4)}  {tedge} {tedge} {4*period - tedge}  {8*period})
vcount_a3 count_a3   0  pulse(0 {vdd} {ta(8)}  {tedge} {tedge} {8*period - tedge}  {16*period})
vcount_a4 count_a4   0  pulse({vdd} 0 {ta(16)} {tedge} {tedge} {16*period - tedge} {32*period})
vcount_b4 count_b4   0  pulse(0 {vdd} {ta(16)} {tedge} {tedge} {16*period - tedge} {32*period})

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
* Two whole channels on the shared string and decoupling, mid trim.

.include $ROOT/cells/channel.spice

xladder     vref vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+           t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  ladder
xref_decap  vref  vss  ref_decap
xvdd_decap  vdd   vss  vdd_decap

xchannel_a  inp inn vss track vss
+           vss vss vss vss vss count_a4 count_a3 count_a2 count_a1 count_a0
+           decision_a vss vss vss vss vss
+           t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+           vref vdd vss  channel
xchannel_b  inp inn vss track vss
+           vss vss vss vss vss count_b4 count_a3 count_a2 count_a1 count_a0
+           decision_b vss vss vss vss vss
+           t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+           vref vdd vss  channel

* decision registers of the logic, clock stopped
xflop_a   vss  decision_a  vss vss vdd vdd  decision_a_reg  sky130_fd_sc_hd__dfxtp_1
xflop_b   vss  decision_b  vss vss vdd vdd  decision_b_reg  sky130_fd_sc_hd__dfxtp_1

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------

.save v(xchannel_a.top_p) v(xchannel_a.top_n) v(xchannel_b.top_p) v(xchannel_b.top_n)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------

* A reltol of 1e-4 gave the same residues within 0.001 LSB at tt in twice the
* CPU time.
.option klu

.control
* Step k is read at the decision instant half a cycle after falling edge k and
* again just before the controls of step k + 1 move. Their difference is the
* residue. A tap that a tree cannot pass leaves a plate that never moves and
* shows no residue, so each settled step is also held against the mean step of
* its own channel.
let period = 100e-9/6
let grid   = period/120
let first  = 288
let stop   = (first + 120*17 + 40)*grid
tran $&grid $&stop 0 0.1n
if length(time) < 2
  echo "tap_sweep: the transient gave no points"
  quit 1
end
let reached = time[length(time) - 1]
if reached < stop*0.999999
  echo "tap_sweep: the transient stopped early"
  quit 1
end
* Ground bounce of the vss feed moves every plate alike, so each channel is
* read as the difference its comparator sees.
let held_a = v(xchannel_a.top_p) - v(xchannel_a.top_n)
let held_b = v(xchannel_b.top_p) - v(xchannel_b.top_n)
linearize held_a held_b

* just before the next controls, whose edge comes tco after a falling edge
let tco = @vtco[dc]
let before_move = floor(tco/grid) - 2

* Side n takes code c and side p 31 - c, so each code step moves the
* difference down by one fine step.
let lsb = 2.4/1024
let settled = first + 120 + before_move
let mean_a = (held_a[first + 120*16 + before_move] - held_a[settled])/15
let mean_b = (held_b[first + 120*17 + before_move] - held_b[settled])/16

let residue_worst = 0
let residue_code  = -1
let step_error    = 0
let step_code     = -1
let step = 1
while step <= 16
  let decide   = first + 120*step + 60
  let final    = first + 120*(step + 1) + before_move
  let previous = final - 120
  let steps_a = 1
  if step eq 16
    let steps_a = -31
  end
  let code_a = (16 + step) % 32
  let code_b = step
  let signed_a = (held_a[decide] - held_a[final])/lsb
  let signed_b = (held_b[decide] - held_b[final])/lsb
  echo "step $&step: code_a = $&code_a code_b = $&code_b residue_a = $&signed_a residue_b = $&signed_b"
  foreach channel a b
    let residue = abs(held_{$channel}[decide] - held_{$channel}[final])/lsb
    if residue > residue_worst
      let residue_worst = residue
      let residue_code = code_{$channel}
    end
  end
  let error = abs(held_a[final] - held_a[previous] - steps_a*mean_a)/lsb
  if error > step_error
    let step_error = error
    let step_code = code_a
  end
  let error = abs(held_b[final] - held_b[previous] - mean_b)/lsb
  if error > step_error
    let step_error = error
    let step_code = code_b
  end
  let step = step + 1
end
let mean_step = abs(mean_b)/lsb

let residue_lsb = residue_worst
if step_error > residue_lsb
  let residue_lsb = step_error
end

echo "fine_step_lsb = $&mean_step"
echo "tap_residue_lsb = $&residue_worst"
echo "tap_residue_worst_code = $&residue_code"
echo "step_error_lsb = $&step_error"
echo "step_error_worst_code = $&step_code"
echo "residue_lsb = $&residue_lsb"
.endc

.end
