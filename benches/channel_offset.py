#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_offset.py              Paired trim of both channel front ends
# ------------------------------------------------------------------------------
"""Offset between the channels before and after the paired trim.

Both channels' front ends (switches, arrays and comparators) sit on one string,
with this run's mismatch sample. Each decision is one short transient: a cycle
of tracking, the sampling edge, and the first comparison half a cycle later.
A decision is read 0.3 ns before the comparison's half cycle ends, and counts
only if latch_p and latch_n are half the supply apart and agree with the
outputs, because until then the set-reset latch holds its starting state.
"""

import os

from lofsartwin.bench import environment, fail
from lofsartwin.spice import Session, SpiceError
from lofsartwin.trim import BracketError, paired_trim, thresholds

PERIOD = 1 / 60e6
STEP_BOUND = 1.5e-3          # above the largest trim step at any corner
NOMINAL_STEP = 0.76e-3       # largest trim step at tt; sets where the code searches start
FINAL_BRACKET = 0.25e-3      # about each trimmed threshold; one outside fails the run
FINAL_STEPS = 6
WIDE_BRACKET = 50e-3         # beyond three sigma of an untrimmed channel
WIDE_STEPS = 10
NARROW_STEPS = 7
TAPS = " ".join(f"t{k}" for k in range(1, 32))

BENCH = """\
* A threshold moves by up to 2 mV with the step of trapezoidal integration, so
* the decisions use Gear with steps of at most 50 ps. KLU gave the same figures
* on two seeds at tt in 7 % less CPU time.
.options method=gear
.options klu

*-------------------------------------------------------------------------------
* Supplies, 0.5 Ohm and 1 nH feeds
*-------------------------------------------------------------------------------
vsupply   vdd_source   0  {{vdd}}
rsupply   vdd_source   vdd_feed   0.5
lsupply   vdd_feed     vdd        1n
vref_in   vref_source  0  {{vref}}
rref      vref_source  vref_feed  0.5
lref      vref_feed    vref       1n

*-------------------------------------------------------------------------------
* Shared string
*-------------------------------------------------------------------------------
xladder     vref  0  {taps}  ladder
xref_decap  vref  0  ref_decap

*-------------------------------------------------------------------------------
* Track and comparator clock through kit cells
*-------------------------------------------------------------------------------
vtrack   track_source  0  pwl(0 0 {track_on:.4e} 0 {track_on_end:.4e} {{vdd}} {track_off:.4e} {{vdd}} {track_off_end:.4e} 0)
xtrack   track_source  0  0  vdd  vdd  track  sky130_fd_sc_hd__buf_2
vclock   clock_source  0  pwl(0 0 {compare:.4e} 0 {compare_end:.4e} {{vdd}})
xclock   clock_source  0  0  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_4

*-------------------------------------------------------------------------------
* Channel inputs, 200 Ohm and 1 pF per side, and trim pins
*-------------------------------------------------------------------------------
{inputs}

*-------------------------------------------------------------------------------
* Front ends, arrays at the tracking code 512
*-------------------------------------------------------------------------------
* The trees only hold t0 and t31 here, so their outputs are the taps themselves.
{front_ends}
"""


def write_deck(path, header, netlist, vcm):
    inputs, front_ends = [], []
    for channel in "ab":
        for side in "pn":
            inputs.append(f"vin_{channel}_{side}  in_{channel}_{side}_source  0  dc {vcm}")
            inputs.append(f"rin_{channel}_{side}  in_{channel}_{side}_source  in_{channel}_{side}  200")
            inputs.append(f"cin_{channel}_{side}  in_{channel}_{side}  0  1p")
        for bit in range(5):
            inputs.append(f"vtrim_{channel}{bit}  trim_{channel}{bit}  0  dc 0")
        trims = " ".join(f"trim_{channel}{bit}" for bit in range(4, -1, -1))
        top_p, top_n = f"top_{channel}_p", f"top_{channel}_n"
        front_ends += [
            f"xswitch_{channel}_p  in_{channel}_p  {top_p}  track  vdd  0  bootstrap_switch",
            f"xswitch_{channel}_n  in_{channel}_n  {top_n}  track  vdd  0  bootstrap_switch",
            f"xcdac_{channel}_p  {top_p}  vdd 0 0 0 0  t31  vref  vdd  0  cdac",
            f"xcdac_{channel}_n  {top_n}  0 vdd vdd vdd vdd  0  vref  vdd  0  cdac",
            f"xcomparator_{channel}  {top_p}  {top_n}  clk  decision_{channel}  decision_{channel}_n  {trims}  vdd  0  comparator",
            f"xload_{channel}_p  decision_{channel}    0  0  vdd  vdd  load_{channel}_p  sky130_fd_sc_hd__inv_1",
            f"xload_{channel}_n  decision_{channel}_n  0  0  vdd  vdd  load_{channel}_n  sky130_fd_sc_hd__inv_1",
        ]
    edge = 0.1e-9
    track_on = 1e-9
    track_off = track_on + PERIOD
    compare = track_off + PERIOD / 2
    text = BENCH.format(
        taps=TAPS, track_on=track_on, track_on_end=track_on + edge,
        track_off=track_off, track_off_end=track_off + edge,
        compare=compare, compare_end=compare + edge,
        inputs="\n".join(inputs), front_ends="\n".join(front_ends))
    with open(path, "w") as handle:
        handle.write("channel_offset: both front ends, paired trim\n")
        handle.write(f".include {header}\n.include {netlist}\n\n")
        handle.write(text)
        handle.write(".end\n")
    return compare + PERIOD / 2 - 0.3e-9


class FrontEnds:
    """Sets both channels' inputs and trims, runs one decision, reads it."""

    def __init__(self, session, vdd, vcm, stop):
        self.session = session
        self.stop = stop
        self.vdd = vdd
        self.vcm = vcm
        self.runs = 0
        self.inputs = {"a": None, "b": None}
        self.codes = {"a": None, "b": None}
        self.known = {}

    def _set(self, channel, vd, code):
        if not -15 <= code <= 15:
            raise ValueError(f"trim code {code} outside -15 to 15")
        if vd != self.inputs[channel]:
            self.session.command(f"alter vin_{channel}_p dc = {self.vcm + vd / 2:.9f}")
            self.session.command(f"alter vin_{channel}_n dc = {self.vcm - vd / 2:.9f}")
            self.inputs[channel] = vd
        if code != self.codes[channel]:
            bits = [abs(code) >> bit & 1 for bit in range(4)] + [1 if code > 0 else 0]
            for bit, level in enumerate(bits):
                self.session.command(f"alter vtrim_{channel}{bit} dc = {level * self.vdd}")
            self.codes[channel] = code

    def _run(self):
        """One transient; both channels' decisions are kept for reuse."""
        self.session.transient(50e-12, self.stop)
        decisions = {}
        for channel in "ab":
            try:
                decisions[channel] = self.session.comparator_decision(
                    f"decision_{channel}", f"decision_{channel}_n", f"xcomparator_{channel}", self.vdd)
            except SpiceError as error:
                raise SpiceError(f"channel {channel} at {self.inputs[channel] * 1e3:.4f} mV, "
                                 f"code {self.codes[channel]}: {error}") from None
            self.known[(channel, self.inputs[channel], self.codes[channel])] = decisions[channel]
        self.session.command("destroy all")
        self.runs += 1
        return decisions

    def decide(self, channel, vd, code):
        if (channel, vd, code) not in self.known:
            self._set(channel, vd, code)
            self._run()
        return self.known[(channel, vd, code)]

    def decide_both(self, vds, codes):
        for channel, vd, code in zip("ab", vds, codes):
            self._set(channel, vd, code)
        decisions = self._run()
        return [decisions["a"], decisions["b"]]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = float(environment("SIGNOFF_VCM"))
    deck = os.path.join(folder, "channel_offset.sp")
    stop = write_deck(deck, header, netlist, vcm)

    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        try:
            front_ends = FrontEnds(Session(deck, log), vdd, vcm, stop)
            untrimmed = thresholds(lambda vds: front_ends.decide_both(vds, (0, 0)),
                                   [-WIDE_BRACKET] * 2, [WIDE_BRACKET] * 2, WIDE_STEPS)
            before = dict(zip("ab", untrimmed))
            trim_a, trim_b = paired_trim(
                lambda vd, code: front_ends.decide("a", vd, code),
                lambda vd, code: front_ends.decide("b", vd, code),
                STEP_BOUND, NARROW_STEPS, untrimmed, NOMINAL_STEP)

            # both channels again at their final codes, side by side
            codes = (trim_a.code, trim_b.code)
            centres = (trim_a.threshold, trim_b.threshold)
            final = thresholds(lambda vds: front_ends.decide_both(vds, codes),
                               [centre - FINAL_BRACKET for centre in centres],
                               [centre + FINAL_BRACKET for centre in centres], FINAL_STEPS)
        except (SpiceError, BracketError, ValueError) as error:
            fail(str(error))

    print(f"offset_a_untrimmed_mv = {before['a'] * 1e3:.4f}")
    print(f"offset_b_untrimmed_mv = {before['b'] * 1e3:.4f}")
    print(f"trim_code_a = {trim_a.code}")
    print(f"trim_code_b = {trim_b.code}")
    print(f"range_end_a = {int(trim_a.at_range_end)}")
    print(f"range_end_b = {int(trim_b.at_range_end)}")
    print(f"offset_a_trimmed_mv = {final[0] * 1e3:.4f}")
    print(f"offset_b_trimmed_mv = {final[1] * 1e3:.4f}")
    print(f"decisions = {front_ends.runs}")
    print(f"before_trim_mv = {abs(before['a'] - before['b']) * 1e3:.4f}")
    print(f"after_trim_mv = {abs(final[0] - final[1]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
