# ----------------------------------------------------------------------------
# model_measures.py : model parameters, model and circuit nulls
# ----------------------------------------------------------------------------
"""Measurements of the model bench (benches/model.py).

Block runs. benches/model_blocks.sp runs twice, with an input pulse of each
sign, and each run writes a record; the half-difference of the two records at
the same instants is the signal, so every offset that does not depend on the
input drops out. In the first sampling period unit 1 of bank 0, unit 2 of
bank 1 and unit 3 of bank 2 take the pulse's charge; bank 3 then samples with
no input, and banks 2, 1, 0 (each unit held as long as in the circuit) and
the reset bank 4 are read in turn:

    pole_pre  = samp after the handover / samp before it
    pole_post = bus after the empty read of bank 4 / bus before it
    X_b       = (bus_b - pole_post bus_before_b) / (1 - pole_post)
    a         = X_1 / X_0            unit3_ratio = X_2 / X_0

X_b is what bank b's read would give from a bus that held nothing before it.
The gain is the model's (vout per volt of input held one period, a DC input's
gain): the three reads hold (1 - pole_pre) of the pulse's charge,

    gain = (Xout_0 + Xout_1 + Xout_2) / ((1 - pole_pre) integral(vin dt) / Ts)

with Xout_b taken in the same way from the follower's output and Ts the length
of the first sampling period.

Circuit run. benches/model_circuit.sp applies one pulse across a sampling edge
to the whole circuit. Its outputs are fitted, as in analysis/impulse_post.py
but with one response for every bank phase, as

    charge -> pre pole -> taps 0..3 -> post pole, plus an offset settling from start-up

and the response with its tail gives the null.

Model run. benches/model_pulses.sv writes the model's record of the impulse
bench's five pulses; impulse_post.phase_responses reads it as it reads the
circuit's.
"""

import math

import numpy as np

import impulse_post
import nulls
from sampled import BANKS, RunError, crossings, integrals, need, period_of

READ_ORDER = (2, 1, 0, 4)   # banks of unit 3, unit 2, unit 1, and the empty one
READ_DELAY = 10e-9    # read value taken where strobe falls, 10 ns after rd rises
BEFORE = 0.5e-9       # a level is taken this long before the edge that moves it
MIN_SIGNAL = 1e-4     # V: a read or samp signal smaller than this is no measurement
CIRCUIT_STARTS = ((0.2, 0.3), (0.3, 0.2), (0.0, 0.3), (-0.3, 0.0))


# ---- block runs ---------------------------------------------------------------
def block_instants(vectors, vdd):
    """Instants of one block record, from its lines.

    The first sampling period runs from the last rise to the last fall of
    bank 0's unit-1 line; each read starts at its rd line's last rise.
    """
    time = vectors["time"]
    level = vdd / 2

    def last(name, rising):
        edges = crossings(time, need(vectors, name), level, rising)
        if edges.size == 0:
            raise RunError(f"line {name} never {'rises' if rising else 'falls'}")
        return float(edges[-1])

    start, close = last("sample", True), last("sample", False)
    if not close > start:
        raise RunError("the sampling period does not close after it opens")
    reads = [last(f"read{bank}", True) for bank in READ_ORDER]
    if not close < reads[0] < reads[1] < reads[2] < reads[3]:
        raise RunError(f"the reads are not in the order of banks {READ_ORDER} after sampling")
    if reads[3] + READ_DELAY > time[-1]:
        raise RunError("the record ends before the last read is settled")
    return {"start": start, "close": close, "reads": dict(zip(READ_ORDER, reads))}


def block_figures(positive, negative, vdd):
    """Model parameters from the block records of a positive and a negative pulse."""
    instants = block_instants(positive, vdd)
    other = block_instants(negative, vdd)
    for key in ("start", "close"):
        if abs(instants[key] - other[key]) > 1e-10:
            raise RunError("the two block records have different timing")

    def signal(name, t):
        values = [np.interp(t, record["time"], need(record, name)) for record in (positive, negative)]
        return 0.5 * (values[0] - values[1])

    def measured(name, t):
        value = signal(name, t)
        if not abs(value) >= MIN_SIGNAL:
            raise RunError(f"{name} carries no signal at {t * 1e9:.2f} ns")
        return value

    close, reads = instants["close"], instants["reads"]
    first_read = min(reads.values())
    pole_pre = measured("samp", first_read - BEFORE) / measured("samp", close - BEFORE)

    def unwound(name):
        pole = measured(name, reads[4] + READ_DELAY) / measured(name, reads[4] - BEFORE)
        if not 0.0 < pole < 1.0:
            raise RunError(f"read-bus memory of {pole:.4g} from {name}")
        values = [(measured(name, reads[bank] + READ_DELAY)
                   - pole * signal(name, reads[bank] - BEFORE)) / (1.0 - pole) for bank in (0, 1, 2)]
        return pole, values

    pole_post, bus = unwound("rbus")
    _, out = unwound("vout")
    if not 0.0 < pole_pre < 1.0:
        raise RunError(f"samp memory of {pole_pre:.4g}")

    time = positive["time"]
    span = instants["close"] - instants["start"]
    charge = 0.5 * (integrals(time, need(positive, "vin"), [time[0], time[-1]])[0]
                    - integrals(negative["time"], need(negative, "vin"),
                                [negative["time"][0], negative["time"][-1]])[0])
    if not abs(charge) > 0.0:
        raise RunError("the input pulse carries no charge")
    gain = sum(out) / ((1.0 - pole_pre) * charge / span)

    return {"a": bus[1] / bus[0], "unit3_ratio": bus[2] / bus[0],
            "pole_pre": pole_pre, "pole_post": pole_post, "gain": gain}


def a_error_pct(a, code):
    """Error of a measured a against the design value 1 + k/8, in per cent (signed)."""
    if not (isinstance(code, int) and 0 <= code <= 7):
        raise RunError(f"code {code!r} is not a code 0..7")
    if not math.isfinite(a) or a <= 0.0:
        raise RunError(f"a reads {a!r}")
    return 100.0 * (a / nulls.design_a(code) - 1.0)


# ---- params file -------------------------------------------------------------
def params_text(code, a, pole_pre, pole_post, gain, corner):
    """The model's params file: the run's code measured, the others at design."""
    lines = [f"# model parameters at {corner}, from benches/model_blocks.sp",
             f"# a_{code} is measured; the other codes are the design value 1 + k/8"]
    for k in range(8):
        if k == code:
            lines.append(f"a_{k} {a:.9f}   # measured")
        else:
            lines.append(f"a_{k} {nulls.design_a(k):.9f}   # design value")
    lines += [f"pole_pre {pole_pre:.9f}", f"pole_post {pole_post:.9f}", f"gain {gain:.9f}"]
    return "\n".join(lines) + "\n"


# ---- circuit run -------------------------------------------------------------
def pulse_matrix(charge, start, first, last, pre, post, shift):
    """Outputs of periods first..last as a linear map of one set of taps 0..3."""
    moved = impulse_post.shifted_charge(charge, [start], shift)
    by_phase = impulse_post.tap_matrix(moved, first, last, pre, post)
    return by_phase.reshape(len(by_phase), BANKS, impulse_post.TAPS).sum(axis=1)


def settling_matrix(first, last, decay):
    """Offset of every output and its settling by `decay` a period."""
    k = np.arange(last - first + 1)
    return np.column_stack([np.ones(k.size), decay ** k])


def pulse_response(samples, charge, first, last):
    """Response to unit charge of a one-pulse record, and the fit.

    Fits outputs first..last with one set of taps for every bank phase, both
    memory poles, the share of the pulse's charge that reaches the units a
    period late and a common offset settling from start-up.
    """
    start = impulse_post.pulse_periods(charge, 1, 1)[0]
    if not first < start < last - impulse_post.TAPS:
        raise RunError(f"the pulse at period {start} does not lie inside the fitted periods")
    y = np.asarray(samples[first:last + 1], dtype=float)
    if y.size != last - first + 1 or np.any(np.isnan(y)):
        raise RunError(f"an output of periods {first} to {last} is missing")
    if abs(charge[start + 1:]).sum() >= abs(charge[start]):
        raise RunError("the pulse's later charge is not smaller than its first")

    def matrix(theta):
        pre, post, decay, shift = unpack(theta)
        return np.hstack([pulse_matrix(charge, start, first, last, pre, post, shift),
                          settling_matrix(first, last, decay)])

    def unpack(theta):
        return (theta[0], theta[1], impulse_post.decay_of(theta[2]),
                impulse_post.MAX_SHIFT * math.tanh(theta[3]))

    def residual(theta):
        if max(abs(theta[0]), abs(theta[1])) > 0.99:
            return 10.0 * y
        return impulse_post.solve(y, matrix(theta))[1]

    best = None
    for poles in CIRCUIT_STARTS:
        theta, cost = impulse_post.gauss_newton(residual, poles + (impulse_post.DECAY_START, 0.0))
        if best is None or cost < best[1]:
            best = (theta, cost)
    pre, post, decay, shift = unpack(best[0])
    if max(abs(pre), abs(post)) >= impulse_post.MAX_POLE:
        raise RunError(f"a memory pole of {max(abs(pre), abs(post)):.3g} decays too slowly")
    solution, rest = impulse_post.solve(y, matrix(best[0]))
    taps = solution[:impulse_post.TAPS]

    largest = max(abs(pre), abs(post), 1e-3)
    length = impulse_post.TAPS + 2 + int(math.ceil(math.log(impulse_post.TAIL) / math.log(largest)))
    response = impulse_post.response_of(np.tile(taps, (BANKS, 1)), pre, post, 0,
                                        min(length, impulse_post.MAX_TAPS))
    relative = math.sqrt(np.mean(rest ** 2)) / np.max(np.abs(y - np.median(y)))
    return {"response": response, "taps": taps, "poles": tuple(sorted((pre, post), key=abs)),
            "shift": shift, "decay": decay, "residual": relative}


# ---- model run ---------------------------------------------------------------
def read_model_record(path):
    """Period edges, input charge a period and one output a period of a model record."""
    edges, changes, samples = [], [], []
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise RunError(f"cannot read {path}: {err}") from err
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if fields and fields[0] == "edge" and len(fields) == 2:
                edges.append(float(fields[1]) * 1e-9)
            elif fields and fields[0] in ("vin", "sample") and len(fields) == 3:
                pair = (float(fields[1]) * 1e-9, float(fields[2]))
                (changes if fields[0] == "vin" else samples).append(pair)
            else:
                raise ValueError
        except ValueError:
            raise RunError(f"{path}:{number}: not an edge, vin or sample line: {line!r}") from None
    values = np.array([x for pair in changes + samples for x in pair] + edges)
    if not np.all(np.isfinite(values)):
        raise RunError(f"{path}: a value is not finite")
    if len(edges) < 2 or not np.all(np.diff(edges) > 0):
        raise RunError(f"{path}: period edges must be at least two and increase")
    if not changes or changes[0][0] > edges[0] or np.any(np.diff([t for t, _ in changes]) < 0):
        raise RunError(f"{path}: the input is not given from the start in time order")
    if not samples:
        raise RunError(f"{path}: no output sample")

    edges = np.array(edges)
    charge = np.zeros(len(edges) - 1)
    times = np.array([t for t, _ in changes] + [math.inf])
    levels = np.array([v for _, v in changes])
    for k in range(len(charge)):
        # vin is piecewise constant: exact integral over [edges[k], edges[k+1]]
        lo = np.clip(times[:-1], edges[k], edges[k + 1])
        hi = np.clip(times[1:], edges[k], edges[k + 1])
        charge[k] = np.sum(levels * (hi - lo))

    outputs = np.full(len(charge), np.nan)
    instants = np.array([t for t, _ in samples])
    for k, (_, value) in zip(period_of(instants, edges), samples):
        if k < 0:
            continue
        if not math.isnan(outputs[k]):
            raise RunError(f"{path}: two samples in period {k}")
        outputs[k] = value
    return edges, charge, outputs


def model_null(path):
    """Null of the mean of the model's five phase responses, and the fit."""
    _, charge, samples = read_model_record(path)
    fit = impulse_post.phase_responses(samples, charge)
    return nulls.find_null(impulse_post.mean_response(fit["responses"])), fit
