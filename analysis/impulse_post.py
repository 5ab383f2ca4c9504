# ----------------------------------------------------------------------------
# impulse_post.py : five-phase impulse figures of the impulse bench
# ----------------------------------------------------------------------------
"""Figures of one impulse run, read from what the deck wrote in SIGNOFF_DIR.

The deck applies five differential pulses, 7 periods apart, one in each bank
phase. Each pulse spans a sampling edge, so it puts charge into two periods;
its response is divided by that charge, taken from the transconductor's own
input. Outputs are sampled at strobe's falling edge.
"""

import math
import sys

import numpy as np

import nulls
from sampled import (RunError, bank_baseline, crossings, env_float, integrals,
                     outputs_by_period, pulse_periods, read_wrdata, run_file)

BANKS = 5
PULSES = 5
SPACING = 7
BASELINE = 10
IREF = 20e-6


def period_edges(vectors, level):
    """Rising edges of the five unit-1 sampling lines, one a period.

    The lines come up together at power-up into the reset state; edges up to
    the last such cluster are no period edges.
    """
    edges = np.sort(np.concatenate([
        crossings(vectors["time"], vectors[f"s1_{bank}"], level, rising=True)
        for bank in range(BANKS)]))
    together = np.nonzero(np.diff(edges) < 1e-9)[0]
    if together.size:
        edges = edges[together[-1] + 2:]
    if edges.size < 2:
        raise RunError("no sampling edges in the record")
    return edges


def baseline_before(samples, start):
    """Bank-by-bank output offsets over the periods just before a pulse."""
    first = start - BASELINE
    if first < 0:
        raise RunError("no room for the baseline before the first pulse")
    return bank_baseline(samples, first, BASELINE, BANKS)


def pulse_window(samples, charge, base, start):
    """Output less its bank offsets, and the input charge, over one pulse's window."""
    stop = start + SPACING
    window = samples[start:stop]
    if window.size != SPACING or np.any(np.isnan(window)):
        raise RunError(f"the response of the pulse at period {start} is cut short")
    q = charge[start:stop]
    if q[0] == 0.0 or abs(q[1:]).sum() >= abs(q[0]):
        raise RunError("a pulse's later charge is not smaller than its first")
    return window - np.array([base[k % BANKS] for k in range(start, stop)]), q


def phase_responses(samples, charge):
    """Response to unit charge in a period of each bank phase, from the five pulses.

    A pulse puts charge q[0] into its first period and q[1] into the next,
    which belongs to the next phase, so the division takes the later charge
    out with that phase's own response.
    """
    starts = pulse_periods(charge, PULSES, SPACING)
    base = baseline_before(samples, starts[0])
    if sorted(start % BANKS for start in starts) != list(range(BANKS)):
        raise RunError("the pulses do not cover every bank phase once")
    windows = {start % BANKS: pulse_window(samples, charge, base, start) for start in starts}

    taps = np.zeros((BANKS, SPACING))
    for n in range(SPACING):
        for phase, (response, q) in windows.items():
            later = sum(q[m] * taps[(phase + m) % BANKS, n - m] for m in range(1, n + 1))
            taps[phase, n] = (response[n] - later) / q[0]
    return [(phase, taps[phase]) for phase in range(BANKS)]


def single_response(samples, charge):
    """Response to unit charge of one pulse, taken as time-invariant."""
    start = pulse_periods(charge, 1, SPACING)[0]
    base = baseline_before(samples, start)
    response, q = pulse_window(samples, charge, base, start)
    taps = np.zeros(SPACING)
    for n in range(SPACING):
        later = sum(q[m] * taps[n - m] for m in range(1, n + 1))
        taps[n] = (response[n] - later) / q[0]
    return start, base, taps


def largest_image_dbc(responses, f):
    """Largest image of the five-phase filter at f, against the mean's low-frequency gain.

    The m-th harmonic transfer of a filter that is periodic over the banks is
    the m-th discrete Fourier coefficient of the phase responses at f (the
    read bus's pole is taken at f, not at the image frequency).
    """
    mean = np.mean([taps for _, taps in responses], axis=0)
    values = np.array([nulls.response(taps, f)[0] for _, taps in responses])
    phases = np.array([phase for phase, _ in responses])
    worst = 0.0
    for m in range(1, BANKS):
        image = abs(np.mean(values * np.exp(-2j * math.pi * m * phases / BANKS)))
        worst = max(worst, image)
    return 20.0 * math.log10(max(worst, 1e-300) / abs(mean.sum()))


def periods(vectors, vdd, output="vout"):
    """Period edges, input charge a period and one output a period of a run."""
    time = vectors["time"]
    edges = period_edges(vectors, vdd / 2)
    charge = integrals(time, vectors["vin"], edges)
    falls = crossings(time, vectors["strobe"], vdd / 2, rising=False)
    samples = outputs_by_period(time, vectors[output], falls, edges)
    return edges, charge, samples


def main():
    code = int(round(env_float("SIGNOFF_CODE")))
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("impulse.dat"))
    time = vectors["time"]
    edges, charge, samples = periods(vectors, vdd)

    responses = phase_responses(samples, charge)
    mean = np.mean([taps for _, taps in responses], axis=0)
    with open(run_file("impulse_response.txt"), "w", encoding="ascii") as handle:
        handle.write("# mean of the five phase responses, one tap a period\n")
        handle.writelines(f"{tap:.9e}\n" for tap in mean)

    figures = nulls.figures(mean, code)
    f0 = nulls.design_null(code)
    phase_atten = [nulls.attenuation_db(taps, f0) for _, taps in responses]
    figures.append(("worst_phase_atten_db", min(phase_atten)))
    figures.append(("image_dbc", largest_image_dbc(responses, f0)))

    # power over whole bank cycles from the first pulse on
    first_pulse = pulse_periods(charge, PULSES, SPACING)[0]
    span = (len(edges) - 1 - first_pulse) // BANKS * BANKS
    if span < BANKS:
        raise RunError("no whole bank cycle after the first pulse")
    t0, t1 = edges[first_pulse], edges[first_pulse + span]
    energy = integrals(time, vectors["psupply"], [t0, t1])[0]
    figures.append(("power_mw", 1e3 * energy / (t1 - t0)))
    # the bench current is drawn from the same supply and counted in power_mw
    figures.append(("power_iref_mw", 1e3 * vdd * IREF))

    print(nulls.format_figures(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, nulls.ResponseError) as err:
        print(f"impulse_post.py: {err}", file=sys.stderr)
        sys.exit(2)
