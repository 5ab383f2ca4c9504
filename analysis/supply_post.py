# ----------------------------------------------------------------------------
# supply_post.py : supply rejection referred to the differential input
# ----------------------------------------------------------------------------
"""Supply rejection of the supply bench's two tones, read from SIGNOFF_DIR.

Both tones start together. The differential output is fitted by least
squares with DC, slope and both tones over one cycle of the lower tone
after they have settled, once the bank-by-bank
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
from spectrum import RecordError, fit_tones

TS = 20e-9
TONE = 20e-3
TONE_START = 7      # periods after the pulse
SETTLE = 7
FIT = 50            # one cycle of the 1 MHz tone
TONES = (("psrr_db", 1e6), ("psrr10_db", 10e6))


def rejections_db(edges, samples, pulse, base, taps):
    """Rejection of each tone: its input-referred level against the output tone."""
    start = pulse + TONE_START + SETTLE
    record = samples[start:start + FIT]
    if record.size != FIT or np.any(np.isnan(record)):
        raise RunError(f"fewer than {FIT} outputs after the tones settled")
    record = record - np.array([base[k % BANKS] for k in range(start, start + FIT)])
    tones, _, _ = fit_tones(edges[start:start + FIT], record, [f for _, f in TONES])

    values = []
    for (_, frequency), (amplitude, _) in zip(TONES, tones):
        # gain for a sine of unit amplitude: charge of a period times |H|
        x = frequency * TS
        gain = abs(nulls.response(taps, x)[0]) * TS * abs(math.sin(math.pi * x) / (math.pi * x))
        values.append(math.inf if amplitude == 0.0 else 20.0 * math.log10(TONE * gain / amplitude))
    return values


def main():
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("supply.dat"))
    edges, charge, samples = periods(vectors, vdd)
    pulse, base, taps = single_response(samples, charge)
    for (name, _), value in zip(TONES, rejections_db(edges, samples, pulse, base, taps)):
        print(f"{name} = {value:.6g}")

    edges, charge, samples = periods(vectors, vdd, output="voutp")
    pulse, base, taps = single_response(samples, charge)
    value = rejections_db(edges, samples, pulse, base, taps)[0]
    print(f"outp_{TONES[0][0]} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, RecordError, nulls.ResponseError) as err:
        print(f"supply_post.py: {err}", file=sys.stderr)
        sys.exit(2)
