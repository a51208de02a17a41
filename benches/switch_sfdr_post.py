# ------------------------------------------------------------------------------
# switch_sfdr_post.py               SFDR of the held switch samples
# ------------------------------------------------------------------------------
"""Read the two SFDR records that switch_sfdr.sp wrote and print sfdr_db and floor_db.

The SFDR comes from the record at the tighter tolerances. Its floor is the
largest bin of the difference between the two records, DC and the signal bin
left out, in dB below the signal. A gain change between the runs lands in the
signal bin and does not limit the SFDR. An SFDR above the floor is not
resolved, so it is printed as the floor.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lofsartwin.spectrum import RecordError, analyse, power_spectrum

SAMPLES_FILE = "switch_sfdr_samples.txt"
COLUMNS = ["held", "held_tight"]
LENGTH = 16
CYCLES = 3


def read_columns(path: Path, names: list, length: int) -> list:
    """Return the named columns of an ngspice wrdata file, sample 0 to length - 1."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = ["sample"] + names
    if not lines or lines[0] != header:
        raise RecordError(f"{path} does not start with the header '{' '.join(header)}'")

    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path} line {number} holds a value that is not a number") from None
        if values[0] != len(columns[0]):
            raise RecordError(f"{path} line {number} has sample {fields[0]}, expected {len(columns[0])}")
        for column, value in zip(columns, values[1:]):
            column.append(value)

    if len(columns[0]) != length:
        raise RecordError(f"{path} holds {len(columns[0])} samples, expected {length}")
    return columns


def floor_db(bench: list, tight: list) -> float:
    """Level of the largest bin of the difference, in dB below the tighter record's signal."""
    signal = analyse(tight, CYCLES).signal_power
    analyse(bench, CYCLES)
    error = power_spectrum(np.asarray(bench) - np.asarray(tight))
    error[[0, CYCLES]] = 0.0
    if error.max() <= 0.0:
        raise RecordError("the two records are identical, so the tighter tolerances never took effect")
    return float(10.0 * np.log10(signal / error.max()))


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("switch_sfdr_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        bench, tight = read_columns(Path(folder) / SAMPLES_FILE, COLUMNS, LENGTH)
        spectrum = analyse(tight, CYCLES)
        floor = floor_db(bench, tight)
    except RecordError as error:
        print(f"switch_sfdr_post: {error}", file=sys.stderr)
        return 1

    resolved = spectrum.sfdr_db <= floor
    print(f"switch_sfdr_post: largest spur in bin {spectrum.spur_bin}, {spectrum.sfdr_db:.2f} dB below the "
          f"signal, {'resolved' if resolved else 'below the floor'}")
    print(f"sfdr_db = {min(spectrum.sfdr_db, floor):.2f}")
    print(f"floor_db = {floor:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
