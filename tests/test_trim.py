# ------------------------------------------------------------------------------
# test_trim.py                   Threshold bisection and paired trim
# ------------------------------------------------------------------------------

import pytest

from lofsartwin.trim import BracketError, nearest_code, paired_trim, threshold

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


def test_paired_trim_unequal_steps():
    trim_a, trim_b = paired_trim(channel(2.1e-3, 0.9e-3), channel(-6.4e-3, 0.6e-3), 1.5e-3, 10)
    assert abs(trim_a.threshold) <= 0.9e-3 / 2 + 1e-5
    assert abs(trim_a.threshold - trim_b.threshold) <= 0.6e-3 / 2 + 1e-5
