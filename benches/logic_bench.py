#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py                 Self-checking logic bench and reset test
# ------------------------------------------------------------------------------
"""Runs the lofsartwin logic in Icarus against a reference cycle model.

The model below is written from the frame table of the datasheet, not from the
RTL. It writes the stimulus and the expected outputs of every half cycle, and
benches/logic_bench_tb.sv plays them with a fake comparator in the loop.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/clock_gate.sv", "rtl/sar_channel.sv", "rtl/sequencer.sv", "rtl/lofsartwin_logic.sv"]
NETLIST = "build/flow/lofsartwin_logic_routed.v"
TESTBENCH = "benches/logic_bench_tb.sv"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

FRAME = 12
LAG_B = 6
TRACK_CODE = 512
EDGE_TARGETS = [0, 1, 511, 512, 1023]
SEED = 5061
RANDOM_FRAMES = 40
TIME_LIMIT = 120             # seconds for one compile or run, far above its need


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

class Channel:
    """One channel's frame as the datasheet gives it."""

    def __init__(self, lag):
        self.lag = lag
        self.clear()

    def clear(self):
        self.track = 0
        self.compare_enable = 0
        self.code = TRACK_CODE
        self.has_tracked = False
        self.held = None
        self.word = None

    def position(self, frame_a):
        return (frame_a + FRAME - self.lag) % FRAME

    def falling_edge(self, frame_a, target):
        cycle = self.position(frame_a)
        if cycle == 11:
            # a frame is complete only when all ten comparisons ran
            self.word = self.held if self.compare_enable else None
            self.track = 1
            self.compare_enable = 0
            self.code = TRACK_CODE
            self.has_tracked = True
        elif cycle == 1:
            self.track = 0
            self.held = target
            self.compare_enable = int(self.has_tracked)
        elif 2 <= cycle <= 10 and self.compare_enable:
            # bits 9 to 11 - cycle are decided, the next one is on trial
            decided = 11 - cycle
            self.code = (self.held >> decided << decided) | (1 << (decided - 1))


class Reference:
    """Both channels, the reset synchroniser and the output word."""

    def __init__(self):
        self.channels = {"a": Channel(0), "b": Channel(LAG_B)}
        self.apply_reset()

    def apply_reset(self):
        # rising edges still to come before the synchroniser releases reset
        self.reset_edges = 2
        self.frame_a = 0
        for channel in self.channels.values():
            channel.clear()
        self.data = 0
        self.data_valid = 0
        self.data_channel = 0

    def rising_edge(self, rst_n):
        in_reset = self.reset_edges > 0
        if rst_n and in_reset:
            self.reset_edges -= 1
        if in_reset:
            return
        self.data_valid = 0
        for name, channel in self.channels.items():
            if channel.position(self.frame_a) == 11 and channel.word is not None:
                self.data = channel.word
                self.data_valid = 1
                self.data_channel = int(name == "b")
                break
        self.frame_a = (self.frame_a + 1) % FRAME

    def falling_edge(self, targets):
        if self.reset_edges > 0:
            return
        for name, channel in self.channels.items():
            channel.falling_edge(self.frame_a, targets[name])

    def outputs(self):
        a, b = self.channels["a"], self.channels["b"]
        return [a.track, b.track, a.compare_enable, b.compare_enable,
                a.code, b.code, self.data, self.data_valid, self.data_channel]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Sequence:
    """Builds the half-cycle stimulus while stepping the reference.

    Each tick is half a clock period and starts with its clock edge, if the
    clock runs. rst_n changes 3 ns in, a new target 5 ns in, and the outputs
    are sampled 7 ns in.
    """

    def __init__(self, seed):
        self.model = Reference()
        self.random = random.Random(seed)
        self.clk = 0
        self.rst_n = 1
        self.rst_n_before = 1
        self.checked = False
        self.queues = {"a": [], "b": []}
        self.targets = {"a": 0, "b": 0}
        self.stimulus = []
        self.expected = []

    def next_target(self, name):
        queue = self.queues[name]
        return queue.pop(0) if queue else self.random.randrange(1024)

    def tick(self, clock=True):
        held_targets = dict(self.targets)
        if clock:
            self.clk ^= 1
            if self.clk:
                self.model.rising_edge(self.rst_n_before)
            else:
                self.model.falling_edge(held_targets)
        self.rst_n_before = self.rst_n
        if not self.rst_n:
            self.model.apply_reset()
            self.checked = True

        # new target mid-conversion, far from the sampling instant
        if clock and self.clk and self.model.reset_edges == 0:
            for name, channel in self.model.channels.items():
                if channel.position(self.model.frame_a) == 6:
                    self.targets[name] = self.next_target(name)

        self.stimulus.append((self.clk, self.rst_n, self.targets["a"], self.targets["b"]))
        self.expected.append((int(self.checked), *self.model.outputs()))

    def run(self, ticks, clock=True):
        for _ in range(ticks):
            self.tick(clock)

    def reset(self, asserted):
        self.rst_n = 0 if asserted else 1

    def run_to_phase(self, phase):
        """Runs until the next tick at half-cycle phase of channel A's frame."""
        for _ in range(2 * FRAME + 1):
            self.tick()
            if 2 * self.model.frame_a + (1 - self.clk) == phase:
                return
        raise RuntimeError(f"phase {phase} not reached")


def build_sequence():
    sequence = Sequence(SEED)
    sequence.queues["a"] = EDGE_TARGETS + EDGE_TARGETS[::-1]
    sequence.queues["b"] = EDGE_TARGETS[::-1] + EDGE_TARGETS

    # power-up, then reset with the clock stopped
    sequence.run(4, clock=False)
    sequence.reset(True)
    sequence.run(6, clock=False)
    sequence.run(6)
    sequence.reset(False)

    # edge targets, then fixed-seed targets
    sequence.run(2 * FRAME * (len(sequence.queues["a"]) + 3 + RANDOM_FRAMES))

    # reset at every half-cycle phase of the frame, held one to four ticks
    for phase in range(2 * FRAME):
        sequence.run_to_phase(phase)
        sequence.reset(True)
        sequence.run(1 + phase % 4)
        sequence.reset(False)
        sequence.run(2 * FRAME * 3)

    # reset with the clock stopped high and low in mid-frame
    for phase, release_stopped in ((7, True), (12, False), (20, True)):
        sequence.run_to_phase(phase)
        sequence.run(3, clock=False)
        sequence.reset(True)
        sequence.run(4, clock=False)
        if release_stopped:
            sequence.reset(False)
            sequence.run(2, clock=False)
            sequence.run(2 * FRAME * 3)
        else:
            sequence.run(5)
            sequence.reset(False)
            sequence.run(2 * FRAME * 3)

    # clock stopped without reset, outputs hold
    sequence.run_to_phase(9)
    sequence.run(6, clock=False)
    sequence.run(2 * FRAME * 3)
    return sequence


def write_vectors(sequence, folder):
    stimulus = folder / "stimulus.hex"
    expected = folder / "expected.hex"
    with open(stimulus, "w") as handle:
        for clk, rst_n, target_a, target_b in sequence.stimulus:
            handle.write(f"{clk << 21 | rst_n << 20 | target_a << 10 | target_b:06x}\n")
    with open(expected, "w") as handle:
        for check, track_a, track_b, enable_a, enable_b, code_a, code_b, data, valid, channel in sequence.expected:
            word = check
            for value, width in ((track_a, 1), (track_b, 1), (enable_a, 1), (enable_b, 1),
                                 (code_a, 10), (code_b, 10), (data, 10), (valid, 1), (channel, 1)):
                word = word << width | value
            handle.write(f"{word:010x}\n")
    return stimulus, expected


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def call(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} did not finish within {TIME_LIMIT} s")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr + "\n")
    if result.returncode != 0:
        fail(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{result.stderr.strip()[-2000:]}")
    return result.stdout


def simulate(view, sources, defines, unknown, vectors, ticks, folder):
    log = folder / f"{view}.log"
    log.unlink(missing_ok=True)
    binary = folder / f"{view}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "logic_bench_tb"]
    command += [f"-D{define}" for define in defines]
    command += [str(ROOT / TESTBENCH)] + [str(source) for source in sources]
    call(command, log, folder)

    stimulus, expected = vectors
    run = ["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+expected={expected}", f"+ticks={ticks}"]
    if unknown:
        run.append("+unknown_decisions")
    output = call(run, log, folder)
    match = re.search(r"^bench done: checks (\d+) failures (\d+) unknown (\d+)$", output, re.M)
    if not match:
        fail(f"the {view} run did not finish, see {log}")
    checks, failures, unknown_outputs = (int(group) for group in match.groups())
    if checks == 0:
        fail(f"the {view} run checked nothing")
    for line in output.splitlines():
        if line.startswith(("mismatch", "unknown")):
            print(f"{view}: {line}")
    print(f"{view}: {checks} checks, {failures} failures, {unknown_outputs} unknown outputs")
    return failures, unknown_outputs


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl-only", action="store_true", help="skip the routed netlist")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH; the bench needs Icarus Verilog")
    for path in RTL + [TESTBENCH]:
        if not (ROOT / path).is_file():
            fail(f"{path} is missing")

    views = [("rtl_function", [ROOT / path for path in RTL], [], False),
             ("rtl_reset", [ROOT / path for path in RTL], [], True)]
    if not arguments.rtl_only:
        netlist = ROOT / NETLIST
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
        if not netlist.is_file():
            fail(f"{NETLIST} is missing; run make routed first")
        if not (kit / "sky130_fd_sc_hd.v").is_file():
            fail(f"no sky130_fd_sc_hd Verilog models under {kit}")
        # the kit's functional models, without their specify blocks
        views.append(("netlist_reset", [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", netlist],
                      ["FUNCTIONAL", "UNIT_DELAY=#0"], True))

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    sequence = build_sequence()
    vectors = write_vectors(sequence, folder)
    ticks = len(sequence.stimulus)

    failures = unknown_outputs = 0
    for view, sources, defines, unknown in views:
        counts = simulate(view, sources, defines, unknown, vectors, ticks, folder)
        failures += counts[0]
        unknown_outputs += counts[1]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
