# ----------------------------------------------------------------------------
# nulls.py : null frequency and depth of an impulse response
# ----------------------------------------------------------------------------
"""Find the null of a sampled impulse response.

    python3 analysis/nulls.py FILE [--code K]

FILE holds one tap a line (lines starting with '#' are comments). The null is
the interior minimum of |H(f)| over (0, fs/2), refined; there is none where
the minimum lies at an edge of the band or is shallower than 20 dB against
the low-frequency gain.
"""

import argparse
import math
import sys

import numpy as np

MIN_DEPTH_DB = 20.0
GRID_POINTS = 4001
EDGE_GUARD = 1e-3


class ResponseError(ValueError):
    pass


def design_a(code):
    if not 0 <= code <= 7:
        raise ResponseError(f"code {code} is outside 0..7")
    return 1.0 + code / 8.0


def design_null(code):
    return math.acos(-design_a(code) / 2.0) / (2.0 * math.pi)


def a_from_null(f_null):
    return -2.0 * math.cos(2.0 * math.pi * f_null)


def response(taps, f):
    n = np.arange(len(taps))
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return np.exp(-2j * np.pi * np.outer(f, n)) @ np.asarray(taps, dtype=float)


def magnitude(taps, f):
    return np.abs(response(taps, f))


def read_taps(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ResponseError(f"cannot read {path}: {err}") from err

    taps = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ResponseError(f"{path}:{number}: not finite: {text!r}")
        taps.append(value)
    return check_taps(taps)


def check_taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or len(taps) < 3:
        raise ResponseError(f"an impulse response needs at least 3 taps, got {taps.size}")
    if not np.all(np.isfinite(taps)):
        raise ResponseError("the response holds a value that is not finite")
    if abs(taps.sum()) <= 1e-12 * max(np.abs(taps).max(), 1e-300):
        raise ResponseError("the response has no low-frequency gain")
    return taps


def _refine(taps, lo, hi):
    # golden-section search on |H| inside one grid cell pair
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    a, b = lo, hi
    c = b - ratio * (b - a)
    d = a + ratio * (b - a)
    fc, fd = magnitude(taps, c)[0], magnitude(taps, d)[0]
    for _ in range(80):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = magnitude(taps, c)[0]
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = magnitude(taps, d)[0]
    return 0.5 * (a + b)


def find_null(taps):
    """Null frequency as a fraction of fs, or None."""
    taps = check_taps(taps)
    grid = np.linspace(0.0, 0.5, GRID_POINTS)
    mag = magnitude(taps, grid)
    index = int(np.argmin(mag))
    if index == 0 or index == len(grid) - 1:
        return None

    step = grid[1] - grid[0]
    f_null = _refine(taps, grid[index] - step, grid[index] + step)
    if f_null < EDGE_GUARD or f_null > 0.5 - EDGE_GUARD:
        return None

    depth = magnitude(taps, f_null)[0] / abs(taps.sum())
    if depth > 10.0 ** (-MIN_DEPTH_DB / 20.0):
        return None
    return f_null


def attenuation_db(taps, f):
    taps = check_taps(taps)
    ratio = magnitude(taps, f)[0] / abs(taps.sum())
    if ratio == 0.0:
        return math.inf
    return -20.0 * math.log10(ratio)


def figures(taps, code=None):
    """The figures as (name, value) pairs; None stands for 'none'."""
    f_null = find_null(taps)
    result = [("null_fs", f_null)]
    if code is not None:
        f_design = design_null(code)
        a_design = design_a(code)
        if f_null is None:
            result += [("null_error_fs", None), ("a_error_pct", None)]
        else:
            result += [
                ("null_error_fs", abs(f_null - f_design)),
                ("a_error_pct", 100.0 * (a_from_null(f_null) - a_design) / a_design),
            ]
        result.append(("atten_db", attenuation_db(taps, f_design)))
    return result


def format_figures(pairs):
    lines = []
    for name, value in pairs:
        lines.append(f"{name} = none" if value is None else f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Null of an impulse response")
    parser.add_argument("file")
    parser.add_argument("--code", type=int)
    args = parser.parse_args(argv)
    try:
        taps = read_taps(args.file)
        print(format_figures(figures(taps, args.code)))
    except ResponseError as err:
        print(f"nulls.py: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
