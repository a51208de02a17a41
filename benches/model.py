#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py                       Converter SNDR from this corner's blocks
# ------------------------------------------------------------------------------
"""Model SNDR and its agreement with a whole-converter run, at one corner.

Block runs on this corner's transistors give the model its parameters: the
DAC's weights from the dac_weights deck, the front end's offset, the residue
of each kind of decision from the settling decks, the comparator's .noise
estimate and trim step, the switch's harmonics and the array's capacitance.
The capacitor and string mismatch come from the kit's matching coefficients,
and the skew between the two sampling instants from the routed logic's
timing. A whole-converter DC run on transistors, started first, is compared
code by code with the model. The settling decks' own figures are printed
again under each deck's name, and the settling rows read them there, so each
deck runs once a corner.
"""

import dataclasses
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

from lofsartwin.bench import FigureError, environment, fail, read_figures
from lofsartwin.logic_delay import LogicDelayError, logic_delay as routed_logic_delay
from lofsartwin.model import (SETTLING_KINDS, Converter, ModelError, Parameters, error_budget,
                              segment_sigma, worse_sign)
from lofsartwin.spectrum import RecordError, analyse, power_spectrum
from lofsartwin.spice import Session, SpiceError
from lofsartwin.trim import BracketError, threshold

PERIOD = 1 / 60e6
EDGE = 0.1e-9
SAMPLE_RATE = 10e6
RECORD = 4096
CYCLES_1MHZ = 409                      # 0.9985 MHz, prime
CYCLES_5MHZ = 2003                     # 4.8901 MHz, prime
AMPLITUDE_DBFS = -0.5
WEIGHT_NAMES = ["weight_b4_lsb", "weight_b3_lsb", "weight_b2_lsb", "weight_b1_lsb", "weight_b0_lsb",
                "weight_fine_lsb"]
GAIN_CODE = 896                        # the gain run's move, 384 LSB from mid code
# adc_dc's first four levels and what the model's run takes in their place
CONVERTER_LEVELS = [("  21.5", "  21.5"), (" 170.5", " -10.5"), (" 299.5", " 442.5"), (" 442.5", "-431.5")]
OFFSET_BRACKET = 5e-3                  # over 30 times the offset at every corner
OFFSET_STEPS = 7                       # 78 uV, 0.03 LSB
SWITCH_SAMPLES = 16
SWITCH_CYCLES = 3
TAPS = " ".join(f"t{k}" for k in range(1, 32))
# the figures that each settling deck prints, which the model prints again under
# the deck's name, so that the settling rows read them from the model's runs
DECK_FIGURES = {
    "dac_settling": ["control_delay_ns", "settle_time_ns", "cdac_residue_lsb", "fine_residue_lsb",
                     "ladder_residue_lsb", "vref_residue_mv", "vref_held_residue_lsb",
                     "heavy_event_residue_lsb", "residue_lsb"],
    "tap_sweep": ["fine_step_lsb", "tap_residue_lsb", "tap_residue_worst_code", "step_error_lsb",
                  "step_error_worst_code", "residue_lsb"],
    "fine_search": ["fine_residue_lsb", "fine_worst_code", "fine_worst_edge", "fine_worst_channel",
                    "fine_worst_g", "coarse_residue_lsb", "coarse_worst_code", "coarse_worst_edge",
                    "coarse_worst_channel", "coarse_worst_g", "sample_shift_a_lsb",
                    "sample_shift_b_lsb", "sample_shift_lsb", "residue_lsb"],
}


# ------------------------------------------------------------------------------
# Decks from the project's benches
# ------------------------------------------------------------------------------

def deck_from_bench(bench, header, netlist, root, control=None, replace=()):
    """A project deck with this run's header and netlist, optionally reworked."""
    with open(bench) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    for old, new in replace:
        if old not in body:
            raise SpiceError(f"{bench} no longer holds '{old}'")
        body = body.replace(old, new)
    if control is not None:
        body = body.split("\n.control", 1)[0] + "\n" + control
    body = body.replace("$ROOT", root)

    # included project files name $ROOT too, so they are inlined
    def inline(match):
        path = match.group(1)
        with open(path) as handle:
            return handle.read().replace("$ROOT", root)
    body = re.sub(rf"^\.include\s+({re.escape(root)}/\S+)\s*$", inline, body, flags=re.MULTILINE)
    if "$ROOT" in body:
        raise SpiceError(f"{bench} still names $ROOT after its includes were inlined")
    return f"{title} (model run)\n.include {header}\n.include {netlist}\n{body}"


def run_batch(deck_text, folder, name):
    """Runs ngspice in batch on a deck and returns its output, failing loudly."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise SpiceError(f"{name} run failed with status {status}, see {log}")
    return text


def start_converter(header, netlist, root, folder):
    """adc_dc's deck cut to four of its levels, one of each sign near zero and near full scale."""
    replace = [("tran 50p 1883.3n 0 150p",
                f"tran 50p {(4 + 12 * (len(CONVERTER_LEVELS) + 1) + 1) * PERIOD * 1e9:.1f}n 0 150p"),
               ("\nrepeat 8\n", f"\nrepeat {len(CONVERTER_LEVELS)}\n")]
    for index, (old, new) in enumerate(CONVERTER_LEVELS):
        replace.append((f".param level{index} = {old}", f".param level{index} = {new}"))
        replace.append((f"let lsb_levels[{index}] = {old.strip()}", f"let lsb_levels[{index}] = {new.strip()}"))
    deck = os.path.join(folder, "converter.sp")
    with open(deck, "w") as handle:
        handle.write(deck_from_bench(os.path.join(root, "benches/adc_dc.sp"), header, netlist, root,
                                     replace=replace))
    log = open(os.path.join(folder, "converter.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def converter_codes(process, log):
    status = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if status != 0:
        raise SpiceError(f"whole-converter run failed with status {status}, see {log.name}")
    levels = re.findall(r"^level \d+: vd_lsb = (\S+) ideal = \S+ code_a = (\S+) code_b = (\S+)",
                        text, re.MULTILINE)
    if len(levels) != len(CONVERTER_LEVELS):
        raise SpiceError(f"whole-converter run printed {len(levels)} levels, {len(CONVERTER_LEVELS)} expected")
    return [(float(level), int(float(a)), int(float(b))) for level, a, b in levels]


# ------------------------------------------------------------------------------
# Front end: gain and offset
# ------------------------------------------------------------------------------

FRONT_END = """\
model front end: one channel on the shared string
.include {header}
.include {netlist}
.include {root}/cells/channel.spice
.options method=gear
.options klu

vsupply   vdd_source   0  {{vdd}}
rsupply   vdd_source   vdd_feed   0.5
lsupply   vdd_feed     vdd        1n
vref_in   vref_source  0  {{vref}}
rref      vref_source  vref_feed  0.5
lref      vref_feed    vref       1n
xladder     vref  0  {taps}  ladder
xref_decap  vref  0  ref_decap
xvdd_decap  vdd   0  vdd_decap

vin_p   in_p_source  0  dc {{vcm}}
vin_n   in_n_source  0  dc {{vcm}}
rin_p   in_p_source  in_p  200
rin_n   in_n_source  in_n  200
cin_p   in_p  0  1p
cin_n   in_n  0  1p

* controls at the logic's outputs, as the co-simulation bridge drives them
vclock   clock_source  0  pulse(0 {{vdd}} {clock_rise:.4e} {edge:.4e} {edge:.4e} {high:.4e} {period:.4e})
xclock   clock_source  0  0  vdd  vdd  clk  sky130_fd_sc_hd__clkbuf_4
vtrack   track    0  pwl(0 0 {track_on:.4e} 0 {track_on_end:.4e} {{vdd}} {sample:.4e} {{vdd}} {sample_end:.4e} 0)
venable  enable   0  pwl(0 0 {sample:.4e} 0 {sample_end:.4e} {{vdd}} {move:.4e} {{vdd}} {move_end:.4e} 0)
vcode9   code9    0  dc {{vdd}}
vcode8   code8    0  pwl(0 0 {move:.4e} 0 {move_end:.4e} 0)
vcode7   code7    0  pwl(0 0 {move:.4e} 0 {move_end:.4e} 0)
{low_codes}
{trims}
xchannel  in_p in_n clk track enable code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ decision trim4 trim3 trim2 trim1 trim0 {taps} vref vdd 0 channel
xload     decision  0  0  vdd  vdd  decision_load  sky130_fd_sc_hd__inv_1
.end
"""


class FrontEnd:
    """One channel sampled at the frame's timing, with one coarse DAC move."""

    def __init__(self, folder, header, netlist, root, vdd, vcm, logic_delay):
        self.vdd = vdd
        self.vcm = vcm
        self.sample = 1e-9 + 2 * PERIOD
        self.move = self.sample + PERIOD + logic_delay
        self.late = self.sample + 4.5 * PERIOD
        deck = os.path.join(folder, "front_end.sp")
        with open(deck, "w") as handle:
            handle.write(FRONT_END.format(
                header=header, netlist=netlist, root=root, taps=TAPS, edge=EDGE, period=PERIOD,
                high=PERIOD / 2 - EDGE, clock_rise=self.sample - PERIOD / 2,
                track_on=1e-9, track_on_end=1e-9 + EDGE,
                sample=self.sample, sample_end=self.sample + EDGE,
                move=self.move, move_end=self.move + EDGE,
                low_codes="\n".join(f"vcode{k}   code{k}    0  dc 0" for k in range(7)),
                trims="\n".join(f"vtrim{k}   trim{k}    0  dc 0" for k in range(5))))
        self.log = open(os.path.join(folder, "front_end.log"), "w")
        self.session = Session(deck, self.log)
        self.input = None

    def _set_input(self, vd):
        if vd != self.input:
            self.session.command(f"alter vin_p dc = {self.vcm + vd / 2:.9f}")
            self.session.command(f"alter vin_n dc = {self.vcm - vd / 2:.9f}")
            self.input = vd

    def _set_move(self, code):
        bits = {8: code >> 8 & 1, 7: code >> 7 & 1}
        if code & ~0b1110000000 or not code & 512:
            raise ValueError(f"the gain run moves bits 8 and 7 only, not to code {code}")
        for bit, level in bits.items():
            volts = level * self.vdd
            self.session.command(f"alter @vcode{bit}[pwl] = [ 0 0 {self.move:.4e} 0 "
                                 f"{self.move + EDGE:.4e} {volts} ]")

    def top_difference(self, code):
        """Top-plate difference long after the move."""
        self._set_input(0.0)
        self._set_move(code)
        self.session.command("save v(xchannel.top_p) v(xchannel.top_n)")
        self.session.transient(50e-12, self.late)
        self.session.command("let top_difference = v(xchannel.top_p) - v(xchannel.top_n)")
        self.session.command(f"meas tran top_at find top_difference at={self.late:.6e}")
        value = self.session.final_value("top_at")
        self.session.command("destroy all")
        return value

    def decision(self, vd):
        """Decision of the first comparison, at the mid code."""
        self._set_input(vd)
        self._set_move(512)
        self.session.command("save decision xchannel.decision_n xchannel.xcomparator.latch_p "
                             "xchannel.xcomparator.latch_n")
        self.session.transient(50e-12, self.sample + PERIOD - 0.3e-9)
        try:
            decided = self.session.comparator_decision("decision", "xchannel.decision_n",
                                                       "xchannel.xcomparator", self.vdd)
        except SpiceError as error:
            raise SpiceError(f"{error}, for {vd * 1e3:.4f} mV") from None
        self.session.command("destroy all")
        return decided


# ------------------------------------------------------------------------------
# Settling residues from the settling benches
# ------------------------------------------------------------------------------
# The decks run as they are and print every read signed, in LSB, positive
# where the comparator sees the held difference too high, so each event is
# kept apart.

NUMBER = r"([-+0-9.eE]+)"


def signed_reads(text, pattern, count, source):
    """The numbers of every line that a deck's control section printed."""
    reads = [tuple(float(value) for value in found)
             for found in re.findall(pattern, text, re.MULTILINE)]
    if len(reads) != count:
        raise ModelError(f"{source} printed {len(reads)} reads, {count} expected")
    return reads


def settling_runs(header, netlist, root, folder):
    """Worst residue of each kind in LSB, each deck's figures, and the runs' CPU minutes."""
    bench = os.path.join(root, "benches")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}

    text = run_batch(deck_from_bench(os.path.join(bench, "dac_settling.sp"), header, netlist, root),
                     folder, "settling_dac")
    figures["dac_settling"] = read_figures(text, DECK_FIGURES["dac_settling"], "dac_settling")
    events = {int(event): (a, b) for event, a, b in signed_reads(
        text, rf"^event (\d+): residue_a = {NUMBER} residue_b = {NUMBER}$", 6, "dac_settling")}

    text = run_batch(deck_from_bench(os.path.join(bench, "tap_sweep.sp"), header, netlist, root),
                     folder, "settling_taps")
    figures["tap_sweep"] = read_figures(text, DECK_FIGURES["tap_sweep"], "tap_sweep")
    steps = signed_reads(text, rf"^step {NUMBER}: code_a = {NUMBER} code_b = {NUMBER} "
                         rf"residue_a = {NUMBER} residue_b = {NUMBER}$", 16, "tap_sweep")

    text = run_batch(deck_from_bench(os.path.join(bench, "fine_search.sp"), header, netlist, root),
                     folder, "settling_search")
    figures["fine_search"] = read_figures(text, DECK_FIGURES["fine_search"], "fine_search")
    searches = signed_reads(text, rf"^read {NUMBER}: edge_a = {NUMBER} edge_b = {NUMBER} "
                            rf"code_a = {NUMBER} code_b = {NUMBER} residue_a = {NUMBER} "
                            rf"residue_b = {NUMBER} held_a = {NUMBER} held_b = {NUMBER}$",
                            21, "fine_search")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return settling_kinds(events, steps, searches), figures, cpu


def settling_kinds(events, steps, searches):
    """Worst residue of each kind of decision, from the three decks' reads.

    dac_settling keeps the kinds apart, since only channel B moves. Channel B
    reads its own coarse moves (events 1 and 3) and tree moves (5 and 7), and
    channel A reads each of them from beside, then B's return to 512 with
    track high (9) and B's sampling edge (11). A return moves the coarse bits
    and the tree at once, so it takes event 9 and the larger tree event
    together. tap_sweep adds every single tap step. A read of fine_search
    holds a channel's own move and the other channel's event together, and is
    taken whole as the own move's residue, which errs high.
    """
    def worst(values):
        return max(abs(value) for value in values)

    fine_reads, coarse_reads, first_reads = [], [], []
    settled = {0: [], 1: []}
    for g, edge_a, edge_b, _, _, residue_a, residue_b, held_a, held_b in searches:
        for channel, edge, residue, held in ((0, edge_a, residue_a, held_a), (1, edge_b, residue_b, held_b)):
            if 7 <= edge <= 11:
                fine_reads.append(residue)
            elif 3 <= edge <= 5:
                coarse_reads.append(residue)
            elif edge == 2:
                first_reads.append(residue)
                settled[channel].append(held)
    if len(fine_reads) != 20 or len(coarse_reads) != 12 or len(first_reads) != 5:
        raise ModelError("the fine searches' reads do not match their frames")
    shifts = [max(values) - min(values) for values in settled.values()]

    # Channel A's jump from tap 31 to 0 is the tree's return, which no decision of its own follows.
    single_steps = [residue_b for _, _, _, _, residue_b in steps]
    single_steps += [residue_a for _, code_a, _, residue_a, _ in steps if code_a != 0]

    other_tree = worst([events[5][0], events[7][0]])
    return {
        "coarse": max(worst([events[1][1], events[3][1]]), worst(coarse_reads)),
        "fine": max(worst([events[5][1], events[7][1]]), worst(fine_reads), worst(single_steps)),
        "other_fine": max(other_tree, worst(first_reads)),
        "other_return": abs(events[9][0]) + other_tree,
        "other_sample": abs(events[11][0]),
        "other_coarse": worst([events[1][0], events[3][0]]),
        "sample_shift": max(shifts),
    }


# ------------------------------------------------------------------------------
# Kit matching coefficients
# ------------------------------------------------------------------------------

def kit_value(path, name):
    with open(path) as handle:
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", handle.read())
    if not found:
        raise ModelError(f"{path} holds no {name}")
    return float(found.group(1))


def segment_resistance(header, cell, length, folder):
    """Head and body resistance of one string segment at this corner."""
    text = run_batch(f"""\
string segment of the kit at this corner
.include {header}
xsegment  top  0  0  {cell}  l={length}
vtop      top  0  1
.control
op
print @r.xsegment.x0.rhead[resistance] @r.xsegment.x0.rbody[resistance]
.endc
.end
""", folder, "string_segment")
    values = []
    for part in ("rhead", "rbody"):
        found = re.search(rf"^@r\.xsegment\.x0\.{part}\[resistance\]\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise ModelError(f"the string segment run printed no {part} resistance")
        values.append(float(found.group(1)))
    return values


def kit_mismatch(header, root, folder):
    """Relative sigma of one array unit and of one string segment, with the segment's parts."""
    with open(header) as handle:
        found = re.search(r"^\.include\s+(\S*models_global\.spice)", handle.read(), re.MULTILINE)
    if not found:
        raise ModelError(f"{header} includes no models_global.spice")
    coefficients = found.group(1)
    with open(os.path.join(root, "cells/cdac.spice")) as handle:
        unit = re.search(r"sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", handle.read())
    with open(os.path.join(root, "cells/ladder.spice")) as handle:
        segment = re.search(r"(sky130_fd_pr__res_high_po_(\d+)p(\d+))\s+l=([0-9.]+)", handle.read())
    if not unit or not segment:
        raise ModelError("the array unit or the string segment was not found in its cell")
    unit_area = float(unit.group(1)) * float(unit.group(2))
    capacitor = kit_value(coefficients, "sw_mm_cmim") / np.sqrt(unit_area)

    width = float(f"{segment.group(2)}.{segment.group(3)}")
    length = float(segment.group(4))
    head, body = segment_resistance(header, segment.group(1), length, folder)
    string = segment_sigma(head, body, kit_value(coefficients, "sw_mm_sky130_fd_pr__res_generic_po_head"),
                           kit_value(coefficients, "sw_mm_sky130_fd_pr__res_high_po"), width, length)
    return capacitor, string, head, body


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    root = os.getcwd()
    lsb = 2 * vref / 1024

    try:
        logic_delay = routed_logic_delay(vdd, temperature,
                                         os.path.join(root, "build", "flow", "logic_delay.spice"))
    except LogicDelayError as error:
        fail(str(error))

    process, converter_log = start_converter(header, netlist, root, folder)
    try:
        front_end = FrontEnd(folder, header, netlist, root, vdd, vcm, logic_delay)
        held = front_end.top_difference(512)
        moved = front_end.top_difference(GAIN_CODE)
        gain = (held - moved) / ((GAIN_CODE - 512) * lsb)
        offset = threshold(front_end.decision, -OFFSET_BRACKET, OFFSET_BRACKET, OFFSET_STEPS)
        front_end.log.close()

        noise = read_figures(run_batch(deck_from_bench(
            os.path.join(root, "benches/comparator_noise.sp"), header, netlist, root),
            folder, "comparator_noise"), ["noise_mv"], "comparator_noise")["noise_mv"] * 1e-3
        step = read_figures(run_batch(deck_from_bench(
            os.path.join(root, "benches/comparator_trim.sp"), header, netlist, root),
            folder, "comparator_trim"), ["step_mv"], "comparator_trim")["step_mv"] * 1e-3

        weights = read_figures(run_batch(deck_from_bench(
            os.path.join(root, "benches/dac_weights.sp"), header, netlist, root),
            folder, "dac_weights"), WEIGHT_NAMES + ["gain"], "dac_weights")
        settling, deck_figures, settling_cpu = settling_runs(header, netlist, root, folder)
        harmonics = switch_harmonics(header, netlist, root, folder)
        capacitor_sigma, string_sigma, head, body = kit_mismatch(header, root, folder)
        array = array_capacitance(header, netlist, folder)
        skew = sampling_skew(root, folder)
        transistors = converter_codes(process, converter_log)
    except (SpiceError, FigureError, BracketError, ModelError, ValueError, OSError) as error:
        process.kill()
        fail(str(error))

    try:
        base = Parameters(
            vref=vref, temperature_k=temperature + 273.15,
            weights=tuple(weights[name] * lsb for name in WEIGHT_NAMES),
            array_capacitance=array / weights["gain"], offset_a=offset, offset_b=offset,
            comparator_noise=noise, sample_shift=settling["sample_shift"] * lsb,
            **{f"settling_{kind}": settling[kind] * lsb for kind in SETTLING_KINDS},
            harmonic_2=harmonics[1], harmonic_3=harmonics[2],
            distortion_amplitude=harmonics[0], distortion_frequency=SWITCH_CYCLES / SWITCH_SAMPLES * 5e6,
            skew=skew, capacitor_sigma=capacitor_sigma, string_sigma=string_sigma)
        model_dc = Converter(base)
        agreement = 0
        for level, code_a, code_b in transistors:
            model_a, model_b = model_dc.dc_codes(level * lsb)
            print(f"level {level:+7.1f} LSB: transistors {code_a} {code_b}, model {model_a} {model_b}")
            agreement = max(agreement, abs(model_a - code_a), abs(model_b - code_b))

        # channel B half the trim step above A and below it, the worse kept
        amplitude = 10 ** (AMPLITUDE_DBFS / 20) * vref
        kept, signs = worse_sign(base, step / 2, RECORD, CYCLES_1MHZ, SAMPLE_RATE, amplitude)
        sndr_5mhz = {sign: analyse(Converter(case).sine(RECORD, CYCLES_5MHZ, SAMPLE_RATE, amplitude),
                                   CYCLES_5MHZ).sndr_db for sign, (case, _, _) in signs.items()}
        parameters = signs[kept][0]
        budget = error_budget(parameters, RECORD, CYCLES_1MHZ, SAMPLE_RATE, amplitude)
    except (ModelError, RecordError) as error:
        fail(str(error))

    # parameters of the kept sign beside the run, for the datasheet's plots
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(dataclasses.asdict(parameters), handle, indent=2)

    print("label: every figure below comes from the model, fed with this corner's block runs")
    print(f"gain = {weights['gain']:.6f}")
    print(f"front_end_gain = {gain:.6f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"comparator_noise_mv = {noise * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    for kind in SETTLING_KINDS + ("sample_shift",):
        print(f"settling_{kind}_lsb = {settling[kind]:.4f}")
    print(f"settling_cpu_min = {settling_cpu:.2f}")
    for deck, values in deck_figures.items():
        for name, value in values.items():
            print(f"{deck}_{name} = {value:.6g}")
    print(f"switch_h2_dbc = {20 * np.log10(max(harmonics[1], 1e-12)):.2f}")
    print(f"switch_h3_dbc = {20 * np.log10(max(harmonics[2], 1e-12)):.2f}")
    print(f"ktc_noise_mv = {parameters.ktc_noise * 1e3:.4f}")
    print(f"capacitor_sigma_pct = {capacitor_sigma * 100:.4f}")
    print(f"string_head_ohm = {head:.2f}")
    print(f"string_body_ohm = {body:.2f}")
    print(f"string_sigma_pct = {string_sigma * 100:.4f}")
    print(f"skew_ps = {skew * 1e12:.2f}")
    print(f"dc_agreement_lsb = {agreement}")
    for sign, name in ((1, "plus"), (-1, "minus")):
        print(f"half_rate_tone_{name}_lsb = {signs[sign][2]:.4f}")
        print(f"sndr_4p9mhz_{name}_db = {sndr_5mhz[sign]:.3f}")
        print(f"sndr_{name}_db = {signs[sign][1]:.3f}")
    print(f"channel_difference_sign = {kept}")
    for line in budget:
        print(f"budget_{line.name}_mv = {line.rms * 1e3:.4f}")
        print(f"budget_{line.name}_sndr_db = {line.sndr_db:.3f}")
    print(f"half_rate_tone_lsb = {max(tone for _, _, tone in signs.values()):.4f}")
    print(f"sndr_4p9mhz_db = {min(sndr_5mhz.values()):.3f}")
    print(f"sndr_db = {signs[kept][1]:.3f}")


def array_capacitance(header, netlist, folder):
    """C_dac of one side: the array units in the netlist, at this corner's kit values."""
    with open(netlist) as handle:
        text = handle.read()
    cell = re.search(r"^\.subckt cdac .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not cell:
        raise ModelError(f"{netlist} holds no cdac")
    units = re.findall(r"sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", cell.group(0))
    if not units:
        raise ModelError("cdac holds no array unit")
    total = 0.0
    for index, (width, length) in enumerate(sorted(set(units))):
        text = run_batch(f"""\
array unit of the kit at this corner
.include {header}
xunit  top  0  sky130_fd_pr__cap_mim_m3_1  w={width}  l={length}
vtop   top  0  1
.control
op
print @c.xunit.c1[capacitance]
.endc
.end
""", folder, f"array_unit_{index}")
        found = re.search(r"^@c\.xunit\.c1\[capacitance\]\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise ModelError("the array unit run printed no capacitance")
        total += float(found.group(1)) * units.count((width, length))
    return total


def sampling_skew(root, folder):
    """Routed skew of the two sampling edges, the falling edges of track_a and track_b."""
    timing = os.path.join(folder, "logic_timing")
    os.makedirs(timing, exist_ok=True)
    finished = subprocess.run([sys.executable, os.path.join(root, "flow/logic_flow.py")], cwd=root,
                              env={**os.environ, "SIGNOFF_DIR": timing}, capture_output=True, text=True)
    with open(os.path.join(timing, "logic_flow.log"), "w") as handle:
        handle.write(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise ModelError(f"the routed logic's timing failed, see {timing}/logic_flow.log")
    return read_figures(finished.stdout, ["track_fall_skew_ps"], "logic_flow")["track_fall_skew_ps"] * 1e-12


def switch_harmonics(header, netlist, root, folder):
    """Amplitude, h2 and h3 of the held samples of switch_sfdr's SFDR records, 3 cycles in 16.

    The bench's own control section runs up to the records' file: one record
    at the deck's tolerances and one at tighter ones. The harmonics come from
    the tighter record, and the largest bin of the difference between the two
    (DC and the signal left out) is their floor. A harmonic below the floor is
    known only to lie below it, so the model is fed the floor.
    """
    bench = os.path.join(root, "benches/switch_sfdr.sp")
    with open(bench) as handle:
        text = handle.read()
    last = "wrdata switch_sfdr_samples.txt held held_tight\n"
    if text.count("\n.control\n") != 1 or text.count(last) != 1:
        raise ModelError(f"{bench} no longer writes its SFDR records in one control section")
    control = text[text.index("\n.control\n") + 1:text.index(last) + len(last)] + "quit 0\n.endc\n.end\n"
    with open(os.path.join(root, "benches/switch_front.spice")) as handle:
        if "\n.param fin    = 937.5k\n" not in handle.read():
            raise ModelError("the switch bench's records no longer run at 937.5 kHz, 3 cycles in 16 samples")
    run_batch(deck_from_bench(bench, header, netlist, root, control=control), folder, "model_switch")
    samples = np.loadtxt(os.path.join(folder, "switch_sfdr_samples.txt"), skiprows=1, ndmin=2)
    if samples.shape != (SWITCH_SAMPLES, 3):
        raise ModelError(f"switch run wrote {samples.shape} held samples, ({SWITCH_SAMPLES}, 3) expected")
    power = power_spectrum(samples[:, 2])
    fundamental = power[SWITCH_CYCLES]
    error = power_spectrum(samples[:, 1] - samples[:, 2])
    error[[0, SWITCH_CYCLES]] = 0.0
    if error.max() <= 0.0:
        raise ModelError("the two switch records are identical, so the tighter tolerances never took effect")
    floor = float(np.sqrt(error.max() / fundamental))
    return (float(np.sqrt(2 * fundamental)),
            max(float(np.sqrt(power[2 * SWITCH_CYCLES] / fundamental)), floor),
            max(float(np.sqrt(power[SWITCH_SAMPLES - 3 * SWITCH_CYCLES] / fundamental)), floor))


if __name__ == "__main__":
    main()
