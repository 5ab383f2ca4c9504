# ----------------------------------------------------------------------------
# plot_datasheet.py : datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Datasheet curves from the run folder of `signoff run signoff/cavnul.toml`.

    python3 analysis/plot_datasheet.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is build/signoff/cavnul of a finished run. Writes
response_codes.png and null_code.png from the model bench's runs at tt (the
one-pulse whole circuit and the model, every code), atten_corners.png and
supply.png from the figures that the impulse and supply runs printed. Prints
the nulls and attenuations plotted and names the runs left out unfinished.
Needs matplotlib, which only the plots use.
"""

import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import impulse_post  # noqa: E402
import model_measures  # noqa: E402
import nulls  # noqa: E402
from sampled import RunError, periods, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(8)
TT_VDD = 1.8


class PlotError(ValueError):
    pass


# ---- figures of the run ------------------------------------------------------
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(_code_(?P<code>[0-9]+)(\.0)?)?(_sample_(?P<sample>[0-9]+))?$")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def run_figures(run, bench):
    """Figures that each finished run of a bench printed, as (corner, code, sample, figures).

    A run counts once its post script has written its log (post.log); runs
    that have not finished are listed on stderr and left out.
    """
    found, unfinished = [], []
    for folder in sorted(glob.glob(os.path.join(run, "spec", bench, "*"))):
        match = FOLDER.match(os.path.basename(folder))
        if not match or not os.path.isdir(folder):
            continue
        log = os.path.join(folder, "post.log")
        if not os.path.isfile(log):
            unfinished.append(os.path.basename(folder))
            continue
        figures = {}
        with open(log) as handle:
            for line in handle:
                figure = FIGURE.match(line.strip())
                if figure:
                    figures[figure.group(1)] = float(figure.group(2))
        code = match.group("code")
        sample = match.group("sample")
        found.append((match.group("corner"), int(code) if code else None,
                      int(sample) if sample else None, figures))
    if unfinished:
        print(f"{bench}: not finished, left out: {' '.join(unfinished)}", file=sys.stderr)
    if not found:
        raise PlotError(f"no finished {bench} run under {run}")
    return found


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    plt.close(figure)


# ---- curves -----------------------------------------------------------------
def model_runs(run):
    """Responses of the model and of the one-pulse circuit at tt, code by code, from the
    model bench's run folders (the files that benches/model.py leaves there)."""
    responses = {}
    for code in CODES:
        folders = glob.glob(os.path.join(run, "spec", "model", f"tt_code_{code}*"))
        if len(folders) != 1:
            raise PlotError(f"no single model run at tt, code {code}: {folders}")
        folder = folders[0]
        _, fit = model_measures.model_null(os.path.join(folder, "model_pulses.txt"))
        model = impulse_post.mean_response(fit["responses"])
        _, charge, samples = periods(read_wrdata(os.path.join(folder, "circuit.dat")), TT_VDD)
        last = max(k for k, value in enumerate(samples) if value == value)
        circuit = model_measures.pulse_response(samples, charge, 2, last)["response"]
        responses[code] = (np.asarray(circuit), np.asarray(model))
    return responses


def db(taps, f):
    return 20 * np.log10(np.maximum(nulls.magnitude(taps, f) / abs(taps.sum()), 1e-6))


def response_codes(responses, out):
    """|H(f)| of the transistors (one-pulse run) and of the model at every code, tt."""
    f = np.linspace(0.0, 0.5, 2001)
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for code in CODES:
        circuit, model = responses[code]
        line, = axis.plot(f, db(circuit, f), linewidth=1.0, label=f"{code:03b}")
        axis.plot(f, db(model, f), color=line.get_color(), linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("|H| against low frequency (dB)")
    axis.set_ylim(-80, 5)
    axis.set_xlim(0, 0.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7, ncol=2,
                title="code; solid transistors, dashed model", title_fontsize=7)
    save(figure, out, "response_codes.png")


def null_code(responses, out):
    """Null frequency and attenuation at the designed null against code, tt."""
    codes = list(CODES)
    found = {name: [] for name in ("circuit_null", "model_null", "circuit_atten", "model_atten")}
    for code in codes:
        for name, taps in zip(("circuit", "model"), responses[code]):
            null = nulls.find_null(taps)
            if null is None:
                raise PlotError(f"no {name} null at code {code}")
            found[f"{name}_null"].append(null)
            found[f"{name}_atten"].append(nulls.attenuation_db(taps, nulls.design_null(code)))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    fine = np.linspace(0, 7, 200)
    upper.plot(fine, [math.acos(-(1 + k / 8) / 2) / (2 * math.pi) for k in fine], color="0.6",
               linewidth=0.8, label="design")
    upper.plot(codes, found["circuit_null"], "o", label="transistors")
    upper.plot(codes, found["model_null"], "x", label="model")
    upper.set_ylabel("null / fs")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    lower.plot(codes, found["circuit_atten"], "o-", label="transistors")
    lower.plot(codes, found["model_atten"], "x--", label="model")
    lower.set_xlabel("code k")
    lower.set_ylabel("attenuation (dB)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)
    save(figure, out, "null_code.png")
    return found


def atten_corners(run, out):
    """Attenuation at the designed null at each corner and over the mismatch samples."""
    codes = (0, 3, 7)
    # one impulse run carries the three codes, each printed as atten_<bits>_db
    runs = [(name, code, sample, {"atten_db": figures[f"atten_{code:03b}_db"]})
            for name, _, sample, figures in run_figures(run, "impulse") for code in codes
            if f"atten_{code:03b}_db" in figures]
    if not runs:
        raise PlotError(f"no impulse run under {run} printed atten_000_db, atten_011_db or atten_111_db")
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for position, corner in enumerate(CORNERS):
        values = [(code, figures["atten_db"]) for name, code, sample, figures in runs
                  if name == corner and sample is None]
        axis.plot([codes.index(code) + 0.15 * (position - 1) for code, _ in values],
                  [value for _, value in values], "o", label=corner)
    samples = [(code, figures["atten_db"]) for _, code, sample, figures in runs if sample is not None]
    if samples:
        axis.plot([codes.index(code) + 0.35 for code, _ in samples], [value for _, value in samples],
                  "_", color="k", markersize=8, label=f"mismatch at tt, {len(samples) // 3} runs")
    axis.axhline(40, color="r", linewidth=0.8)
    axis.axhline(34, color="r", linewidth=0.8, linestyle=":")
    axis.set_xticks(range(len(codes)), [f"code {code:03b}" for code in codes])
    highest = max(figures["atten_db"] for _, _, _, figures in runs)
    axis.set_ylim(30, 10 * math.ceil(highest / 10 + 0.5))
    axis.set_ylabel("attenuation (dB)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    save(figure, out, "atten_corners.png")


def supply(run, out):
    """Supply rejection at 1 MHz and 10 MHz at each corner and over the mismatch samples."""
    runs = run_figures(run, "supply")
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for name, _, sample, figures in runs:
        if sample is None:
            axis.semilogx([1, 10], [figures["psrr_db"], figures["psrr10_db"]], "o-", label=name)
    samples = [figures for _, _, sample, figures in runs if sample is not None]
    if samples:
        for figures in samples:
            axis.semilogx([1, 10], [figures["psrr_db"], figures["psrr10_db"]], "-", color="0.7",
                          linewidth=0.6)
        axis.plot([], [], "-", color="0.7", label=f"mismatch at tt, {len(samples)} samples")
    axis.axhline(40, color="r", linewidth=0.8)
    axis.axhline(30, color="r", linewidth=0.8, linestyle=":")
    axis.set_xlim(0.7, 14)
    axis.set_xlabel("supply tone (MHz)")
    axis.set_ylabel("rejection, input-referred (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "supply.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out = argv
    responses = model_runs(run)
    response_codes(responses, out)
    found = null_code(responses, out)
    for name, values in found.items():
        print(name, " ".join(f"{value:.5g}" for value in values))
    atten_corners(run, out)
    supply(run, out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, RunError, OSError, nulls.ResponseError) as err:
        print(f"plot_datasheet.py: {err}", file=sys.stderr)
        sys.exit(1)
