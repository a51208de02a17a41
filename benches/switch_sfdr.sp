lofsartwin switch_sfdr
*-------------------------------------------------------------------------------
* switch_sfdr.sp                     Sampling switch SFDR and device stress
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------

* 3 cycles in 16 samples at 5 MS/s
.param fin    = 937.5k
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
* The SFDR records run first. The step run zeroes the sine and steps vstep
* between full scale of one sign and the other.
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
* and overstated the stress by up to 50 mV against a run with trtol = 1.
* The tolerance sets the bench's own floor. At the default reltol, with bypass
* on, the held samples carried an error that read as a third harmonic at
* -98 dBc, so reltol is tightened and bypass is left off. The SFDR records
* below measure what remains in every run.
.option klu method=gear bypass=0 reltol=1e-4

* The operating point once settled on a false state with every inverter near
* mid supply (vdd at 1.59 V and 0.24 A at ff, -40 C and 1.71 V, 1.75 V and
* 0.27 A at 1.89 V, with bypass on), so the supplies, track and the driven
* controls are set.
.nodeset v(vdd)={vdd} v(vss)=0 v(vref)={vref} v(track)=0
+        v(xsw_p.trackb)={vdd} v(xsw_n.trackb)={vdd}
+        v(bp4)={vdd} v(bp3)=0 v(bp2)=0 v(bp1)=0 v(bp0)=0
+        v(bn4)=0 v(bn3)={vdd} v(bn2)={vdd} v(bn1)={vdd} v(bn0)={vdd}
+        v(sp4)={vdd} v(sp3)={vdd} v(sp2)={vdd} v(sp1)={vdd} v(sp0)={vdd}
+        v(sn4)=0 v(sn3)=0 v(sn2)=0 v(sn1)=0 v(sn0)=0 v(clk_compare)=0

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* Each SFDR record holds frames 0 to 17, and its held difference is read
* 6.5 ns after track falls, at 50 ns + k * 200 ns on the 0.5 ns grid. Two
* frames charge the boot capacitors first. The step run takes six frames at
* alternate full-scale levels. Frames 2 and 3 each meet a full-scale step
* between windows with the previous sample still on the top plates. Frames 4
* and 5 take steps at the start and in the middle of the window, as the other
* channel's step between its samples would, so each switch sees a rising and
* a falling input at both places while it tracks. The stress sine record
* holds frames 0 to 65 and puts each track edge at another phase of the sine.

.control
define vmax(a, b) (a + b + abs(a - b)) / 2

save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(vdd) v(vss)
foreach side p n
  save v(xsw_{$side}.gate) v(xsw_{$side}.boot_top) v(xsw_{$side}.boot_bottom)
  save v(xsw_{$side}.z) v(xsw_{$side}.trackb) v(xsw_{$side}.discharge)
end

*-------------------------------------------------------------------------------
* SFDR records
*-------------------------------------------------------------------------------
* 16 samples of 3 cycles, once at the deck's tolerances and once at tighter
* ones that leave about a tenth of its error. The SFDR comes from the tighter
* record, and the difference between the two is its floor. The tighter
* tolerances hold for the step run too, because at the deck's own its steps
* inside a window read up to 13 mV low.

set record_names = ( bench tight )
set record_plots = ( )
foreach pass 1 2
  set setting = $record_names[$pass]
  if $pass eq 2
    option reltol=3e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15
  end
  tran 0.5n 3.66u 0 1n
  let last = time[length(time) - 1]
  if last < 3.65u
    echo "switch_sfdr: $setting SFDR record stopped at $&last s"
    quit 1
  end
  let supply_error = abs(v(vdd)[0] - v(vss)[0] - @vvdd[dc])
  if supply_error > 10m
    echo "switch_sfdr: false operating point in the $setting SFDR record, supply off by $&supply_error V"
    quit 1
  end

  * held samples, frames 2 to 17
  let held_all = v(top_p) - v(top_n)
  linearize held_all
  let held = vector(16)
  let k = 0
  while k < 16
    let index = 100 + 400 * (k + 2)
    let held[k] = held_all[index]
    let k = k + 1
  end
  set record_plots = ( $record_plots $curplot )
end
setplot new
let sample = vector(16)
let held = {$record_plots[1]}.held
let held_tight = {$record_plots[2]}.held
setscale sample
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata switch_sfdr_samples.txt held held_tight

*-------------------------------------------------------------------------------
* Full-scale steps
*-------------------------------------------------------------------------------

* side p levels, side n the mirror, track high from 10 to 43.5 ns of a frame
*
*   Edge       Side p            Place
*   300 ns     +0.6 to -0.6 V    between windows 1 and 2
*   500 ns     -0.6 to +0.6 V    between windows 2 and 3
*   810 ns     +0.6 to -0.6 V    start of window 4
*   826 ns     -0.6 to +0.6 V    middle of window 4
*   900 ns     +0.6 to -0.6 V    between windows 4 and 5
*   1010 ns    -0.6 to +0.6 V    start of window 5
*   1026 ns    +0.6 to -0.6 V    middle of window 5
*
* Every edge takes 1 ns at the source, taken as a full-scale change of the
* input multiplexer, and the 200 Ohm and 1 pF per side slow it further. Edges
* of 0.2 ns inside the window raised the gate's lead over the input from
* 1.841 V to 1.865 V at ff_hot. The input starts at the common mode and
* reaches full scale 5 ns before the first window, because an operating point
* with the input at full scale settled on a false state at ff, -40 C and
* 1.89 V.
alter @vsine_p[sin] = [ 0 0 1meg ]
alter @vsine_n[sin] = [ 0 0 1meg ]
alter @vstep_p[pwl] = [ 0  0  5n  0.6  300n  0.6  301n -0.6  500n -0.6  501n  0.6
+                       810n  0.6  811n -0.6  826n -0.6  827n  0.6  900n  0.6  901n -0.6
+                       1010n -0.6 1011n  0.6 1026n  0.6 1027n -0.6 ]
alter @vstep_n[pwl] = [ 0  0  5n -0.6  300n -0.6  301n  0.6  500n  0.6  501n -0.6
+                       810n -0.6  811n  0.6  826n  0.6  827n -0.6  900n -0.6  901n  0.6
+                       1010n  0.6 1011n -0.6 1026n -0.6 1027n  0.6 ]
tran 0.5n 1060n 0 1n
set step_plot = "$curplot"
let last = time[length(time) - 1]
if last < 1059n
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

*-------------------------------------------------------------------------------
* Sine record
*-------------------------------------------------------------------------------
* 13 cycles in 64 samples, for the stress alone. It runs at the default
* tolerances, which leave its stress within 3 mV of a run at reltol = 1e-5.

option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14
alter @vsine_p[sin] = [ 0  0.6 1.015625meg ]
alter @vsine_n[sin] = [ 0 -0.6 1.015625meg ]
alter @vstep_p[pwl] = [ 0 0 1u 0 ]
alter @vstep_n[pwl] = [ 0 0 1u 0 ]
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
setplot $step_plot

*-------------------------------------------------------------------------------
* Device stress, both switches, both runs
*-------------------------------------------------------------------------------
* Each part of the record prints its worst device, terminal pair and time, and
* the figures take the worst over all parts. The step run's parts run from one
* edge to the next.

set part_plot  = ( $sine_plot $step_plot $step_plot $step_plot $step_plot
+                  $step_plot $step_plot $step_plot $step_plot )
set part_start = ( 0  0     300n  500n  810n  826n  900n  1010n 1026n )
set part_end   = ( 1  300n  500n  810n  826n  900n  1010n 1026n 1     )
set part_name  = ( "sine record" "step run before its first edge"
+                  "300 ns edge between windows, p falling"
+                  "500 ns edge between windows, p rising"
+                  "810 ns edge at the start of window 4, p falling"
+                  "826 ns edge in the middle of window 4, p rising"
+                  "900 ns edge between windows, p falling"
+                  "1010 ns edge at the start of window 5, p rising"
+                  "1026 ns edge in the middle of window 5, p falling" )

* bootstrap_switch devices in order, xcb aside
set devices    = ( xpi xni xtbc xct xcbn xsw xin xzp xzn xzg xzt xcascode xdischarge xmain )
set terms      = ( gs gd ds )
set term_words = ( gate-source gate-drain drain-source )

setplot new
set result_plot = "$curplot"
let vgs_max_v         = 0
let vgd_max_v         = 0
let vds_max_v         = 0
let stress_max_v      = 0
let step_stress_max_v = 0
set worst_where       = "nowhere"

foreach part 1 2 3 4 5 6 7 8 9
  setplot $part_plot[$part]
  let inside = (time ge $part_start[$part]) * (time lt $part_end[$part])
  let part_worst = 0
  let part_time  = 0
  set part_where = "nowhere"
  let part_boost = 0

  * A vector named track would replace the node's own, v(track), and spoil the
  * next side and part, so the track signal goes by track_level.
  foreach side p n
    let ground      = v(vss)
    let supply      = (v(vdd) - ground) * inside
    let track_level = (v(track) - ground) * inside
    let vin         = (v(in_$side) - ground) * inside
    let vout        = (v(top_$side) - ground) * inside
    let gate        = (v(xsw_{$side}.gate) - ground) * inside
    let top         = (v(xsw_{$side}.boot_top) - ground) * inside
    let bottom      = (v(xsw_{$side}.boot_bottom) - ground) * inside
    let z           = (v(xsw_{$side}.z) - ground) * inside
    let trackb      = (v(xsw_{$side}.trackb) - ground) * inside
    let discharge   = (v(xsw_{$side}.discharge) - ground) * inside

    * xpi
    let xpi_gs        = abs(track_level - supply)
    let xpi_gd        = abs(track_level - trackb)
    let xpi_ds        = abs(trackb - supply)
    * xni
    let xni_gs        = abs(track_level)
    let xni_gd        = abs(track_level - trackb)
    let xni_ds        = abs(trackb)
    * xtbc
    let xtbc_gs       = abs(trackb)
    let xtbc_gd       = abs(trackb)
    let xtbc_ds       = 0 * trackb
    * xct
    let xct_gs        = abs(gate - supply)
    let xct_gd        = abs(gate - top)
    let xct_ds        = abs(top - supply)
    * xcbn
    let xcbn_gs       = abs(trackb)
    let xcbn_gd       = abs(trackb - bottom)
    let xcbn_ds       = abs(bottom)
    * xsw
    let xsw_gs        = abs(z - top)
    let xsw_gd        = abs(z - gate)
    let xsw_ds        = abs(gate - top)
    * xin
    let xin_gs        = abs(gate - bottom)
    let xin_gd        = abs(gate - vin)
    let xin_ds        = abs(vin - bottom)
    * xzp
    let xzp_gs        = abs(track_level - supply)
    let xzp_gd        = abs(track_level - z)
    let xzp_ds        = abs(z - supply)
    * xzn
    let xzn_gs        = abs(track_level - bottom)
    let xzn_gd        = abs(track_level - z)
    let xzn_ds        = abs(z - bottom)
    * xzg
    let xzg_gs        = abs(gate - bottom)
    let xzg_gd        = abs(gate - z)
    let xzg_ds        = abs(z - bottom)
    * xzt
    let xzt_gs        = abs(gate - top)
    let xzt_gd        = abs(gate - z)
    let xzt_ds        = abs(z - top)
    * xcascode
    let xcascode_gs   = abs(supply - discharge)
    let xcascode_gd   = abs(supply - gate)
    let xcascode_ds   = abs(gate - discharge)
    * xdischarge
    let xdischarge_gs = abs(supply - track_level)
    let xdischarge_gd = abs(supply - discharge)
    let xdischarge_ds = abs(discharge - track_level)
    * xmain
    let xmain_gs      = abs(gate - vin)
    let xmain_gd      = abs(gate - vout)
    let xmain_ds      = abs(vout - vin)

    * worst of this part, and the gate's lead over the input
    let part_boost = vmax(part_boost, vecmax(gate - vin))
    foreach device $devices
      let {$result_plot}.vgs_max_v = vmax({$result_plot}.vgs_max_v, vecmax({$device}_gs))
      let {$result_plot}.vgd_max_v = vmax({$result_plot}.vgd_max_v, vecmax({$device}_gd))
      let {$result_plot}.vds_max_v = vmax({$result_plot}.vds_max_v, vecmax({$device}_ds))
      foreach index 1 2 3
        let peak = vecmax({$device}_{$terms[$index]})
        if peak > part_worst
          let part_worst = peak
          let part_time  = vecmax(time * ({$device}_{$terms[$index]} ge peak))
          set part_where = "xsw_{$side}.$device $term_words[$index]"
        end
      end
    end
  end

  let part_time_ns = part_time * 1e9
  echo "switch_sfdr: $part_name[$part]: $&part_worst V, $part_where at $&part_time_ns ns, gate at most $&part_boost V over the input"
  let previous = {$result_plot}.stress_max_v
  if part_worst > previous
    let {$result_plot}.stress_max_v = part_worst
    set worst_where = "$part_where at $&part_time_ns ns, $part_name[$part]"
  end
  if $part > 1
    let {$result_plot}.step_stress_max_v = vmax({$result_plot}.step_stress_max_v, part_worst)
  end
end

*-------------------------------------------------------------------------------
* Figures
*-------------------------------------------------------------------------------

setplot $result_plot
let step_settling_lsb = {$step_plot_linear}.step_settling_lsb
echo "switch_sfdr: worst stress at $worst_where"
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
echo "stress_max_v = $&stress_max_v"
echo "step_stress_max_v = $&step_stress_max_v"
echo "step_settling_lsb = $&step_settling_lsb"
.endc
.end
