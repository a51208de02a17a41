*-------------------------------------------------------------------------------
* switch_stress.spice                Full-scale steps and device stress
*-------------------------------------------------------------------------------
* The steps inside a window read up to 13 mV low at the deck's own tolerances,
* so the step run takes the tighter ones of the SFDR record.

.control
option reltol=3e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15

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
