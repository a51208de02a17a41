# ------------------------------------------------------------------------------
# test_logic_delay.py            Logic delay file in ngspice and in Python
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from lofsartwin.logic_delay import DELAY_FILE, LogicDelayError, logic_delay, read_delays

CORNERS = [
    ("tt", 1.80, 27),
    ("ss_cold", 1.71, -40),
    ("ff_hot", 1.89, 125),
    ("ff_cold_high", 1.89, -40),
    ("ss_hot_low", 1.71, 125),
]


@pytest.fixture(scope="module")
def delay_file():
    if not DELAY_FILE.is_file():
        pytest.fail(f"{DELAY_FILE} is missing; run make delay")
    return DELAY_FILE


def deck_delay(folder, path, vdd, temperature):
    """tco of a deck that includes the delay file, as ngspice evaluates it."""
    deck = folder / f"tco_{vdd}_{temperature}.sp"
    deck.write_text(
        "logic delay at one corner\n"
        f".param vdd = {vdd}\n"
        f".temp {temperature}\n"
        f".include {path}\n"
        "vtco tco_probe 0 {tco}\n"
        "rtco tco_probe 0 1k\n"
        ".control\n"
        "op\n"
        "print v(tco_probe)\n"
        ".endc\n"
        ".end\n")
    finished = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=60)
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0, output
    assert not re.search(r"(?i)^error", output, re.M), output
    match = re.search(r"^v\(tco_probe\) = (\S+)$", output, re.M)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("corner, vdd, temperature", CORNERS)
def test_deck_and_python_take_the_same_delay(tmp_path, delay_file, corner, vdd, temperature):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    expected = logic_delay(vdd, temperature, delay_file)
    assert deck_delay(tmp_path, delay_file, vdd, temperature) == pytest.approx(expected, abs=1e-15)


def test_corners_take_their_own_figures(delay_file):
    delays = read_delays(delay_file)
    assert logic_delay(1.80, 27, delay_file) == delays["typical"]
    assert logic_delay(1.71, -40, delay_file) == delays["slow"] == pytest.approx(2.5e-9)
    assert logic_delay(1.71, 125, delay_file) == delays["slow"]
    assert logic_delay(1.89, 125, delay_file) == delays["fast"]
    assert logic_delay(1.89, -40, delay_file) == delays["fast_cold"]


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(LogicDelayError, match="run make delay"):
        logic_delay(1.8, 27, tmp_path / "logic_delay.spice")


def test_unread_line_is_an_error(tmp_path, delay_file):
    broken = tmp_path / "logic_delay.spice"
    broken.write_text(delay_file.read_text().replace(".param tco_fast ", ".param tco_fast_hot "))
    with pytest.raises(LogicDelayError, match="cannot read '.param tco_fast_hot"):
        logic_delay(1.89, 125, broken)


def test_missing_figure_is_an_error(tmp_path, delay_file):
    broken = tmp_path / "logic_delay.spice"
    lines = [line for line in delay_file.read_text().splitlines() if "alterparam" not in line]
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(LogicDelayError, match="lacks the delay of fast_cold"):
        logic_delay(1.89, -40, broken)
