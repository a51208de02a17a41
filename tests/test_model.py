# ------------------------------------------------------------------------------
# test_model.py                     Tests of the converter error model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lofsartwin.model import (BUDGET_TERMS, Converter, Dac, ModelError, Parameters, convert, draw_string,
                              error_budget, segment_sigma, worse_sign)
from lofsartwin.spectrum import analyse, half_rate_tone

VREF = 1.2
LSB = 2 * VREF / 1024
IDEAL_WEIGHTS = tuple(units * LSB for units in (512, 256, 128, 64, 32, 31))
LEVELS = (21.5, 170.5, 299.5, 442.5, -10.5, -139.5, -278.5, -431.5)


def parameters(**changes):
    values = dict(vref=VREF, temperature_k=300.0, weights=IDEAL_WEIGHTS, array_capacitance=4e-12,
                  offset_a=0.0, offset_b=0.0, comparator_noise=0.0)
    values.update(changes)
    return Parameters(**values)


# DC conversion

def test_ideal_converter_gives_the_ideal_codes():
    converter = Converter(parameters())
    for level in LEVELS:
        assert converter.dc_codes(level * LSB) == (int(np.floor(512 + level)),) * 2


def test_attenuated_dac_reads_large_inputs_further_from_mid_scale():
    gain = 0.9935
    converter = Converter(parameters(weights=tuple(weight * gain for weight in IDEAL_WEIGHTS)))
    assert converter.dc_codes(442.5 * LSB)[0] == int(np.floor(512 + 442.5 / gain))
    assert converter.dc_codes(-431.5 * LSB)[0] == int(np.floor(512 - 431.5 / gain))


def test_offset_moves_each_channel_its_own_way():
    # a threshold 1.2 LSB high reads 1 or 2 codes low, and only in its own channel
    converter = Converter(parameters(offset_a=1.2 * LSB, offset_b=-2.2 * LSB))
    code_a, code_b = converter.dc_codes(100.5 * LSB)
    assert code_a == 611
    assert code_b == 614
    code_a, code_b = Converter(parameters(offset_a=-2.2 * LSB, offset_b=1.2 * LSB)).dc_codes(100.5 * LSB)
    assert (code_a, code_b) == (614, 611)


def test_quiet_dc_codes_ignore_noise_and_mismatch():
    noisy = parameters(comparator_noise=5 * LSB, settling_fine=2 * LSB, settling_other_coarse=2 * LSB,
                       sample_shift=2 * LSB, capacitor_sigma=0.05, string_sigma=0.05)
    assert Converter(noisy).dc_codes(299.5 * LSB) == (811, 811)


# Sine records

def test_ideal_quantiser_sndr_at_minus_half_dbfs():
    converter = Converter(parameters(array_capacitance=1.0))
    codes = converter.sine(4096, 409, 10e6, 10 ** (-0.5 / 20) * VREF)
    # 6.02 N + 1.76 dB less the 0.5 dB back-off
    assert analyse(codes, 409).sndr_db == pytest.approx(61.96 - 0.5, abs=0.3)


def test_comparator_noise_power_grows_with_its_square():
    # A decision far from its threshold is not moved by the noise, so the
    # converter's added noise power is a fraction of sigma^2, but it must
    # grow fourfold when sigma doubles.
    signal = (10 ** (-0.5 / 20) * 512) ** 2 / 2
    excess = []
    for sigma in (1.0, 2.0):
        converter = Converter(parameters(array_capacitance=1.0, comparator_noise=sigma * LSB))
        codes = converter.sine(4096, 409, 10e6, 10 ** (-0.5 / 20) * VREF)
        noise = signal / 10 ** (analyse(codes, 409).sndr_db / 10)
        excess.append(noise - 1 / 12)
    assert 0.5 < excess[0] < 1.0
    assert excess[1] / excess[0] == pytest.approx(4.0, rel=0.25)


def test_half_rate_tone_follows_the_offset_difference_in_both_orders():
    for offset_a, offset_b, sign in ((0.0, 3 * LSB, +1), (3 * LSB, 0.0, -1)):
        converter = Converter(parameters(array_capacitance=1.0, offset_a=offset_a, offset_b=offset_b))
        codes = converter.sine(4096, 409, 10e6, 0.5 * VREF)
        tone = half_rate_tone(codes, 409).amplitude
        # a higher threshold in B reads B low, so A reads high against it
        assert np.sign(tone) == sign
        assert abs(tone) == pytest.approx(1.5, abs=0.1)


def test_ktc_noise_of_the_array():
    assert parameters(array_capacitance=4e-12, temperature_k=398.15).ktc_noise == pytest.approx(
        np.sqrt(2 * 1.380649e-23 * 398.15 / 4e-12))


# Channel difference

AMPLITUDE = 10 ** (-0.5 / 20) * VREF


def test_both_signs_of_the_channel_difference_are_run_and_the_worse_kept():
    # a capacitor draw with a half-rate tone of its own, h0, gives h0 + d/2
    # with channel B's threshold d above A's and h0 - d/2 with it below
    base = parameters(array_capacitance=1.0, capacitor_sigma=0.02)
    own = half_rate_tone(Converter(base).sine(4096, 409, 10e6, AMPLITUDE), 409).amplitude
    assert 0.05 < abs(own) < 0.5
    kept, results = worse_sign(base, 1.0 * LSB, 4096, 409, 10e6, AMPLITUDE)
    assert results[1][0].offset_b == pytest.approx(1.0 * LSB)
    assert results[-1][0].offset_b == pytest.approx(-1.0 * LSB)
    assert results[1][2] - results[-1][2] == pytest.approx(2 * own, abs=0.01)
    assert results[kept][1] == min(result[1] for result in results.values())
    assert results[kept][2] == max(result[2] for result in results.values())


# Settling residues in the frame

def frame_kinds(bit):
    """Kinds of settling event before the decision of a bit, from the frame timing.

    At falling edge f (2 to 10) bit 11 - f is registered and bit 10 - f goes on
    trial, capacitor bits from bit 5 up and tree bits below. Falling edge 1 is
    the sampling instant and 11 the return to 512, and the other channel's
    edge is six cycles away.
    """
    def moves(edge):
        bits = (11 - edge, 10 - edge) if 2 <= edge <= 10 else ()
        return {"coarse" if index >= 5 else "fine" for index in bits}

    own_edge = 10 - bit
    other_edge = (own_edge + 6) % 12
    kinds = moves(own_edge) | {f"other_{kind}" for kind in moves(other_edge)}
    if other_edge == 11:
        kinds.add("other_return")
    if other_edge == 1:
        kinds.add("other_sample")
    return kinds


@pytest.mark.parametrize("kind", ["coarse", "fine", "other_fine", "other_return", "other_sample",
                                  "other_coarse"])
def test_each_settling_kind_moves_only_the_decisions_where_its_event_falls(kind):
    # an input 0.1 LSB above the transition that bit k decides, with 0.4 LSB
    # of one kind, reads one code below half the time only where that kind falls
    case = parameters(**{f"settling_{kind}": 0.4 * LSB})
    dac = Dac.draw(case, np.random.default_rng(0))
    for bit in range(10):
        transition = 512 + (1 << bit) if bit < 9 else 512
        held = np.full(400, (transition - 512 + 0.1) * LSB)
        for channel in (0, 1):
            codes = convert(held, np.full(400, channel), case, (dac, dac), np.random.default_rng(bit))
            expected = {transition - 1, transition} if kind in frame_kinds(bit) else {transition}
            assert set(codes.tolist()) == expected, f"bit {bit}, channel {channel}"


def test_sample_shift_moves_the_held_sample():
    quiet, shifted = (Converter(parameters(array_capacitance=1.0, sample_shift=shift)).sine(
        4096, 409, 10e6, AMPLITUDE) for shift in (0.0, 0.4 * LSB))
    # a shift of 0.4 LSB either way carries about 0.4 of the samples across a transition
    assert 0.3 * 4096 < np.count_nonzero(quiet != shifted) < 0.5 * 4096


# Shared string

def test_one_string_draw_serves_both_channels():
    converter = Converter(parameters(string_sigma=0.02))
    channel_a, channel_b = converter._dacs
    np.testing.assert_array_equal(channel_a.levels, channel_b.levels)
    assert np.ptp(np.diff(channel_a.levels[:32])) > 0.01 * LSB

    converter = Converter(parameters(string_sigma=0.02, capacitor_sigma=0.02))
    channel_a, channel_b = converter._dacs
    assert not np.allclose(channel_a.levels, channel_b.levels)
    np.testing.assert_allclose(channel_a.levels[:32] - channel_a.levels[0],
                               channel_b.levels[:32] - channel_b.levels[0])


def test_string_taps_run_from_ground_to_near_vref():
    taps = draw_string(parameters(string_sigma=0.02), np.random.default_rng(3))
    assert taps[0] == 0.0
    assert np.all(np.diff(taps) > 0)
    assert taps[-1] == pytest.approx(31 / 32 * VREF, rel=0.01)
    with pytest.raises(ModelError):
        Dac.draw(parameters(), np.random.default_rng(0), taps=taps[:31])


def test_segment_sigma_adds_head_and_body_mismatch():
    # the kit's res_high_po of 5.73 um by 5.3 um at tt: a 58.77 Ohm head and a
    # 314.68 Ohm body, with coefficients 0.063 um^0.5 and 0.0206 um
    body_alone = 0.0206 / np.sqrt(5.73 * 5.3)
    head_alone = 0.063 / np.sqrt(5.73)
    sigma = segment_sigma(58.77, 314.68, 0.063, 0.0206, 5.73, 5.3)
    assert sigma == pytest.approx(np.hypot(58.77 * head_alone, 314.68 * body_alone) / 373.45)
    assert sigma == pytest.approx(0.00520, abs=0.00001)
    assert segment_sigma(1e-9, 314.68, 0.063, 0.0206, 5.73, 5.3) == pytest.approx(body_alone, rel=1e-6)
    with pytest.raises(ModelError):
        segment_sigma(58.77, 0.0, 0.063, 0.0206, 5.73, 5.3)


# SNDR budget

def budget(**changes):
    lines = error_budget(parameters(**{"array_capacitance": 1.0, **changes}), 4096, 409, 10e6, AMPLITUDE)
    return {line.name: line for line in lines}


def test_budget_lists_every_term_and_reads_zero_for_a_term_that_is_off():
    lines = budget()
    assert list(lines) == ["quantisation", *BUDGET_TERMS, "sum", "record"]
    assert lines["quantisation"].rms == pytest.approx(LSB / np.sqrt(12), rel=0.05)
    for term in BUDGET_TERMS:
        assert lines[term].rms == 0.0
    assert lines["sum"].sndr_db == pytest.approx(lines["record"].sndr_db)


def test_budget_skew_term_is_the_image_tone_of_channel_b_alone():
    # only channel B is late, so the error is A pi f delta / sqrt(2), not twice that
    skew = 100e-12
    frequency = 409 / 4096 * 10e6
    lines = budget(skew=skew)
    assert lines["skew"].rms == pytest.approx(AMPLITUDE * np.pi * frequency * skew / np.sqrt(2), rel=0.1)


def test_budget_noise_terms_read_their_own_rms():
    lines = budget(array_capacitance=0.2e-12, temperature_k=300.0, comparator_noise=0.3 * LSB)
    assert lines["ktc"].rms == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.0 / 0.2e-12), rel=0.15)
    assert lines["comparator_noise"].rms == pytest.approx(0.3 * LSB, rel=0.1)


def test_budget_channel_difference_is_the_half_rate_tone():
    # thresholds 1 LSB apart give a tone of 0.5 LSB
    lines = budget(offset_b=1.0 * LSB)
    assert lines["channel_difference"].rms == pytest.approx(0.5 * LSB, rel=0.1)


def test_budget_sum_adds_the_terms_as_powers():
    lines = budget(offset_b=0.3 * LSB, comparator_noise=0.2 * LSB, skew=30e-12, settling_fine=0.2 * LSB,
                   capacitor_sigma=0.01, string_sigma=0.005, harmonic_3=1e-3)
    powers = lines["quantisation"].rms ** 2 + sum(np.sign(lines[term].rms) * lines[term].rms ** 2
                                                 for term in BUDGET_TERMS)
    assert lines["sum"].rms == pytest.approx(np.sqrt(powers))
    record = Converter(parameters(array_capacitance=1.0, offset_b=0.3 * LSB, comparator_noise=0.2 * LSB,
                                  skew=30e-12, settling_fine=0.2 * LSB, capacitor_sigma=0.01,
                                  string_sigma=0.005, harmonic_3=1e-3)).sine(4096, 409, 10e6, AMPLITUDE)
    assert lines["record"].sndr_db == pytest.approx(analyse(record, 409).sndr_db)


def test_settling_term_of_the_budget_carries_every_kind():
    assert set(BUDGET_TERMS["settling"]) == {"settling_coarse", "settling_fine", "settling_other_fine",
                                             "settling_other_return", "settling_other_sample",
                                             "settling_other_coarse", "sample_shift"}
    lines = budget(settling_other_coarse=0.3 * LSB)
    # bits 2 to 0 decide seven eighths of the transitions, each moved by 0.3 LSB half the time
    assert lines["settling"].rms == pytest.approx(np.sqrt(7 / 8) * 0.3 * LSB, rel=0.25)


# Bad parameters

@pytest.mark.parametrize("changes", [
    {"array_capacitance": 0.0},
    {"comparator_noise": -1e-3},
    {"weights": IDEAL_WEIGHTS[:5]},
    {"weights": (2 * IDEAL_WEIGHTS[0],) + IDEAL_WEIGHTS[1:]},
    {"offset_a": float("nan")},
    {"settling_fine": -0.1e-3},
    {"sample_shift": float("inf")},
    {"sampling_noise": 1},
])
def test_unusable_parameters_fail(changes):
    with pytest.raises(ModelError):
        parameters(**changes)


def test_sine_record_must_interleave_whole_pairs():
    with pytest.raises(ModelError):
        Converter(parameters()).sine(4095, 409, 10e6, 1.0)
