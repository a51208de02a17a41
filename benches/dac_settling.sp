lofsartwin dac_settling
*-------------------------------------------------------------------------------
* dac_settling.sp                    DAC, tree, ladder and vref residue
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------

* 60 MHz clock, falling edge 0 at tfall0
.param period = {100n/6}
.param tfall0 = 20n

* logic clock-to-output at the slow corner, at the source edge, so the kit
* cell's own delay comes on top
.param tco    = 1.5n
.param tedge  = 0.1n

* controls of event k change at tfall0 + k*period + tco
.param tmsb   = {tfall0 + 1*period + tco}
.param tfine  = {tfall0 + 5*period + tco}
.param tcount = {tfall0 + 8*period + tco}

*-------------------------------------------------------------------------------
* Sources
*-------------------------------------------------------------------------------

* supplies through the bond-wire feed
vvdd      vdd_pad    0          {vdd}
rvdd      vdd_pad    vdd_wire   0.5
lvdd      vdd_wire   vdd        1n
vvref     vref_pad   0          {vref}
rvref     vref_pad   vref_wire  0.5
lvref     vref_wire  vref       1n
vvcm      vcm        0          {vcm}

* channel B coarse MSB, code 512 to 0 and back (events 1 and 3)
vmsb_b    msb_b      0  pulse({vdd} 0 {tmsb - tedge/2}  {tedge} {tedge} {2*period - tedge} 1)

* fine codes count one step a cycle from event 9, channel A from 16 to 31
* and on to 0, channel B from 0 to 16, so the n trees reach every tap from
* below and the p trees every tap from above
vcount_a0 count_a0   0  pulse(0 {vdd} {tcount + 1*period - tedge/2}  {tedge} {tedge} {1*period - tedge}  {2*period})
vcount_a1 count_a1   0  pulse(0 {vdd} {tcount + 2*period - tedge/2}  {tedge} {tedge} {2*period - tedge}  {4*period})
vcount_a2 count_a2   0  pulse(0 {vdd} {tcount + 4*period - tedge/2}  {tedge} {tedge} {4*period - tedge}  {8*period})
vcount_a3 count_a3   0  pulse(0 {vdd} {tcount + 8*period - tedge/2}  {tedge} {tedge} {8*period - tedge}  {16*period})
vcount_a4 count_a4   0  pulse({vdd} 0 {tcount + 16*period - tedge/2} {tedge} {tedge} {16*period - tedge} {32*period})

* channel B fine code first goes from 0 to 31 and back (events 5 and 7)
* Its count sources sit in series on that pulse, which has ended by then.
vfine_b   fine_b     0         pulse(0 {vdd} {tfine - tedge/2} {tedge} {tedge} {2*period - tedge} 1)
vcount_b0 count_b0   fine_b    pulse(0 {vdd} {tcount + 1*period - tedge/2}  {tedge} {tedge} {1*period - tedge}  {2*period})
vcount_b1 count_b1   fine_b    pulse(0 {vdd} {tcount + 2*period - tedge/2}  {tedge} {tedge} {2*period - tedge}  {4*period})
vcount_b2 count_b2   fine_b    pulse(0 {vdd} {tcount + 4*period - tedge/2}  {tedge} {tedge} {4*period - tedge}  {8*period})
vcount_b3 count_b3   fine_b    pulse(0 {vdd} {tcount + 8*period - tedge/2}  {tedge} {tedge} {8*period - tedge}  {16*period})
vcount_b4 count_b4   fine_b    pulse(0 {vdd} {tcount + 16*period - tedge/2} {tedge} {tedge} {16*period - tedge} {32*period})

* channel A coarse code, held at 0
* Side p then has every coarse bottom plate on vref, which makes it the most
* sensitive held plate for the vref disturbance.
xbit_an4  0    0 0 vdd vdd  b4_an  sky130_fd_sc_hd__inv_2
xbit_an3  0    0 0 vdd vdd  b3_an  sky130_fd_sc_hd__inv_2
xbit_an2  0    0 0 vdd vdd  b2_an  sky130_fd_sc_hd__inv_2
xbit_an1  0    0 0 vdd vdd  b1_an  sky130_fd_sc_hd__inv_2
xbit_an0  0    0 0 vdd vdd  b0_an  sky130_fd_sc_hd__inv_2
xbit_ap4  0    0 0 vdd vdd  b4_ap  sky130_fd_sc_hd__buf_2
xbit_ap3  0    0 0 vdd vdd  b3_ap  sky130_fd_sc_hd__buf_2
xbit_ap2  0    0 0 vdd vdd  b2_ap  sky130_fd_sc_hd__buf_2
xbit_ap1  0    0 0 vdd vdd  b1_ap  sky130_fd_sc_hd__buf_2
xbit_ap0  0    0 0 vdd vdd  b0_ap  sky130_fd_sc_hd__buf_2

* channel B coarse code, tracking state 512 apart from its MSB
xbit_bn4  msb_b 0 0 vdd vdd  b4_bn  sky130_fd_sc_hd__inv_2
xbit_bn3  0     0 0 vdd vdd  b3_bn  sky130_fd_sc_hd__inv_2
xbit_bn2  0     0 0 vdd vdd  b2_bn  sky130_fd_sc_hd__inv_2
xbit_bn1  0     0 0 vdd vdd  b1_bn  sky130_fd_sc_hd__inv_2
xbit_bn0  0     0 0 vdd vdd  b0_bn  sky130_fd_sc_hd__inv_2
xbit_bp4  msb_b 0 0 vdd vdd  b4_bp  sky130_fd_sc_hd__buf_2
xbit_bp3  0     0 0 vdd vdd  b3_bp  sky130_fd_sc_hd__buf_2
xbit_bp2  0     0 0 vdd vdd  b2_bp  sky130_fd_sc_hd__buf_2
xbit_bp1  0     0 0 vdd vdd  b1_bp  sky130_fd_sc_hd__buf_2
xbit_bp0  0     0 0 vdd vdd  b0_bp  sky130_fd_sc_hd__buf_2

* tree selects, side n takes tap c[4:0] and side p tap 31 - c[4:0]
xsel_an4  count_a4 0 0 vdd vdd  s4_an  sky130_fd_sc_hd__buf_1
xsel_an3  count_a3 0 0 vdd vdd  s3_an  sky130_fd_sc_hd__buf_1
xsel_an2  count_a2 0 0 vdd vdd  s2_an  sky130_fd_sc_hd__buf_1
xsel_an1  count_a1 0 0 vdd vdd  s1_an  sky130_fd_sc_hd__buf_1
xsel_an0  count_a0 0 0 vdd vdd  s0_an  sky130_fd_sc_hd__buf_1
xsel_ap4  count_a4 0 0 vdd vdd  s4_ap  sky130_fd_sc_hd__inv_1
xsel_ap3  count_a3 0 0 vdd vdd  s3_ap  sky130_fd_sc_hd__inv_1
xsel_ap2  count_a2 0 0 vdd vdd  s2_ap  sky130_fd_sc_hd__inv_1
xsel_ap1  count_a1 0 0 vdd vdd  s1_ap  sky130_fd_sc_hd__inv_1
xsel_ap0  count_a0 0 0 vdd vdd  s0_ap  sky130_fd_sc_hd__inv_1
xsel_bn4  count_b4 0 0 vdd vdd  s4_bn  sky130_fd_sc_hd__buf_1
xsel_bn3  count_b3 0 0 vdd vdd  s3_bn  sky130_fd_sc_hd__buf_1
xsel_bn2  count_b2 0 0 vdd vdd  s2_bn  sky130_fd_sc_hd__buf_1
xsel_bn1  count_b1 0 0 vdd vdd  s1_bn  sky130_fd_sc_hd__buf_1
xsel_bn0  count_b0 0 0 vdd vdd  s0_bn  sky130_fd_sc_hd__buf_1
xsel_bp4  count_b4 0 0 vdd vdd  s4_bp  sky130_fd_sc_hd__inv_1
xsel_bp3  count_b3 0 0 vdd vdd  s3_bp  sky130_fd_sc_hd__inv_1
xsel_bp2  count_b2 0 0 vdd vdd  s2_bp  sky130_fd_sc_hd__inv_1
xsel_bp1  count_b1 0 0 vdd vdd  s1_bp  sky130_fd_sc_hd__inv_1
xsel_bp0  count_b0 0 0 vdd vdd  s0_bp  sky130_fd_sc_hd__inv_1

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------

* shared string and reference decoupling
xladder   vref 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+         t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  ladder
xref_decap  vref  0  ref_decap
xvdd_decap  vdd   0  vdd_decap

* four trees on the one string
xtree_an  0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         s4_an s3_an s2_an s1_an s0_an  fine_an  vdd 0  tap_tree
xtree_ap  0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         s4_ap s3_ap s2_ap s1_ap s0_ap  fine_ap  vdd 0  tap_tree
xtree_bn  0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         s4_bn s3_bn s2_bn s1_bn s0_bn  fine_bn  vdd 0  tap_tree
xtree_bp  0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         s4_bp s3_bp s2_bp s1_bp s0_bp  fine_bp  vdd 0  tap_tree

* four arrays
xcdac_an  top_an  b4_an b3_an b2_an b1_an b0_an  fine_an  vref vdd 0  cdac
xcdac_ap  top_ap  b4_ap b3_ap b2_ap b1_ap b0_ap  fine_ap  vref vdd 0  cdac
xcdac_bn  top_bn  b4_bn b3_bn b2_bn b1_bn b0_bn  fine_bn  vref vdd 0  cdac
xcdac_bp  top_bp  b4_bp b3_bp b2_bp b1_bp b0_bp  fine_bp  vref vdd 0  cdac

* open sampling switch and comparator input on each top plate
* The 10 GOhm to vcm stands in for the open switch. It sets the start at vcm
* and drifts a plate by under a microvolt between a decision and its settled
* value.
roff_an   top_an  vcm  10g
roff_ap   top_ap  vcm  10g
roff_bn   top_bn  vcm  10g
roff_bp   top_bp  vcm  10g
ccmp_an   top_an  0    10f    $ comparator input, estimate
ccmp_ap   top_ap  0    10f    $ comparator input, estimate
ccmp_bn   top_bn  0    10f    $ comparator input, estimate
ccmp_bp   top_bp  0    10f    $ comparator input, estimate

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------

.save v(top_an) v(top_ap) v(top_bn) v(top_bp) v(vref) v(s0_an)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------

.option reltol=1e-4

.control
* grid of 120 points a cycle, falling edge k at index 144 + 120*k
let period = 100e-9/6
let grid   = period/120
tran $&grid 442n 0 0.1n
linearize v(top_an) v(top_ap) v(top_bn) v(top_bp) v(vref) v(s0_an)

let lsb = 2.4/1024
if length(time) < 144 + 120*25 + 10
  echo "dac_settling: the transient stopped early"
  quit 1
end

let cdac_residue   = 0
let vref_residue   = 0
let held_residue   = 0
let ladder_residue = 0
let fine_residue   = 0
let fine_tap       = -1

* decision at the next rising edge, settled value 1.25 ns after a later
* falling edge, before the next controls move

* events 1 and 3: channel B MSB, settled two cycles on
foreach event 1 3
  let decide = 144 + 120*$event + 60
  let final  = 144 + 120*($event + 2) + 9
  foreach node top_bn top_bp
    let residue = abs(v($node)[decide] - v($node)[final])/lsb
    if residue > cdac_residue
      let cdac_residue = residue
    end
  end
  foreach node top_an top_ap
    let residue = abs(v($node)[decide] - v($node)[final])/lsb
    if residue > held_residue
      let held_residue = residue
    end
  end
  let residue = abs(v(vref)[decide] - v(vref)[final])*1e3
  if residue > vref_residue
    let vref_residue = residue
  end
end

* events 5 and 7: channel B trees between t0 and t31, channel A held
foreach event 5 7
  let decide = 144 + 120*$event + 60
  let final  = 144 + 120*($event + 2) + 9
  foreach node top_an top_ap
    let residue = abs(v($node)[decide] - v($node)[final])/lsb
    if residue > ladder_residue
      let ladder_residue = residue
    end
  end
  let tap_n = 31*(7 - $event)/2
  let residue = abs(v(top_bn)[decide] - v(top_bn)[final])/lsb
  if residue > fine_residue
    let fine_residue = residue
    let fine_tap = tap_n
  end
  let residue = abs(v(top_bp)[decide] - v(top_bp)[final])/lsb
  if residue > fine_residue
    let fine_residue = residue
    let fine_tap = 31 - tap_n
  end
end

* events 9 to 24: the count, one cycle each
* A tap that the tree cannot pass leaves a plate that never moves and shows no
* residue, so each settled step is also held against channel A's mean step.
let at_tap31 = 144 + 120*(9 + 15) + 9
let at_tap0  = 144 + 120*(9 + 16) + 9
let mean_n = (v(top_an)[at_tap31] - v(top_an)[at_tap0])/31
let mean_p = (v(top_ap)[at_tap0] - v(top_ap)[at_tap31])/31
let step_error = 0
let step = 1
while step <= 16
  let decide = 144 + 120*(8 + step) + 60
  let final  = 144 + 120*(9 + step) + 9
  let before = final - 120
  let tap_an = (16 + step) % 32
  let tap_bn = step
  foreach side an bn
    let residue = abs(v(top_$side)[decide] - v(top_$side)[final])/lsb
    if residue > fine_residue
      let fine_residue = residue
      let fine_tap = tap_$side
    end
    if tap_$side <> 0
      let error = abs(v(top_$side)[final] - v(top_$side)[before] - mean_n)/lsb
      if error > step_error
        let step_error = error
      end
    end
  end
  let tap_ap = 31 - tap_an
  let tap_bp = 31 - tap_bn
  foreach side ap bp
    let residue = abs(v(top_$side)[decide] - v(top_$side)[final])/lsb
    if residue > fine_residue
      let fine_residue = residue
      let fine_tap = tap_$side
    end
    if tap_$side <> 31
      let error = abs(v(top_$side)[final] - v(top_$side)[before] + mean_p)/lsb
      if error > step_error
        let step_error = error
      end
    end
  end
  let step = step + 1
end
let mean_step = mean_n/lsb

* select edge through the kit cell after falling edge 9, at half swing
let vmid  = 0.5*vecmax(v(s0_an))
let index = 144 + 120*9
let last  = index + 60
while v(s0_an)[index] < vmid
  let index = index + 1
  if index >= last
    echo "dac_settling: the select edge was not found"
    quit 1
  end
end
let crossing = index - 1 + (vmid - v(s0_an)[index - 1])/(v(s0_an)[index] - v(s0_an)[index - 1])
let control_delay = (crossing - 144 - 120*9)*grid*1e9

let residue_lsb = cdac_residue
if fine_residue > residue_lsb
  let residue_lsb = fine_residue
end
if ladder_residue > residue_lsb
  let residue_lsb = ladder_residue
end
if held_residue > residue_lsb
  let residue_lsb = held_residue
end
if step_error > residue_lsb
  let residue_lsb = step_error
end

echo "control_delay_ns = $&control_delay"
echo "cdac_residue_lsb = $&cdac_residue"
echo "fine_residue_lsb = $&fine_residue"
echo "fine_worst_tap = $&fine_tap"
echo "fine_step_lsb = $&mean_step"
echo "fine_step_error_lsb = $&step_error"
echo "ladder_residue_lsb = $&ladder_residue"
echo "vref_residue_mv = $&vref_residue"
echo "vref_held_residue_lsb = $&held_residue"
echo "residue_lsb = $&residue_lsb"
.endc

.end
