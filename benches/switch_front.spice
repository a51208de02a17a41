*-------------------------------------------------------------------------------
* switch_front.spice                 Sampling switch bench circuit and solver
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
xsp4      vss  vss vss vdd vdd  sp4  sky130_fd_sc_hd__inv_2
xsp3      vss  vss vss vdd vdd  sp3  sky130_fd_sc_hd__inv_2
xsp2      vss  vss vss vdd vdd  sp2  sky130_fd_sc_hd__inv_2
xsp1      vss  vss vss vdd vdd  sp1  sky130_fd_sc_hd__inv_2
xsp0      vss  vss vss vdd vdd  sp0  sky130_fd_sc_hd__inv_2
xsn4      vss  vss vss vdd vdd  sn4  sky130_fd_sc_hd__buf_2
xsn3      vss  vss vss vdd vdd  sn3  sky130_fd_sc_hd__buf_2
xsn2      vss  vss vss vdd vdd  sn2  sky130_fd_sc_hd__buf_2
xsn1      vss  vss vss vdd vdd  sn1  sky130_fd_sc_hd__buf_2
xsn0      vss  vss vss vdd vdd  sn0  sky130_fd_sc_hd__buf_2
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
* The sparse solver is kept, because KLU stopped on a time step too small at
* the switch's turn-on with the track buffer's extracted capacitance in place.
.option method=gear bypass=0 reltol=1e-4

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
* Probes
*-------------------------------------------------------------------------------

.control
define vmax(a, b) (a + b + abs(a - b)) / 2

save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(vdd) v(vss)
foreach side p n
  save v(xsw_{$side}.gate) v(xsw_{$side}.boot_top) v(xsw_{$side}.boot_bottom)
  save v(xsw_{$side}.z) v(xsw_{$side}.trackb) v(xsw_{$side}.discharge)
end
.endc
