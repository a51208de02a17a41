# ------------------------------------------------------------------------------
# test_trim.py                   Threshold bisection and paired trim
# ------------------------------------------------------------------------------

import pytest

from lofsartwin.trim import BracketError, code_for, nearest_code, paired_trim, threshold, thresholds

STEP = 0.7e-3


def channel(offset, step=STEP):
    """A channel whose threshold is offset + step * code."""
    return lambda vd, code: 1 if vd > offset + step * code else 0


# bisection

def test_threshold_found_within_resolution():
    found = threshold(lambda vd: 1 if vd > 3.3e-3 else 0, -20e-3, 20e-3, 14)
    assert found == pytest.approx(3.3e-3, abs=40e-3 / 2**14)


def test_threshold_outside_bracket_fails():
    with pytest.raises(BracketError):
        threshold(lambda vd: 1 if vd > 25e-3 else 0, -20e-3, 20e-3, 14)
    with pytest.raises(BracketError):
        threshold(lambda vd: 1 if vd > -25e-3 else 0, -20e-3, 20e-3, 14)


def test_reversed_decision_fails():
    with pytest.raises(BracketError):
        threshold(lambda vd: 0 if vd > 1e-3 else 1, -20e-3, 20e-3, 14)


def test_bad_bracket_fails():
    with pytest.raises(ValueError):
        threshold(lambda vd: 1, 5e-3, -5e-3, 14)


# nearest code

@pytest.mark.parametrize("offset, code", [(4.0e-3, -6), (-4.0e-3, 6), (0.2e-3, 0), (0.5e-3, -1)])
def test_nearest_code(offset, code):
    trimmed = nearest_code(channel(offset), 0.0, 1.5e-3, 10)
    assert trimmed.code == code
    assert trimmed.threshold == pytest.approx(offset + STEP * code, abs=1e-5)
    assert not trimmed.at_range_end


# thresholds 20 uV apart in distance from the target, either way round
@pytest.mark.parametrize("offset, code", [(0.34e-3, 0), (0.36e-3, -1)])
def test_nearest_code_close_call(offset, code):
    assert nearest_code(channel(offset), 0.0, 1.5e-3, 10).code == code


@pytest.mark.parametrize("guess", [-15, -6, 0, 9, 15])
def test_nearest_code_from_any_guess(guess):
    trimmed = nearest_code(channel(4.0e-3), 0.0, 1.5e-3, 10, guess)
    assert trimmed.code == -6
    assert trimmed.threshold == pytest.approx(4.0e-3 - 6 * STEP, abs=1e-5)


def test_nearest_code_counts_its_decisions():
    calls = []
    def decide(vd, code):
        calls.append((vd, code))
        return channel(4.0e-3)(vd, code)
    nearest_code(decide, 0.0, 1.5e-3, 10, guess=-6)
    assert len(calls) < 2 + 2 + 2 * 10


def test_nearest_code_bad_guess_fails():
    with pytest.raises(ValueError, match="guess 16"):
        nearest_code(channel(0.0), 0.0, 1.5e-3, 10, 16)


def test_step_beyond_bound_fails():
    with pytest.raises(BracketError):
        nearest_code(channel(3.5e-3, step=7e-3), 0.0, 1.5e-3, 10)


@pytest.mark.parametrize("target, untrimmed, step, code", [
    (0.0, 4.0e-3, 0.9e-3, -4), (0.0, -4.0e-3, 0.9e-3, 4), (1.0e-3, 0.0, 0.9e-3, 1),
    (0.0, 40e-3, 0.9e-3, -15), (0.0, -40e-3, 0.9e-3, 15), (0.0, 4.0e-3, None, 0)])
def test_code_for(target, untrimmed, step, code):
    assert code_for(target, untrimmed, step) == code


def test_code_for_bad_step_fails():
    with pytest.raises(ValueError, match="not positive"):
        code_for(0.0, 1e-3, -0.9e-3)


def test_nearest_code_at_range_end():
    trimmed = nearest_code(channel(13e-3), 0.0, 1.5e-3, 10)
    assert trimmed.code == -15
    assert trimmed.at_range_end
    assert trimmed.threshold == pytest.approx(13e-3 - 15 * STEP, abs=1e-5)


# paired trim, with the pair that one channel alone cannot match

@pytest.mark.parametrize("offset_a, offset_b", [(0.0, 13e-3), (13e-3, 0.0), (0.0, -13e-3), (-13e-3, 0.0)])
def test_paired_trim_uses_both_ranges(offset_a, offset_b):
    trim_a, trim_b = paired_trim(channel(offset_a), channel(offset_b), 1.5e-3, 10)
    assert abs(trim_a.threshold - trim_b.threshold) <= STEP / 2 + 1e-5


# A at 0 and B at +13 mV: B stops at -15 (2.50 mV), A moves to +4 (2.80 mV).
# The mirrored and swapped cases follow from it by symmetry.
@pytest.mark.parametrize("offset_a, offset_b, code_a, threshold_a, code_b, threshold_b", [
    (0.0,    13e-3,  4,  2.80e-3, -15,  2.50e-3),
    (0.0,   -13e-3, -4, -2.80e-3,  15, -2.50e-3),
    (13e-3,  0.0,  -15,  2.50e-3,   4,  2.80e-3),
    (-13e-3, 0.0,   15, -2.50e-3,  -4, -2.80e-3),
])
def test_paired_trim_codes_of_each_channel(offset_a, offset_b, code_a, threshold_a, code_b, threshold_b):
    trim_a, trim_b = paired_trim(channel(offset_a), channel(offset_b), 1.5e-3, 10)
    assert (trim_a.code, trim_b.code) == (code_a, code_b)
    assert trim_a.threshold == pytest.approx(threshold_a, abs=1e-5)
    assert trim_b.threshold == pytest.approx(threshold_b, abs=1e-5)


# a nominal step far from the true one moves where the searches start only
@pytest.mark.parametrize("nominal_step", [None, 0.7e-3, 0.3e-3, 2.0e-3])
def test_paired_trim_from_untrimmed_thresholds(nominal_step):
    trim_a, trim_b = paired_trim(channel(0.0), channel(13e-3), 1.5e-3, 10,
                                 untrimmed=(0.0, 13e-3), nominal_step=nominal_step)
    assert (trim_a.code, trim_b.code) == (4, -15)
    assert trim_a.threshold == pytest.approx(2.80e-3, abs=1e-5)


def test_paired_trim_unequal_steps():
    trim_a, trim_b = paired_trim(channel(2.1e-3, 0.9e-3), channel(-6.4e-3, 0.6e-3), 1.5e-3, 10)
    assert abs(trim_a.threshold) <= 0.9e-3 / 2 + 1e-5
    assert abs(trim_a.threshold - trim_b.threshold) <= 0.6e-3 / 2 + 1e-5


# two channels in lockstep

def both(offset_a, offset_b):
    return lambda vds: [1 if vds[0] > offset_a else 0, 1 if vds[1] > offset_b else 0]


@pytest.mark.parametrize("offset_a, offset_b", [(3.1e-3, -7.4e-3), (-7.4e-3, 3.1e-3)])
def test_two_channel_thresholds_in_both_orders(offset_a, offset_b):
    found = thresholds(both(offset_a, offset_b), [-20e-3] * 2, [20e-3] * 2, 14)
    assert found[0] == pytest.approx(offset_a, abs=40e-3 / 2**14)
    assert found[1] == pytest.approx(offset_b, abs=40e-3 / 2**14)


def test_short_decision_list_fails():
    with pytest.raises(ValueError, match="1 decisions for 2 channels"):
        thresholds(lambda vds: [1 if vds[0] > 0 else 0], [-20e-3] * 2, [20e-3] * 2, 14)


def test_decision_that_is_not_binary_fails():
    with pytest.raises(ValueError, match="not all 0 or 1"):
        thresholds(lambda vds: [2 if vd > 0 else 0 for vd in vds], [-20e-3] * 2, [20e-3] * 2, 14)
