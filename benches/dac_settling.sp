lofsartwin dac_settling
*-------------------------------------------------------------------------------
* dac_settling.sp                    DAC, tree, ladder and vref residue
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

* controls of event k change at ta(k), at the logic side of the interface cells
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
* Both channels track from 3 ns and sample at falling edge 0, and both
* comparators then decide at every rising edge. Channel A holds code 16, so
* every coarse bottom plate of side p sits on vref, the most sensitive held
* plate for a vref disturbance. Channel B makes the moves:
*   event 1    512 to 0, the MSB step
*   event 3    0 to 480, four coarse bits up
*   event 5    480 to 511, the tree from tap 0 to 31
*   event 7    511 to 480, and back to tap 0
*   event 9    480 to 512 with track high, the heaviest vref event
*   event 11   track low, the sampling edge
* Every tap of every tree is swept by tap_sweep.

vtrack_a  track_a    0  pwl(0 0 3n 0 {3n + tedge} {vdd} {ta(0)} {vdd} {ta(0) + tedge} 0)
venable_a enable_a   0  pwl(0 0 {ta(0)} 0 {ta(0) + tedge} {vdd})

vtrack_b  track_b    0  pwl(0 0 3n 0 {3n + tedge} {vdd} {ta(0)} {vdd} {ta(0) + tedge} 0
+                           {ta(9)} 0 {ta(9) + tedge} {vdd} {ta(11)} {vdd} {ta(11) + tedge} 0)
venable_b enable_b   0  pwl(0 0 {ta(0)} 0 {ta(0) + tedge} {vdd} {ta(9)} {vdd} {ta(9) + tedge} 0
+                           {ta(11)} 0 {ta(11) + tedge} {vdd})
vmsb_b    msb_b      0  pwl(0 {vdd} {ta(1)} {vdd} {ta(1) + tedge} 0 {ta(9)} 0 {ta(9) + tedge} {vdd})
vcoarse_b coarse_b   0  pwl(0 0 {ta(3)} 0 {ta(3) + tedge} {vdd} {ta(9)} {vdd} {ta(9) + tedge} 0)
vfine_b   fine_b     0  pwl(0 0 {ta(5)} 0 {ta(5) + tedge} {vdd} {ta(7)} {vdd} {ta(7) + tedge} 0)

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
+           vss vss vss vss vss vdd vss vss vss vss
+           decision_a vss vss vss vss vss
+           t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+           vref vdd vss  channel
xchannel_b  inp inn clk track_b enable_b
+           msb_b coarse_b coarse_b coarse_b coarse_b fine_b fine_b fine_b fine_b fine_b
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
.save v(vref) v(vss) v(xchannel_b.sn0) v(decision_a) v(decision_b)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------

* A reltol of 1e-4 gave the same differential residues within 0.006 LSB at tt
* in twice the CPU time.
.option klu

.control
* Every residue is the change of a channel's held difference between the
* decision instant that follows a move (the rising clock edge, before the
* comparator evaluates) and the same instant a cycle later, so the comparator's
* own kickback is the same in both.
let period = 100e-9/6
let grid   = period/120
let first  = 288
let stop   = (first + 120*12 + 72)*grid
tran $&grid $&stop 0 0.1n
if length(time) < 2
  echo "dac_settling: the transient gave no points"
  quit 1
end
let reached = time[length(time) - 1]
if reached < stop*0.999999
  echo "dac_settling: the transient stopped early"
  quit 1
end

* Ground bounce of the vss feed moves every plate alike, so each channel is
* read as the difference its comparator sees, and vref against vss.
let held_a = v(xchannel_a.top_p) - v(xchannel_a.top_n)
let held_b = v(xchannel_b.top_p) - v(xchannel_b.top_n)
let reference = v(vref) - v(vss)
let select = v(xchannel_b.sn0) - v(vss)
linearize held_a held_b reference select

let lsb = 2.4/1024
let cdac_residue   = 0
let held_residue   = 0
let heavy_residue  = 0
let ladder_residue = 0
let fine_residue   = 0
let vref_residue   = 0

* coarse moves of channel B, and what channel A sees of them
foreach event 1 3
  let decide = first + 120*$event + 60
  let final  = decide + 120
  let residue = abs(held_b[decide] - held_b[final])/lsb
  if residue > cdac_residue
    let cdac_residue = residue
  end
  let residue = abs(held_a[decide] - held_a[final])/lsb
  if residue > held_residue
    let held_residue = residue
  end
end

* channel B trees from tap 0 to 31 and back
foreach event 5 7
  let decide = first + 120*$event + 60
  let final  = decide + 120
  let residue = abs(held_b[decide] - held_b[final])/lsb
  if residue > fine_residue
    let fine_residue = residue
  end
  let residue = abs(held_a[decide] - held_a[final])/lsb
  if residue > ladder_residue
    let ladder_residue = residue
  end
end

* return to 512 from 480 while channel B tracks, and its sampling edge
foreach event 9 11
  let decide = first + 120*$event + 60
  let residue = abs(held_a[decide] - held_a[decide + 120])/lsb
  if residue > heavy_residue
    let heavy_residue = residue
  end
end

foreach event 1 3 5 7 9 11
  let decide = first + 120*$event + 60
  let residue = abs(reference[decide] - reference[decide + 120])*1e3
  if residue > vref_residue
    let vref_residue = residue
  end
end

* every event read signed, positive where the comparator sees the held
* difference too high, for the model's settling term
foreach event 1 3 5 7 9 11
  let decide = first + 120*$event + 60
  let signed_a = (held_a[decide] - held_a[decide + 120])/lsb
  let signed_b = (held_b[decide] - held_b[decide + 120])/lsb
  echo "event $event: residue_a = $&signed_a residue_b = $&signed_b"
end

* select edge through the interface cell after falling edge 5, at half swing
let vmid  = 0.5*vecmax(select)
let index = first + 120*5
let last  = index + 60
while select[index] < vmid
  let index = index + 1
  if index >= last
    echo "dac_settling: the select edge was not found"
    quit 1
  end
end
let crossing = index - 1 + (vmid - select[index - 1])/(select[index] - select[index - 1])
let control_delay = (crossing - first - 120*5)*grid*1e9
let settle_time = 1e9*period/2 - control_delay

let residue_lsb = vecmax(cdac_residue)
foreach figure held_residue heavy_residue ladder_residue fine_residue
  let value = $figure
  if value > residue_lsb
    let residue_lsb = value
  end
end

echo "control_delay_ns = $&control_delay"
echo "settle_time_ns = $&settle_time"
echo "cdac_residue_lsb = $&cdac_residue"
echo "fine_residue_lsb = $&fine_residue"
echo "ladder_residue_lsb = $&ladder_residue"
echo "vref_residue_mv = $&vref_residue"
echo "vref_held_residue_lsb = $&held_residue"
echo "heavy_event_residue_lsb = $&heavy_residue"
echo "residue_lsb = $&residue_lsb"
.endc

.end
