# ----------------------------------------------------------------------------
# sampled.py : periods, output samples and input charge of a run
# ----------------------------------------------------------------------------
import math
import os
import pathlib

import numpy as np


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
def bank_baseline(samples, first, count, banks=5):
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
