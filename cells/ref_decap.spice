*-------------------------------------------------------------------------------
* ref_decap.spice                   MOS decoupling of the reference, 1 nF
*-------------------------------------------------------------------------------
.subckt ref_decap vref vss

* NMOS gate capacitors in inversion, 0.13 mm2 in all
* One half is placed beside each channel's bit drivers, so the MSB charge comes
* from the nearer half. L = 8 um keeps the channel's distributed resistance near
* 0.2 Ohm for each half and its time constant near 0.3 ns at ss_cold, well below
* the 4 ns decay of the bond-wire feed. ngspice models no channel ESR.
xa  vss  vref  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=812  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.5 nF, one half
xb  vss  vref  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=8  m=812  ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 0.5 nF, one half

.ends ref_decap
