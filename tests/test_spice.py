# ------------------------------------------------------------------------------
# test_spice.py                  ngspice session error handling
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lofsartwin.spice import Session, SpiceError

CASES = Path(__file__).parent / "cases"


def test_transient_to_its_stop_time():
    session = Session(str(CASES / "steady_transient.sp"))
    session.transient(0.1e-9, 10e-9)
    assert session.final_value("time") == pytest.approx(10e-9)
    # the input falls at 6.15 ns, so out has decayed for 3.85 RC
    assert session.final_value("out") == pytest.approx(math.exp(-3.85), rel=0.05)


def test_aborted_transient_raises():
    session = Session(str(CASES / "aborted_transient.sp"))
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        session.transient(0.1e-9, 10e-9)


def test_aborted_transient_raises_through_command():
    session = Session(str(CASES / "aborted_transient.sp"))
    with pytest.raises(SpiceError):
        session.command("tran 0.1n 10n")


def test_missing_vector_raises():
    session = Session(str(CASES / "steady_transient.sp"))
    session.transient(0.1e-9, 10e-9)
    with pytest.raises(SpiceError, match="no vector"):
        session.final_value("nowhere")
