*-------------------------------------------------------------------------------
* comparator.spice                 Double-tail latch comparator with offset trim
*-------------------------------------------------------------------------------
* outp turns high when inp - inn is above the threshold. trim4 = 1 loads drain_p
* and raises the threshold, trim4 = 0 loads drain_n and lowers it, by about
* 0.6 mV per count of trim3..trim0 at tt. Magnitude 0 loads neither side.
.subckt comparator inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

* clock inverter
xmc1    clk_b     clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the 8 um second-stage tail with a sharp edge
xmc2    clk_b     clk       vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* first stage, integrating on drain_p and drain_n
xm1     drain_p   inp       tail1     vss  sky130_fd_pr__nfet_01v8  w=6.2  l=0.3  ad=1.798  as=1.798  pd=12.98 ps=12.98  $ area for 4 mV offset sigma within a 10 fF gate, 0.3 um since mismatch grows at minimum length
xm2     drain_n   inn       tail1     vss  sky130_fd_pr__nfet_01v8  w=6.2  l=0.3  ad=1.798  as=1.798  pd=12.98 ps=12.98  $ area for 4 mV offset sigma within a 10 fF gate, 0.3 um since mismatch grows at minimum length
xm3     tail1     clk       vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ narrow tail keeps the pair near moderate inversion, which keeps the trim step small
xm4     drain_p   clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ resets the first-stage output well within the low half cycle
xm5     drain_n   clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ resets the first-stage output well within the low half cycle
xc1     drain_p   vss       sky130_fd_pr__cap_mim_m3_1 w=6.5  l=6.5  $ sets the trim step against one switch unit, and the noise
xc2     drain_n   vss       sky130_fd_pr__cap_mim_m3_1 w=6.5  l=6.5  $ sets the trim step against one switch unit, and the noise

* second stage, regenerative latch
xm6     tail2     clk_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ second-stage tail, sets regeneration speed for 3 ns at ss_cold
xm7     latch_p   latch_n   tail2     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matches the 4 um latch NMOS
xm8     latch_n   latch_p   tail2     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matches the 4 um latch NMOS
xm9     latch_p   latch_n   vss       vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ wide for latch offset, which the first stage divides by about 10
xm10    latch_n   latch_p   vss       vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ wide for latch offset, which the first stage divides by about 10
xm11    latch_p   drain_p   vss       vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ wide for latch offset, which the first stage divides by about 10
xm12    latch_n   drain_n   vss       vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ wide for latch offset, which the first stage divides by about 10

* latch buffers
* The set-reset latch sits behind inverters so that its state does not load
* latch_p and latch_n unequally, which would make the threshold follow the last
* decision.
xm13    set_b     latch_p   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm14    set_b     latch_p   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xm15    reset_b   latch_n   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm16    reset_b   latch_n   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* decision latch, NAND set-reset, holds through the reset phase
xm17    outp      set_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm18    outp      outn      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm19    outp      set_b     stack_p   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm20    stack_p   outn      vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm21    outn      reset_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm22    outn      outp      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm23    outn      reset_b   stack_n   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm24    stack_n   outp      vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* trim sign
xm25    sign_b    trim4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xm26    sign_b    trim4     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* trim bit 0, switch gates
xgp0a   gate_p0   trim0     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp0b   gate_p0   trim4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp0c   gate_p0   trim0     nand_p0   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp0d   nand_p0   trim4     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn0a   gate_n0   trim0     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn0b   gate_n0   sign_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn0c   gate_n0   trim0     nand_n0   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn0d   nand_n0   sign_b    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* trim bit 0, switched units
xsp0    drain_p   gate_p0   cap_p0    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one unit is the channel and far junction of a minimum switch
xsn0    drain_n   gate_n0   cap_n0    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ one unit is the channel and far junction of a minimum switch

* trim bit 1, switch gates
xgp1a   gate_p1   trim1     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp1b   gate_p1   trim4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp1c   gate_p1   trim1     nand_p1   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp1d   nand_p1   trim4     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn1a   gate_n1   trim1     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn1b   gate_n1   sign_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn1c   gate_n1   trim1     nand_n1   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn1d   nand_n1   sign_b    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* trim bit 1, switched units
xsp1    drain_p   gate_p1   cap_p1    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2
xsn1    drain_n   gate_n1   cap_n1    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2

* trim bit 2, switch gates
xgp2a   gate_p2   trim2     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp2b   gate_p2   trim4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp2c   gate_p2   trim2     nand_p2   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp2d   nand_p2   trim4     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn2a   gate_n2   trim2     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn2b   gate_n2   sign_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn2c   gate_n2   trim2     nand_n2   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn2d   nand_n2   sign_b    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* trim bit 2, switched units
xsp2    drain_p   gate_p2   cap_p2    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4
xsn2    drain_n   gate_n2   cap_n2    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4

* trim bit 3, switch gates
xgp3a   gate_p3   trim3     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp3b   gate_p3   trim4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp3c   gate_p3   trim3     nand_p3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgp3d   nand_p3   trim4     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn3a   gate_n3   trim3     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn3b   gate_n3   sign_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn3c   gate_n3   trim3     nand_n3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xgn3d   nand_n3   sign_b    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* trim bit 3, switched units
xsp3    drain_p   gate_p3   cap_p3    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8
xsn3    drain_n   gate_n3   cap_n3    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8

.ends comparator
