# ----------------------------------------------------------------------------
# sine_post.py : SFDR of the sine bench's output record
# ----------------------------------------------------------------------------
"""SFDR of 32 outputs (two cycles) of a coherent fs/16 tone, read from SIGNOFF_DIR/sine.dat."""

import sys

import numpy as np

from sampled import (RunError, crossings, env_float, outputs_by_period, period_edges, read_wrdata,
                     run_file)
from spectrum import RecordError, sfdr_db

FIRST = 12
RECORD = 32
CYCLES = 2


def main():
    vdd = env_float("SIGNOFF_VDD")
    vectors = read_wrdata(run_file("sine.dat"))
    time = vectors["time"]
    edges = period_edges(vectors, vdd / 2)
    falls = crossings(time, vectors["strobe"], vdd / 2, rising=False)
    samples = outputs_by_period(time, vectors["vout"], falls, edges)

    record = samples[FIRST:FIRST + RECORD]
    if record.size != RECORD or np.any(np.isnan(record)):
        raise RunError(f"fewer than {RECORD} outputs from period {FIRST} on")
    value, spur_bin = sfdr_db(record, CYCLES)
    amplitude = 2.0 * np.abs(np.fft.rfft(record - record.mean()))[CYCLES] / RECORD
    print(f"sfdr_db = {value:.6g}")
    print(f"sfdr_spur_bin = {spur_bin}")
    print(f"out_amplitude_v = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, RecordError) as err:
        print(f"sine_post.py: {err}", file=sys.stderr)
        sys.exit(2)
