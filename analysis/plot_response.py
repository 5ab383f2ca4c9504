# ----------------------------------------------------------------------------
# plot_response.py : datasheet plot of the measured filter response
# ----------------------------------------------------------------------------
"""Plot |H(f)| of impulse runs for the datasheet.

    python3 analysis/plot_response.py OUT.png LABEL RESPONSE_FILE:CODE ...

Each RESPONSE_FILE is the impulse_response.txt that the impulse bench's post
script wrote in its run folder. Needs matplotlib, which nothing else uses.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import nulls  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out, label, runs = argv[0], argv[1], argv[2:]
    f = np.linspace(0.0, 0.5, 2001)
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for run in runs:
        path, _, code = run.rpartition(":")
        taps = nulls.read_taps(path)
        gain = 20 * np.log10(np.maximum(nulls.magnitude(taps, f) / abs(taps.sum()), 1e-6))
        line, = axis.plot(f, gain, label=f"code {int(code):03b}")
        axis.axvline(nulls.design_null(int(code)), color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("|H| against low frequency (dB)")
    axis.set_ylim(-80, 5)
    axis.set_xlim(0, 0.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
