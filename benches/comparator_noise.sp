comparator input-referred noise, .noise estimate
*-------------------------------------------------------------------------------
* comparator_noise.sp                  Comparator noise at the integration point
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------
* 60 MHz clock, edges of the source
.param tclk  = 16.6667n
.param tedge = 0.1n

* first-stage outputs held midway through their integration swing
.param vhold = {0.75*vdd}

*-------------------------------------------------------------------------------
* Sources
*-------------------------------------------------------------------------------
vsupply  vdd_feed  0         {vdd}
rsupply  vdd_feed  vdd_mid   0.5
lsupply  vdd_mid   vdd       1n
vground  vss       0         0

* clocked copy, for the integration time
vclock   clk_src   0         pulse(0 {vdd} 0.2n {tedge} {tedge} {tclk/2-tedge} {tclk})
xclock   clk_src   vss vss vdd vdd  clk  sky130_fd_sc_hd__clkbuf_4

* held copy, clock high through its own buffer
vhigh    high_src  0         dc {vdd}
xhigh    high_src  vss vss vdd vdd  clk_held  sky130_fd_sc_hd__clkbuf_4

* inputs at vcm, 200 Ohm and 1 pF per side
vinp     inp_src   0         dc {vcm}
vinn     inn_src   0         dc {vcm}
rinp     inp_src   inp       200
rinn     inn_src   inn       200
cinp     inp       0         1p
cinn     inn       0         1p
vheldp   heldp_src 0         dc {vcm} ac 1
vheldn   heldn_src 0         dc {vcm}
rheldp   heldp_src inp_held  200
rheldn   heldn_src inn_held  200
cheldp   inp_held  0         1p
cheldn   inn_held  0         1p

* trim at mid code through a kit inverter
vtrim    trim_b    0         dc {vdd}
xtrim    trim_b    vss vss vdd vdd  trim  sky130_fd_sc_hd__inv_1

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
xdut     inp inn clk outp outn trim trim trim trim trim vdd vss  comparator
xloadp   outp      vss vss vdd vdd  outp_buf  sky130_fd_sc_hd__buf_1
xloadn   outn      vss vss vdd vdd  outn_buf  sky130_fd_sc_hd__buf_1
.ic v(outp)=0 v(outn)={vdd}

xheld    inp_held inn_held clk_held outp_held outn_held trim trim trim trim trim vdd vss  comparator
xheldp   outp_held vss vss vdd vdd  outp_held_buf  sky130_fd_sc_hd__buf_1
xheldn   outn_held vss vss vdd vdd  outn_held_buf  sky130_fd_sc_hd__buf_1

* The held copy's first-stage outputs are tied to vhold through inductors. They
* are 1 nH during the transient, so the copy sits at its operating point, and
* 1 GH in .noise, which leaves both nodes free above 1 kHz, where each
* integrates its drain current as it does while the clock is high.
vhold    hold      0         dc {vhold}
lholdp   hold      xheld.drain_p  1n
lholdn   hold      xheld.drain_n  1n

* KLU gives wrong .noise results, so the sparse solver is forced.
.option sparse

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save v(clk) v(xdut.drain_p) v(xdut.drain_n)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* The integration time runs from clk at half supply to the first-stage common
* mode at half supply, where the latch takes over. An integrator of length T
* has a noise bandwidth of 1 / (2 T), and the input-referred density of the held
* copy is integrated from 1 kHz to there. Devices are silent in a transient, and
* ngspice has no periodic noise analysis, so this is a .noise estimate.
.control
let supply = @vsupply[dc]
let half_supply = supply / 2

tran 20p 4n 0 20p
let common_mode = (v(xdut.drain_p) + v(xdut.drain_n)) / 2
let integration = -1
meas tran integration trig v(clk) val=$&half_supply rise=1 targ common_mode val=$&half_supply fall=1 > /dev/null
if integration le 0
  echo "error: the first stage did not reach half supply"
  quit 1
end
let stop_frequency = 1 / (2 * integration)
let integration_ns = integration * 1e9
set bandwidth_text = "$&stop_frequency"
set integration_text = "$&integration_ns"
destroy all

delete all
alter lholdp = 1e9
alter lholdn = 1e9
noise v(xheld.drain_p, xheld.drain_n) vheldp dec 20 1k $bandwidth_text
setplot noise2
let noise_total = 1000 * inoise_total
echo "label: noise_mv is a .noise estimate at the integration operating point, not a periodic noise analysis"
echo "integration_ns = $integration_text"
echo "noise_mv = $&noise_total"
.endc

.end
