# ------------------------------------------------------------------------------
# test_spectrum.py                  Tests of the SFDR and SNDR measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lofsartwin.spectrum import RecordError, analyse, sfdr_db, sndr_db

LENGTH = 64
CYCLES = 13
AMPLITUDE = 1.2
HARMONIC_BIN = 25          # third harmonic of bin 13, folded


def tone(cycles, amplitude, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * cycles * n / LENGTH + phase)


def record_with_spur(spur_dbc, spur_bin=HARMONIC_BIN):
    return tone(CYCLES, AMPLITUDE) + tone(spur_bin, AMPLITUDE * 10 ** (spur_dbc / 20), phase=1.1)


# planted spurs

def test_planted_spur_gives_its_sfdr():
    spectrum = analyse(record_with_spur(-70.0), CYCLES)
    assert spectrum.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert spectrum.spur_bin == HARMONIC_BIN


def test_spur_of_twice_the_size_reads_6_db_lower():
    planted = sfdr_db(record_with_spur(-70.0), CYCLES)
    doubled = sfdr_db(record_with_spur(-70.0 + 20 * np.log10(2)), CYCLES)
    assert planted - doubled == pytest.approx(6.02, abs=0.1)


def test_spur_in_another_bin_is_reported_there():
    assert analyse(record_with_spur(-70.0, spur_bin=26), CYCLES).spur_bin == 26


@pytest.mark.parametrize("first, second", [(-70.0, -76.0), (-76.0, -70.0)])
def test_largest_of_two_spurs_sets_sfdr(first, second):
    record = record_with_spur(first, spur_bin=7) + tone(29, AMPLITUDE * 10 ** (second / 20), phase=0.7)
    spectrum = analyse(record, CYCLES)
    assert spectrum.sfdr_db == pytest.approx(70.0, abs=0.1)
    assert spectrum.spur_bin == (7 if first > second else 29)


def test_dc_is_left_out():
    assert sfdr_db(record_with_spur(-70.0) + 0.9, CYCLES) == pytest.approx(70.0, abs=0.1)


def test_sndr_counts_every_other_bin():
    nyquist = AMPLITUDE / np.sqrt(2) * 1e-4 * np.cos(np.pi * np.arange(LENGTH))
    record = record_with_spur(-70.0, spur_bin=7) + tone(29, AMPLITUDE * 10 ** (-73 / 20)) + nyquist
    expected = -10 * np.log10(10**-7.0 + 10**-7.3 + 10**-8.0)
    assert sndr_db(record, CYCLES) == pytest.approx(expected, abs=0.01)


# bad records

@pytest.mark.parametrize("record, message", [
    (record_with_spur(-70.0)[:60], "not a power of two"),
    (record_with_spur(-70.0)[:8], "at least 16"),
    (np.where(np.arange(LENGTH) == 5, np.nan, record_with_spur(-70.0)), "nan"),
    (list(record_with_spur(-70.0)[:63]) + ["0.1x"], "not a number"),
])
def test_truncated_or_garbled_record_fails(record, message):
    with pytest.raises(RecordError, match=message):
        analyse(record, CYCLES)


def test_sine_between_bins_is_not_coherent():
    with pytest.raises(RecordError, match="not coherent"):
        analyse(tone(13.2, AMPLITUDE), CYCLES)


def test_wrong_signal_bin_fails():
    with pytest.raises(RecordError, match="as large as the stated signal bin"):
        analyse(record_with_spur(-70.0), 11)


@pytest.mark.parametrize("cycles", [12, 13.5, 0, 40])
def test_cycles_that_cannot_be_coherent_fail(cycles):
    with pytest.raises(RecordError):
        analyse(record_with_spur(-70.0), cycles)
