# ------------------------------------------------------------------------------
# switch_sfdr_post.py               SFDR of the held switch samples
# ------------------------------------------------------------------------------
"""Read the held samples that switch_sfdr.sp wrote and print sfdr_db."""

import os
import sys
from pathlib import Path

from lofsartwin.spectrum import RecordError, analyse

SAMPLES_FILE = "switch_sfdr_samples.txt"
LENGTH = 64
CYCLES = 13


def read_samples(path: Path) -> list:
    """Return the held column of an ngspice wrdata file, index 0 to LENGTH - 1."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["sample", "held"]:
        raise RecordError(f"{path} does not start with the header 'sample held'")

    held = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise RecordError(f"{path} line {number} has {len(fields)} fields, expected 2")
        try:
            index, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path} line {number} holds a value that is not a number") from None
        if index != len(held):
            raise RecordError(f"{path} line {number} has sample {fields[0]}, expected {len(held)}")
        held.append(value)

    if len(held) != LENGTH:
        raise RecordError(f"{path} holds {len(held)} samples, expected {LENGTH}")
    return held


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("switch_sfdr_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        spectrum = analyse(read_samples(Path(folder) / SAMPLES_FILE), CYCLES)
    except RecordError as error:
        print(f"switch_sfdr_post: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {spectrum.sfdr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
