# ----------------------------------------------------------------------------
# impulse_post.py : five-phase impulse figures of the impulse bench
# ----------------------------------------------------------------------------
"""Figures of one impulse run, read from what the deck wrote in SIGNOFF_DIR.

The deck applies five differential pulses, 7 periods apart, one in each bank
phase. Each pulse spans a sampling edge, so it puts charge into two periods.
Outputs are sampled at strobe's falling edge.

Two memory poles shape the response: charge left on samp's parasitic at a
handover (a pole before the FIR, on the charge) and the shared read bus (a
pole after it, on the outputs). The whole record, from BASELINE periods before
the first pulse to the end of the last window, is fitted at once as

    charge -> pre pole -> FIR of the receiving phase (taps 0..3) -> post pole

plus an offset for each bank phase and its settling from start-up (one decay
a period, common to the phases). So the tail of one pulse that
falls into the next pulse's window is modelled, not taken as response, and
the response beyond the 7-period window is not cut off. Each pulse may also
hand a share of its first period's charge to the next period on its way to
the units (the transconductor's delay): the taps answer the charge that the
units received.
"""

import itertools
import math
import sys

import numpy as np

import nulls
from sampled import (BANKS, BASELINE, RunError, env_float, integrals, need,
                     periods, pulse_periods, read_wrdata, run_file)

PULSES = 5
SPACING = 7
# Taps 0..3 of each phase's FIR: the three of the filter and the pulse's own
# period, where a path from the input to the output would show.
TAPS = 4
MAX_POLE = 0.9      # a slower memory cannot be told from the record
TAIL = 1e-13        # a response is carried until its tail is this far below the main tap
MAX_TAPS = 2000
ITERATIONS = 60
STARTS = (-0.3, 0.0, 0.3)   # starting poles of the fit, a period
# Moving all of a pulse's charge into one period makes the same record with
# other taps; a transconductor's delay moves a few per cent.
MAX_SHIFT = 0.25
SECOND_POLE = 0.5   # a second pole must halve the rms residual to count
# In a mismatch sample the bank offsets still settle from start-up through the
# baseline (by about 0.7 a period on the first circuit); fitted from here.
DECAY_START = 0.4


# ---- model of the record ---------------------------------------------------
def one_pole(x, pole):
    """x through 1 / (1 - pole z^-1), column by column."""
    y = np.array(x, dtype=float)
    for k in range(1, len(y)):
        y[k] += pole * y[k - 1]
    return y


def shifted_charge(charge, starts, shift):
    """Charge a period with the share `shift` of each pulse's first period moved to the next."""
    moved = np.array(charge, dtype=float)
    for start, one in zip(starts, np.broadcast_to(shift, len(starts))):
        moved[start] -= one * charge[start]
        moved[start + 1] += one * charge[start]
    return moved


def tap_matrix(charge, first, last, pre, post):
    """Outputs of periods first..last as a linear map of the TAPS taps of each phase."""
    rows = last - first + 1
    held = one_pole(charge[first:last + 1], pre)
    phase_of = np.arange(first, last + 1) % BANKS
    matrix = np.zeros((rows, BANKS * TAPS))
    for phase in range(BANKS):
        own = np.where(phase_of == phase, held, 0.0)
        for n in range(TAPS):
            matrix[n:, phase * TAPS + n] = own[:rows - n]
    return one_pole(matrix, post)


def drift_matrix(first, last, decay):
    """Offset of each bank phase's output, and its settling by `decay` a period."""
    k = np.arange(first, last + 1)
    phase_of = k % BANKS
    settling = decay ** (k - first)
    columns = [(phase_of == phase).astype(float) for phase in range(BANKS)]
    columns += [np.where(phase_of == phase, settling, 0.0) for phase in range(BANKS)]
    return np.column_stack(columns)


def decay_of(value):
    """Settling a period from a free parameter, kept within (0.05, 0.95)."""
    return 0.5 + 0.45 * math.tanh(value)


def solve(y, matrix):
    """Least squares with columns scaled first; the solution and the residual."""
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0.0):
        raise RunError("a bank phase carries no charge")
    solution, *_ = np.linalg.lstsq(matrix / scale, y, rcond=None)
    solution = solution / scale
    return solution, y - matrix @ solution


def window_taps(y, charge, first):
    """Each phase's taps from its own 7-period window, earlier charge taken out.

    This is how the bench was read before the poles were modelled; the tests
    keep it to show what it misses.
    """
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


class Model:
    """The record's model for given poles (pre, post) and charge shifts."""

    def __init__(self, y, charge, starts, first, last):
        self.y, self.charge, self.starts = y, charge, starts
        self.first, self.last = first, last

    def matrix(self, pre, post, decay, shift):
        moved = shifted_charge(self.charge, self.starts, shift)
        return np.hstack([tap_matrix(moved, self.first, self.last, pre, post),
                          drift_matrix(self.first, self.last, decay)])

    def unpack(self, theta, count):
        pre, post = (theta[0], theta[1]) if count == 2 else (0.0, theta[0])
        return pre, post, decay_of(theta[count]), MAX_SHIFT * np.tanh(theta[count + 1:])

    def residual(self, theta, count):
        pre, post, decay, shift = self.unpack(theta, count)
        if max(abs(pre), abs(post)) > 0.99:
            # a step out of the stable region: refused as worse than no model
            return 10.0 * self.y
        return solve(self.y, self.matrix(pre, post, decay, shift))[1]

    def fit(self, count):
        """Best (pre, post, decay, shifts) with `count` poles, from several starting poles."""
        best = None
        for start in itertools.product(STARTS, repeat=count):
            theta, cost = gauss_newton(lambda t: self.residual(t, count),
                                       start + (DECAY_START,) + (0.0,) * len(self.starts))
            if best is None or cost < best[1]:
                best = (theta, cost)
        return self.unpack(best[0], count)

    def residual_at(self, pre, post, decay, shift):
        return solve(self.y, self.matrix(pre, post, decay, shift))[1]


def response_of(taps, pre, post, phase, length):
    """Response to unit charge in a period of `phase`, for FIR taps [phase, n]."""
    held = pre ** np.arange(length)
    out = np.zeros(length)
    for m in range(length):
        receiving = (phase + m) % BANKS
        for n in range(TAPS):
            if m + n < length:
                out[m + n] += held[m] * taps[receiving, n]
    return one_pole(out, post)


def phase_responses(samples, charge):
    """Whole response to unit charge in a period of each bank phase, and the fit.

    Returns a dict: responses, poles (smaller first), shift (one a pulse),
    residual (rms against the largest output change) and floor, a function of
    f that gives the depth in dB at which the mean response at f equals its
    standard error from the fit's residual, the poles and shifts held.
    """
    starts = pulse_periods(charge, PULSES, SPACING)
    if sorted(start % BANKS for start in starts) != list(range(BANKS)):
        raise RunError("the pulses do not cover every bank phase once")
    first, last = starts[0] - BASELINE, starts[-1] + SPACING - 1
    if first < 0:
        raise RunError("no room for the baseline before the first pulse")
    y = samples[first:last + 1]
    if y.size != last - first + 1 or np.any(np.isnan(y)):
        raise RunError(f"the response of the pulse at period {starts[-1]} is cut short")
    for start in starts:
        q = charge[start:start + SPACING]
        if abs(q[1:]).sum() >= abs(q[0]):
            raise RunError("a pulse's later charge is not smaller than its first")

    model = Model(y, charge, starts, first, last)
    two = model.fit(2)
    one = model.fit(1)
    rms = [math.sqrt(np.mean(model.residual_at(*fit) ** 2)) for fit in (two, one)]
    pre, post, decay, shift = two if rms[0] < SECOND_POLE * rms[1] else one
    if max(abs(pre), abs(post)) >= MAX_POLE:
        raise RunError(f"a memory pole of {max(abs(pre), abs(post)):.3g} a period decays too slowly")
    matrix = model.matrix(pre, post, decay, shift)
    solution, residual = solve(y, matrix)
    taps = solution[:BANKS * TAPS].reshape(BANKS, TAPS)

    largest = max(abs(pre), abs(post))
    length = TAPS + 2
    if largest > 0.0:
        length += int(math.ceil(math.log(TAIL) / math.log(largest)))
    length = min(length, MAX_TAPS)
    responses = [response_of(taps, pre, post, phase, length) for phase in range(BANKS)]
    dc = mean_response(responses).sum()
    relative = math.sqrt(np.mean(residual ** 2)) / np.max(np.abs(y - np.median(y)))

    def floor(f):
        return floor_db(matrix, residual, pre, post, length, f, dc)
    return {"responses": responses, "poles": tuple(sorted((pre, post), key=abs)),
            "shift": shift, "residual": relative, "floor": floor}


def floor_db(matrix, residual, pre, post, length, f, dc):
    """Depth at which the mean response at f equals its standard error, poles held."""
    dof = matrix.shape[0] - matrix.shape[1] - 3 - PULSES
    if dof < 1:
        raise RunError("the record has no more outputs than the fit has unknowns")
    variance = residual @ residual / dof
    scale = np.linalg.norm(matrix, axis=0)
    scaled = matrix / scale
    covariance = variance * np.linalg.pinv(scaled.T @ scaled) / np.outer(scale, scale)
    weights = np.zeros(matrix.shape[1], dtype=complex)
    for index in range(BANKS * TAPS):
        unit = np.zeros(BANKS * TAPS)
        unit[index] = 1.0
        unit = unit.reshape(BANKS, TAPS)
        mean = mean_response([response_of(unit, pre, post, phase, length) for phase in range(BANKS)])
        weights[index] = nulls.response(mean, f)[0]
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

    A tone at f leaves a filter that is periodic over the banks also at
    f + m/BANKS; that image is the m-th discrete Fourier coefficient over the
    phase responses, each taken at the image frequency.
    """
    mean = mean_response(responses)
    phases = np.arange(BANKS)
    worst = 0.0
    for m in range(1, BANKS):
        values = np.array([nulls.response(taps, f + m / BANKS)[0] for taps in responses])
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
