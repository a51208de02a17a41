*-------------------------------------------------------------------------------
* channel.spice                      One SAR channel, both sides
*-------------------------------------------------------------------------------
.subckt channel vinp vinn clk track compare_enable c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ decision trim4 trim3 trim2 trim1 trim0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vref vdd vss

* sampling switches
xswitch_p  vinp  top_p  track_buf  vdd  vss  bootstrap_switch
xswitch_n  vinn  top_n  track_buf  vdd  vss  bootstrap_switch

* capacitor arrays
* Side n follows the code and side p its complement. A driver input low puts
* its bottom plate at vref, so side n takes inverted bits and side p buffered.
xcdac_p  top_p  bp4 bp3 bp2 bp1 bp0  fine_p  vref  vdd  vss  cdac
xcdac_n  top_n  bn4 bn3 bn2 bn1 bn0  fine_n  vref  vdd  vss  cdac

* fine trees, side p selects tap 31 - c[4:0]
xtree_p  vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sp4 sp3 sp2 sp1 sp0  fine_p  vdd  vss  tap_tree
xtree_n  vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sn4 sn3 sn2 sn1 sn0  fine_n  vdd  vss  tap_tree

* comparator and its clock gate
xgate       clk  compare_enable  vss  vss  vdd  vdd  clk_compare  sky130_fd_sc_hd__dlclkp_2
xcomparator top_p  top_n  clk_compare  decision  decision_n  trim4 trim3 trim2 trim1 trim0  vdd  vss  comparator
xload_n     decision_n  vss  vss  vdd  vdd  decision_n_unused  sky130_fd_sc_hd__inv_1  $ mirrors the logic's load on decision

* interface cells from the logic
* The b cells drive the array driver gates, about 0.1 pF on the MSB. The s
* cells drive the trees' own select inverters, about 25 fF, and are _2 as
* well, since the jump between taps 0 and 31 at ss needs their faster edge.
xtrack  track  vss  vss  vdd  vdd  track_buf  sky130_fd_sc_hd__buf_2  $ drives both switches
xbn0    c5  vss  vss  vdd  vdd  bn0  sky130_fd_sc_hd__inv_2
xbn1    c6  vss  vss  vdd  vdd  bn1  sky130_fd_sc_hd__inv_2
xbn2    c7  vss  vss  vdd  vdd  bn2  sky130_fd_sc_hd__inv_2
xbn3    c8  vss  vss  vdd  vdd  bn3  sky130_fd_sc_hd__inv_2
xbn4    c9  vss  vss  vdd  vdd  bn4  sky130_fd_sc_hd__inv_2
xbp0    c5  vss  vss  vdd  vdd  bp0  sky130_fd_sc_hd__buf_2
xbp1    c6  vss  vss  vdd  vdd  bp1  sky130_fd_sc_hd__buf_2
xbp2    c7  vss  vss  vdd  vdd  bp2  sky130_fd_sc_hd__buf_2
xbp3    c8  vss  vss  vdd  vdd  bp3  sky130_fd_sc_hd__buf_2
xbp4    c9  vss  vss  vdd  vdd  bp4  sky130_fd_sc_hd__buf_2
xsn0    c0  vss  vss  vdd  vdd  sn0  sky130_fd_sc_hd__buf_2
xsn1    c1  vss  vss  vdd  vdd  sn1  sky130_fd_sc_hd__buf_2
xsn2    c2  vss  vss  vdd  vdd  sn2  sky130_fd_sc_hd__buf_2
xsn3    c3  vss  vss  vdd  vdd  sn3  sky130_fd_sc_hd__buf_2
xsn4    c4  vss  vss  vdd  vdd  sn4  sky130_fd_sc_hd__buf_2
xsp0    c0  vss  vss  vdd  vdd  sp0  sky130_fd_sc_hd__inv_2
xsp1    c1  vss  vss  vdd  vdd  sp1  sky130_fd_sc_hd__inv_2
xsp2    c2  vss  vss  vdd  vdd  sp2  sky130_fd_sc_hd__inv_2
xsp3    c3  vss  vss  vdd  vdd  sp3  sky130_fd_sc_hd__inv_2
xsp4    c4  vss  vss  vdd  vdd  sp4  sky130_fd_sc_hd__inv_2

* wiring
cwire_track  track_buf    vss  20f  $ wire estimate, dropped after layout
cwire_clock  clk_compare  vss  10f  $ wire estimate, dropped after layout
cwire_out    decision     vss  10f  $ wire estimate to the logic, dropped after layout
.ends channel
