# ----------------------------------------------------------------------------
# synthetic.py : run files of a known filter, as the decks write them
# ----------------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np

VDD = 1.8
TS = 20e-9
T0 = 10e-9
PERIODS = 56
FIRST_PULSE = 18
AMPLITUDE = 0.06
OFFSETS = [0.010, -0.020, 0.005, 0.0, 0.015]


def ramp_pulse(t, start, stop, edge=0.1e-9):
    rise = np.clip((t - start) / edge, 0.0, 1.0)
    fall = np.clip((t - stop) / edge, 0.0, 1.0)
    return rise - fall


def synthetic_run(folder, a=1.375, a_bank2=None, pole=0.08, sign=1.0, swap_strobe=False,
                  name="impulse.dat", periods=PERIODS, tone=None, pulses=5, power_up=False):
    """Write a run file as the decks do, for a filter 1, a, 1 and a bus pole.

    tone = [(frequency, amplitude, first period, end period), ...] adds tones
    to the outputs;
    power_up brings every unit-1 line up together at 0.3 ns, as the reset
    state does.
    """
    t = np.arange(0.0, T0 + (periods + 1) * TS, 0.05e-9)
    edges = T0 + TS * np.arange(periods + 1)
    vectors = {"time": t}
    for bank in range(5):
        line = np.zeros_like(t)
        for k in range(bank, periods, 5):
            line += ramp_pulse(t, edges[k], edges[k + 1])
        if power_up:
            line += ramp_pulse(t, 0.3e-9, 1e-9)
        vectors[f"s1_{bank}"] = VDD * line

    strobe = np.zeros_like(t)
    for k in range(periods):
        start, stop = edges[k] + 10e-9, edges[k] + 15e-9
        if swap_strobe:
            start, stop = edges[k] + 5e-9, edges[k] + 10e-9
        strobe += ramp_pulse(t, start, stop)
    vectors["strobe"] = VDD * strobe

    vin = np.zeros_like(t)
    pulses = [FIRST_PULSE + 7 * j for j in range(pulses)]
    for k in pulses:
        vin += AMPLITUDE * ramp_pulse(t, edges[k] + 10e-9, edges[k + 1] + 3e-9)
    vectors["vin"] = sign * vin

    charge = np.zeros(periods)
    for k in pulses:
        charge[k] = sign * AMPLITUDE * (10e-9 - 0.05e-9)
        charge[k + 1] = sign * AMPLITUDE * (3e-9 + 0.05e-9)
    gain = 5e6
    y = np.zeros(periods)
    for k in range(periods):
        for n, weight in ((1, 1.0), (2, a), (3, 1.0)):
            j = k - n
            if j < 0:
                continue
            # the bank that read in period k sampled its middle unit in period k - 2
            w = a_bank2 if (n == 2 and a_bank2 is not None and j % 5 == 2) else weight
            y[k] += gain * w * charge[j]
    bus = np.zeros(periods)
    for k in range(periods):
        bus[k] = (1 - pole) * y[k] + (pole * bus[k - 1] if k else 0.0)
    bus += np.array([OFFSETS[k % 5] for k in range(periods)])
    for frequency, amplitude, first, end in tone or []:
        for k in range(first, min(end, periods)):
            bus[k] += amplitude * math.sin(2 * math.pi * frequency * (edges[k] - edges[first]))

    vout = np.zeros_like(t)
    for k in range(periods):
        inside = (t >= edges[k]) & (t < edges[k + 1])
        settled = (t >= edges[k] + 12e-9) & (t < edges[k] + 16e-9)
        vout[inside] = bus[k] * (1.0 + 0.2 * (k % 5 - 2))
        vout[settled] = bus[k]
    vectors["vout"] = vout
    vectors["voutp"] = 0.5 * vout
    vectors["psupply"] = np.full_like(t, 1.8e-3)

    names = ["time", "vin", "vout", "voutp", "strobe", "psupply"] + [f"s1_{b}" for b in range(5)]
    data = np.column_stack([vectors[name] for name in names])
    with open(folder / name, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return gain


def run_post(script, folder, **env):
    """Run a post script on a run folder; its exit and the figures it printed."""
    variables = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    variables.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in env.items()})
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                            env=variables, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    return result, figures
