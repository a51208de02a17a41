comparator decision time for 1.2 mV about its threshold
*-------------------------------------------------------------------------------
* comparator_speed.sp               Comparator decision time at three trim codes
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Parameters
*-------------------------------------------------------------------------------
* 60 MHz clock, edges of the source
.param tclk  = 16.6667n
.param tedge = 0.1n

*-------------------------------------------------------------------------------
* Sources
*-------------------------------------------------------------------------------
vsupply  vdd_feed  0         {vdd}
rsupply  vdd_feed  vdd_mid   0.5
lsupply  vdd_mid   vdd       1n
vground  vss       0         0

* clock through a kit buffer, rising edges near 0.3 ns and 17 ns
vclock   clk_src   0         pulse(0 {vdd} 0.2n {tedge} {tedge} {tclk/2-tedge} {tclk})
xclock   clk_src   vss vss vdd vdd  clk  sky130_fd_sc_hd__clkbuf_4

* differential input about vcm, 200 Ohm and 1 pF per side. vpreset adds the
* first cycle's input, which leaves the outputs at the opposite decision.
vinp     inp_step  0         dc {vcm}
vpreset  inp_src   inp_step  pulse(0 0 10n {tedge} {tedge} 100n 200n)
vinn     inn_src   0         dc {vcm}
rinp     inp_src   inp       200
rinn     inn_src   inn       200
cinp     inp       0         1p
cinn     inn       0         1p

* trim pins through kit inverters, so each source holds the complement
vtrim4   trim4_b   0         dc {vdd}
vtrim3   trim3_b   0         dc {vdd}
vtrim2   trim2_b   0         dc {vdd}
vtrim1   trim1_b   0         dc {vdd}
vtrim0   trim0_b   0         dc {vdd}
xtrim4   trim4_b   vss vss vdd vdd  trim4  sky130_fd_sc_hd__inv_1
xtrim3   trim3_b   vss vss vdd vdd  trim3  sky130_fd_sc_hd__inv_1
xtrim2   trim2_b   vss vss vdd vdd  trim2  sky130_fd_sc_hd__inv_1
xtrim1   trim1_b   vss vss vdd vdd  trim1  sky130_fd_sc_hd__inv_1
xtrim0   trim0_b   vss vss vdd vdd  trim0  sky130_fd_sc_hd__inv_1

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
* each output drives the D pin of the logic's flip-flop
xdut     inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss  comparator
xflopp   clk outp  vss vss vdd vdd  outp_reg  sky130_fd_sc_hd__dfxtp_1
xflopn   clk outn  vss vss vdd vdd  outn_reg  sky130_fd_sc_hd__dfxtp_1

* Each run starts from the reset operating point, where the set-reset latch
* would otherwise sit balanced. Start it at outp low.
.ic v(outp)=0 v(outn)={vdd}

* Time steps of 0.1 ns moved single thresholds by up to 0.3 mV. Gear
* integration with steps of at most 50 ps agrees with 10 ps steps to 0.02 mV.
.option method=gear

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save v(clk) v(outp) v(outn) v(xdut.latch_p) v(xdut.latch_n)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* The threshold at each trim code comes from a bisection on inp - inn. Both
* ends of the +-20.48 mV bracket are decided first, and the search stops with
* an error if they agree or are inverted. Eleven halvings leave 0.02 mV, and
* each decision is one transient from the reset operating point, read at 5 ns,
* 4.7 ns after the clock edge, since a probe a few microvolts from the
* threshold can resolve later than 3.2 ns at ss_cold. A read whose latch_p and
* latch_n lie less than half the supply apart, or on the other side from the
* outputs, stops the search. Then
* threshold + 1.2 mV and threshold - 1.2 mV each get two cycles: the first sets
* the opposite decision with 20 mV, the second is timed from clk at half supply
* to outp at half supply. The measures are sent to /dev/null, because their
* own lines would read as figures.
.control
let supply = @vsupply[dc]
let common = @vinn[dc]
let half_supply = supply / 2
let delays = vector(3) * 0
let case = 0

* mid trim, then +15 and -15
repeat 3
  let level4 = supply * (case eq 2)
  let level_magnitude = supply * (case eq 0)
  alter vtrim4 dc = level4
  alter vtrim3 dc = level_magnitude
  alter vtrim2 dc = level_magnitude
  alter vtrim1 dc = level_magnitude
  alter vtrim0 dc = level_magnitude
  alter @vpreset[pulse] = [ 0 0 10n 0.1n 0.1n 100n 200n ]

  let low  = -20.48e-3
  let high = 20.48e-3
  let low_decision = 0
  let trial = 0
  repeat 13
    if trial eq 0
      let probe = low
    else
      if trial eq 1
        let probe = high
      else
        let probe = (low + high) / 2
      end
    end
    let level_p = common + probe / 2
    let level_n = common - probe / 2
    alter vinp dc = level_p
    alter vinn dc = level_n
    tran 50p 5n 0 50p
    let final = length(time) - 1
    let reached = time[final]
    if reached lt 5e-9 * 0.999
      echo "error: the transient stopped at $&reached s at trim case $&case"
      quit 1
    end
    let margin = v(outp)[final] - v(outn)[final]
    let split = v(xdut.latch_p)[final] - v(xdut.latch_n)[final]
    set margin_text = "$&margin"
    set split_text = "$&split"
    destroy all
    if abs($split_text) lt supply / 2
      echo "error: latch_p - latch_n is $split_text V at the read instant, unresolved, at trim case $&case and $&probe V"
      quit 1
    end
    if ($split_text gt 0) ne ($margin_text gt 0)
      echo "error: the outputs disagree with latch_p - latch_n = $split_text V at trim case $&case and $&probe V"
      quit 1
    end
    let decision = $margin_text gt 0
    if trial eq 0
      let low_decision = decision
    else
      if trial eq 1
        if decision eq low_decision
          echo "error: bracket ends decide alike at trim case $&case"
          quit 1
        end
        if decision eq 0
          echo "error: bracket ends decide the wrong way at trim case $&case"
          quit 1
        end
      else
        if decision
          let high = probe
        else
          let low = probe
        end
      end
    end
    let trial = trial + 1
  end
  let threshold = (low + high) / 2

  * +1.2 mV from outp low, then -1.2 mV from outp high
  let slowest = 0
  foreach polarity 1 -1
    let direction = $polarity
    let overdrive = threshold + direction * 1.2e-3
    let preset = 0 - direction * 20e-3 - overdrive
    let level_p = common + overdrive / 2
    let level_n = common - overdrive / 2
    alter vinp dc = level_p
    alter vinn dc = level_n
    alter @vpreset[pulse] = [ $&preset 0 10n 0.1n 0.1n 100n 200n ]
    tran 20p 21n 0 20p
    let preset_level = -1
    let delay = -1
    meas tran preset_level find v(outp) at=16n > /dev/null
    let final = length(time) - 1
    let expected_before = direction lt 0
    let expected_after = direction gt 0
    let before = preset_level gt half_supply
    let after = v(outp)[final] gt half_supply
    if before ne expected_before
      echo "error: the first cycle did not set outp for polarity $polarity at trim case $&case"
      quit 1
    end
    if after ne expected_after
      echo "error: wrong decision for polarity $polarity at trim case $&case"
      quit 1
    end
    if direction gt 0
      meas tran delay trig v(clk) val=$&half_supply rise=2 targ v(outp) val=$&half_supply rise=1 td=16n > /dev/null
    else
      meas tran delay trig v(clk) val=$&half_supply rise=2 targ v(outp) val=$&half_supply fall=1 td=16n > /dev/null
    end
    if delay le 0
      echo "error: no decision edge for polarity $polarity at trim case $&case"
      quit 1
    end
    set delay_text = "$&delay"
    destroy all
    let delay_ns = $delay_text * 1e9
    if delay_ns gt slowest
      let slowest = delay_ns
    end
  end
  let delays[case] = slowest
  let threshold_mv = threshold * 1000
  echo "threshold at trim case $&case: $&threshold_mv mV"
  let case = case + 1
end

let resolve_mid = delays[0]
let resolve_plus15 = delays[1]
let resolve_minus15 = delays[2]
let resolve = vecmax(delays)
echo "resolve_mid_ns = $&resolve_mid"
echo "resolve_plus15_ns = $&resolve_plus15"
echo "resolve_minus15_ns = $&resolve_minus15"
echo "resolve_ns = $&resolve"
.endc

.end
