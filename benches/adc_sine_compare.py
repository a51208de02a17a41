#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_sine_compare.py            Sine record on transistors against the model
# ------------------------------------------------------------------------------
"""Compare adc_sine's codes with the model's, sample by sample.

The model converts the difference that the transistor run held on each
channel's top plates, with its random terms off and the parameters of a model
run at the same corner, so the two records differ only by what the model
leaves out. The held difference is read after the switches open, and the
input at the track buffer's edge is printed beside it.
"""

import argparse
import json
import re

import numpy as np

from lofsartwin.bench import fail
from lofsartwin.model import Dac, ModelError, Parameters, convert, sampling_distortion
from lofsartwin.spectrum import RecordError, analyse

SAMPLES = 64
CYCLES = 5
FREQUENCY = 781.25e3
SAMPLE_LINE = re.compile(r"^sample (\d+): channel ([ab]) time_ns = (\S+) vd_v = (\S+) held_v = (\S+) "
                         r"code = (\S+)$")


def read_record(path):
    """Channel, input at the edge, held difference and code of every sample, in sampling order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read the sine run's log ({error})")
    samples = {}
    for line in lines:
        found = SAMPLE_LINE.match(line.strip())
        if not found:
            continue
        index = int(found.group(1))
        try:
            edge = float(found.group(4))
            held = float(found.group(5))
            code = float(found.group(6))
        except ValueError:
            fail(f"{path}: sample {index} holds a value that is not a number")
        if index in samples:
            fail(f"{path}: sample {index} is printed twice")
        if code != round(code) or not 0 <= code <= 1023:
            fail(f"{path}: sample {index} reads code {code}, not a 10-bit word")
        samples[index] = (0 if found.group(2) == "a" else 1, edge, held, int(code))
    if sorted(samples) != list(range(SAMPLES)):
        fail(f"{path} holds {len(samples)} samples, {SAMPLES} expected, numbered 0 to {SAMPLES - 1}")
    channels, edge, held, codes = (np.array(column) for column in zip(*(samples[k] for k in range(SAMPLES))))
    return channels, edge, held, codes


def read_parameters(path):
    try:
        with open(path) as handle:
            values = json.load(handle)
        values["weights"] = tuple(values["weights"])
        return Parameters(**values)
    except (OSError, ValueError, TypeError, KeyError) as error:
        fail(f"cannot read the model's parameters from {path} ({error})")


def model_codes(parameters, channels, held):
    """Noise-off codes of the held inputs, the switch's distortion included."""
    quiet = parameters.quiet()
    distorted = held + sampling_distortion(held, quiet, FREQUENCY)
    rng = np.random.default_rng(0)
    dac = Dac.draw(quiet, rng)
    return convert(distorted, channels, quiet, (dac, dac), rng)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="run.log of adc_sine")
    parser.add_argument("parameters", help="model_parameters.json of a model run at the same corner")
    arguments = parser.parse_args()

    channels, edge, held, codes = read_record(arguments.log)
    parameters = read_parameters(arguments.parameters)
    try:
        model = model_codes(parameters, channels, held)
        sndr_transistors = analyse(codes - codes.mean(), CYCLES).sndr_db
        sndr_model = analyse(model - model.mean(), CYCLES).sndr_db
    except (ModelError, RecordError) as error:
        fail(str(error))

    print(f"{'sample':>6} {'channel':>7} {'edge_mv':>9} {'held_mv':>9} {'transistors':>11} {'model':>6}")
    for index in range(SAMPLES):
        print(f"{index:>6} {'ab'[channels[index]]:>7} {edge[index] * 1e3:>9.3f} {held[index] * 1e3:>9.3f} "
              f"{codes[index]:>11} {model[index]:>6}")
    difference = codes - model
    print(f"held_minus_edge_rms_mv = {np.sqrt(np.mean((held - edge) ** 2)) * 1e3:.3f}")
    print(f"codes_differing = {int(np.count_nonzero(difference))}")
    print(f"max_code_difference_lsb = {int(np.abs(difference).max())}")
    print(f"mean_code_difference_lsb = {difference.mean():.3f}")
    print(f"sndr_transistors_db = {sndr_transistors:.2f}")
    print(f"sndr_model_db = {sndr_model:.2f}")


if __name__ == "__main__":
    main()
