# ------------------------------------------------------------------------------
# test_adc_dc_post.py              Line fit and log checks of adc_dc's post
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/adc_dc_post.py"
CASE = ROOT / "tests/cases/adc_dc_run.log"


@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("adc_dc_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def log_folder(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_exact_line_gives_its_gain_and_offset(post):
    levels = np.array([21.5, 170.5, 299.5, 442.5, -10.5, -139.5, -278.5, -431.5])
    gain, offset = post.fit(levels, 511.5 + 0.25 + 1.004 * levels)
    assert gain == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(0.25, abs=1e-9)


def test_ideal_codes_give_no_error(post):
    levels = np.array([21.5, 170.5, 299.5, 442.5, -10.5, -139.5, -278.5, -431.5])
    gain, offset = post.fit(levels, np.floor(512 + levels))
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)


def test_recorded_run_gives_hand_figures(tmp_path):
    # tt run of commit b78e01a, both channels read 533 683 813 957 501 371 231 78
    result = run_post(log_folder(tmp_path, CASE.read_text()))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "gain_error_a_pct": 0.610, "gain_error_b_pct": 0.610, "gain_error_pct": 0.610,
        "offset_error_a_lsb": 0.07, "offset_error_b_lsb": 0.07, "offset_error_lsb": 0.07}


def test_worse_channel_is_printed_as_a_magnitude(tmp_path):
    text = CASE.read_text().replace("code_a = 78 code_b = 78", "code_a = 78 code_b = 68")
    result = run_post(log_folder(tmp_path, text))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["offset_error_b_lsb"] < 0 < printed["offset_error_lsb"]
    assert printed["offset_error_lsb"] == -printed["offset_error_b_lsb"]
    assert printed["gain_error_pct"] == max(printed["gain_error_a_pct"], printed["gain_error_b_pct"])


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

def cut_after_level(number):
    lines = CASE.read_text().splitlines(keepends=True)
    end = next(index for index, line in enumerate(lines) if line.startswith(f"level {number}:"))
    return "".join(lines[:end + 1])


@pytest.mark.parametrize("text, message", [
    (cut_after_level(5), "5 of 8 levels"),
    ("", "0 of 8 levels"),
    (CASE.read_text().replace("code_a = 813", "code_a = 8l3"), "not a number"),
    (CASE.read_text().replace("code_a = 813", "code_a = nan"), "nan"),
    (CASE.read_text().replace("code_b = 371", "code_b = 371.5"), "not a whole number"),
    (CASE.read_text().replace("code_a = 78 ", "code_a = 0 "), "end of the range"),
    (CASE.read_text().replace("ideal = 682", "ideal = 683"), "expected 682"),
    (CASE.read_text().replace("level 7:", "level 6:"), "appears twice"),
    (CASE.read_text().replace("level 8:", "level 9:"), "outside 1 to 8"),
])
def test_bad_log_fails_with_a_reason(tmp_path, text, message):
    result = run_post(log_folder(tmp_path, text))
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_unset_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
