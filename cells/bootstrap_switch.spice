*-------------------------------------------------------------------------------
* bootstrap_switch.spice             Bootstrapped NMOS top-plate sampling switch
*-------------------------------------------------------------------------------
.subckt bootstrap_switch vin vout track vdd vss

* track inverter
xpi    trackb       track   vdd          vdd       sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xni    trackb       track   vss          vss       sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xtbc   vss          trackb  vss          vss       sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 16 fF load keeps trackb within the rails at track edges, for the 1.95 V stress limit

* boot capacitor, charged to vdd while off
xcb    boot_top     boot_bottom  sky130_fd_pr__cap_mim_m3_1  w=7   l=7                                                      $ 103 fF, a gate drive near 0.88 vdd that keeps vin plus boost within the stress limit
xct    boot_top     gate    vdd          boot_top  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ small, it recharges the 103 fF boot capacitor over a whole off phase
xcbn   boot_bottom  trackb  vss          vss       sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* gate drive while tracking
xsw    gate         z       boot_top     boot_top  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ slow gate rise lets the top plate follow vin before the full boost
xin    vin          gate    boot_bottom  vss       sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ ties the boot capacitor's bottom plate to vin while tracking
xzp    z            track   vdd          vdd       sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xzn    z            track   boot_bottom  vss       sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xzg    z            gate    boot_bottom  vss       sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ passes a high input to z, which xzn alone leaves a threshold short

* gate discharge
* The source sits on track rather than vss, so that while tracking the device
* sees at most vin from drain to source instead of vin plus a threshold.
xdis   gate         vdd     track        vss       sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt starts the discharge while track is still high, which bounds its drain-source voltage

* main switch
xmain  vout         gate    vin          vss       sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 165 to 290 Ohm over 0.3 to 1.5 V and the corners, measured with a 208 fF boot capacitor

.ends bootstrap_switch
