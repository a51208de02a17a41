*-------------------------------------------------------------------------------
* vdd_decap.spice                   MOS decoupling of the supply, 200 pF
*-------------------------------------------------------------------------------
.subckt vdd_decap vdd vss

* NMOS gate capacitors in inversion, 0.025 mm2 in all
* One half is placed beside the logic and one beside the switches and
* comparators. L = 8 um keeps the channel time constant near 0.3 ns, so the
* capacitance is there for the clock-edge current. ngspice models no channel ESR.
xa  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=158  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 100 pF, one half
xb  vss  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=158  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 100 pF, one half

.ends vdd_decap
