*-------------------------------------------------------------------------------
* bootstrap_switch.spice             Bootstrapped NMOS top-plate sampling switch
*-------------------------------------------------------------------------------
.subckt bootstrap_switch vin vout track vdd vss

* track inverter
* trackb drives xcbn alone. Its slow fall keeps boot_bottom on vss while the
* gate takes its first charge from xcb at turn-on.
xpi         trackb       track   vdd          vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xni         trackb       track   vss          vss       sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xtbc        vss          trackb  vss          vss       sky130_fd_pr__nfet_01v8      w=4     l=3     ad=1.16    as=1.16    pd=8.58   ps=8.58   $ about 100 fF, trackb falls in 1.2 to 1.6 ns and stays within the rails at track edges

* boot capacitor, charged to vdd while off
xcb         boot_top     boot_bottom  sky130_fd_pr__cap_mim_m3_1  w=7  l=7                                                          $ 103 fF against about 25 fF on the gate, a boost near 0.8 vdd
xct         boot_top     gate    vdd          boot_top  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ small, it recharges xcb over a whole off phase
xcbn        boot_bottom  trackb  vss          vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ holds boot_bottom at vss against the gate's charge at turn-on

* gate drive while tracking
* The gate follows boot_top closely, which keeps xct off, and the boost ramps
* up with boot_bottom through the weak xin. The top plate time constant is
* about 2 ns, so it follows vin before the full boost arrives.
xsw         gate         z       boot_top     boot_top  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
xin         vin          gate    boot_bottom  vss       sky130_fd_pr__nfet_01v8      w=0.42  l=4     ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ boot_bottom reaches vin in 10 to 17 ns, and xmain stays below 1.6 V gate to drain on a full-scale step
xzp         z            track   vdd          vdd       sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xzn         z            track   boot_bottom  vss       sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58
xzg         z            gate    boot_bottom  vss       sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58   $ passes a high input to z, which xzn alone leaves a threshold short
xzt         z            gate    boot_top     boot_top  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ turns xsw off as the gate falls, weak so that xzn wins at turn-on

* gate discharge, a stacked pair
* xcascode is a native device. It follows the discharge node down as soon as
* xdischarge conducts, so it never holds more than vin plus the boost minus
* vdd. A 1.8 V device there only turns on once track has fallen by its own
* threshold, with the gate still fully boosted.
xcascode    gate         vdd     discharge    vss       sky130_fd_pr__nfet_03v3_nvt  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ native, at its 0.5 um minimum length
xdischarge  discharge    vdd     track        vss       sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ off while tracking, and the gate falls in about 0.4 ns

* main switch
xmain       vout         gate    vin          vss       sky130_fd_pr__nfet_01v8      w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ 163 to 322 Ohm over 0.3 to 1.5 V and the corners, with the 103 fF boot capacitor

* wiring
cwire_gate       gate         vss  3f  $ wire estimate, dropped after layout
cwire_top        boot_top     vss  3f  $ wire estimate, dropped after layout
cwire_bottom     boot_bottom  vss  4f  $ wire estimate with the metal3 plate, dropped after layout
cwire_z          z            vss  1f  $ wire estimate, dropped after layout
cwire_discharge  discharge    vss  1f  $ wire estimate, dropped after layout

.ends bootstrap_switch
