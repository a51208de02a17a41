*-------------------------------------------------------------------------------
* ladder.spice                     Shared 32-segment poly reference string
*-------------------------------------------------------------------------------
.subckt ladder vref vss
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* segments, one instance each for matching
* res_xhigh_po is avoided. In ngspice it drops its temperature coefficient
* and can settle at a false operating point of hundreds of volts.
xr0   vss  t1    vss  sky130_fd_pr__res_high_po_5p73  l=5.3  $ 373 Ohm, 11.9 kOhm in all, 121 uW from 1.2 V
xr1   t1   t2    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr2   t2   t3    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr3   t3   t4    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr4   t4   t5    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr5   t5   t6    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr6   t6   t7    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr7   t7   t8    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr8   t8   t9    vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr9   t9   t10   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr10  t10  t11   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr11  t11  t12   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr12  t12  t13   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr13  t13  t14   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr14  t14  t15   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr15  t15  t16   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr16  t16  t17   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr17  t17  t18   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr18  t18  t19   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr19  t19  t20   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr20  t20  t21   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr21  t21  t22   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr22  t22  t23   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr23  t23  t24   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr24  t24  t25   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr25  t25  t26   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr26  t26  t27   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr27  t27  t28   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr28  t28  t29   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr29  t29  t30   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr30  t30  t31   vss  sky130_fd_pr__res_high_po_5p73  l=5.3
xr31  t31  vref  vss  sky130_fd_pr__res_high_po_5p73  l=5.3

* tap bus to the four trees
cwire1   t1   vss  20f  $ wire estimate, dropped after layout
cwire2   t2   vss  20f  $ wire estimate, dropped after layout
cwire3   t3   vss  20f  $ wire estimate, dropped after layout
cwire4   t4   vss  20f  $ wire estimate, dropped after layout
cwire5   t5   vss  20f  $ wire estimate, dropped after layout
cwire6   t6   vss  20f  $ wire estimate, dropped after layout
cwire7   t7   vss  20f  $ wire estimate, dropped after layout
cwire8   t8   vss  20f  $ wire estimate, dropped after layout
cwire9   t9   vss  20f  $ wire estimate, dropped after layout
cwire10  t10  vss  20f  $ wire estimate, dropped after layout
cwire11  t11  vss  20f  $ wire estimate, dropped after layout
cwire12  t12  vss  20f  $ wire estimate, dropped after layout
cwire13  t13  vss  20f  $ wire estimate, dropped after layout
cwire14  t14  vss  20f  $ wire estimate, dropped after layout
cwire15  t15  vss  20f  $ wire estimate, dropped after layout
cwire16  t16  vss  20f  $ wire estimate, dropped after layout
cwire17  t17  vss  20f  $ wire estimate, dropped after layout
cwire18  t18  vss  20f  $ wire estimate, dropped after layout
cwire19  t19  vss  20f  $ wire estimate, dropped after layout
cwire20  t20  vss  20f  $ wire estimate, dropped after layout
cwire21  t21  vss  20f  $ wire estimate, dropped after layout
cwire22  t22  vss  20f  $ wire estimate, dropped after layout
cwire23  t23  vss  20f  $ wire estimate, dropped after layout
cwire24  t24  vss  20f  $ wire estimate, dropped after layout
cwire25  t25  vss  20f  $ wire estimate, dropped after layout
cwire26  t26  vss  20f  $ wire estimate, dropped after layout
cwire27  t27  vss  20f  $ wire estimate, dropped after layout
cwire28  t28  vss  20f  $ wire estimate, dropped after layout
cwire29  t29  vss  20f  $ wire estimate, dropped after layout
cwire30  t30  vss  20f  $ wire estimate, dropped after layout
cwire31  t31  vss  20f  $ wire estimate, dropped after layout
.ends ladder
