*-------------------------------------------------------------------------------
* tap_tree.spice                     One-of-32 transmission-gate tap selector
*-------------------------------------------------------------------------------
.subckt tap_tree
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ s4 s3 s2 s1 s0 out vdd vss

* select buffers, complement then true, sized to the gate load of their level
xni0    s0b   s0   vss   vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ level 0 gates load each select line with about 0.6 pF
xpi0    s0b   s0   vdd   vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
xnt0    s0t   s0b  vss   vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xpt0    s0t   s0b  vdd   vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58
xni1    s1b   s1   vss   vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpi1    s1b   s1   vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnt1    s1t   s1b  vss   vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpt1    s1t   s1b  vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xni2    s2b   s2   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpi2    s2b   s2   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnt2    s2t   s2b  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpt2    s2t   s2b  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xni3    s3b   s3   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpi3    s3b   s3   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnt3    s3t   s3b  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpt3    s3t   s3b  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xni4    s4b   s4   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpi4    s4b   s4   vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnt4    s4t   s4b  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpt4    s4t   s4b  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* level 0, at the taps
xn0_0   n0_0  s0b  t0    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ low Vt, a regular NMOS is off near 0.9 V at ss_cold. Held to 4 um, as level 0 sets most of the select power
xp0_0   n0_0  s0t  t0    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ low Vt, but weak at its 0.35 um minimum length, so 10 um carries the taps above 0.9 V
xn0_1   n0_0  s0t  t1    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_1   n0_0  s0b  t1    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_2   n0_1  s0b  t2    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_2   n0_1  s0t  t2    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_3   n0_1  s0t  t3    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_3   n0_1  s0b  t3    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_4   n0_2  s0b  t4    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_4   n0_2  s0t  t4    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_5   n0_2  s0t  t5    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_5   n0_2  s0b  t5    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_6   n0_3  s0b  t6    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_6   n0_3  s0t  t6    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_7   n0_3  s0t  t7    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_7   n0_3  s0b  t7    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_8   n0_4  s0b  t8    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_8   n0_4  s0t  t8    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_9   n0_4  s0t  t9    vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_9   n0_4  s0b  t9    vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_10  n0_5  s0b  t10   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_10  n0_5  s0t  t10   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_11  n0_5  s0t  t11   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_11  n0_5  s0b  t11   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_12  n0_6  s0b  t12   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_12  n0_6  s0t  t12   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_13  n0_6  s0t  t13   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_13  n0_6  s0b  t13   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_14  n0_7  s0b  t14   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_14  n0_7  s0t  t14   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_15  n0_7  s0t  t15   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_15  n0_7  s0b  t15   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_16  n0_8  s0b  t16   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_16  n0_8  s0t  t16   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_17  n0_8  s0t  t17   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_17  n0_8  s0b  t17   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_18  n0_9  s0b  t18   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_18  n0_9  s0t  t18   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_19  n0_9  s0t  t19   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_19  n0_9  s0b  t19   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_20  n0_10 s0b  t20   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_20  n0_10 s0t  t20   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_21  n0_10 s0t  t21   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_21  n0_10 s0b  t21   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_22  n0_11 s0b  t22   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_22  n0_11 s0t  t22   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_23  n0_11 s0t  t23   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_23  n0_11 s0b  t23   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_24  n0_12 s0b  t24   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_24  n0_12 s0t  t24   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_25  n0_12 s0t  t25   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_25  n0_12 s0b  t25   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_26  n0_13 s0b  t26   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_26  n0_13 s0t  t26   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_27  n0_13 s0t  t27   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_27  n0_13 s0b  t27   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_28  n0_14 s0b  t28   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_28  n0_14 s0t  t28   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_29  n0_14 s0t  t29   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_29  n0_14 s0b  t29   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_30  n0_15 s0b  t30   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_30  n0_15 s0t  t30   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn0_31  n0_15 s0t  t31   vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp0_31  n0_15 s0b  t31   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58

* level 1
xn1_0   n1_0  s1b  n0_0  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 6 um on levels 1 to 3, because 2 um left 0.41 LSB of the 8-tap move to tap 24 at ss_cold
xp1_0   n1_0  s1t  n0_0  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_1   n1_0  s1t  n0_1  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_1   n1_0  s1b  n0_1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_2   n1_1  s1b  n0_2  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_2   n1_1  s1t  n0_2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_3   n1_1  s1t  n0_3  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_3   n1_1  s1b  n0_3  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_4   n1_2  s1b  n0_4  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_4   n1_2  s1t  n0_4  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_5   n1_2  s1t  n0_5  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_5   n1_2  s1b  n0_5  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_6   n1_3  s1b  n0_6  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_6   n1_3  s1t  n0_6  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_7   n1_3  s1t  n0_7  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_7   n1_3  s1b  n0_7  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_8   n1_4  s1b  n0_8  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_8   n1_4  s1t  n0_8  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_9   n1_4  s1t  n0_9  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_9   n1_4  s1b  n0_9  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_10  n1_5  s1b  n0_10 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_10  n1_5  s1t  n0_10 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_11  n1_5  s1t  n0_11 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_11  n1_5  s1b  n0_11 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_12  n1_6  s1b  n0_12 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_12  n1_6  s1t  n0_12 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_13  n1_6  s1t  n0_13 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_13  n1_6  s1b  n0_13 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_14  n1_7  s1b  n0_14 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_14  n1_7  s1t  n0_14 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn1_15  n1_7  s1t  n0_15 vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp1_15  n1_7  s1b  n0_15 vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58

* level 2
xn2_0   n2_0  s2b  n1_0  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_0   n2_0  s2t  n1_0  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_1   n2_0  s2t  n1_1  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_1   n2_0  s2b  n1_1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_2   n2_1  s2b  n1_2  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_2   n2_1  s2t  n1_2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_3   n2_1  s2t  n1_3  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_3   n2_1  s2b  n1_3  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_4   n2_2  s2b  n1_4  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_4   n2_2  s2t  n1_4  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_5   n2_2  s2t  n1_5  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_5   n2_2  s2b  n1_5  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_6   n2_3  s2b  n1_6  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_6   n2_3  s2t  n1_6  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn2_7   n2_3  s2t  n1_7  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp2_7   n2_3  s2b  n1_7  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58

* level 3
xn3_0   n3_0  s3b  n2_0  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp3_0   n3_0  s3t  n2_0  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3_1   n3_0  s3t  n2_1  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp3_1   n3_0  s3b  n2_1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3_2   n3_1  s3b  n2_2  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp3_2   n3_1  s3t  n2_2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3_3   n3_1  s3t  n2_3  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58
xp3_3   n3_1  s3b  n2_3  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58

* level 4, nearest the output
xn4_0   out   s4b  n3_0  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 4 um, because the output node also sets the jump to tap 31, which 6 um slowed
xp4_0   out   s4t  n3_0  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58
xn4_1   out   s4t  n3_1  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xp4_1   out   s4b  n3_1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.35  ad=2.9   as=2.9   pd=20.58 ps=20.58

* wiring
cwire0_0   n0_0   vss  2f  $ wire estimate, dropped after layout
cwire0_1   n0_1   vss  2f  $ wire estimate, dropped after layout
cwire0_2   n0_2   vss  2f  $ wire estimate, dropped after layout
cwire0_3   n0_3   vss  2f  $ wire estimate, dropped after layout
cwire0_4   n0_4   vss  2f  $ wire estimate, dropped after layout
cwire0_5   n0_5   vss  2f  $ wire estimate, dropped after layout
cwire0_6   n0_6   vss  2f  $ wire estimate, dropped after layout
cwire0_7   n0_7   vss  2f  $ wire estimate, dropped after layout
cwire0_8   n0_8   vss  2f  $ wire estimate, dropped after layout
cwire0_9   n0_9   vss  2f  $ wire estimate, dropped after layout
cwire0_10  n0_10  vss  2f  $ wire estimate, dropped after layout
cwire0_11  n0_11  vss  2f  $ wire estimate, dropped after layout
cwire0_12  n0_12  vss  2f  $ wire estimate, dropped after layout
cwire0_13  n0_13  vss  2f  $ wire estimate, dropped after layout
cwire0_14  n0_14  vss  2f  $ wire estimate, dropped after layout
cwire0_15  n0_15  vss  2f  $ wire estimate, dropped after layout
cwire1_0   n1_0   vss  3f  $ wire estimate, dropped after layout
cwire1_1   n1_1   vss  3f  $ wire estimate, dropped after layout
cwire1_2   n1_2   vss  3f  $ wire estimate, dropped after layout
cwire1_3   n1_3   vss  3f  $ wire estimate, dropped after layout
cwire1_4   n1_4   vss  3f  $ wire estimate, dropped after layout
cwire1_5   n1_5   vss  3f  $ wire estimate, dropped after layout
cwire1_6   n1_6   vss  3f  $ wire estimate, dropped after layout
cwire1_7   n1_7   vss  3f  $ wire estimate, dropped after layout
cwire2_0   n2_0   vss  4f  $ wire estimate, dropped after layout
cwire2_1   n2_1   vss  4f  $ wire estimate, dropped after layout
cwire2_2   n2_2   vss  4f  $ wire estimate, dropped after layout
cwire2_3   n2_3   vss  4f  $ wire estimate, dropped after layout
cwire3_0   n3_0   vss  6f  $ wire estimate, dropped after layout
cwire3_1   n3_1   vss  6f  $ wire estimate, dropped after layout
cwire_out  out    vss  10f  $ wire estimate to the fine unit, dropped after layout
.ends tap_tree
