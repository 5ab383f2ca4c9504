# ----------------------------------------------------------------------------
# spectrum.py : SFDR of a coherent record, least-squares tone fit
# ----------------------------------------------------------------------------
import math

import numpy as np


class RecordError(ValueError):
    pass


def _record(samples, least):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < least:
        raise RecordError(f"a record needs at least {least} samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise RecordError("the record holds a value that is not finite")
    return x


def sfdr_db(samples, cycles):
    """SFDR of a coherent record holding exactly `cycles` periods of one tone.

    Returns (sfdr_db, spur_bin). DC is left out; the spur is the largest
    other bin up to Nyquist.
    """
    x = _record(samples, 8)
    n = x.size
    if not 0 < cycles < n / 2 or cycles != int(cycles):
        raise RecordError(f"{cycles} cycles do not fit a coherent record of {n}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    tone = power[cycles]
    if tone <= 0.0:
        raise RecordError("the record has no tone at its bin")
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    if spur <= 0.0:
        return math.inf, spur_bin
    return 10.0 * math.log10(tone / spur), spur_bin


def _timed_record(times, samples, frequency):
    """Times and samples of a tone record, checked for length, order and frequency."""
    y = _record(samples, 4)
    t = _record(times, 4)
    if t.size != y.size:
        raise RecordError(f"{t.size} times against {y.size} samples")
    if not np.all(np.diff(t) > 0):
        raise RecordError("sample times do not increase")
    if not frequency > 0.0:
        raise RecordError(f"tone frequency {frequency} is not positive")
    return t, y


def fit_tone(times, samples, frequency):
    """Least-squares fit of DC, slope and one tone of known frequency.

    Returns (amplitude, phase, dc, slope) for
    y = dc + slope * t + amplitude * cos(2 pi f t + phase).
    """
    tones, dc, slope = fit_tones(times, samples, [frequency])
    amplitude, phase = tones[0]
    return amplitude, phase, dc, slope


def fit_tones(times, samples, frequencies):
    """Least-squares fit of DC, slope and tones of known, distinct frequencies at once.

    Returns (amplitude, phase) of each tone in order, then dc and slope, for
    y = dc + slope * t + sum of amplitude * cos(2 pi f t + phase).
    """
    if len(frequencies) == 0 or len(set(frequencies)) != len(frequencies):
        raise RecordError(f"tone frequencies {list(frequencies)} are not distinct")
    t, y = _timed_record(times, samples, min(frequencies))

    centre = 0.5 * (t[0] + t[-1])
    columns = [np.ones_like(t), t - centre]
    for frequency in frequencies:
        w = 2.0 * math.pi * frequency
        columns += [np.cos(w * t), np.sin(w * t)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError("the record is too short to tell the tones from DC and slope")
    (dc, slope, *pairs), *_ = np.linalg.lstsq(basis, y, rcond=None)
    tones = [(math.hypot(c, s), math.atan2(-s, c)) for c, s in zip(pairs[0::2], pairs[1::2])]
    return tones, dc - slope * centre, slope


def fit_banked_tone(times, samples, frequency, phases, banks, per_phase=True, phase_slopes=False):
    """Least-squares fit of a tone of known frequency with bank-by-bank offsets and a slope.

    A filter that is periodic over the banks answers a tone with a complex
    amplitude for each output phase: y = offset[b] + slope * t + Re(A[b] exp(j w t)),
    b = phase mod banks. per_phase=False fits one amplitude for all phases;
    phase_slopes=True fits a slope for each phase (offsets that still settle).
    Returns (amplitudes, offsets, slope, rms residual, error); amplitudes has
    banks entries, or one; error is the standard error of their mean, from
    the residual.
    """
    t, y = _timed_record(times, samples, frequency)
    phases = np.asarray(phases, dtype=int) % banks
    if phases.size != y.size:
        raise RecordError(f"{phases.size} phases against {y.size} samples")

    centre = 0.5 * (t[0] + t[-1])
    w = 2.0 * math.pi * frequency
    columns = [(phases == b).astype(float) for b in range(banks)]
    ramp = (t - centre) / (t[-1] - t[0])
    if phase_slopes:
        columns += [np.where(phases == b, ramp, 0.0) for b in range(banks)]
    else:
        columns.append(ramp)
    slopes = banks if phase_slopes else 1
    groups = [phases == b for b in range(banks)] if per_phase else [np.ones(y.size, dtype=bool)]
    for mask in groups:
        columns.append(np.where(mask, np.cos(w * t), 0.0))
        columns.append(np.where(mask, -np.sin(w * t), 0.0))
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError("the record is too short to tell the tone from the bank offsets")
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ solution
    offsets = solution[:banks]
    slope = solution[banks:banks + slopes] / (t[-1] - t[0])
    tone = solution[banks + slopes:]
    amplitudes = tone[0::2] + 1j * tone[1::2]
    dof = y.size - basis.shape[1]
    if dof < 1:
        raise RecordError("the record has no more samples than the fit has unknowns")
    covariance = (residual @ residual / dof) * np.linalg.pinv(basis.T @ basis)
    count = len(amplitudes)
    real = np.zeros(basis.shape[1])
    real[banks + slopes::2] = 1.0 / count
    imag = np.zeros(basis.shape[1])
    imag[banks + slopes + 1::2] = 1.0 / count
    error = math.sqrt(max(real @ covariance @ real + imag @ covariance @ imag, 0.0))
    return amplitudes, offsets, slope, math.sqrt(np.mean(residual ** 2)), error
