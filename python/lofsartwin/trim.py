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


def code_for(target, untrimmed, nominal_step):
    """Code that moves an untrimmed threshold to the target, kept inside the range."""
    if nominal_step is None:
        return 0
    if not nominal_step > 0:
        raise ValueError(f"nominal trim step {nominal_step} is not positive")
    return min(CODE_MAX, max(CODE_MIN, round((target - untrimmed) / nominal_step)))


def nearest_code(decide, target, step_bound, steps, guess=0):
    """Trim code whose threshold lies nearest the target.

    decide(vd, code) gives the decision. A walk over codes at vd = target,
    from the guess, finds the two codes whose thresholds straddle the target.
    Both thresholds are bisected until the nearer one is plain, and that one
    to full resolution. step_bound must exceed the largest trim step, since it
    sets those brackets. A poor guess costs decisions, never accuracy.
    """
    if not CODE_MIN <= guess <= CODE_MAX:
        raise ValueError(f"guess {guess} outside {CODE_MIN} to {CODE_MAX}")

    def threshold_at(code, low, high, extra_steps=0):
        return threshold(lambda vd: decide(vd, code), low, high, steps + extra_steps)

    # walk to the straddling pair; a range end takes a bracket 32 times wider
    span = 2.0 * step_bound
    code = guess
    if decide(target, code):
        while code < CODE_MAX and decide(target, code + 1):
            code += 1
        if code == CODE_MAX:
            return Trimmed(CODE_MAX, threshold_at(CODE_MAX, target - 32 * span, target, 5), True)
        below, above = code, code + 1
    else:
        while code > CODE_MIN and not decide(target, code - 1):
            code -= 1
        if code == CODE_MIN:
            return Trimmed(CODE_MIN, threshold_at(CODE_MIN, target, target + 32 * span, 5), True)
        below, above = code - 1, code

    # far bracket ends, so a step beyond step_bound fails
    if decide(target - span, below) != 0 or decide(target + span, above) != 1:
        raise BracketError(f"codes {below} and {above} lie more than {span * 1e3:.3f} mV "
                           f"from {target * 1e3:.3f} mV")
    brackets = {below: [target - span, target], above: [target, target + span]}

    def narrow(code):
        bracket = brackets[code]
        middle = 0.5 * (bracket[0] + bracket[1])
        bracket[1 if decide(middle, code) else 0] = middle

    # distances from the target lie in [near, far] for each code
    resolution = span / 2**steps
    while True:
        near_below, far_below = target - brackets[below][1], target - brackets[below][0]
        near_above, far_above = brackets[above][0] - target, brackets[above][1] - target
        if far_below <= near_above:
            chosen = below
            break
        if far_above < near_below:
            chosen = above
            break
        width_below, width_above = far_below - near_below, far_above - near_above
        if max(width_below, width_above) <= resolution * (1 + 1e-9):
            chosen = below if near_below + far_below <= near_above + far_above else above
            break
        narrow(below if width_below >= width_above else above)

    while brackets[chosen][1] - brackets[chosen][0] > resolution * (1 + 1e-9):
        narrow(chosen)
    return Trimmed(chosen, 0.5 * sum(brackets[chosen]), False)


def paired_trim(decide_a, decide_b, step_bound, steps, untrimmed=(0.0, 0.0), nominal_step=None):
    """Trim channel A nearest zero, then channel B nearest A.

    Where B runs out of range, A is moved toward B's remaining threshold and B
    is searched again, so the range for the difference is that of both
    channels together. The untrimmed thresholds and a nominal step, where
    given, set where each search over codes starts.
    """
    untrimmed_a, untrimmed_b = untrimmed
    trim_a = nearest_code(decide_a, 0.0, step_bound, steps, code_for(0.0, untrimmed_a, nominal_step))
    trim_b = nearest_code(decide_b, trim_a.threshold, step_bound, steps,
                          code_for(trim_a.threshold, untrimmed_b, nominal_step))
    if trim_b.at_range_end:
        trim_a = nearest_code(decide_a, trim_b.threshold, step_bound, steps,
                              code_for(trim_b.threshold, untrimmed_a, nominal_step))
        trim_b = nearest_code(decide_b, trim_a.threshold, step_bound, steps,
                              code_for(trim_a.threshold, untrimmed_b, nominal_step))
    return trim_a, trim_b
