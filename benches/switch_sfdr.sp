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

* ladder and tree seen from a fine port
.param rstring = 15k
.param rtree   = 2k

*-------------------------------------------------------------------------------
* Sources
*-------------------------------------------------------------------------------

* supplies through the bond-wire feed
vvdd    vdd_pad   0         {vdd}
rvdd    vdd_pad   vdd_wire  0.5
lvdd    vdd_wire  vdd       1n
vvref   vref_pad  0         {vref}
rvref   vref_pad  vref_wire 0.5
lvref   vref_wire vref      1n

* antiphase full-scale input, 200 Ohm and 1 pF per side
vsrc_p  src_p     0         sin({vcm} {amp}  {fin})
rsrc_p  src_p     in_p      200
csrc_p  in_p      0         1p
vsrc_n  src_n     0         sin({vcm} {-amp} {fin})
rsrc_n  src_n     in_n      200
csrc_n  in_n      0         1p

* track, high for two clock cycles of each frame
vtrack  track_src 0         pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tframe})
xtrack  track_src 0 0 vdd vdd track  sky130_fd_sc_hd__buf_4

* tracking code, 511 on side p and 512 on side n
xbit_p4 0         0 0 vdd vdd b4_p   sky130_fd_sc_hd__inv_2
xbit_p3 vdd       0 0 vdd vdd b3_p   sky130_fd_sc_hd__inv_2
xbit_p2 vdd       0 0 vdd vdd b2_p   sky130_fd_sc_hd__inv_2
xbit_p1 vdd       0 0 vdd vdd b1_p   sky130_fd_sc_hd__inv_2
xbit_p0 vdd       0 0 vdd vdd b0_p   sky130_fd_sc_hd__inv_2
xbit_n4 vdd       0 0 vdd vdd b4_n   sky130_fd_sc_hd__inv_2
xbit_n3 0         0 0 vdd vdd b3_n   sky130_fd_sc_hd__inv_2
xbit_n2 0         0 0 vdd vdd b2_n   sky130_fd_sc_hd__inv_2
xbit_n1 0         0 0 vdd vdd b1_n   sky130_fd_sc_hd__inv_2
xbit_n0 0         0 0 vdd vdd b0_n   sky130_fd_sc_hd__inv_2

* fine ports on t31 (side p) and t0 (side n)
rtop31  vref      tap31     {rstring / 32}
rbot31  tap31     0         {rstring * 31 / 32}
rtree_p tap31     fine_p    {rtree}
rtree_n 0         fine_n    {rtree + rstring / 64}

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------

xsw_p   in_p  top_p  track  vdd  0  bootstrap_switch
xsw_n   in_n  top_n  track  vdd  0  bootstrap_switch

xdac_p  top_p  b4_p b3_p b2_p b1_p b0_p  fine_p  vref  vdd  0  cdac
xdac_n  top_n  b4_n b3_n b2_n b1_n b0_n  fine_n  vref  vdd  0  cdac

ccmp_p  top_p  0  10f    $ comparator input, estimate
ccmp_n  top_n  0  10f    $ comparator input, estimate

xref_decap  vref  0  ref_decap
xvdd_decap  vdd   0  vdd_decap

* top plates start at the common mode, as after an earlier sample
.ic v(top_p)={vcm} v(top_n)={vcm}

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* The held difference is read 6.5 ns after track falls, at 50 ns + k * 200 ns,
* which lies on the 0.5 ns grid of the linearized record. Two frames settle the
* boot capacitors first. Stress is taken over the whole run.

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------

.control
define vmax(a, b) (a + b + abs(a - b)) / 2

save v(top_p) v(top_n) v(in_p) v(in_n) v(track) v(vdd)
foreach side p n
  save v(xsw_{$side}.gate) v(xsw_{$side}.boot_top) v(xsw_{$side}.boot_bottom)
  save v(xsw_{$side}.z) v(xsw_{$side}.trackb)
end

tran 0.5n 13.06u

* device stress, both switches
let vgs = 0
let vgd = 0
let vds = 0
foreach side p n
  let vin    = v(in_$side)
  let vout   = v(top_$side)
  let gate   = v(xsw_{$side}.gate)
  let top    = v(xsw_{$side}.boot_top)
  let bottom = v(xsw_{$side}.boot_bottom)
  let z      = v(xsw_{$side}.z)
  let trackb = v(xsw_{$side}.trackb)
  let track  = v(track)
  let supply = v(vdd)

  * xpi
  let vgs = vmax(vgs, vecmax(abs(track - supply)))
  let vgd = vmax(vgd, vecmax(abs(track - trackb)))
  let vds = vmax(vds, vecmax(abs(trackb - supply)))
  * xni
  let vgs = vmax(vgs, vecmax(abs(track)))
  let vds = vmax(vds, vecmax(abs(trackb)))
  * xct
  let vgs = vmax(vgs, vecmax(abs(gate - supply)))
  let vgd = vmax(vgd, vecmax(abs(gate - top)))
  let vds = vmax(vds, vecmax(abs(top - supply)))
  * xcbn
  let vgs = vmax(vgs, vecmax(abs(trackb)))
  let vgd = vmax(vgd, vecmax(abs(trackb - bottom)))
  let vds = vmax(vds, vecmax(abs(bottom)))
  * xsw
  let vgs = vmax(vgs, vecmax(abs(z - top)))
  let vgd = vmax(vgd, vecmax(abs(z - gate)))
  let vds = vmax(vds, vecmax(abs(gate - top)))
  * xin
  let vgs = vmax(vgs, vecmax(abs(gate - bottom)))
  let vgd = vmax(vgd, vecmax(abs(gate - vin)))
  let vds = vmax(vds, vecmax(abs(vin - bottom)))
  * xzp
  let vgd = vmax(vgd, vecmax(abs(track - z)))
  let vds = vmax(vds, vecmax(abs(z - supply)))
  * xzn
  let vgs = vmax(vgs, vecmax(abs(track - bottom)))
  let vds = vmax(vds, vecmax(abs(z - bottom)))
  * xzg
  let vgd = vmax(vgd, vecmax(abs(gate - z)))
  * xdis
  let vgs = vmax(vgs, vecmax(abs(supply - track)))
  let vgd = vmax(vgd, vecmax(abs(supply - gate)))
  let vds = vmax(vds, vecmax(abs(gate - track)))
  * xmain
  let vgs = vmax(vgs, vecmax(abs(gate - vin)))
  let vgd = vmax(vgd, vecmax(abs(gate - vout)))
  let vds = vmax(vds, vecmax(abs(vout - vin)))
end
echo "vgs_max_v = $&vgs"
echo "vgd_max_v = $&vgd"
echo "vds_max_v = $&vds"
let stress = vmax(vgs, vmax(vgd, vds))
echo "stress_max_v = $&stress"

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
.endc
.end
