# ----------------------------------------------------------------------------
# line_lag.py : far-end lag of the drawn bank's sampling lines
# ----------------------------------------------------------------------------
# Command bench (signoff/bank.toml, parasitics = "rc"). One extracted bank, each
# of its eight lines on its own cavnul_drv as in the whole circuit; the six
# sampling lines rise and fall together. Lag is the time from the line's near
# end (its port, the driver output) to each piece of the line crossing vdd/2:
#   line_lag_ps   latest piece that a switch gate hangs from (the end of a
#                 stub; the line-padding gates' own li is load, not line)
#   gate_lag_ps   latest switch gate terminal, which adds each switch's own
#                 gate contact and poly (the same for every switch); the
#                 line-padding gates are load, not switches, and are left out
# printed per line and edge, and as the worst over lines and edges.
import os
import re
import subprocess
import sys

import numpy as np

LINES = ["s1", "s2_8", "s2_4", "s2_2", "s2_1", "s3"]
PORTS = "vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs"
T_RISE = 1.0e-9        # driver inputs step up here and down at T_FALL
T_FALL = 3.0e-9


def base(node):
    """The net a piece belongs to: rc extraction names pieces NET__*."""
    return node.split("__", 1)[0]


def line_pieces(netlist_text, cell="cavnul_bank"):
    """Pieces of every sampling line in the cell's extracted netlist:
    {line: {"metal": [...], "gate": [...]}}. A gate piece is a MOSFET's gate
    terminal; the other pieces are metal. Fails if the cell is missing or its
    lines hold no resistance."""
    body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(cell),
                     netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no .subckt {cell} in the netlist")
    nodes, gates = set(), set()
    res = []
    for raw in body.group(1).splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("+"):
            continue
        kind = tok[0][0].upper()
        if kind == "R" and len(tok) >= 4:
            res.append((tok[1], tok[2]))
            nodes.update(tok[1:3])
        elif kind == "C" and len(tok) >= 4:
            nodes.update(tok[1:3])
        elif kind == "X" and len(tok) >= 6 and "fet" in raw:
            nodes.update(tok[1:5])
            # a switch, not a line-padding gate (source and drain on one net)
            if base(tok[1]) != base(tok[3]):
                gates.add(tok[2])
    if not res:
        raise ValueError("no resistors in the bank's netlist: extract it with parasitics = \"rc\"")
    out = {}
    for line in LINES:
        mine = sorted(n for n in nodes if n == line or n.startswith(line + "__"))
        if line not in mine or len(mine) < 2:
            raise ValueError(f"line {line} has no resistive pieces in the netlist")
        sw = {n for n in mine if n in gates}
        # the line's far end: the pieces a switch gate hangs from
        feet = {a for a, b in res if b in sw and a not in sw} | \
               {b for a, b in res if a in sw and b not in sw}
        out[line] = {"metal": sorted(n for n in feet if n != line and n in mine),
                     "gate": sorted(sw)}
        if not out[line]["gate"]:
            raise ValueError(f"line {line} drives no switch gate in the netlist")
    return out


def crossing(t, v, level, rising, after=0.0):
    """First time after `after` at which v crosses level in the given
    direction, by linear interpolation; None if it never does."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("garbled waveform")
    a, b = v[:-1] - level, v[1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    hit &= t[1:] > after
    idx = np.nonzero(hit)[0]
    if idx.size == 0:
        return None
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def lags(t, waves, pieces, level):
    """Worst lag (s) of each line, edge and kind: {(line, edge, kind): lag}.
    waves maps node name to its samples; the near end is the line itself."""
    out = {}
    for line, kinds in pieces.items():
        for edge, rising, after in (("rise", True, 0.0), ("fall", False, T_FALL - 0.1e-9)):
            t0 = crossing(t, waves[line], level, rising, after)
            if t0 is None:
                raise ValueError(f"{line} never crosses {level} V on its {edge}")
            for kind, nodes in kinds.items():
                worst = None
                for n in nodes:
                    tn = crossing(t, waves[n], level, rising, after)
                    if tn is None:
                        raise ValueError(f"{n} never crosses {level} V on its {edge}")
                    if worst is None or tn - t0 > worst:
                        worst = tn - t0
                if worst is not None:
                    out[(line, edge, kind)] = worst
    return out


def worst_of(table, kind):
    vals = [v for (l, e, k), v in table.items() if k == kind]
    if not vals:
        raise ValueError(f"no {kind} lag measured")
    return max(vals)


DRIVER = "build/xschem/cavnul_drv.spice"   # schematic only; the bench's cell is the bank


def deck(header, netlist, vdd, pieces, data):
    vcm = 0.305 * vdd
    save = []
    for line, kinds in pieces.items():
        save.append(f"v({line})")
        for n in kinds["metal"] + kinds["gate"]:
            save.append(f"v(xb.{n})")
    src = "\n".join([
        "* line_lag : far-end lag of the bank's sampling lines",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.abspath(DRIVER)}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vcm vcm 0 {vcm}",
        f"vin in 0 pwl(0 0 {T_RISE} 0 {T_RISE + 0.1e-9} {vdd} {T_FALL} {vdd} {T_FALL + 0.1e-9} 0)",
    ] + [f"xd_{l} vdd vss in {l} cavnul_drv" for l in LINES] + [
        "xd_rd vdd vss 0 rd cavnul_drv",
        "xd_rs vdd vss 0 rs cavnul_drv",
        f"xb {PORTS.replace('samp_p', 'vcm').replace('samp_n', 'vcm').replace('rbus_p', 'vcm').replace('rbus_n', 'vcm').replace('vrst', 'vcm')} cavnul_bank",
        ".save " + " ".join(save),
        # KLU: the extracted bank's 8000 resistors solve 5.4 times faster than
        # with SPARSE, to the same printed digits (doc/notes.md section 13)
        ".options klu",
        ".control",
        "set num_threads=1",
        "tran 2p 4.5n 0 2p",
        f"wrdata {data} " + " ".join(save),
        ".endc",
        ".end",
    ])
    return src


def read_wrdata(path, names):
    """ngspice wrdata: columns of (time, value) pairs, one pair a vector."""
    arr = np.loadtxt(path)
    if arr.ndim != 2 or arr.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns")
    t = arr[:, 0]
    return t, {n: arr[:, 2 * i + 1] for i, n in enumerate(names)}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not header or not netlist or not np.isfinite(vdd):
        sys.exit("line_lag: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    with open(netlist) as f:
        text = f.read()
    # the netlist may include the bank's own file
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        inc = inc.strip("'\"")
        if os.path.isfile(inc) and "cavnul_bank" in os.path.basename(inc):
            with open(inc) as f:
                text += "\n" + f.read()
    if not os.path.isfile(DRIVER):
        sys.exit(f"line_lag: no {DRIVER}; run make first")
    pieces = line_pieces(text)
    data = os.path.join(work, "line_lag.data")
    cir = os.path.join(work, "line_lag.sp")
    with open(cir, "w") as f:
        f.write(deck(header, netlist, vdd, pieces, data))
    run = subprocess.run(["ngspice", "-b", cir], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "line_lag.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.isfile(data):
        sys.exit("line_lag: ngspice failed, see line_lag.log")
    names = []
    for line, kinds in pieces.items():
        names.append(line)
        names += ["xb." + n for n in kinds["metal"] + kinds["gate"]]
    t, w = read_wrdata(data, names)
    waves = {n[3:] if n.startswith("xb.") else n: v for n, v in w.items()}
    table = lags(t, waves, pieces, vdd / 2)
    for (line, edge, kind), v in sorted(table.items()):
        print(f"{line}_{edge}_{kind}_lag_ps = {v * 1e12:.3f}")
    print(f"line_lag_ps = {worst_of(table, 'metal') * 1e12:.3f}")
    print(f"gate_lag_ps = {worst_of(table, 'gate') * 1e12:.3f}")


if __name__ == "__main__":
    main()
