comparator offset at mid trim and trim range, one mismatch sample
*-------------------------------------------------------------------------------
* comparator_offset.sp           Comparator threshold at mid and full trim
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
vground  vss_feed  0         0
rground  vss_feed  vss_mid   0.5
lground  vss_mid   vss       1n

* clock through a kit buffer, first rising edge near 0.3 ns
vclock   clk_src   0         pulse(0 {vdd} 0.2n {tedge} {tedge} {tclk/2-tedge} {tclk})
xclock   clk_src   vss vss vdd vdd  clk  sky130_fd_sc_hd__clkbuf_4

* differential input about vcm, 200 Ohm and 1 pF per side
vinp     inp_src   0         dc {vcm}
vinn     inn_src   0         dc {vcm}
rinp     inp_src   inp       200
rinn     inn_src   inn       200
cinp     inp       0         1p
cinn     inn       0         1p

* trim sign and magnitude bits through kit inverters, each source holding the
* complement, mid trim (sign 1, magnitude 0) to start
vsign    sign_b    0         dc 0
vtrim    trim_b    0         dc {vdd}
xsign    sign_b    vss vss vdd vdd  sign  sky130_fd_sc_hd__inv_1
xtrim    trim_b    vss vss vdd vdd  trim  sky130_fd_sc_hd__inv_1

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------
xdut     inp inn clk outp outn sign trim trim trim trim vdd vss  comparator
xloadp   outp      vss vss vdd vdd  outp_buf  sky130_fd_sc_hd__buf_1
xloadn   outn      vss vss vdd vdd  outn_buf  sky130_fd_sc_hd__buf_1

* Gear with steps of at most 50 ps, as in comparator_trim
.option method=gear
.option klu

* Each decision starts from the reset operating point, where the set-reset
* latch would otherwise sit balanced. Start it at outp low.
.ic v(outp)=0 v(outn)={vdd}

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save v(outp) v(outn) v(xdut.latch_p) v(xdut.latch_n)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* Three bisections on inp - inn, each deciding both ends of its bracket first
* and stopping with an error if they agree or are inverted. The threshold at
* mid trim is searched over +-40.96 mV, ten times the offset sigma, in twelve
* halvings to 0.02 mV. Code +15 is searched 5.12 to 15.36 mV above it, about
* the shifts of 8.4 to 13.2 mV that 30 seeds gave over the three corners.
* Code -15 is searched over +-0.32 mV about the mirror of the +15 shift,
* three times the largest difference of the two signs in those seeds. Both
* end 0.04 mV wide, and the smaller shift is the sample's trim range.
*
* Decisions are read at 5 ns, 4.7 ns after the clock edge. At ss_cold a probe
* a few microvolts from the threshold resolved as late as 3.8 ns, so a read at
* 3.2 ns showed the preset of the set-reset latch. Every read also needs
* latch_p and latch_n at least half the supply apart and on the side of the
* outputs, or the run stops.
.control
let supply = @vsupply[dc]
let common = @vinn[dc]
let read_time = 5e-9
let thresholds = vector(3) * 0
let search = 0

repeat 3
  * trim code and bracket
  if search eq 0
    alter vsign dc = 0
    alter vtrim dc = supply
    let low  = -40.96e-3
    let high = 40.96e-3
    let decisions = 14
    set code = "mid"
  end
  if search eq 1
    alter vsign dc = 0
    alter vtrim dc = 0
    let low  = thresholds[0] + 5.12e-3
    let high = thresholds[0] + 15.36e-3
    let decisions = 10
    set code = "+15"
  end
  if search eq 2
    alter vsign dc = supply
    alter vtrim dc = 0
    let centre = 2 * thresholds[0] - thresholds[1]
    let low  = centre - 0.32e-3
    let high = centre + 0.32e-3
    let decisions = 6
    set code = "-15"
  end

  * bisection
  let low_decision = 0
  let trial = 0
  while trial lt decisions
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
    tran 50p $&read_time 0 50p

    let final = length(time) - 1
    let reached = time[final]
    if reached lt read_time * 0.999
      echo "error: the transient stopped at $&reached s at code $code"
      quit 1
    end
    let margin = v(outp)[final] - v(outn)[final]
    let split = v(xdut.latch_p)[final] - v(xdut.latch_n)[final]
    set margin_text = "$&margin"
    set split_text = "$&split"
    destroy all
    if abs($split_text) lt supply / 2
      echo "error: latch_p - latch_n is $split_text V at the read instant, unresolved, at code $code and $&probe V"
      quit 1
    end
    if ($split_text gt 0) ne ($margin_text gt 0)
      echo "error: the outputs disagree with latch_p - latch_n = $split_text V at code $code and $&probe V"
      quit 1
    end
    let decision = $margin_text gt 0

    if trial eq 0
      let low_decision = decision
    else
      if trial eq 1
        if decision eq low_decision
          echo "error: bracket ends decide alike at code $code"
          quit 1
        end
        if decision eq 0
          echo "error: bracket ends decide the wrong way at code $code"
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

  let thresholds[search] = (low + high) / 2
  let search = search + 1
end

* trim range, the smaller shift of the two signs
let offset = 1000 * thresholds[0]
let range_positive = 1000 * (thresholds[1] - thresholds[0])
let range_negative = 1000 * (thresholds[0] - thresholds[2])
let trim_range = range_positive
if range_negative lt trim_range
  let trim_range = range_negative
end
let ratio = offset / trim_range
echo "trim shift: positive $&range_positive mV negative $&range_negative mV"
echo "offset_mv = $&offset"
echo "range_mv = $&trim_range"
echo "offset_range_ratio = $&ratio"
.endc

.end
