# ----------------------------------------------------------------------------
# impulse_post.py : figures of the impulse bench's three-code record
# ----------------------------------------------------------------------------
"""Figures of one impulse run, read from what the deck wrote in SIGNOFF_DIR.

The deck steps the code 000, 011, 111 at period edges and applies five
differential pulses a code, one in each bank phase. Each pulse spans a
sampling edge, so it puts charge into two periods. Outputs are sampled at
strobe's falling edge; each period's code is read from the unit-2 sampling
lines that switched in it.

Two memory poles shape the response: charge left on samp's parasitic at a
handover (a pole before the FIR, on the charge) and the shared read bus (a
pole after it, on the outputs). The charge left at the end of period j is
C_p / (C_p + (24 + k_j) C0/8) of what samp held, k_j the code of period j:
one ratio C_p/C0 for the run. The whole record, from BASELINE periods before
the first pulse to the end of the last window, is fitted at once as

    charge -> pre pole of each period's code -> FIR of the code and the
    receiving phase (taps 0..3) -> post pole

plus an offset for each code and bank phase (also through the post pole,
indexed by the code of the read bank's unit 2) and a settling from start-up
(one decay a period, common to the phases). Charge is weighted by the taps of
the code of the period that sampled it, and both poles carry their state
across the code steps. An output whose taps 0..3 span a code step mixes two
codes: it is left out of the fit, not out of the state. Each pulse may also
hand a share of its first period's charge to the next period on its way to
the units (the transconductor's delay): the taps answer the charge that the
units received.

phase_responses() reads a record of one code (the model bench's) with one
pre pole, as the bench was read before the code stepped.
"""

import itertools
import math
import os
import sys

# The fit solves many small systems: one BLAS thread is faster than several,
# and the machine's cores run the simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import nulls  # noqa: E402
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


# ---- three-code record -------------------------------------------------------
CODES = (0, 3, 7)       # the codes of the record, in the order the deck steps them
# Outputs fitted before the first pulse: offsets and their settling from
# start-up (the model bench's record, six periods, reads the null within 2e-6 fs).
CODE_BASELINE = 6
WINDOW = 7              # the record ends this many periods after the last pulse's start
LINE_SLACK = 0.2        # a sampling line reads within this share of vdd of 0 or vdd
# The levels of samp, vrst and vcm are averaged over ten periods from two before
# the first pulse (222.5 to 422.5 ns, as the one-code bench's baseline was): the
# bias settles from start-up through the fit's baseline by 2-3 mV.
BUDGET = (-2, 8)


def period_codes(vectors, edges, vdd):
    """Code of each period, from the unit-2 lines of the five banks (summed) at mid-period.

    One bank samples its unit 2 in a period: its s2_8 line is high, and its
    s2_4, s2_2 and s2_1 lines carry the code that the sequencer took.
    """
    time = vectors["time"]
    middle = 0.5 * (edges[:-1] + edges[1:])
    levels = {}
    for name in ("s2_8", "s2_4", "s2_2", "s2_1"):
        level = np.interp(middle, time, need(vectors, name)) / vdd
        odd = np.nonzero(np.minimum(np.abs(level), np.abs(level - 1.0)) > LINE_SLACK)[0]
        if odd.size:
            k = odd[0]
            raise RunError(f"period {k}: the unit-2 lines {name} read {vdd * level[k]:.3g} V, "
                           "neither one bank high nor none")
        levels[name] = level > 0.5
    idle = np.nonzero(~levels["s2_8"])[0]
    if idle.size:
        raise RunError(f"period {idle[0]}: no bank samples its unit 2")
    return 4 * levels["s2_4"] + 2 * levels["s2_2"] + levels["s2_1"]


def pre_poles(pre0, codes, shared=False):
    """Pre pole left by a period of each code: C_p / (C_p + (24 + k) C0/8).

    pre0 is the pole at code 000, which sets C_p/C0 = 3 pre0 / (1 - pre0).
    shared=True gives every code pre0 (the fit before the code stepped).
    """
    codes = np.asarray(codes, dtype=float)
    if shared:
        return np.full(codes.shape, pre0)
    ratio = 3.0 * pre0 / (1.0 - pre0)
    return ratio / (ratio + 3.0 + codes / 8.0)


def cp_ratio(pre0):
    return 3.0 * pre0 / (1.0 - pre0)


def held_charge(charge, poles, first, last):
    """Charge on samp a period, periods first..last, each carrying its pole's share on."""
    held = np.array(charge[first:last + 1], dtype=float)
    for j in range(1, len(held)):
        held[j] += poles[first + j - 1] * held[j - 1]
    return held


def post_matrix(post, rows):
    """The post pole as a matrix on a column of `rows` outputs: y_k = sum over m <= k of post^(k-m) x_m."""
    lag = np.subtract.outer(np.arange(rows), np.arange(rows))
    return np.where(lag >= 0, post ** np.maximum(lag, 0), 0.0)


def mixed_outputs(codes, first, last):
    """Outputs first..last whose taps 0..TAPS-1 come from periods of more than one code."""
    k = np.arange(first, last + 1)
    return np.array([len(set(codes[max(j - TAPS + 1, 0):j + 1])) > 1 for j in k])


class CodeModel:
    """The three-code record's model for given poles, decay and charge shifts."""

    def __init__(self, y, charge, codes, starts, first, last, shared=False):
        self.y, self.charge, self.codes, self.starts = y, charge, codes, starts
        self.first, self.last, self.shared = first, last, shared
        self.index = {code: n for n, code in enumerate(CODES)}
        self.keep = ~mixed_outputs(codes, first, last)
        rows = last - first + 1
        k = np.arange(first, last + 1)
        self.phase = k % BANKS
        self.code_at = np.array([self.index[c] for c in codes[first:last + 1]])
        # offsets follow the code of the read bank's unit 2 (sampled two periods back)
        read = np.array([self.index[codes[max(j - 2, 0)]] for j in k])
        self.offset = np.zeros((rows, len(CODES) * BANKS))
        self.offset[np.arange(rows), read * BANKS + self.phase] = 1.0
        # before the record the offsets of its first code have run for ever: the
        # post pole's state at period first - 1 is post^m0 / (1 - post^5) for the
        # phase whose last period lies m0 periods before it
        self.lead = [(read[0] * BANKS + phase, (first - 1 - phase) % BANKS) for phase in range(BANKS)]
        self.columns = len(CODES) * BANKS * TAPS
        self.post_kept = None

    def tap_columns(self, pre0, shift, filter_):
        moved = shifted_charge(self.charge, self.starts, shift)
        poles = pre_poles(pre0, self.codes, self.shared)
        held = held_charge(moved, poles, self.first, self.last)
        rows = len(held)
        matrix = np.zeros((rows, self.columns))
        base = (self.code_at * BANKS + self.phase) * TAPS
        for n in range(TAPS):
            matrix[np.arange(n, rows), base[:rows - n] + n] += held[:rows - n]
        return filter_ @ matrix

    def offset_columns(self, post, filter_):
        columns = filter_ @ self.offset
        rise = post ** np.arange(1, len(columns) + 1)
        for column, lag in self.lead:
            columns[:, column] += rise * post ** lag / (1.0 - post ** BANKS)
        return columns

    def post_parts(self, post):
        """The post pole's filter and offset columns, kept for the last post pole: all
        but two of a Jacobian's residuals share it (the same numbers, computed once)."""
        if self.post_kept is None or self.post_kept[0] != post:
            filter_ = post_matrix(post, self.last - self.first + 1)
            self.post_kept = (post, filter_, self.offset_columns(post, filter_))
        return self.post_kept[1], self.post_kept[2]

    def matrix(self, pre0, post, decay, shift):
        filter_, offsets = self.post_parts(post)
        return np.hstack([self.tap_columns(pre0, shift, filter_),
                          offsets,
                          drift_matrix(self.first, self.last, decay)[:, BANKS:]])

    def unpack(self, theta, count):
        pre0, post = (theta[0], theta[1]) if count == 2 else (0.0, theta[0])
        return pre0, post, decay_of(theta[count]), MAX_SHIFT * np.tanh(theta[count + 1:])

    def residual_at(self, pre0, post, decay, shift):
        # the residual alone, by QR of the scaled columns (as solve() but cheaper)
        matrix = self.matrix(pre0, post, decay, shift)[self.keep]
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0.0):
            raise RunError("a bank phase carries no charge")
        q, _ = np.linalg.qr(matrix / scale)
        y = self.y[self.keep]
        return y - q @ (q.T @ y)

    def residual(self, theta, count):
        pre0, post, decay, shift = self.unpack(theta, count)
        if max(abs(pre0), abs(post)) > 0.99:
            # a step out of the stable region: refused as worse than no model
            return 10.0 * self.y[self.keep]
        return self.residual_at(pre0, post, decay, shift)

    def fit(self, count):
        """Best (pre0, post, decay, shifts) with `count` poles, from several starting poles."""
        best = None
        for start in itertools.product(STARTS, repeat=count):
            theta, cost = gauss_newton(lambda t: self.residual(t, count),
                                       start + (DECAY_START,) + (0.0,) * len(self.starts))
            if best is None or cost < best[1]:
                best = (theta, cost)
        return self.unpack(best[0], count)


def code_pulses(charge, codes):
    """First period of each pulse, grouped by code; every code's pulses visit every bank phase once."""
    peak = np.max(np.abs(charge))
    if peak == 0.0:
        raise RunError("the input carries no pulse")
    starts = [k for k in range(len(charge)) if abs(charge[k]) > 0.5 * peak]
    if len(starts) != PULSES * len(CODES):
        raise RunError(f"found {len(starts)} pulses, expected {PULSES * len(CODES)}")
    by_code = {code: [] for code in CODES}
    for start in starts:
        if start + 1 >= len(codes) or codes[start] != codes[start + 1]:
            raise RunError(f"the pulse at period {start} spans a code step")
        if codes[start] not in by_code:
            raise RunError(f"the pulse at period {start} runs at code {codes[start]:03b}, "
                           f"not one of {', '.join(f'{c:03b}' for c in CODES)}")
        by_code[codes[start]].append(start)
    for code, own in by_code.items():
        if sorted(start % BANKS for start in own) != list(range(BANKS)):
            raise RunError(f"the pulses at code {code:03b} do not cover every bank phase once")
    order = [by_code[code][0] for code in CODES]
    if order != sorted(order):
        raise RunError("the codes do not step in the order " + ", ".join(f"{c:03b}" for c in CODES))
    return starts, by_code


def code_responses(samples, charge, codes, shared=False):
    """Whole response to unit charge in a period of each bank phase, code by code, and the fit.

    Returns a dict: responses {code: [five phase responses]}, fir {code: taps
    [phase, n]}, pre {code: pre pole}, post, ratio (C_p/C0), shift (one a
    pulse), residual (rms against the largest output change), dropped (count
    of outputs that mix codes), floor, a function of (code, f) that gives the
    depth in dB at which the code's mean response at f equals its standard
    error from the fit's residual, the poles and shifts held. shared=True fits
    one pre pole for every code (the fit before the code stepped).
    """
    codes = np.asarray(codes, dtype=int)
    starts, by_code = code_pulses(charge, codes)
    first, last = starts[0] - CODE_BASELINE, starts[-1] + WINDOW - 1
    if first < 0:
        raise RunError("no room for the baseline before the first pulse")
    y = samples[first:last + 1]
    if y.size != last - first + 1 or np.any(np.isnan(y)):
        raise RunError(f"the response of the pulse at period {starts[-1]} is cut short")
    if len(codes) <= last:
        raise RunError("the code lines end before the record")
    for start, end in zip(starts, starts[1:] + [starts[-1] + WINDOW]):
        q = charge[start:min(start + WINDOW, end)]
        if abs(q[1:]).sum() >= abs(q[0]):
            raise RunError("a pulse's later charge is not smaller than its first")

    model = CodeModel(y, charge, codes, starts, first, last, shared)
    for start in starts:
        if not np.all(model.keep[start - first:start - first + TAPS + 1]):
            raise RunError(f"the outputs of the pulse at period {start} mix codes")
    two = model.fit(2)
    one = model.fit(1)
    rms = [math.sqrt(np.mean(model.residual_at(*fit) ** 2)) for fit in (two, one)]
    pre0, post, decay, shift = two if rms[0] < SECOND_POLE * rms[1] else one
    pre = {code: float(pre_poles(pre0, [code], shared)[0]) for code in CODES}
    largest = max(max(abs(p) for p in pre.values()), abs(post))
    if largest >= MAX_POLE:
        raise RunError(f"a memory pole of {largest:.3g} a period decays too slowly")
    matrix = model.matrix(pre0, post, decay, shift)[model.keep]
    solution, residual = solve(y[model.keep], matrix)
    taps = solution[:model.columns].reshape(len(CODES), BANKS, TAPS)

    length = TAPS + 2
    if largest > 0.0:
        length += int(math.ceil(math.log(TAIL) / math.log(largest)))
    length = min(length, MAX_TAPS)
    responses = {code: [response_of(taps[n], pre[code], post, phase, length)
                        for phase in range(BANKS)] for n, code in enumerate(CODES)}
    kept = y[model.keep]
    relative = math.sqrt(np.mean(residual ** 2)) / np.max(np.abs(kept - np.median(kept)))

    def floor(code, f):
        n = CODES.index(code)
        dc = mean_response(responses[code]).sum()
        return code_floor_db(matrix, residual, n, pre[code], post, length, f, dc, len(starts))
    return {"responses": responses, "fir": {code: taps[n] for n, code in enumerate(CODES)},
            "pre": pre, "post": post, "ratio": cp_ratio(pre0) if not shared else math.nan,
            "shift": shift, "residual": relative, "dropped": int(np.sum(~model.keep)),
            "floor": floor}


def code_floor_db(matrix, residual, n, pre, post, length, f, dc, pulses):
    """Depth at which code n's mean response at f equals its standard error, poles held."""
    dof = matrix.shape[0] - matrix.shape[1] - 3 - pulses
    if dof < 1:
        raise RunError("the record has no more outputs than the fit has unknowns")
    variance = residual @ residual / dof
    scale = np.linalg.norm(matrix, axis=0)
    scaled = matrix / scale
    covariance = variance * np.linalg.pinv(scaled.T @ scaled) / np.outer(scale, scale)
    weights = np.zeros(matrix.shape[1], dtype=complex)
    offset = n * BANKS * TAPS
    for index in range(BANKS * TAPS):
        unit = np.zeros(BANKS * TAPS)
        unit[index] = 1.0
        unit = unit.reshape(BANKS, TAPS)
        mean = mean_response([response_of(unit, pre, post, phase, length) for phase in range(BANKS)])
        weights[offset + index] = nulls.response(mean, f)[0]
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


def power_figures(vectors, edges, codes, vdd, code=CODES[-1]):
    """Supply power over whole bank cycles of the code's segment, and the bench current's share."""
    time = vectors["time"]
    own = np.nonzero(np.asarray(codes[:len(edges) - 1]) == code)[0]
    if own.size == 0:
        raise RunError(f"no period runs at code {code:03b}")
    if np.any(np.diff(own) != 1):
        raise RunError(f"the periods at code {code:03b} are not one segment")
    span = (own.size // BANKS) * BANKS
    if span < BANKS:
        raise RunError(f"no whole bank cycle at code {code:03b}")
    t0, t1 = edges[own[0]], edges[own[0] + span]
    energy = integrals(time, need(vectors, "psupply"), [t0, t1])[0]
    # the bench current is drawn from the same supply and counted in power_mw
    bench = integrals(time, need(vectors, "ibench"), [t0, t1])[0] / (t1 - t0)
    if not bench > 0.0:
        raise RunError(f"the bench current reads {bench:.3g} A")
    return [("power_mw", 1e3 * energy / (t1 - t0)), ("power_iref_mw", 1e3 * vdd * bench)]


def budget_figures(vectors, edges, baseline, pulses):
    """Sampling node's common mode, reset level and common-mode reference over the baseline
    periods, and the sampling node's largest swing a side from the first pulse to the record's end."""
    time = vectors["time"]
    t0, t1 = edges[baseline[0]], edges[baseline[1]]
    figures = []
    for name, vector in (("samp_cm_v", "sampcm"), ("vrst_v", "vrstv"), ("vcm_v", "vcmv")):
        figures.append((name, integrals(time, need(vectors, vector), [t0, t1])[0] / (t1 - t0)))
    inside = (time >= edges[pulses[0]]) & (time <= edges[pulses[1]])
    if not np.any(inside):
        raise RunError("no time point between the first pulse and the record's end")
    figures.append(("samp_swing_v", float(np.max(np.abs(need(vectors, "sampdm")[inside]))) / 2))
    return figures


def worst(values, pick):
    """The worst of a code's values: pick is 'min', 'max' or 'abs' (largest magnitude, signed)."""
    values = list(values)
    if not values or any(v is None or math.isnan(v) for v in values):
        return None
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    if pick == "abs":
        return max(values, key=abs)
    raise ValueError(pick)


def code_figures(fit, code):
    """Figures of one code, named with its three bits."""
    bits = f"{code:03b}"
    responses = fit["responses"][code]
    mean = mean_response(responses)
    named = dict(nulls.figures(mean, code))
    f0 = nulls.design_null(code)
    fir = fit["fir"][code].mean(axis=0)
    return [
        (f"null_{bits}_fs", named["null_fs"]),
        (f"null_error_{bits}_fs", named["null_error_fs"]),
        (f"a_error_{bits}_pct", named["a_error_pct"]),
        (f"atten_{bits}_db", named["atten_db"]),
        (f"worst_phase_atten_{bits}_db", min(nulls.attenuation_db(taps, f0) for taps in responses)),
        (f"image_{bits}_dbc", largest_image_dbc(responses, f0)),
        (f"atten_floor_{bits}_db", fit["floor"](code, f0)),
        # unit 3 answers a period after the charge, unit 1 three periods after
        (f"outer_tap_diff_{bits}_pct", 100.0 * (fir[1] - fir[3]) / fir[3]),
        (f"tap0_{bits}_pct", 100.0 * fir[0] / fir[2]),
        (f"pre_pole_{bits}", fit["pre"][code]),
    ]


# Figures taken as the worst of the three codes, and how.
WORST = (("null_error", "max", "fs"), ("a_error", "abs", "pct"), ("atten", "min", "db"),
         ("worst_phase_atten", "min", "db"), ("image", "max", "dbc"), ("atten_floor", "min", "db"),
         ("outer_tap_diff", "abs", "pct"), ("tap0", "abs", "pct"))


def record_figures(fit):
    """Each code's figures and the worst of the three."""
    figures = []
    for code in CODES:
        figures += code_figures(fit, code)
    named = dict(figures)
    for stem, pick, unit in WORST:
        figures.append((f"{stem}_{unit}", worst([named[f"{stem}_{c:03b}_{unit}"] for c in CODES],
                                                pick)))
    figures.append(("post_pole", fit["post"]))
    figures.append(("cp_ratio", fit["ratio"]))
    figures.append(("charge_shift", float(np.mean(fit["shift"]))))
    figures.append(("fit_residual", fit["residual"]))
    figures.append(("dropped_outputs", fit["dropped"]))
    return figures


def main():
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("impulse.dat"))
    edges, charge, samples = periods(vectors, vdd)
    codes = period_codes(vectors, edges, vdd)

    fit = code_responses(samples, charge, codes)
    for code in CODES:
        with open(run_file(f"impulse_response_{code:03b}.txt"), "w", encoding="ascii") as handle:
            handle.write(f"# code {code:03b}: mean of the five phase responses, one tap a period, "
                         "tail from the poles\n")
            handle.writelines(f"{tap:.12e}\n" for tap in mean_response(fit["responses"][code]))

    figures = record_figures(fit)
    starts, _ = code_pulses(charge, codes)
    figures += power_figures(vectors, edges, codes, vdd)
    figures += budget_figures(vectors, edges, (starts[0] + BUDGET[0], starts[0] + BUDGET[1]),
                              (starts[0], len(edges) - 1))

    print(nulls.format_figures(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, nulls.ResponseError) as err:
        print(f"impulse_post.py: {err}", file=sys.stderr)
        sys.exit(2)
