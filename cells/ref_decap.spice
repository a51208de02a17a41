*-------------------------------------------------------------------------------
* ref_decap.spice                   MOS decoupling of the reference, 1 nF
*-------------------------------------------------------------------------------
.subckt ref_decap vref vss

* NMOS gate capacitors in inversion, 0.13 mm2 in all
* L = 8 um keeps a device's channel time constant near 0.3 ns at ss_cold, well
* below the ring of the bond-wire feed. ngspice models no channel ESR.
xa  vss  vref    vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=325   ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.2 nF direct, split beside the two channels' bit drivers
xb  vss  damped  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=1299  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.8 nF behind the damping resistor

* damping of the feed
* The 1 nH feed and 1 nF ring near 160 MHz with a characteristic impedance of
* 1 Ohm, which the 0.5 Ohm feed alone damps only to a ratio of 0.25, so a
* 4.65 pC event still rings at the other channel's decision 5.5 ns later. Four
* fifths of the capacitance behind 2 Ohm damp the ring within about 5 ns, while
* the direct fifth supplies each bit driver's edge.
rdamp  vref  damped  sky130_fd_pr__res_generic_m1  w=2  l=32  $ 16 squares of metal1, 2 Ohm

.ends ref_decap
