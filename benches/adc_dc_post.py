# ------------------------------------------------------------------------------
# adc_dc_post.py                    Gain and offset error from the DC codes
# ------------------------------------------------------------------------------
"""Fit a line to adc_dc's codes and print each channel's gain and offset error.

The ideal converter gives code floor(512 + x) for an input of x LSB, so the
line through the middle of its steps is 511.5 + x. Each channel's eight codes
are fitted by least squares to a + b x, and

    gain error   = 100 (b - 1)     percent of the ideal slope
    offset error = a - 511.5       LSB, the fitted code at zero input

A positive gain error means the codes spread wider than the input. The worse
channel's figures are printed as magnitudes.
"""

import os
import re
import sys
from math import isfinite
from pathlib import Path

import numpy as np

LOG_FILE = "run.log"
LEVELS = 8
IDEAL_MIDDLE = 511.5
LAST_CODE = 1023

LEVEL_LINE = re.compile(r"^level (\S+): vd_lsb = (\S+) ideal = (\S+) code_a = (\S+) code_b = (\S+)\s*$",
                        re.MULTILINE)


class LogError(ValueError):
    """A run log that does not hold the eight levels of both channels."""


def read_levels(text: str) -> tuple:
    """Return the inputs and each channel's codes, in level order."""
    found = {}
    for match in LEVEL_LINE.finditer(text):
        try:
            number, level, ideal, code_a, code_b = (float(field) for field in match.groups())
        except ValueError:
            raise LogError(f"'{match.group(0).strip()}' holds a field that is not a number") from None
        if not all(isfinite(value) for value in (level, ideal, code_a, code_b)):
            raise LogError(f"'{match.group(0).strip()}' holds nan or an infinite value")
        if not number.is_integer() or not 1 <= number <= LEVELS:
            raise LogError(f"level {match.group(1)} lies outside 1 to {LEVELS}")
        if int(number) in found:
            raise LogError(f"level {int(number)} appears twice")
        if ideal != np.floor(512 + level):
            raise LogError(f"level {int(number)} gives ideal {ideal:g} for {level:g} LSB, "
                           f"expected {np.floor(512 + level):g}")
        for channel, code in (("A", code_a), ("B", code_b)):
            if not code.is_integer():
                raise LogError(f"level {int(number)} gives channel {channel} the code {code:g}, "
                               "not a whole number, so the word was read while it moved")
            if code <= 0 or code >= LAST_CODE:
                raise LogError(f"level {int(number)} gives channel {channel} the code {code:g}, "
                               "at the end of the range, so the line would be bent")
        found[int(number)] = (level, code_a, code_b)

    missing = [number for number in range(1, LEVELS + 1) if number not in found]
    if missing:
        raise LogError(f"the log holds {len(found)} of {LEVELS} levels, "
                       f"level {missing[0]} is missing, so the run did not finish")
    rows = np.array([found[number] for number in range(1, LEVELS + 1)])
    if np.ptp(rows[:, 0]) == 0:
        raise LogError("every level has the same input, so no slope can be fitted")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def fit(levels: np.ndarray, codes: np.ndarray) -> tuple:
    """Gain error in percent and offset error in LSB of one channel."""
    slope, intercept = np.polyfit(levels, codes, 1)
    return 100.0 * (slope - 1.0), intercept - IDEAL_MIDDLE


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("adc_dc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / LOG_FILE
    try:
        if not path.is_file():
            raise LogError(f"{path} is missing")
        levels, codes_a, codes_b = read_levels(path.read_text(errors="replace"))
    except LogError as error:
        print(f"adc_dc_post: {error}", file=sys.stderr)
        return 1

    gain_a, offset_a = fit(levels, codes_a)
    gain_b, offset_b = fit(levels, codes_b)
    print(f"gain_error_a_pct = {gain_a:.3f}")
    print(f"gain_error_b_pct = {gain_b:.3f}")
    print(f"gain_error_pct = {max(abs(gain_a), abs(gain_b)):.3f}")
    print(f"offset_error_a_lsb = {offset_a:.2f}")
    print(f"offset_error_b_lsb = {offset_b:.2f}")
    print(f"offset_error_lsb = {max(abs(offset_a), abs(offset_b)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
