# ------------------------------------------------------------------------------
# logic_delay.py                 Logic delay of a corner from the routed timing
# ------------------------------------------------------------------------------
"""Clock-to-control delay of the routed logic at a supply and temperature.

The figures come from build/flow/logic_delay.spice, which flow/logic_flow.py
writes, and the corner is chosen as the decks that include that file choose it.
"""

import math
import re
from pathlib import Path

DELAY_FILE = Path(__file__).resolve().parents[2] / "build" / "flow" / "logic_delay.spice"

LOW_SUPPLY = 1.75
HIGH_SUPPLY = 1.85
COLD = 0.0

SCALE = {"": 1.0, "n": 1e-9, "p": 1e-12, "e-9": 1e-9}
PARAMETER = re.compile(r"^\.param\s+(tco_typical|tco_fast|tco_slow)\s*=\s*([0-9.]+)(n|p)?\s*$")
COLD_FAST = re.compile(r"^alterparam\s+tco_fast\s*=\s*([0-9.]+)(e-9)?\s*$")


class LogicDelayError(RuntimeError):
    """The delay file is missing or holds a line that cannot be read."""


def read_delays(path=DELAY_FILE):
    """Delays in seconds of the typical, fast hot, fast cold and slow corners."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicDelayError(f"cannot read the logic delay file {path} ({error}); "
                              "run make delay") from error

    delays = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".param tco "):
            continue
        match = PARAMETER.match(line)
        cold = COLD_FAST.match(line)
        if match:
            name, value, unit = match.groups()
            delays[name.removeprefix("tco_")] = float(value) * SCALE[unit or ""]
        elif cold:
            value, unit = cold.groups()
            delays["fast_cold"] = float(value) * SCALE[unit or ""]
        elif line.split()[0] not in (".control", ".endc", "if", "reset", "end"):
            raise LogicDelayError(f"{path}:{number}: cannot read '{line}'")

    missing = {"typical", "fast", "fast_cold", "slow"} - set(delays)
    if missing:
        raise LogicDelayError(f"{path} lacks the delay of {', '.join(sorted(missing))}")
    for name, value in delays.items():
        if not (math.isfinite(value) and 0 < value < 10e-9):
            raise LogicDelayError(f"{path} gives {value} s for tco_{name}")
    return delays


def logic_delay(vdd, temperature, path=DELAY_FILE):
    """Clock-to-control delay in seconds at a supply in volts and a temperature in C."""
    if not (math.isfinite(vdd) and math.isfinite(temperature)):
        raise ValueError(f"supply {vdd} V and temperature {temperature} C must be finite")
    delays = read_delays(path)
    if vdd < LOW_SUPPLY:
        return delays["slow"]
    if vdd > HIGH_SUPPLY:
        return delays["fast_cold"] if temperature < COLD else delays["fast"]
    return delays["typical"]
