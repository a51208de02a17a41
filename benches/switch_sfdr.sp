lofsartwin switch_sfdr
*-------------------------------------------------------------------------------
* switch_sfdr.sp                     Sampling switch SFDR and device stress
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------

* 13 cycles in 64 samples at 5 MS/s
.param fin    = 1.015625meg
.param amp    = 0.6
.param tframe = 200n
.param tedge  = 0.2n
.param tstart = 10n
.param thigh  = {33.333n - tedge}

*-------------------------------------------------------------------------------
* Sources
*-------------------------------------------------------------------------------

* supplies and ground through the bond-wire feed, node 0 is off chip
vvdd      vdd_pad    0          {vdd}
rvdd      vdd_pad    vdd_wire   0.5
lvdd      vdd_wire   vdd        1n
vvref     vref_pad   0          {vref}
rvref     vref_pad   vref_wire  0.5
lvref     vref_wire  vref       1n
rvss      0          vss_wire   0.5
lvss      vss_wire   vss        1n

* antiphase input, 200 Ohm and 1 pF per side
* The sine record runs first. The second transient zeroes the sine and steps
* vstep between full scale of one sign and the other.
vsrc_cm   cm         0          {vcm}
vsine_p   sine_p     cm         sin(0 {amp}  {fin})
vstep_p   src_p      sine_p     pwl(0 0)
rsrc_p    src_p      in_p       200
csrc_p    in_p       0          1p
vsine_n   sine_n     cm         sin(0 {-amp} {fin})
vstep_n   src_n      sine_n     pwl(0 0)
rsrc_n    src_n      in_n       200
csrc_n    in_n       0          1p

* track from the logic, high for two clock cycles of each frame
vtrack    track_src  vss        pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tframe})

*-------------------------------------------------------------------------------
* Channel front end
*-------------------------------------------------------------------------------

* track driver as in the channel
xtrack    track_src  vss vss vdd vdd  track  sky130_fd_sc_hd__buf_2
cwire_track  track  vss  20f  $ wire estimate, dropped after layout

* sampling switches
xsw_p     in_p  top_p  track  vdd  vss  bootstrap_switch
xsw_n     in_n  top_n  track  vdd  vss  bootstrap_switch

* arrays at the tracking code, 511 on side p and 512 on side n
xbp4      vdd  vss vss vdd vdd  bp4  sky130_fd_sc_hd__buf_2
xbp3      vss  vss vss vdd vdd  bp3  sky130_fd_sc_hd__buf_2
xbp2      vss  vss vss vdd vdd  bp2  sky130_fd_sc_hd__buf_2
xbp1      vss  vss vss vdd vdd  bp1  sky130_fd_sc_hd__buf_2
xbp0      vss  vss vss vdd vdd  bp0  sky130_fd_sc_hd__buf_2
xbn4      vdd  vss vss vdd vdd  bn4  sky130_fd_sc_hd__inv_2
xbn3      vss  vss vss vdd vdd  bn3  sky130_fd_sc_hd__inv_2
xbn2      vss  vss vss vdd vdd  bn2  sky130_fd_sc_hd__inv_2
xbn1      vss  vss vss vdd vdd  bn1  sky130_fd_sc_hd__inv_2
xbn0      vss  vss vss vdd vdd  bn0  sky130_fd_sc_hd__inv_2
xcdac_p   top_p  bp4 bp3 bp2 bp1 bp0  fine_p  vref  vdd  vss  cdac
xcdac_n   top_n  bn4 bn3 bn2 bn1 bn0  fine_n  vref  vdd  vss  cdac

* string and trees, side p at tap 31 and side n at tap 0
xladder   vref vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+         t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  ladder
xsp4      vss  vss vss vdd vdd  sp4  sky130_fd_sc_hd__inv_1
xsp3      vss  vss vss vdd vdd  sp3  sky130_fd_sc_hd__inv_1
xsp2      vss  vss vss vdd vdd  sp2  sky130_fd_sc_hd__inv_1
xsp1      vss  vss vss vdd vdd  sp1  sky130_fd_sc_hd__inv_1
xsp0      vss  vss vss vdd vdd  sp0  sky130_fd_sc_hd__inv_1
xsn4      vss  vss vss vdd vdd  sn4  sky130_fd_sc_hd__buf_1
xsn3      vss  vss vss vdd vdd  sn3  sky130_fd_sc_hd__buf_1
xsn2      vss  vss vss vdd vdd  sn2  sky130_fd_sc_hd__buf_1
xsn1      vss  vss vss vdd vdd  sn1  sky130_fd_sc_hd__buf_1
xsn0      vss  vss vss vdd vdd  sn0  sky130_fd_sc_hd__buf_1
xtree_p   vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         sp4 sp3 sp2 sp1 sp0  fine_p  vdd  vss  tap_tree
xtree_n   vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         sn4 sn3 sn2 sn1 sn0  fine_n  vdd  vss  tap_tree

* comparator in reset, its clock gate closed and its trim at mid code
xgate     vss  vss  vss vss vdd vdd  clk_compare  sky130_fd_sc_hd__dlclkp_2
cwire_clock  clk_compare  vss  10f  $ wire estimate, dropped after layout
xcomparator  top_p  top_n  clk_compare  decision  decision_n  vdd vss vss vss vss  vdd  vss  comparator
xload_p   decision    vss vss vdd vdd  decision_unused    sky130_fd_sc_hd__inv_1
xload_n   decision_n  vss vss vdd vdd  decision_n_unused  sky130_fd_sc_hd__inv_1
cwire_out  decision  vss  10f  $ wire estimate, dropped after layout

* decoupling
xref_decap  vref  vss  ref_decap
xvdd_decap  vdd   vss  vdd_decap

* top plates start at the common mode, as after an earlier sample
.ic v(top_p)={vcm} v(top_n)={vcm}

*-------------------------------------------------------------------------------
* Simulator
*-------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings on the fast inner nodes
* and overstated the stress by up to 50 mV against a run with trtol = 1. With
* bypass the held samples stay within 0.1 mV of that run, and the bench keeps
* to its CPU budget.
.option klu method=gear bypass=1

* With bypass the operating point can settle on a false state (vdd at 1.59 V
* and 0.24 A at ff and -40 C, 1.71 V), so the supplies and track are set.
.nodeset v(vdd)={vdd} v(vss)=0 v(vref)={vref} v(track)=0

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* The sine record holds frames 0 to 65, and its held difference is read 6.5 ns
* after track falls, at 50 ns + k * 200 ns on the 0.5 ns grid. Two frames
* charge the boot capacitors first. The step run takes four frames at
* alternate full-scale levels, so each side meets a full-scale step from both
* directions with the previous sample still on its top plate.

.control
define vmax(a, b) (a + b + abs(a - b)) / 2

save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(vdd) v(vss)
foreach side p n
  save v(xsw_{$side}.gate) v(xsw_{$side}.boot_top) v(xsw_{$side}.boot_bottom)
  save v(xsw_{$side}.z) v(xsw_{$side}.trackb) v(xsw_{$side}.discharge)
end

*-------------------------------------------------------------------------------
* Sine record
*-------------------------------------------------------------------------------

tran 0.5n 13.06u 0 5n
set sine_plot = "$curplot"
let last = time[length(time) - 1]
if last < 13.05u
  echo "switch_sfdr: sine record stopped at $&last s"
  quit 1
end
let supply_error = abs(v(vdd)[0] - v(vss)[0] - @vvdd[dc])
if supply_error > 10m
  echo "switch_sfdr: false operating point, supply off by $&supply_error V"
  quit 1
end

* held samples, frames 2 to 65
let held_all = v(top_p) - v(top_n)
linearize held_all
let held = vector(64)
let k = 0
while k < 64
  let index = 100 + 400 * (k + 2)
  let held[k] = held_all[index]
  let k = k + 1
end
set record = "$curplot"
setplot new
let sample = vector(64)
let held = {$record}.held
setscale sample
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata switch_sfdr_samples.txt held

*-------------------------------------------------------------------------------
* Full-scale steps
*-------------------------------------------------------------------------------

* side p at +0.6, +0.6, -0.6 and +0.6 V in frames 0 to 3
* The input multiplexer switches half way between two tracking phases, with a
* 1 ns edge, so the new level has settled when track rises.
alter @vsine_p[sin] = [ 0 0 1meg ]
alter @vsine_n[sin] = [ 0 0 1meg ]
alter @vstep_p[pwl] = [ 0  0.6 300n  0.6 301n -0.6 500n -0.6 501n  0.6 ]
alter @vstep_n[pwl] = [ 0 -0.6 300n -0.6 301n  0.6 500n  0.6 501n -0.6 ]
tran 0.5n 700n 0 1n
set step_plot = "$curplot"
let last = time[length(time) - 1]
if last < 699n
  echo "switch_sfdr: step run stopped at $&last s"
  quit 1
end
let supply_error = abs(v(vdd)[0] - v(vss)[0] - @vvdd[dc])
if supply_error > 10m
  echo "switch_sfdr: false operating point, supply off by $&supply_error V"
  quit 1
end

* frame 3 follows a full-scale step on both sides, frame 1 a settled level
let held_step = v(top_p) - v(top_n)
linearize held_step
let step_settling_lsb = abs(held_step[1300] - held_step[500]) / 2.34375m
set step_plot_linear = "$curplot"
setplot $step_plot

*-------------------------------------------------------------------------------
* Device stress, both switches, both runs
*-------------------------------------------------------------------------------
* One entry for each device of bootstrap_switch, in its order.

foreach run $sine_plot $step_plot
  setplot $run
  let vgs = 0
  let vgd = 0
  let vds = 0
  foreach side p n
    let ground    = v(vss)
    let supply    = v(vdd) - ground
    let track     = v(track) - ground
    let vin       = v(in_$side) - ground
    let vout      = v(top_$side) - ground
    let gate      = v(xsw_{$side}.gate) - ground
    let top       = v(xsw_{$side}.boot_top) - ground
    let bottom    = v(xsw_{$side}.boot_bottom) - ground
    let z         = v(xsw_{$side}.z) - ground
    let trackb    = v(xsw_{$side}.trackb) - ground
    let discharge = v(xsw_{$side}.discharge) - ground

    * xpi
    let vgs = vmax(vgs, abs(track - supply))
    let vgd = vmax(vgd, abs(track - trackb))
    let vds = vmax(vds, abs(trackb - supply))
    * xni
    let vgs = vmax(vgs, abs(track))
    let vgd = vmax(vgd, abs(track - trackb))
    let vds = vmax(vds, abs(trackb))
    * xtbc
    let vgs = vmax(vgs, abs(trackb))
    * xct
    let vgs = vmax(vgs, abs(gate - supply))
    let vgd = vmax(vgd, abs(gate - top))
    let vds = vmax(vds, abs(top - supply))
    * xcbn
    let vgs = vmax(vgs, abs(trackb))
    let vgd = vmax(vgd, abs(trackb - bottom))
    let vds = vmax(vds, abs(bottom))
    * xsw
    let vgs = vmax(vgs, abs(z - top))
    let vgd = vmax(vgd, abs(z - gate))
    let vds = vmax(vds, abs(gate - top))
    * xin
    let vgs = vmax(vgs, abs(gate - bottom))
    let vgd = vmax(vgd, abs(gate - vin))
    let vds = vmax(vds, abs(vin - bottom))
    * xzp
    let vgs = vmax(vgs, abs(track - supply))
    let vgd = vmax(vgd, abs(track - z))
    let vds = vmax(vds, abs(z - supply))
    * xzn
    let vgs = vmax(vgs, abs(track - bottom))
    let vgd = vmax(vgd, abs(track - z))
    let vds = vmax(vds, abs(z - bottom))
    * xzg
    let vgs = vmax(vgs, abs(gate - bottom))
    let vgd = vmax(vgd, abs(gate - z))
    let vds = vmax(vds, abs(z - bottom))
    * xzt
    let vgs = vmax(vgs, abs(gate - top))
    let vgd = vmax(vgd, abs(gate - z))
    let vds = vmax(vds, abs(z - top))
    * xcascode
    let vgs = vmax(vgs, abs(supply - discharge))
    let vgd = vmax(vgd, abs(supply - gate))
    let vds = vmax(vds, abs(gate - discharge))
    * xdischarge
    let vgs = vmax(vgs, abs(supply - track))
    let vgd = vmax(vgd, abs(supply - discharge))
    let vds = vmax(vds, abs(discharge - track))
    * xmain
    let vgs = vmax(vgs, abs(gate - vin))
    let vgd = vmax(vgd, abs(gate - vout))
    let vds = vmax(vds, abs(vout - vin))
  end
  let vgs_max = vecmax(vgs)
  let vgd_max = vecmax(vgd)
  let vds_max = vecmax(vds)
  let stress_max = vmax(vgs_max, vmax(vgd_max, vds_max))
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------

let vgs_max_v         = vmax({$sine_plot}.vgs_max, {$step_plot}.vgs_max)
let vgd_max_v         = vmax({$sine_plot}.vgd_max, {$step_plot}.vgd_max)
let vds_max_v         = vmax({$sine_plot}.vds_max, {$step_plot}.vds_max)
let stress_max_v      = vmax({$sine_plot}.stress_max, {$step_plot}.stress_max)
let step_stress_max_v = {$step_plot}.stress_max
let step_settling_lsb = {$step_plot_linear}.step_settling_lsb
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
echo "stress_max_v = $&stress_max_v"
echo "step_stress_max_v = $&step_stress_max_v"
echo "step_settling_lsb = $&step_settling_lsb"
.endc
.end
