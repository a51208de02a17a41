*-------------------------------------------------------------------------------
* lofsartwin_logic_cosim.spice       Logic through d_cosim and Verilator
*-------------------------------------------------------------------------------
* The library comes from make cosim. The output delay stands for the routed
* logic's latest clock-to-control at this corner, and the bridge edges for its
* output slew, tco from build/flow/logic_delay.spice, which the deck includes.
* The input bridge and half the output edge take 85 ps of it.
.subckt lofsartwin_logic clk rst_n decision_a decision_b track_a track_b compare_enable_a compare_enable_b code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid data_channel vdd vss

* inputs
abridge_in  [clk rst_n decision_a decision_b]  [dclk drst_n ddecision_a ddecision_b]  logic_in
.model logic_in adc_bridge (in_low=0.85 in_high=0.86 rise_delay=10p fall_delay=10p)

* SAR control and sequencing
acore  [dclk drst_n ddecision_a ddecision_b]
+ [ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 ddata_valid ddata_channel
+ dtrack_a dtrack_b dcompare_enable_a dcompare_enable_b dcode_a9 dcode_a8 dcode_a7 dcode_a6 dcode_a5 dcode_a4 dcode_a3 dcode_a2 dcode_a1 dcode_a0
+ dcode_b9 dcode_b8 dcode_b7 dcode_b6 dcode_b5 dcode_b4 dcode_b3 dcode_b2 dcode_b1 dcode_b0]  logic_core
.model logic_core d_cosim (simulation="$ROOT/build/cosim/lofsartwin_cosim.so" delay={tco - 85p})

* outputs
abridge_out  [ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 ddata_valid ddata_channel
+ dtrack_a dtrack_b dcompare_enable_a dcompare_enable_b dcode_a9 dcode_a8 dcode_a7 dcode_a6 dcode_a5 dcode_a4 dcode_a3 dcode_a2
+ dcode_a1 dcode_a0 dcode_b9 dcode_b8 dcode_b7 dcode_b6 dcode_b5 dcode_b4 dcode_b3 dcode_b2 dcode_b1 dcode_b0]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 data_valid data_channel
+ track_a track_b compare_enable_a compare_enable_b code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2
+ code_a1 code_a0 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0]  logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
.ends lofsartwin_logic
