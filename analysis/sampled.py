# ----------------------------------------------------------------------------
# sampled.py : periods, output samples and input charge of a run
# ----------------------------------------------------------------------------
import math
import os
import pathlib

import numpy as np


BANKS = 5
BASELINE = 10
PERIOD = 20e-9          # a sampling period at fs = 50 MHz
PERIOD_SLACK = 1e-9     # a missed or extra clock tick moves an edge by 5 ns


class RunError(ValueError):
    pass


# ---- wrdata reader ----------------------------------------------------------
def read_wrdata(path):
    """Vectors of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise RunError(f"cannot read {path}: {err}") from err
    if len(lines) < 3:
        raise RunError(f"{path}: no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RunError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    vectors = {name: data[:, index] for index, name in enumerate(names)}
    time = vectors[names[0]]
    if not np.all(np.diff(time) > 0):
        raise RunError(f"{path}: time does not increase")
    vectors["time"] = time
    return vectors


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder) / name


def env_float(name):
    text = os.environ.get(name)
    if text is None:
        raise RunError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{name} is not a number: {text!r}") from None


# ---- edges and samples -----------------------------------------------------
def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RunError("a sample instant lies outside the record")
    return np.interp(instants, time, signal)


def integrals(time, signal, edges):
    """Integral of signal over each window [edges[k], edges[k+1]] (trapezoids)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise RunError("period edges must be at least two and increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise RunError("a period edge lies outside the record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges)


def period_of(instants, edges):
    """Index k of the period [edges[k], edges[k+1]) holding each instant; -1 outside."""
    index = np.searchsorted(edges, instants, side="right") - 1
    index[(index < 0) | (index >= len(edges) - 1)] = -1
    return index


def outputs_by_period(time, vout, strobe_falls, edges):
    """One output a period, taken at strobe's falling edge; NaN where a period has none."""
    periods = period_of(np.asarray(strobe_falls), edges)
    samples = np.full(len(edges) - 1, np.nan)
    values = sample_at(time, vout, strobe_falls)
    for k, value in zip(periods, values):
        if k < 0:
            continue
        if not math.isnan(samples[k]):
            raise RunError(f"two strobes in period {k}")
        samples[k] = value
    return samples


# ---- baseline and pulses ---------------------------------------------------
def bank_baseline(samples, first, count, banks=BANKS):
    """Mean output of each bank phase (k mod banks) over periods first .. first+count-1."""
    if count < banks:
        raise RunError(f"a baseline of {count} periods does not cover {banks} banks")
    window = samples[first:first + count]
    if window.size != count or np.any(np.isnan(window)):
        raise RunError("the baseline window has a missing output")
    base = np.zeros(banks)
    for phase in range(banks):
        base[phase] = window[[k for k in range(count) if (first + k) % banks == phase]].mean()
    return base


def pulse_periods(charge, expected, spacing):
    """First period of each pulse: the periods whose charge exceeds half the largest."""
    peak = np.max(np.abs(charge))
    if peak == 0.0:
        raise RunError("the input carries no pulse")
    starts = [k for k in range(len(charge)) if abs(charge[k]) > 0.5 * peak]
    if len(starts) != expected:
        raise RunError(f"found {len(starts)} pulses, expected {expected}")
    if np.any(np.diff(starts) != spacing):
        raise RunError(f"pulses are not {spacing} periods apart: {starts}")
    return starts


def baseline_before(samples, start):
    """Bank-by-bank output offsets over the BASELINE periods just before a pulse."""
    first = start - BASELINE
    if first < 0:
        raise RunError("no room for the baseline before the first pulse")
    return bank_baseline(samples, first, BASELINE, BANKS)


def pulse_window(samples, charge, base, start, length):
    """Output less its bank offsets, and the input charge, over one pulse's window."""
    stop = start + length
    window = samples[start:stop]
    if window.size != length or np.any(np.isnan(window)):
        raise RunError(f"the response of the pulse at period {start} is cut short")
    q = charge[start:stop]
    if q[0] == 0.0 or abs(q[1:]).sum() >= abs(q[0]):
        raise RunError("a pulse's later charge is not smaller than its first")
    return window - np.array([base[k % BANKS] for k in range(start, stop)]), q


def single_response(samples, charge, length=7):
    """Response to unit charge of one pulse over `length` periods, taken as time-invariant.

    The window truncates the response; what lies beyond it is left out.
    """
    start = pulse_periods(charge, 1, length)[0]
    base = baseline_before(samples, start)
    response, q = pulse_window(samples, charge, base, start, length)
    taps = np.zeros(length)
    for n in range(length):
        later = sum(q[m] * taps[n - m] for m in range(1, n + 1))
        taps[n] = (response[n] - later) / q[0]
    return start, base, taps


# ---- periods of a whole-circuit run ---------------------------------------
def period_edges(vectors, level):
    """Rising edges of the five unit-1 sampling lines, one a period.

    The lines come up together at power-up into the reset state; edges up to
    the last such cluster are no period edges. Every period must last 20 ns.
    """
    edges = np.sort(np.concatenate([
        crossings(vectors["time"], need(vectors, f"s1_{bank}"), level, rising=True)
        for bank in range(BANKS)]))
    together = np.nonzero(np.diff(edges) < 1e-9)[0]
    if together.size:
        edges = edges[together[-1] + 2:]
    if edges.size < 2:
        raise RunError("no sampling edges in the record")
    odd = np.nonzero(np.abs(np.diff(edges) - PERIOD) > PERIOD_SLACK)[0]
    if odd.size:
        k = odd[0]
        raise RunError(f"a period of {1e9 * (edges[k + 1] - edges[k]):.2f} ns from "
                       f"{1e9 * edges[k]:.2f} ns: the sequencer missed or added a clock tick")
    return edges


def periods(vectors, vdd, output="vout"):
    """Period edges, input charge a period and one output a period of a run."""
    time = vectors["time"]
    edges = period_edges(vectors, vdd / 2)
    charge = integrals(time, need(vectors, "vin"), edges)
    falls = crossings(time, need(vectors, "strobe"), vdd / 2, rising=False)
    samples = outputs_by_period(time, need(vectors, output), falls, edges)
    return edges, charge, samples


def need(vectors, name):
    """One vector of a run, or a RunError naming it."""
    if name not in vectors:
        raise RunError(f"the run wrote no vector {name!r}")
    return vectors[name]
