# ----------------------------------------------------------------------------
# supply_post.py : supply rejection referred to the differential input
# ----------------------------------------------------------------------------
"""Supply rejection of the supply bench's two tones, read from SIGNOFF_DIR.

The differential output tone is fitted by least squares with DC and slope
over whole tone cycles after the tone has settled, once the bank-by-bank
offset pattern, taken before the input pulse, is subtracted. It is referred to the input by
the gain that the same run's pulse measured at the tone's frequency. The same
fit on the positive output alone shows that the tone reached the circuit,
because a symmetric schematic rejects it differentially almost in full.
"""

import math
import sys

import numpy as np

import nulls
from sampled import BANKS, RunError, env_float, periods, read_wrdata, run_file, single_response
from spectrum import RecordError, fit_tone

TS = 20e-9
TONE = 20e-3
SETTLE = 7
# figure, frequency, tone start (periods after the pulse), periods fitted
TONES = (("psrr_db", 1e6, 37, 50), ("psrr10_db", 10e6, 7, 20))


def rejection_db(edges, samples, pulse, base, taps, frequency, begin, fit):
    # gain for a sine of unit amplitude: charge of a period times |H|
    x = frequency * TS
    gain = abs(nulls.response(taps, x)[0]) * TS * abs(math.sin(math.pi * x) / (math.pi * x))

    start = pulse + begin + SETTLE
    record = samples[start:start + fit]
    if record.size != fit or np.any(np.isnan(record)):
        raise RunError(f"fewer than {fit} outputs after the tone settled")
    record = record - np.array([base[k % BANKS] for k in range(start, start + fit)])
    times = edges[start:start + fit]
    amplitude, _, _, _ = fit_tone(times, record, frequency)
    if amplitude == 0.0:
        return math.inf
    return 20.0 * math.log10(TONE * gain / amplitude)


def main():
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("supply.dat"))
    edges, charge, samples = periods(vectors, vdd)
    pulse, base, taps = single_response(samples, charge)
    for name, frequency, begin, fit in TONES:
        value = rejection_db(edges, samples, pulse, base, taps, frequency, begin, fit)
        print(f"{name} = {value:.6g}")

    edges, charge, samples = periods(vectors, vdd, output="voutp")
    pulse, base, taps = single_response(samples, charge)
    name, frequency, begin, fit = TONES[0]
    value = rejection_db(edges, samples, pulse, base, taps, frequency, begin, fit)
    print(f"outp_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, RecordError, nulls.ResponseError) as err:
        print(f"supply_post.py: {err}", file=sys.stderr)
        sys.exit(2)
