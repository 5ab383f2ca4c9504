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
GAIN = 5e6
IBENCH = 20e-6
STEP = 0.05e-9


def ramp_pulse(t, start, stop, edge=0.1e-9):
    rise = np.clip((t - start) / edge, 0.0, 1.0)
    fall = np.clip((t - stop) / edge, 0.0, 1.0)
    return rise - fall


def filter_outputs(charge, a=1.375, a_bank2=None, samp_pole=0.0, pole=0.08, feed=0.0):
    """Outputs a period of the filter 1, a, 1 for a charge a period.

    samp_pole keeps that share of a period's charge for the next period
    (before the FIR); pole is the read bus's memory (after it); feed is a
    direct path from a period's charge to its own output. a_bank2 sets the
    middle unit of bank 2 alone.
    """
    periods = len(charge)
    held = np.zeros(periods)
    for k in range(periods):
        held[k] = (1 - samp_pole) * charge[k] + (samp_pole * held[k - 1] if k else 0.0)
    y = GAIN * feed * np.asarray(charge, dtype=float)
    for k in range(periods):
        for n, weight in ((1, 1.0), (2, a), (3, 1.0)):
            j = k - n
            if j < 0:
                continue
            # the bank that read in period k sampled its middle unit in period k - 2
            w = a_bank2 if (n == 2 and a_bank2 is not None and j % 5 == 2) else weight
            y[k] += GAIN * w * held[j]
    bus = np.zeros(periods)
    for k in range(periods):
        bus[k] = (1 - pole) * y[k] + (pole * bus[k - 1] if k else 0.0)
    return bus


def true_responses(length=200, **filter_args):
    """Response to unit charge in a period of each bank phase, from filter_outputs."""
    responses = []
    for phase in range(5):
        start = 10 + phase
        charge = np.zeros(start + length)
        charge[start] = 1.0
        responses.append(filter_outputs(charge, **filter_args)[start:])
    return responses


def timebase(periods):
    t = np.arange(0.0, T0 + (periods + 1) * TS, STEP)
    return t, T0 + TS * np.arange(periods + 1)


def control_lines(t, edges, periods, swap_strobe=False, power_up=False):
    """Unit-1 sampling lines of the five banks and the strobe."""
    vectors = {}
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
    return vectors


def output_waveform(t, edges, bus):
    """Output that settles to bus[k] in period k only around the strobe's falling edge."""
    vout = np.zeros_like(t)
    for k in range(len(bus)):
        inside = (t >= edges[k]) & (t < edges[k + 1])
        settled = (t >= edges[k] + 12e-9) & (t < edges[k] + 16e-9)
        vout[inside] = bus[k] * (1.0 + 0.2 * (k % 5 - 2))
        vout[settled] = bus[k]
    return vout


def write_run(folder, name, vectors, names):
    data = np.column_stack([vectors[one] for one in names])
    with open(folder / name, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def synthetic_run(folder, a=1.375, a_bank2=None, pole=0.08, sign=1.0, swap_strobe=False,
                  name="impulse.dat", periods=PERIODS, tone=None, pulses=5, power_up=False,
                  samp_pole=0.0, feed=0.0, ibench=True, late=None, settle=None):
    """Write a run file as the decks do, for a filter 1, a, 1 and two memory poles.

    tone = [(frequency, amplitude, first period, end period), ...] adds tones
    to the outputs;
    power_up brings every unit-1 line up together at 0.3 ns, as the reset
    state does. late = [share, ...] moves that share of each pulse's first
    charge into its second period on the way to the units, pulse by pulse.
    settle = (decay, [amplitude of each phase]) adds offsets that settle from
    period 0 by decay a period.
    """
    t, edges = timebase(periods)
    vectors = {"time": t}
    vectors.update(control_lines(t, edges, periods, swap_strobe, power_up))

    vin = np.zeros_like(t)
    pulses = [FIRST_PULSE + 7 * j for j in range(pulses)]
    for k in pulses:
        vin += AMPLITUDE * ramp_pulse(t, edges[k] + 10e-9, edges[k + 1] + 3e-9)
    vectors["vin"] = sign * vin

    charge = np.zeros(periods)
    for number, k in enumerate(pulses):
        moved = late[number] if late else 0.0
        charge[k] = sign * AMPLITUDE * (10e-9 - 0.05e-9) * (1 - moved)
        charge[k + 1] = sign * AMPLITUDE * ((3e-9 + 0.05e-9) + (10e-9 - 0.05e-9) * moved)
    bus = filter_outputs(charge, a, a_bank2, samp_pole, pole, feed)
    bus += np.array([OFFSETS[k % 5] for k in range(periods)])
    if settle:
        decay, amplitudes = settle
        bus += np.array([amplitudes[k % 5] * decay ** k for k in range(periods)])
    for frequency, amplitude, first, end in tone or []:
        for k in range(first, min(end, periods)):
            bus[k] += amplitude * math.sin(2 * math.pi * frequency * (edges[k] - edges[first]))

    vectors["vout"] = output_waveform(t, edges, bus)
    vectors["voutp"] = 0.5 * vectors["vout"]
    vectors["psupply"] = np.full_like(t, 1.8e-3)
    vectors["ibench"] = np.full_like(t, IBENCH)

    names = ["time", "vin", "vout", "voutp", "strobe", "psupply"] + [f"s1_{b}" for b in range(5)]
    if ibench:
        names.append("ibench")
    write_run(folder, name, vectors, names)
    return GAIN


def tone_charge(edges, frequency, amplitude, start, stop):
    """Charge a period of amplitude * sin(2 pi f (t - start)) held from start to stop."""
    w = 2 * math.pi * frequency
    lo = np.clip(edges[:-1], start, stop)
    hi = np.clip(edges[1:], start, stop)
    return amplitude * (np.cos(w * (lo - start)) - np.cos(w * (hi - start))) / w


def synthetic_tone_run(folder, f_null, periods=131, f_low=1.25e6, amplitude=0.05,
                       null_stop=None, name="tone.dat", **filter_args):
    """Write a tone run as tone.sp does: a tone at f_null from period 0, then one at f_low."""
    t, edges = timebase(periods)
    start = edges[0]
    if null_stop is None:
        null_stop = start + math.floor(80 * TS * f_null) / f_null
    w_null, w_low = 2 * math.pi * f_null, 2 * math.pi * f_low
    on_null = (t >= start) & (t < null_stop)
    on_low = t >= null_stop
    vin = np.where(on_null, amplitude * np.sin(w_null * (t - start)), 0.0)
    vin += np.where(on_low, amplitude * np.sin(w_low * (t - null_stop)), 0.0)
    charge = tone_charge(edges, f_null, amplitude, start, null_stop)
    charge += tone_charge(edges, f_low, amplitude, null_stop, edges[-1])

    vectors = {"time": t, "vin": vin}
    vectors.update(control_lines(t, edges, periods))
    bus = filter_outputs(charge, **filter_args)
    bus += np.array([OFFSETS[k % 5] for k in range(periods)])
    vectors["vout"] = output_waveform(t, edges, bus)
    names = ["time", "vin", "vout", "strobe"] + [f"s1_{b}" for b in range(5)]
    write_run(folder, name, vectors, names)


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


# ---- three-code record, as benches/impulse.sp writes it ------------------------
CODE_ORDER = (0, 3, 7)
# The schematic's pre poles as the one-code fits read them (doc/notes.md section 7)
PRE_POLES = {0: 0.184, 3: 0.167, 7: 0.150}
# One C_p/C0 through 0.184 at code 000: C_p / (C_p + (24 + k) C0/8) gives 0.1840,
# 0.1670 and 0.1486
CP_RATIO = 3 * 0.184 / (1 - 0.184)
ONE_CP_POLES = {code: CP_RATIO / (CP_RATIO + 3 + code / 8) for code in (0, 3, 7)}
DESIGN_A = {0: 1.0, 3: 1.375, 7: 1.875}
CODE_OFFSETS = {0: [0.010, -0.020, 0.005, 0.0, 0.015], 3: [0.012, -0.018, 0.004, 0.002, 0.013],
                7: [0.016, -0.015, 0.001, 0.005, 0.010]}
CODE_POWER = {0: 1.6e-3, 3: 1.7e-3, 7: 1.9e-3}


def code_layout(p0=10, sp=7, quiet=6):
    """First pulse periods, code steps and last period of the deck's layout (benches/pulses.inc)."""
    e1 = p0 + 4 * sp + 5
    p1 = e1 + 3 + quiet
    e2 = p1 + 4 * sp + 5
    p2 = e2 + 3 + quiet
    starts = [p + sp * j for p in (p0, p1, p2) for j in range(5)]
    return starts, (e1, e2), p2 + 4 * sp + 6


def code_filter_outputs(charge, codes, pre=None, post=0.13, a=None, outer=None, feed=None,
                        offsets=None, phase_a=None):
    """Outputs a period of the banked filter whose code changes by period.

    Period j's charge on samp keeps pre[codes[j]] of itself for period j + 1
    and hands the rest to its units: unit 3 answers a period later, unit 2
    (weight a[code]) two, unit 1 (weight outer[code] of unit 3's) three, and a
    direct path feed[code] the same period. Offsets by code (of the read bank's
    unit 2) and phase are added before the read bus's pole post.
    phase_a = (code, phase, a) sets one bank phase's middle unit alone.
    """
    pre = pre or PRE_POLES
    a = a or DESIGN_A
    outer = outer or {}
    feed = feed or {}
    periods = len(charge)
    held = np.zeros(periods)
    for k in range(periods):
        held[k] = charge[k] + (pre[codes[k - 1]] * held[k - 1] if k else 0.0)
    y = np.zeros(periods)
    for j in range(periods):
        c = codes[j]
        units = (1.0 - pre[c]) * held[j]
        middle = a[c]
        if phase_a and phase_a[0] == c and phase_a[1] == j % 5:
            middle = phase_a[2]
        for n, weight in ((0, feed.get(c, 0.0)), (1, 1.0), (2, middle), (3, outer.get(c, 1.0))):
            if j + n < periods:
                y[j + n] += GAIN * weight * units
    # the offsets have run long before period 0 (50 periods of history)
    history = 50 if offsets else 0
    y = np.concatenate([np.zeros(history), y])
    if offsets:
        for k in range(-history, periods):
            y[history + k] += offsets[codes[max(k - 2, 0)]][k % 5]
    bus = np.zeros(history + periods)
    for k in range(history + periods):
        bus[k] = (1 - post) * y[k] + (post * bus[k - 1] if k else 0.0)
    return bus[history:]


def code_true_responses(code, length=200, **filter_args):
    """Each bank phase's response to unit charge at a steady code."""
    responses = []
    for phase in range(5):
        start = 10 + phase
        charge = np.zeros(start + length)
        charge[start] = 1.0
        codes = [code] * len(charge)
        responses.append(code_filter_outputs(charge, codes, **filter_args)[start:])
    return responses


def unit2_lines(t, edges, periods, codes):
    """Summed unit-2 lines: s2_8 high every period, s2_4/2/1 the bits of its code."""
    vectors = {name: np.zeros_like(t) for name in ("s2_8", "s2_4", "s2_2", "s2_1")}
    for k in range(periods):
        pulse = ramp_pulse(t, edges[k] + 0.1e-9, edges[k + 1] - 0.1e-9)
        vectors["s2_8"] += VDD * pulse
        for bit, name in ((4, "s2_4"), (2, "s2_2"), (1, "s2_1")):
            if codes[k] & bit:
                vectors[name] += VDD * pulse
    return vectors


def code_run(folder, p0=10, sp=7, sign=1.0, swap_strobe=False, power_up=False, late=None,
             settle=None, end=None, order=CODE_ORDER, drop=(), name="impulse.dat", **filter_args):
    """Write a three-code run as benches/impulse.sp does; returns the codes of the periods.

    The code steps at the layout's periods through `order`; late = [share, ...]
    moves that share of each pulse's first charge into its second period;
    settle = (decay, [amplitude of each phase]) adds offsets that settle from
    period 0; end cuts the record after that period; drop leaves those
    vectors out.
    """
    starts, (e1, e2), pend = code_layout(p0, sp)
    # the run goes on to the rising edge that ends the last period
    periods = (pend if end is None else end) + 2
    codes = [order[0] if k < e1 else order[1] if k < e2 else order[2] for k in range(periods + 3)]
    t, edges = timebase(periods)
    vectors = {"time": t}
    vectors.update(control_lines(t, edges, periods, swap_strobe, power_up))
    vectors.update(unit2_lines(t, edges, periods, codes))

    vin = np.zeros_like(t)
    charge = np.zeros(periods + 3)
    for number, k in enumerate(starts):
        if k + 1 >= periods:
            continue
        vin += AMPLITUDE * ramp_pulse(t, edges[k] + 10e-9, edges[k + 1] + 3e-9)
        moved = late[number] if late else 0.0
        charge[k] = sign * AMPLITUDE * (10e-9 - 0.05e-9) * (1 - moved)
        charge[k + 1] = sign * AMPLITUDE * ((3e-9 + 0.05e-9) + (10e-9 - 0.05e-9) * moved)
    vectors["vin"] = sign * vin
    filter_args.setdefault("offsets", CODE_OFFSETS)
    bus = code_filter_outputs(charge, codes, **filter_args)[:periods]
    if settle:
        decay, amplitudes = settle
        bus += np.array([amplitudes[k % 5] * decay ** k for k in range(periods)])
    vectors["vout"] = output_waveform(t, edges, bus)
    power = np.zeros_like(t)
    for k in range(periods):
        inside = (t >= edges[k]) & (t < edges[k + 1])
        power[inside] = CODE_POWER.get(codes[k], 0.0)
    power[t >= edges[-1]] = power[t < edges[-1]][-1]
    vectors["psupply"] = power
    vectors["ibench"] = np.full_like(t, IBENCH)
    # budgets: constant levels and a sampling-node swing of 0.2 V a side at the first pulse
    vectors["sampcm"] = np.full_like(t, 0.55)
    vectors["vrstv"] = np.full_like(t, 0.6)
    vectors["vcmv"] = np.full_like(t, 0.9)
    vectors["sampdm"] = 0.4 * ramp_pulse(t, edges[starts[0]] + 10e-9, edges[starts[0] + 1] + 3e-9)
    vectors["sampdm"] += 0.3 * ramp_pulse(t, edges[starts[0]] - 15e-9, edges[starts[0]] - 12e-9)

    names = ["time", "vin", "vout", "strobe", "psupply", "ibench"] + [f"s1_{b}" for b in range(5)]
    names += ["s2_8", "s2_4", "s2_2", "s2_1", "sampcm", "sampdm", "vrstv", "vcmv"]
    names = [one for one in names if one not in drop]
    write_run(folder, name, vectors, names)
    return codes[:periods]
