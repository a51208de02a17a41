# ------------------------------------------------------------------------------
# trim.py                        Threshold search and paired channel trim
# ------------------------------------------------------------------------------
"""Threshold bisection and the paired offset trim of the two channels.

A decision is 1 when the differential input lies above the channel's
threshold. A trim code s runs from -15 to +15 (sign and magnitude), and the
threshold rises with s.
"""

from dataclasses import dataclass

CODE_MIN = -15
CODE_MAX = 15


class BracketError(RuntimeError):
    """Both ends of a bracket decided alike, so the threshold lies outside it."""


def thresholds(decide_all, lows, highs, steps):
    """Thresholds of several channels at once, by bisection in lockstep.

    decide_all(vds) gives one decision for each channel's input. The bracket
    ends are tried first, so an offset outside its bracket fails rather than
    returning an end.
    """
    lows, highs = list(lows), list(highs)
    if len(lows) != len(highs) or not lows:
        raise ValueError("one bracket is needed for each channel")
    if any(not low < high for low, high in zip(lows, highs)):
        raise ValueError(f"empty bracket among {lows} to {highs}")
    if steps < 1:
        raise ValueError("a bisection needs at least one step")
    def decisions_at(vds):
        decisions = list(decide_all(vds))
        if len(decisions) != len(vds):
            raise ValueError(f"{len(decisions)} decisions for {len(vds)} channels")
        if any(decision not in (0, 1) for decision in decisions):
            raise ValueError(f"decisions {decisions} are not all 0 or 1")
        return decisions

    at_low, at_high = decisions_at(lows), decisions_at(highs)
    for low, high, low_decision, high_decision in zip(lows, highs, at_low, at_high):
        if low_decision != 0 or high_decision != 1:
            raise BracketError(f"the ends of [{low * 1e3:.3f}, {high * 1e3:.3f}] mV decide alike "
                               "or the decision is reversed")
    for _ in range(steps):
        middles = [0.5 * (low + high) for low, high in zip(lows, highs)]
        for index, decision in enumerate(decisions_at(middles)):
            if decision:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return [0.5 * (low + high) for low, high in zip(lows, highs)]


def threshold(decide, low, high, steps):
    """Threshold of decide(vd) inside [low, high], by bisection."""
    return thresholds(lambda vds: [decide(vds[0])], [low], [high], steps)[0]


@dataclass
class Trimmed:
    code: int
    threshold: float
    at_range_end: bool


def nearest_code(decide, target, step_bound, steps):
    """Trim code whose threshold lies nearest the target.

    decide(vd, code) gives the decision. A search over codes at vd = target
    finds the two codes whose thresholds straddle the target, and a short
    bisection on each picks the nearer. step_bound must exceed the largest
    trim step, since it sets those brackets.
    """
    def threshold_at(code, low, high, extra_steps=0):
        return threshold(lambda vd: decide(vd, code), low, high, steps + extra_steps)

    # A range end takes a bracket 32 times wider and so five more steps.
    span = 2.0 * step_bound
    if decide(target, CODE_MIN) == 0:
        return Trimmed(CODE_MIN, threshold_at(CODE_MIN, target, target + 32 * span, 5), True)
    if decide(target, CODE_MAX) == 1:
        return Trimmed(CODE_MAX, threshold_at(CODE_MAX, target - 32 * span, target, 5), True)

    # below: threshold under the target, above: threshold over it
    below, above = CODE_MIN, CODE_MAX
    while above - below > 1:
        middle = (below + above) // 2
        if decide(target, middle):
            below = middle
        else:
            above = middle

    low_threshold = threshold_at(below, target - span, target)
    high_threshold = threshold_at(above, target, target + span)
    if target - low_threshold <= high_threshold - target:
        return Trimmed(below, low_threshold, False)
    return Trimmed(above, high_threshold, False)


def paired_trim(decide_a, decide_b, step_bound, steps):
    """Trim channel A nearest zero, then channel B nearest A.

    Where B runs out of range, A is moved toward B's remaining threshold and B
    is searched again, so the range for the difference is that of both
    channels together.
    """
    trim_a = nearest_code(decide_a, 0.0, step_bound, steps)
    trim_b = nearest_code(decide_b, trim_a.threshold, step_bound, steps)
    if trim_b.at_range_end:
        trim_a = nearest_code(decide_a, trim_b.threshold, step_bound, steps)
        trim_b = nearest_code(decide_b, trim_a.threshold, step_bound, steps)
    return trim_a, trim_b
