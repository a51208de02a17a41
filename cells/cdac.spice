*-------------------------------------------------------------------------------
* cdac.spice                        Five-bit binary MIM array with vref drivers
*-------------------------------------------------------------------------------
.subckt cdac top b4 b3 b2 b1 b0 fine vref vdd vss

* bit drivers, supplied from vref
* PMOS n-wells sit at vref. At vdd the body effect leaves the PMOS nearly off at ss_cold.
xp4   bot4  b4  vref  vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  m=8  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ 1.2 V of gate drive saturates it at ss_cold, so sized on slew into the 1 pF seen by the MSB
xn4   bot4  b4  vss   vss   sky130_fd_pr__nfet_01v8  w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58  $ settles the falling MSB to 0.1 LSB in 5.5 ns at ss and 125 C, where 2 um left 0.48 LSB
xp3   bot3  b3  vref  vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  m=6  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ slew into 0.75 pF at ss_cold
xn3   bot3  b3  vss   vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15       ad=0.87   as=0.87   pd=6.58   ps=6.58
xp2   bot2  b2  vref  vref  sky130_fd_pr__pfet_01v8  w=5    l=0.15  m=4  ad=1.45   as=1.45   pd=10.58  ps=10.58   $ slew into 0.44 pF at ss_cold
xn2   bot2  b2  vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
xp1   bot1  b1  vref  vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  m=2  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ slew into 0.23 pF at ss_cold
xn1   bot1  b1  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xp0   bot0  b0  vref  vref  sky130_fd_pr__pfet_01v8  w=3    l=0.15  m=2  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ slew into 0.12 pF at ss_cold
xn0   bot0  b0  vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* unit capacitors, 125 fF each, top plate (c0) on the sampled node
* The capm plate is shielded from the substrate by its own metal3 plate, so it
* carries the top node and the metal3 plates take the driver side.

* bit 4, 16 units
xc4_0   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_1   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_2   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_3   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_4   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_5   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_6   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_7   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_8   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_9   top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_10  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_11  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_12  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_13  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_14  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc4_15  top  bot4  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* bit 3, 8 units
xc3_0   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_1   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_2   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_3   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_4   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_5   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_6   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc3_7   top  bot3  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* bit 2, 4 units
xc2_0   top  bot2  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc2_1   top  bot2  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc2_2   top  bot2  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc2_3   top  bot2  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* bit 1, 2 units
xc1_0   top  bot1  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74
xc1_1   top  bot1  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* bit 0, 1 unit
xc0_0   top  bot0  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* fine unit, bottom plate on the tap tree
xcf     top  fine  sky130_fd_pr__cap_mim_m3_1  w=7.74  l=7.74

* wire and plate loads, estimates dropped after layout
cwire_top  top   vss  5f    $ wire estimate, 100 um of metal4 to the switch and comparator
cwire_b4   bot4  vss  32f   $ wire estimate, metal3 plates to substrate and driver wiring
cwire_b3   bot3  vss  16f   $ wire estimate, metal3 plates to substrate and driver wiring
cwire_b2   bot2  vss  8f    $ wire estimate, metal3 plates to substrate and driver wiring
cwire_b1   bot1  vss  4f    $ wire estimate, metal3 plates to substrate and driver wiring
cwire_b0   bot0  vss  2f    $ wire estimate, metal3 plates to substrate and driver wiring
cwire_fine fine  vss  2f    $ wire estimate, metal3 plate to substrate

.ends cdac
