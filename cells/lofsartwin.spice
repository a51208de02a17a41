*-------------------------------------------------------------------------------
* lofsartwin.spice                   Two-channel interleaved SAR ADC, top cell
*-------------------------------------------------------------------------------
* The logic is the subcircuit lofsartwin_logic, which a bench takes either from
* the co-simulation wrapper or from the synthesised netlist.
.subckt lofsartwin vinp vinn vref vdd vss clk rst_n
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid data_channel

* clock tree
xclock  clk  vss  vss  vdd  vdd  clk_int  sky130_fd_sc_hd__clkbuf_8  $ drives the logic and both clock gates
cwire_clk  clk_int  vss  30f  $ wire estimate, dropped after layout

* shared string and decoupling
xladder  vref  vss  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  ladder
xref_decap  vref  vss  ref_decap
xvdd_decap  vdd   vss  vdd_decap

* channels, B six cycles behind A
xchannel_a  vinp  vinn  clk_int  track_a  compare_enable_a  code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ decision_a  trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vref  vdd  vss  channel
xchannel_b  vinp  vinn  clk_int  track_b  compare_enable_b  code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ decision_b  trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vref  vdd  vss  channel

* logic
xlogic  clk_int  rst_n  decision_a  decision_b  track_a  track_b  compare_enable_a  compare_enable_b
+ code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0
+ code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0  data_valid  data_channel  vdd  vss  lofsartwin_logic
.ends lofsartwin
