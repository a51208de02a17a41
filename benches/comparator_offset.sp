comparator offset at mid trim, one mismatch sample
*-------------------------------------------------------------------------------
* comparator_offset.sp                     Comparator threshold at mid trim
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

* mid trim (sign 1, magnitude 0) through kit inverters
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

* Each decision starts from the reset operating point, where the set-reset
* latch would otherwise sit balanced. Start it at outp low.
.ic v(outp)=0 v(outn)={vdd}

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save v(outp) v(outn)

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* Bisection on inp - inn over +-40.96 mV, ten times the offset sigma. Both ends
* are decided first, and the search stops with an error if they agree or are
* inverted. Twelve halvings leave a bracket 0.02 mV wide. A transient that
* stops short of its end time also stops the search.
.control
let supply = @vsupply[dc]
let common = @vinn[dc]
let stop_time = 3.2e-9
let low  = -40.96e-3
let high = 40.96e-3
let low_decision = 0
let trial = 0

repeat 14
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
  tran 50p 3.2n 0 50p
  let final = length(time) - 1
  let reached = time[final]
  if reached lt stop_time * 0.999
    echo "error: the transient stopped at $&reached s"
    quit 1
  end
  let margin = v(outp)[final] - v(outn)[final]
  set margin_text = "$&margin"
  destroy all
  let decision = $margin_text gt 0
  if trial eq 0
    let low_decision = decision
  else
    if trial eq 1
      if decision eq low_decision
        echo "error: bracket ends decide alike"
        quit 1
      end
      if decision eq 0
        echo "error: bracket ends decide the wrong way"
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

let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
.endc

.end
