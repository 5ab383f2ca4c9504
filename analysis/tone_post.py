# ----------------------------------------------------------------------------
# tone_post.py : attenuation at the designed null from direct tones
# ----------------------------------------------------------------------------
"""Null depth of the tone bench, read from SIGNOFF_DIR/tone.dat.

The deck drives a tone at the designed null, then a 1.25 MHz tone. Each
output record is fitted by least squares with the five bank offsets, one
slope and the tone's complex amplitude in each output phase, and divided by
the tone of the input charge a period, fitted on the same periods. The mean
over the phases is the time-invariant part of the filter, the one that the
impulse bench's mean response gives; the other discrete Fourier coefficients
over the phases are its images at f +- m fs/5.
"""

import math
import sys

import numpy as np

import nulls
from sampled import BANKS, RunError, env_float, periods, read_wrdata, run_file
from spectrum import RecordError, fit_banked_tone

TS = 20e-9
LOW_HZ = 1.25e6
# first output and outputs fitted, as the deck times the two tones; the first
# period edge after reset is the deck's period 2 (its periods 13-77 and 91-130)
NULL_RECORD = (11, 65)
LOW_RECORD = (89, 40)
# the input charge must be a clean tone: a deck that drives another frequency fails here
CHARGE_RESIDUAL = 1e-3
PERIOD_TOLERANCE = 1e-5


def record(edges, values, first, count):
    stop = first + count
    if stop > len(values):
        raise RunError(f"the run ends before period {stop}")
    part = values[first:stop]
    if np.any(np.isnan(part)):
        raise RunError(f"an output is missing in periods {first} to {stop - 1}")
    return edges[first:stop], part, np.arange(first, stop)


def gains(edges, charge, samples, frequency, first, count):
    """Output tone over input-charge tone, in each output phase and for one amplitude.

    Returns (phase gains, single gain, standard error of the phases' mean gain).
    """
    times, q, index = record(edges, charge, first, count)
    (q_amp,), _, _, q_rms, _ = fit_banked_tone(times, q, frequency, index, 1, per_phase=False)
    if abs(q_amp) == 0.0 or q_rms > CHARGE_RESIDUAL * abs(q_amp):
        raise RunError(f"the input charge in periods {first} to {first + count - 1} is no clean "
                       f"tone at {frequency:.6g} Hz (residual {q_rms / max(abs(q_amp), 1e-300):.3g})")
    times, y, index = record(edges, samples, first, count)
    phase_amp, _, _, _, error = fit_banked_tone(times, y, frequency, index, BANKS)
    (single,), _, _, _, _ = fit_banked_tone(times, y, frequency, index, BANKS, per_phase=False)
    return phase_amp / q_amp, single / q_amp, error / abs(q_amp)


def db(ratio):
    return math.inf if ratio == 0.0 else 20.0 * math.log10(ratio)


def main():
    code = int(round(env_float("SIGNOFF_CODE")))
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("tone.dat"))
    edges, charge, samples = periods(vectors, vdd)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(period - TS) > PERIOD_TOLERANCE * TS:
        raise RunError(f"the period is {period:.9g} s, not {TS:g} s")

    f_null = nulls.design_null(code) / TS
    null_phase, null_single, null_error = gains(edges, charge, samples, f_null, *NULL_RECORD)
    low_phase, low_single, _ = gains(edges, charge, samples, LOW_HZ, *LOW_RECORD)
    low = abs(np.mean(low_phase))
    # amplitudes are ordered by output phase, period index mod BANKS
    null_harm = [np.mean(null_phase * np.exp(-2j * math.pi * m * np.arange(BANKS) / BANKS))
                 for m in range(BANKS)]

    print(f"atten_db = {-db(abs(null_harm[0]) / low):.6g}")
    print(f"single_atten_db = {-db(abs(null_single) / abs(low_single)):.6g}")
    print(f"image_dbc = {db(max(abs(h) for h in null_harm[1:]) / low):.6g}")
    # depth at which the null tone's fitted amplitude equals its standard error
    print(f"atten_floor_db = {-db(null_error / low):.6g}")
    print(f"low_gain = {low:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, RecordError, nulls.ResponseError) as err:
        print(f"tone_post.py: {err}", file=sys.stderr)
        sys.exit(2)
