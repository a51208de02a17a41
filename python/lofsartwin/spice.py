# ------------------------------------------------------------------------------
# spice.py                       ngspice session through libngspice
# ------------------------------------------------------------------------------
"""One ngspice session that keeps a circuit loaded between analyses.

Searches alter sources and rerun a short transient many times. Reloading the
circuit for each run would cost the model parse every time and draw a new
mismatch sample, so the circuit stays loaded.
"""

import ctypes
import math
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p


class SpiceError(RuntimeError):
    """ngspice reported an error or gave no result."""


def latched_decision(output_p, output_n, latch_p, latch_n, supply):
    """1 when a comparator decided high, from its levels at the read instant.

    The set-reset latch shows its last state until the regenerative pair has
    split and the buffers have passed it on. A pair less than half the supply
    apart, outputs short of full swing, or outputs on the other side from the
    pair raise SpiceError.
    """
    levels = (output_p, output_n, latch_p, latch_n, supply)
    if not all(isinstance(level, (int, float)) and math.isfinite(level) for level in levels):
        raise ValueError(f"levels {levels} are not all finite numbers")
    if not supply > 0:
        raise ValueError(f"supply {supply} V is not positive")

    split = latch_p - latch_n
    if abs(split) < supply / 2:
        raise SpiceError(f"unresolved, latch_p - latch_n = {split:.3f} V at the read instant")
    for level in (output_p, output_n):
        if 0.2 * supply < level < 0.8 * supply:
            raise SpiceError(f"undecided, an output at {level:.3f} V at the read instant")
    decision = 1 if output_p > output_n else 0
    if decision != (1 if split > 0 else 0):
        raise SpiceError(f"outputs at {output_p:.3f} and {output_n:.3f} V disagree with "
                         f"latch_p - latch_n = {split:.3f} V")
    return decision


class _VectorInfo(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short),
                ("v_realdata", POINTER(c_double)), ("v_compdata", c_void_p),
                ("v_length", c_int)]


_PRINT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_STATUS = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)

# Messages on stderr that are not faults
_HARMLESS = ("warning: can't find the initialization file", "note:")

# An analysis that gives up mid-run reports on stderr without the word error,
# for example "doAnalyses: TRAN:  Timestep too small; time = 1.05e-09".
_ABORTED = ("timestep too small", "aborted")


class Session:
    """A loaded deck, driven by commands; every error raises SpiceError."""

    def __init__(self, deck, log=None, library="libngspice.so"):
        try:
            self._lib = ctypes.CDLL(library)
        except OSError as error:
            raise SpiceError(f"cannot load {library}: {error}") from error
        self._lib.ngGet_Vec_Info.restype = POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [c_char_p]
        self._errors = []
        self._log = log
        self._exited = False

        # the callbacks must outlive the session
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)

        self.command("set num_threads=1")
        self.command(f"source {deck}")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        if self._log:
            self._log.write(line + "\n")
        lowered = line.lower()
        if not lowered.startswith("stderr"):
            return 0
        if any(word in lowered for word in _ABORTED):
            self._errors.append(line)
        elif "error" in lowered and not any(word in lowered for word in _HARMLESS):
            self._errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command and raise if ngspice reported any error."""
        self._errors.clear()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or self._errors or self._exited:
            detail = "; ".join(self._errors) or f"status {status}"
            raise SpiceError(f"'{text}' failed: {detail}")

    def transient(self, step, stop):
        """Run tran to stop and raise unless its last point reaches stop."""
        self.command(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}")
        reached = self.final_value("time")
        if reached < stop * (1 - 1e-6):
            raise SpiceError(f"the transient stopped at {reached:.4e} s of {stop:.4e} s")

    def final_value(self, vector):
        """Last point of a vector of the current plot."""
        pointer = self._lib.ngGet_Vec_Info(vector.encode())
        if not pointer:
            raise SpiceError(f"no vector {vector} in the current plot")
        info = pointer.contents
        if info.v_length < 1 or not info.v_realdata:
            raise SpiceError(f"vector {vector} is empty")
        return info.v_realdata[info.v_length - 1]

    def comparator_decision(self, output_p, output_n, instance, supply):
        """Decision of a comparator at the last point, checked against its latch."""
        return latched_decision(self.final_value(output_p), self.final_value(output_n),
                                self.final_value(f"{instance}.latch_p"),
                                self.final_value(f"{instance}.latch_n"), supply)
