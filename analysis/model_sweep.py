# ----------------------------------------------------------------------------
# model_sweep.py : the model's null and |H(f)| against code
# ----------------------------------------------------------------------------
"""Null, attenuation and |H(f)| of the real-number model at every code.

    python3 analysis/model_sweep.py LOG --out DIR

LOG is the output of tb/cavnul_model_sweep_tb.sv: lines "a CODE VALUE" and
"taps CODE PHASE y1 .. yN" (the response to unit charge in one bank phase).
For each code the five phase responses are averaged; the script writes
DIR/sweep.txt (code, a of the params, null, its error, attenuation at the
designed null of the mean and of the worst phase) and DIR/magnitude.csv
(|H(f)| against f / fs, in dB against the low-frequency gain, one column a
code), and prints the table. Every code needs its a and five phases.
"""
import argparse
import math
import pathlib
import sys

import numpy as np

import nulls

CODES = range(8)
PHASES = 5
GRID = np.linspace(0.0, 0.5, 501)


class SweepError(ValueError):
    pass


def read_log(path):
    """a table and phase responses: ({code: a}, {code: [taps of each phase]})."""
    try:
        lines = pathlib.Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise SweepError(f"cannot read {path}: {err}") from err

    a_table, responses = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in ("a", "taps"):
            continue
        try:
            if words[0] == "a":
                if len(words) != 3:
                    raise ValueError
                code, value = int(words[1]), float(words[2])
                if code in a_table:
                    raise SweepError(f"{path}:{number}: a of code {code} given twice")
                a_table[code] = value
            else:
                code, phase = int(words[1]), int(words[2])
                taps = np.array([float(word) for word in words[3:]])
                if len(taps) < 3 or not np.all(np.isfinite(taps)):
                    raise ValueError
                if not 0 <= phase < PHASES or phase in responses.setdefault(code, {}):
                    raise SweepError(f"{path}:{number}: phase {phase} of code {code} "
                                     "out of range or given twice")
                responses[code][phase] = taps
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: unparsable line: {line[:80]!r}") from None

    for code in CODES:
        if code not in a_table:
            raise SweepError(f"{path}: no a for code {code}")
        if sorted(responses.get(code, {})) != list(range(PHASES)):
            raise SweepError(f"{path}: code {code} lacks a bank phase")
        if len({len(taps) for taps in responses[code].values()}) != 1:
            raise SweepError(f"{path}: code {code} has responses of unequal length")
    return a_table, {code: [responses[code][p] for p in range(PHASES)] for code in CODES}


def code_figures(taps_by_phase, code):
    """Null, its error and attenuation of the mean response; the worst phase's attenuation."""
    mean = np.mean(taps_by_phase, axis=0)
    pairs = dict(nulls.figures(mean, code))
    design = nulls.design_null(code)
    worst = min(nulls.attenuation_db(taps, design) for taps in taps_by_phase)
    return {"null_fs": pairs["null_fs"], "null_error_fs": pairs["null_error_fs"],
            "atten_db": pairs["atten_db"], "worst_phase_atten_db": worst}


def magnitude_db(taps):
    ratio = nulls.magnitude(taps, GRID) / abs(np.sum(taps))
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(ratio)


def text_value(value, form):
    return "none" if value is None else format(value, form)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's figures at every code")
    parser.add_argument("log")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        a_table, responses = read_log(args.log)
        rows = {code: code_figures(responses[code], code) for code in CODES}
    except (SweepError, nulls.ResponseError) as err:
        print(f"model_sweep: {err}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    table = ["# Real-number model, every code (model_sweep.py from the sweep bench's log)",
             "# code  a         null_fs    null_error_fs  atten_db  worst_phase_atten_db"]
    for code in CODES:
        row = rows[code]
        table.append(f"{code:4d}  {a_table[code]:.6f}  {text_value(row['null_fs'], '.6f'):9s}"
                     f"  {text_value(row['null_error_fs'], '.3e'):13s}"
                     f"  {row['atten_db']:8.2f}  {row['worst_phase_atten_db']:8.2f}")
    (out / "sweep.txt").write_text("\n".join(table) + "\n")

    columns = [GRID] + [magnitude_db(np.mean(responses[code], axis=0)) for code in CODES]
    header = "f_fs," + ",".join(f"code_{code}_db" for code in CODES)
    np.savetxt(out / "magnitude.csv", np.column_stack(columns), delimiter=",",
               header=header, comments="", fmt="%.6g")
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
