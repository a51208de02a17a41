# ------------------------------------------------------------------------------
# test_switch_sfdr_post.py         SFDR against the floor of the switch bench
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/switch_sfdr_post.py"
AMPLITUDE = 1.2


def tone(length, cycles, level_db=0.0):
    n = np.arange(length)
    return AMPLITUDE * 10 ** (level_db / 20) * np.sin(2 * np.pi * cycles * n / length)


def write_record(path, columns):
    names = " ".join(columns)
    rows = [f" {k:.12e} " + " ".join(f"{column[k]:.12e}" for column in columns.values())
            for k in range(len(next(iter(columns.values()))))]
    path.write_text(f"sample {names}\n" + "\n".join(rows) + "\n")


def write_run(folder, spur_db, error_db):
    """A tighter record with h3 at spur_db, and a bench record off by error_db in bin 5."""
    tight = tone(16, 3) + tone(16, 9, spur_db)
    write_record(folder / "switch_sfdr_samples.txt", {"held": tight + tone(16, 5, error_db), "held_tight": tight})
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT / "python"),
                                                                os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, timeout=60)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------

def test_spur_above_the_floor_is_printed_as_measured(tmp_path):
    result = run_post(write_run(tmp_path, -100.0, -120.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sfdr_db": 100.0, "floor_db": 120.0}
    assert "resolved" in result.stdout


def test_spur_below_the_floor_is_printed_as_the_floor(tmp_path):
    result = run_post(write_run(tmp_path, -115.0, -105.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sfdr_db": 105.0, "floor_db": 105.0}
    assert "below the floor" in result.stdout


def test_gain_change_between_records_is_no_floor(tmp_path):
    tight = tone(16, 3) + tone(16, 9, -100.0)
    write_record(tmp_path / "switch_sfdr_samples.txt",
                 {"held": 1.001 * tight + tone(16, 5, -120.0), "held_tight": tight})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["floor_db"] == pytest.approx(120.0, abs=0.01)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_identical_records_fail(tmp_path):
    tight = tone(16, 3)
    write_record(tmp_path / "switch_sfdr_samples.txt", {"held": tight, "held_tight": tight})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "never took effect" in result.stderr
    assert "=" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_short_record_fails(tmp_path):
    path = write_run(tmp_path, -100.0, -120.0) / "switch_sfdr_samples.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:10]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "holds 9 samples, expected 16" in result.stderr


def test_record_without_the_tight_column_fails(tmp_path):
    write_record(tmp_path / "switch_sfdr_samples.txt", {"held": tone(16, 3)})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sample held held_tight" in result.stderr


def test_record_that_is_no_number_fails(tmp_path):
    path = write_run(tmp_path, -100.0, -120.0) / "switch_sfdr_samples.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].rsplit(" ", 1)[0] + " nan-ish"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 5 holds a value that is not a number" in result.stderr
