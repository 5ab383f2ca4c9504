# ----------------------------------------------------------------------------
# test_spectrum.py : known answers of SFDR and the tone fit
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from spectrum import RecordError, fit_tone, fit_tones, sfdr_db

N = 64
CYCLES = 4


def tone(amplitude=1.0, harmonic=3, level_db=-50.0, phase=0.3):
    n = np.arange(N)
    w = 2 * math.pi * CYCLES / N
    spur = amplitude * 10 ** (level_db / 20)
    return amplitude * np.cos(w * n + phase) + spur * np.cos(harmonic * w * n + 1.1)


# ---- SFDR -------------------------------------------------------------------
def test_third_harmonic_at_minus_50_dbc():
    value, spur_bin = sfdr_db(tone(level_db=-50.0), CYCLES)
    assert value == pytest.approx(50.0, abs=0.01)
    assert spur_bin == 3 * CYCLES


def test_second_harmonic_at_minus_44_dbc_with_offset():
    value, spur_bin = sfdr_db(0.7 + tone(amplitude=0.05, harmonic=2, level_db=-44.0), CYCLES)
    assert value == pytest.approx(44.0, abs=0.01)
    assert spur_bin == 2 * CYCLES


def test_aliased_harmonic_is_found():
    # the 9th harmonic of bin 4 folds to bin 28 of a 64-point record
    value, spur_bin = sfdr_db(tone(harmonic=9, level_db=-47.0), CYCLES)
    assert value == pytest.approx(47.0, abs=0.01)
    assert spur_bin == 28


def test_wrong_tone_bin_is_refused():
    with pytest.raises(RecordError):
        sfdr_db(tone(), 40)


@pytest.mark.parametrize("record", [[1.0, 2.0], [1.0] * 10 + [float("nan")] + [1.0] * 10])
def test_bad_record_fails(record):
    with pytest.raises(RecordError):
        sfdr_db(record, 2)


# ---- tone fit ----------------------------------------------------------------
def ramp_record(sign=1.0):
    t = np.arange(50) * 20e-9 + 300e-9
    y = 0.31 + 2.0e4 * t + sign * 0.02 * np.cos(2 * math.pi * 1e6 * t + 0.4)
    return t, y


def test_tone_on_a_ramp():
    t, y = ramp_record()
    amplitude, phase, dc, slope = fit_tone(t, y, 1e6)
    assert amplitude == pytest.approx(0.02, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert slope == pytest.approx(2.0e4, rel=1e-6)
    assert dc == pytest.approx(0.31, abs=1e-9)


def test_swapped_sign_turns_phase_by_pi():
    t, y = ramp_record(sign=-1.0)
    amplitude, phase, _, _ = fit_tone(t, y, 1e6)
    assert amplitude == pytest.approx(0.02, rel=1e-9)
    assert math.cos(phase - 0.4) == pytest.approx(-1.0, abs=1e-9)


def test_ramp_alone_is_no_tone():
    t, _ = ramp_record()
    amplitude, _, _, _ = fit_tone(t, 0.5 + 3.0e4 * t, 1e6)
    assert amplitude < 1e-9


def test_fit_of_garbled_record_fails():
    t, y = ramp_record()
    with pytest.raises(RecordError):
        fit_tone(t[:-1], y, 1e6)
    with pytest.raises(RecordError):
        fit_tone(t[::-1], y, 1e6)
    y[7] = float("inf")
    with pytest.raises(RecordError):
        fit_tone(t, y, 1e6)


@pytest.mark.parametrize("low, high", [(0.02, 0.005), (0.005, 0.02)])
def test_two_tones_at_once(low, high):
    t, _ = ramp_record()
    y = (0.31 + 2.0e4 * t + low * np.cos(2 * math.pi * 1e6 * t + 0.4)
         + high * np.cos(2 * math.pi * 10e6 * t - 1.1))
    tones, dc, slope = fit_tones(t, y, [1e6, 10e6])
    assert tones[0][0] == pytest.approx(low, rel=1e-9)
    assert tones[1][0] == pytest.approx(high, rel=1e-9)
    assert tones[1][1] == pytest.approx(-1.1, abs=1e-9)
    assert slope == pytest.approx(2.0e4, rel=1e-6)


def test_same_tone_twice_fails():
    t, y = ramp_record()
    with pytest.raises(RecordError):
        fit_tones(t, y, [1e6, 1e6])
