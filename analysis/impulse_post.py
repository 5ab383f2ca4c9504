# ----------------------------------------------------------------------------
# impulse_post.py : five-phase impulse figures of the impulse bench
# ----------------------------------------------------------------------------
"""Figures of one impulse run, read from what the deck wrote in SIGNOFF_DIR.

The deck applies five differential pulses, 7 periods apart, one in each bank
phase. Each pulse spans a sampling edge, so it puts charge into two periods.
Outputs are sampled at strobe's falling edge, less the bank-by-bank baseline
taken before the first pulse.

Two memory poles shape the response: charge left on samp's parasitic at a
handover (before the FIR) and the shared read bus (after it). Both are linear,
time-invariant and common to the five phases, so past the FIR's taps each
phase response follows h[n] = s h[n-1] - p h[n-2], whose roots are the poles.
The whole record from the first pulse on is fitted at once: FREE taps a phase,
then that recursion, driven by every period's measured charge. So the tail of
one pulse that falls into the next pulse's window is modelled, not taken as
response, and the response beyond the 7-period window is not cut off.
"""

import itertools
import math
import sys

import numpy as np

import nulls
from sampled import (BANKS, RunError, baseline_before, env_float, integrals, need,
                     periods, pulse_periods, read_wrdata, run_file)

PULSES = 5
SPACING = 7
# Taps 0..4 a phase are free: the FIR's three, the pulse's own period (the
# first circuit reads about -6e-4 of the main tap there) and one more, which
# takes the part of a pulse's charge that reaches the units a period late.
FREE = 4
MAX_POLE = 0.9      # a slower memory cannot be told from the record
TAIL = 1e-13        # the response is carried until its tail is this far below the main tap
MAX_TAPS = 2000
ITERATIONS = 60
STARTS = (-0.4, -0.15, 0.0, 0.15, 0.4)   # starting poles of the fit, a period
# Moving all of a pulse's charge into one period makes the same record with
# other taps; a transconductor's delay moves a few per cent.
MAX_SHIFT = 0.25
SECOND_POLE = 0.5   # a second pole must halve the rms residual to count


# ---- model of the record ---------------------------------------------------
def tail_basis(s, p, length):
    """Taps FREE.. of a response as weights of its taps FREE-2 and FREE-1."""
    basis = np.zeros((length, 2))
    basis[FREE - 2] = (1.0, 0.0)
    basis[FREE - 1] = (0.0, 1.0)
    for n in range(FREE, length):
        basis[n] = s * basis[n - 1] - p * basis[n - 2]
    return basis


def design_matrix(charge, first, last, s, p):
    """Outputs of periods first..last as a linear map of the FREE taps of each phase."""
    rows = last - first + 1
    tail = tail_basis(s, p, rows)
    shapes = [np.eye(rows)[n] for n in range(FREE - 2)] + [tail[:, 0], tail[:, 1]]
    window = np.asarray(charge[first:last + 1], dtype=float)
    phase_of = np.arange(first, last + 1) % BANKS
    matrix = np.zeros((rows, BANKS * FREE))
    for phase in range(BANKS):
        own = np.where(phase_of == phase, window, 0.0)
        for n, shape in enumerate(shapes):
            matrix[:, phase * FREE + n] = np.convolve(own, shape)[:rows]
    return matrix


def solve_taps(y, charge, first, last, s, p):
    """Least-squares FREE taps of each phase for the recursion (s, p), and the residual."""
    matrix = design_matrix(charge, first, last, s, p)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0.0):
        raise RunError("a bank phase carries no charge")
    solution, *_ = np.linalg.lstsq(matrix / scale, y, rcond=None)
    taps = solution / scale
    return taps.reshape(BANKS, FREE), y - matrix @ taps


def window_taps(y, charge, first):
    """Each phase's taps from its own 7-period window, earlier charge taken out (a first guess)."""
    taps = np.zeros((BANKS, SPACING))
    for pulse in range(PULSES):
        start = first + pulse * SPACING
        phase = start % BANKS
        q = charge[start:start + SPACING]
        response = y[start - first:start - first + SPACING]
        for n in range(SPACING):
            later = sum(q[m] * taps[(phase + m) % BANKS, n - m] for m in range(1, n + 1))
            taps[phase, n] = (response[n] - later) / q[0]
    return taps


def first_guess(y, charge, first):
    """Recursion coefficients from the window taps past the FIR, all phases together."""
    taps = window_taps(y, charge, first)
    rows, rhs = [], []
    for phase in range(BANKS):
        for n in range(FREE, SPACING):
            rows.append((taps[phase, n - 1], -taps[phase, n - 2]))
            rhs.append(taps[phase, n])
    (s, p), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return (s, p)


def shifted_charge(charge, starts, shift):
    """Charge a period with the share `shift` of each pulse's first period moved to the next."""
    moved = np.array(charge, dtype=float)
    for start, one in zip(starts, np.broadcast_to(shift, len(starts))):
        moved[start] -= one * charge[start]
        moved[start + 1] += one * charge[start]
    return moved


def gauss_newton(residual_of, theta):
    """Least squares over a few nonlinear parameters, from one start."""
    theta = np.array(theta, dtype=float)
    residual = residual_of(theta)
    cost = residual @ residual
    step_size = 1e-7
    for _ in range(ITERATIONS):
        jacobian = np.zeros((residual.size, theta.size))
        for i in range(theta.size):
            delta = np.zeros(theta.size)
            delta[i] = step_size
            jacobian[:, i] = (residual_of(theta + delta) - residual_of(theta - delta)) / (2 * step_size)
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        scale = 1.0
        while scale > 1e-6:
            trial = theta + scale * step
            trial_residual = residual_of(trial)
            if trial_residual @ trial_residual <= cost:
                break
            scale *= 0.5
        else:
            break
        theta, residual = trial, trial_residual
        cost = residual @ residual
        if np.max(np.abs(scale * step)) < 1e-12:
            break
    return theta, cost


def fit_record(y, charge, starts, first, last, count=2):
    """Memory poles, charge shift and FREE taps a phase that best explain outputs first..last.

    Variable projection: for given poles and shift the taps are linear.
    Gauss-Newton on (poles, shift) from several starting pole sets, since a
    pole that carries no weight leaves the fit with more than one minimum.
    Returns (poles, shift, taps, residual).
    """
    def solve(theta):
        found = theta[:count]
        if np.max(np.abs(found)) > 0.99:
            # a step out of the stable region: refused as worse than no model
            return None, 10.0 * y
        s, p = (found[0] + found[1], found[0] * found[1]) if count == 2 else (found[0], 0.0)
        moved = shifted_charge(charge, starts, MAX_SHIFT * np.tanh(theta[count:]))
        return solve_taps(y, moved, first, last, s, p)

    best = None
    for start in itertools.combinations_with_replacement(STARTS, count):
        theta, cost = gauss_newton(lambda t: solve(t)[1], start + (0.0,) * len(starts))
        if best is None or cost < best[1]:
            best = (theta, cost)
    theta = best[0]
    taps, residual = solve(theta)
    return tuple(theta[:count]), MAX_SHIFT * np.tanh(theta[count:]), taps, residual


def fit_poles(y, charge, starts, first, last):
    """The two-pole fit, or one pole where a second one explains nothing more.

    A second pole that lowers the rms residual by less than SECOND_POLE is not
    in the record, and is given as 0: the fit would otherwise place it anywhere.
    """
    two = fit_record(y, charge, starts, first, last, 2)
    one = fit_record(y, charge, starts, first, last, 1)
    rms_two = math.sqrt(np.mean(two[3] ** 2))
    rms_one = math.sqrt(np.mean(one[3] ** 2))
    if rms_two < SECOND_POLE * rms_one:
        return two
    return (one[0][0], 0.0), one[1], one[2], one[3]


def full_response(free_taps, s, p, largest_pole):
    """One phase's response: its free taps, then the recursion until the tail is negligible."""
    if abs(largest_pole) < 1e-300:
        length = FREE + 2
    else:
        length = FREE + 2 + int(math.ceil(math.log(TAIL) / math.log(abs(largest_pole))))
    length = min(max(length, FREE + 2), MAX_TAPS)
    basis = tail_basis(s, p, length)
    response = basis @ free_taps[FREE - 2:]
    response[:FREE - 2] = free_taps[:FREE - 2]
    return response


def phase_responses(samples, charge):
    """Whole response to unit charge in a period of each bank phase, and the fit.

    Returns a dict: responses, poles (smaller first), shift, residual (rms
    against the largest output) and floor, a function of f that gives the
    depth in dB at which the mean response at f equals its standard error from
    the fit's residual. The charge shift is the share of a pulse's first-period charge
    that reaches the units in the next period although the input carried it
    before the edge (the transconductor's delay); the taps answer the charge
    that the units received.
    """
    starts = pulse_periods(charge, PULSES, SPACING)
    if sorted(start % BANKS for start in starts) != list(range(BANKS)):
        raise RunError("the pulses do not cover every bank phase once")
    base = baseline_before(samples, starts[0])
    first, last = starts[0], starts[-1] + SPACING - 1
    y = samples[first:last + 1]
    if y.size != last - first + 1 or np.any(np.isnan(y)):
        raise RunError(f"the response of the pulse at period {starts[-1]} is cut short")
    for start in starts:
        q = charge[start:start + SPACING]
        if abs(q[1:]).sum() >= abs(q[0]):
            raise RunError("a pulse's later charge is not smaller than its first")
    y = y - np.array([base[k % BANKS] for k in range(first, last + 1)])

    found, shift, free, residual = fit_poles(y, charge, starts, first, last)
    small, large = sorted(found, key=abs)
    if abs(large) >= MAX_POLE:
        raise RunError(f"a memory pole of {large:.3g} a period decays too slowly")
    s, p = small + large, small * large
    responses = [full_response(free[phase], s, p, large) for phase in range(BANKS)]
    relative = math.sqrt(np.mean(residual ** 2)) / np.max(np.abs(y))
    matrix = design_matrix(shifted_charge(charge, starts, shift), first, last, s, p)
    dc = mean_response(responses).sum()

    def floor(f):
        return floor_db(matrix, residual, s, p, large, f, dc)
    return {"responses": responses, "poles": (small, large), "shift": shift,
            "residual": relative, "floor": floor}


def floor_db(matrix, residual, s, p, large, f, dc):
    """Depth at which the mean response at f equals its standard error, poles held."""
    dof = matrix.shape[0] - matrix.shape[1] - 2 - PULSES
    if dof < 1:
        raise RunError("the record has no more outputs than the fit has unknowns")
    variance = residual @ residual / dof
    covariance = variance * np.linalg.pinv(matrix.T @ matrix)
    units = [full_response(np.eye(FREE)[n], s, p, large) for n in range(FREE)]
    weights = np.tile([nulls.response(unit, f)[0] for unit in units], BANKS) / BANKS
    error = math.sqrt(max(weights.real @ covariance @ weights.real
                          + weights.imag @ covariance @ weights.imag, 0.0))
    if error == 0.0:
        return math.inf
    return -20.0 * math.log10(error / abs(dc))


# ---- figures ---------------------------------------------------------------
def mean_response(responses):
    length = max(len(r) for r in responses)
    return np.mean([np.pad(r, (0, length - len(r))) for r in responses], axis=0)


def largest_image_dbc(responses, f):
    """Largest image of the five-phase filter at f, against the mean's low-frequency gain.

    The m-th harmonic transfer of a filter that is periodic over the banks is
    the m-th discrete Fourier coefficient of the phase responses at f (each
    response is taken at f, not at the image frequency).
    """
    mean = mean_response(responses)
    values = np.array([nulls.response(taps, f)[0] for taps in responses])
    phases = np.arange(BANKS)
    worst = 0.0
    for m in range(1, BANKS):
        image = abs(np.mean(values * np.exp(-2j * math.pi * m * phases / BANKS)))
        worst = max(worst, image)
    return 20.0 * math.log10(max(worst, 1e-300) / abs(mean.sum()))


def power_figures(vectors, edges, charge, vdd):
    """Supply power over whole bank cycles from the first pulse on, and the bench current's share."""
    time = vectors["time"]
    first_pulse = pulse_periods(charge, PULSES, SPACING)[0]
    span = (len(edges) - 1 - first_pulse) // BANKS * BANKS
    if span < BANKS:
        raise RunError("no whole bank cycle after the first pulse")
    t0, t1 = edges[first_pulse], edges[first_pulse + span]
    energy = integrals(time, need(vectors, "psupply"), [t0, t1])[0]
    # the bench current is drawn from the same supply and counted in power_mw
    bench = integrals(time, need(vectors, "ibench"), [t0, t1])[0] / (t1 - t0)
    if not bench > 0.0:
        raise RunError(f"the bench current reads {bench:.3g} A")
    return [("power_mw", 1e3 * energy / (t1 - t0)), ("power_iref_mw", 1e3 * vdd * bench)]


def main():
    code = int(round(env_float("SIGNOFF_CODE")))
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("impulse.dat"))
    edges, charge, samples = periods(vectors, vdd)

    fit = phase_responses(samples, charge)
    responses = fit["responses"]
    mean = mean_response(responses)
    with open(run_file("impulse_response.txt"), "w", encoding="ascii") as handle:
        handle.write("# mean of the five phase responses, one tap a period, tail from the poles\n")
        handle.writelines(f"{tap:.12e}\n" for tap in mean)

    figures = nulls.figures(mean, code)
    f0 = nulls.design_null(code)
    phase_atten = [nulls.attenuation_db(taps, f0) for taps in responses]
    figures.append(("worst_phase_atten_db", min(phase_atten)))
    figures.append(("image_dbc", largest_image_dbc(responses, f0)))
    figures.append(("atten_floor_db", fit["floor"](f0)))
    figures.append(("pole_small", fit["poles"][0]))
    figures.append(("pole_large", fit["poles"][1]))
    figures.append(("charge_shift", float(np.mean(fit["shift"]))))
    figures.append(("fit_residual", fit["residual"]))
    figures += power_figures(vectors, edges, charge, vdd)

    print(nulls.format_figures(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, nulls.ResponseError) as err:
        print(f"impulse_post.py: {err}", file=sys.stderr)
        sys.exit(2)
