comparator offset at every trim code
*-------------------------------------------------------------------------------
* comparator_trim.sp                   Comparator threshold at all 32 trim codes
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
xdut     inp inn clk outp outn trim4 trim3 trim2 trim1 trim0 vdd vss  comparator
xloadp   outp      vss vss vdd vdd  outp_buf  sky130_fd_sc_hd__buf_1
xloadn   outn      vss vss vdd vdd  outn_buf  sky130_fd_sc_hd__buf_1

* Time steps of 0.1 ns moved single thresholds by up to 0.3 mV. Gear
* integration with steps of at most 50 ps agrees with 10 ps steps to 0.02 mV.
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
* Every code gets the same bisection on inp - inn. Both ends of its bracket are
* decided first, and the search stops with an error if they are inverted. Code
* -15 searches +-20.48 mV in thirteen decisions. Each later code, in signed
* order, first searches +-0.16 mV about its prediction (the code before it plus
* that code's own step, or no step from -0 to +0) in six decisions. If both
* ends decide alike the prediction was off, and the code is searched again over
* +-1.28 mV about the code before it in nine decisions, which holds any step
* the trim_step row can pass. Ends that still decide alike stop the search.
* Every bracket ends 0.02 mV wide.
*
* Each decision is one transient from the reset operating point, read at 5 ns,
* 4.7 ns after the clock edge. At ss_cold a probe a few microvolts from the
* threshold resolved as late as 3.8 ns, so a read at 3.2 ns showed the preset
* of the set-reset latch. Every read also needs latch_p and latch_n at least
* half the supply apart and on the side of the outputs, or the search stops.
.control
let supply = @vsupply[dc]
let read_time = 5e-9
let common = @vinn[dc]
let offset = vector(32) * 0
let index  = 0
let previous = 0
let last_step = 0
let wide_misses = 0

repeat 32
  let positive = index ge 16
  let magnitude = positive * (index - 16) + (1 - positive) * (15 - index)
  let level4 = supply * (positive eq 0)
  let level3 = supply * (floor(magnitude / 8) % 2 eq 0)
  let level2 = supply * (floor(magnitude / 4) % 2 eq 0)
  let level1 = supply * (floor(magnitude / 2) % 2 eq 0)
  let level0 = supply * (magnitude % 2 eq 0)
  alter vtrim4 dc = level4
  alter vtrim3 dc = level3
  alter vtrim2 dc = level2
  alter vtrim1 dc = level1
  alter vtrim0 dc = level0

  if index eq 0
    let centre = 0
    let half_width = 20.48e-3
    let decisions = 13
  else
    let centre = previous + last_step * (index ne 16)
    let half_width = 0.16e-3
    let decisions = 6
  end

  let attempt = 0
  let searching = 1
  while searching
    let low  = centre - half_width
    let high = centre + half_width
    let low_decision = 0
    let alike = 0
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
        echo "error: the transient stopped at $&reached s at trim code positive $&positive magnitude $&magnitude"
        quit 1
      end
      let margin = v(outp)[final] - v(outn)[final]
      let split = v(xdut.latch_p)[final] - v(xdut.latch_n)[final]
      set margin_text = "$&margin"
      set split_text = "$&split"
      destroy all
      if abs($split_text) lt supply / 2
        echo "error: latch_p - latch_n is $split_text V at the read instant, unresolved, at trim code positive $&positive magnitude $&magnitude and $&probe V"
        quit 1
      end
      if ($split_text gt 0) ne ($margin_text gt 0)
        echo "error: the outputs disagree with latch_p - latch_n = $split_text V at trim code positive $&positive magnitude $&magnitude and $&probe V"
        quit 1
      end
      let decision = $margin_text gt 0
      if trial eq 0
        let low_decision = decision
      else
        if trial eq 1
          if decision eq low_decision
            let alike = 1
            let trial = decisions
          else
            if decision eq 0
              echo "error: bracket ends decide the wrong way at trim code positive $&positive magnitude $&magnitude"
              quit 1
            end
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

    if alike
      if attempt eq 0
        if index gt 0
          let attempt = 1
          let centre = previous
          let half_width = 1.28e-3
          let decisions = 9
          let wide_misses = wide_misses + 1
        else
          echo "error: bracket ends decide alike at trim code positive $&positive magnitude $&magnitude"
          quit 1
        end
      else
        echo "error: bracket ends decide alike at trim code positive $&positive magnitude $&magnitude"
        quit 1
      end
    else
      let searching = 0
    end
  end

  let offset[index] = 1000 * (low + high) / 2
  let found = (low + high) / 2
  if index gt 0
    if index ne 16
      let last_step = found - previous
    end
  end
  let previous = found
  let index = index + 1
end
echo "predictions missed: $&wide_misses"

* offset[0..15] holds codes -15..-0, offset[16..31] holds +0..+15
let largest = 0
let position = 0
repeat 31
  let difference = abs(offset[position + 1] - offset[position])
  if difference gt largest
    let largest = difference
  end
  let position = position + 1
end
let range_positive = abs(offset[31] - offset[16])
let range_negative = abs(offset[0] - offset[15])
let trim_range = range_positive
if range_negative lt trim_range
  let trim_range = range_negative
end

* offset at every code, for the datasheet's plot
let position = 0
repeat 32
  let sign = position gt 15
  let magnitude = abs(position - 15 - sign)
  let value = offset[position]
  echo "trim offset: sign $&sign magnitude $&magnitude offset $&value mV"
  let position = position + 1
end

let offset_minus15 = offset[0]
let offset_mid     = offset[16]
let offset_plus15  = offset[31]
echo "offset_minus15_mv = $&offset_minus15"
echo "offset_mid_mv = $&offset_mid"
echo "offset_plus15_mv = $&offset_plus15"
echo "step_mv = $&largest"
echo "range_mv = $&trim_range"
.endc

.end
