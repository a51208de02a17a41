# ------------------------------------------------------------------------------
# test_decision.py               Comparator decisions checked at the read instant
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lofsartwin.spice import Session, SpiceError, latched_decision

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8


@pytest.mark.parametrize("levels, decision", [
    ((1.8, 0.0, 1.79, 0.01), 1),
    ((0.0, 1.8, 0.01, 1.79), 0),
    ((1.75, 0.05, 1.3, 0.3), 1)])
def test_resolved_decision(levels, decision):
    assert latched_decision(*levels, SUPPLY) == decision


# the preset shown while the pair is still near its trip point
@pytest.mark.parametrize("latch_p, latch_n", [(0.62, 0.31), (0.9, 0.9), (0.3, 1.1)])
def test_unresolved_pair_fails(latch_p, latch_n):
    with pytest.raises(SpiceError, match="unresolved"):
        latched_decision(0.0, 1.8, latch_p, latch_n, SUPPLY)


def test_output_short_of_full_swing_fails():
    with pytest.raises(SpiceError, match="undecided"):
        latched_decision(0.9, 0.0, 1.79, 0.01, SUPPLY)


# the pair has split, but the set-reset latch still holds the preset
def test_outputs_behind_the_pair_fail():
    with pytest.raises(SpiceError, match="disagree"):
        latched_decision(0.0, 1.8, 1.48, 0.0, SUPPLY)


@pytest.mark.parametrize("levels", [
    (math.nan, 0.0, 1.79, 0.01, SUPPLY), (1.8, 0.0, math.inf, 0.01, SUPPLY),
    (1.8, 0.0, "1.79", 0.01, SUPPLY), (1.8, 0.0, None, 0.01, SUPPLY),
    (1.8, 0.0, 1.79, 0.01, 0.0), (1.8, 0.0, 1.79, 0.01, -1.8)])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        latched_decision(*levels)


def test_decision_read_from_a_run():
    session = Session(str(CASES / "decided_comparator.sp"))
    session.transient(0.1e-9, 1e-9)
    assert session.comparator_decision("outp", "outn", "xcomparator", SUPPLY) == 1


def test_missing_pair_fails():
    session = Session(str(CASES / "decided_comparator.sp"))
    session.transient(0.1e-9, 1e-9)
    with pytest.raises(SpiceError, match="no vector"):
        session.comparator_decision("outp", "outn", "xnowhere", SUPPLY)
