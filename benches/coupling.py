# ----------------------------------------------------------------------------
# coupling.py : coupling of the held x nodes in the extracted bank
# ----------------------------------------------------------------------------
# Command bench (signoff/bank.toml). Reads the extracted bank in
# $SIGNOFF_NETLIST. An x node is a net on a MIM top plate other than vss; its
# capacitance is the MIM's (kit values below) plus every extracted capacitor
# on it. For each x node and each victim group the coupling is the sum of the
# capacitors between them over that total, in %, i.e. the share of a step on
# the victim that a held x node takes. Prints the worst x node of each group:
#   x_samp_pct  samp_p, samp_n        x_rbus_pct  rbus_p, rbus_n
#   x_gate_pct  s1 .. s3, rd, rs      x_coupling_pct  worst of samp and rbus
# and x_nodes (how many x nodes were found). Pieces of an rc extraction
# (NET__*) count as their net.
#
# The lines themselves (design review R8 and R9): a net's total is the sum of
# every extracted capacitor on it (to vss and to other nets; the devices' own
# capacitances are not in it). Prints
#   samp_rbus_ff     the largest coupling between a samp and an rbus net
#   line_NAME_ff     each sampling line's total, and line_spread_ff (max - min)
#   samp_balance_pct, rbus_balance_pct   |p - n| over the smaller of the two
#   pn_balance_pct   the worse of those two
import os
import re
import sys

# cap_mim_m3_1, kit typical: 2.00 fF/um2 and 0.19 fF/um of perimeter
MIM_AREA_FF = 2.00
MIM_PERI_FF = 0.19

GROUPS = {
    "samp": ["samp_p", "samp_n"],
    "rbus": ["rbus_p", "rbus_n"],
    "gate": ["s1", "s2_8", "s2_4", "s2_2", "s2_1", "s3", "rd", "rs"],
}
LINES = ["s1", "s2_8", "s2_4", "s2_2", "s2_1", "s3"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    """A SPICE number: 1.5e-16, 0.12f, 3p."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpna]?)f?", text.strip().lower())
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def base(node):
    return node.split("__", 1)[0]


def parse(netlist_text, cell="cavnul_bank"):
    """(mim, caps): mim maps each x net to its MIM capacitance (F); caps maps
    frozenset({a, b}) to the summed capacitance between two nets (F)."""
    body = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(cell),
                     netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no .subckt {cell} in the netlist")
    mim, caps = {}, {}
    for raw in body.group(1).splitlines():
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "Cc":
            if len(tok) < 4:
                raise ValueError(f"garbled capacitor: {raw!r}")
            a, b = base(tok[1]), base(tok[2])
            if a != b:
                key = frozenset((a, b))
                caps[key] = caps.get(key, 0.0) + value(tok[3])
        elif tok[0][0] in "Xx" and "cap_mim_m3_1" in raw:
            top = base(tok[1])
            par = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", raw))
            if "w" not in par or "l" not in par:
                raise ValueError(f"MIM without w and l: {raw!r}")
            w, l = float(par["w"]), float(par["l"])
            if top != "vss":
                c = (MIM_AREA_FF * w * l + MIM_PERI_FF * 2 * (w + l)) * 1e-15
                mim[top] = mim.get(top, 0.0) + c
    if not mim:
        raise ValueError("no MIM top plate off vss: no x node found")
    return mim, caps


def coupling(mim, caps):
    """{group: (worst %, x node)} over all x nodes."""
    total = dict(mim)
    for key, c in caps.items():
        for n in key:
            if n in total:
                total[n] += c
    out = {}
    for group, victims in GROUPS.items():
        worst = None
        for x in sorted(mim):
            cc = sum(caps.get(frozenset((x, v)), 0.0) for v in victims)
            pct = 100.0 * cc / total[x]
            if worst is None or pct > worst[0]:
                worst = (pct, x)
        out[group] = worst
    return out


def totals(caps):
    """{net: summed capacitance of every capacitor on it} (F)."""
    tot = {}
    for key, c in caps.items():
        for n in key:
            tot[n] = tot.get(n, 0.0) + c
    return tot


def lines(caps):
    """Figures of the buses and sampling lines, in fF and %: a dict of
    samp_rbus_ff, (samp_rbus pair), line_NAME_ff, line_spread_ff,
    samp_balance_pct, rbus_balance_pct, pn_balance_pct. A net with no
    capacitor at all is missing from the extraction: ValueError."""
    tot = totals(caps)
    need = GROUPS["samp"] + GROUPS["rbus"] + LINES
    missing = [n for n in need if tot.get(n, 0.0) <= 0.0]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    out = {}
    worst = None
    for s in GROUPS["samp"]:
        for r in GROUPS["rbus"]:
            c = caps.get(frozenset((s, r)), 0.0)
            if worst is None or c > worst[0]:
                worst = (c, f"{s}-{r}")
    out["samp_rbus_ff"] = worst[0] * 1e15
    out["samp_rbus_pair"] = worst[1]
    for n in LINES:
        out[f"line_{n}_ff"] = tot[n] * 1e15
    vals = [tot[n] for n in LINES]
    out["line_spread_ff"] = (max(vals) - min(vals)) * 1e15
    for bus in ("samp", "rbus"):
        p, n = tot[f"{bus}_p"], tot[f"{bus}_n"]
        out[f"{bus}_balance_pct"] = 100.0 * abs(p - n) / min(p, n)
    out["pn_balance_pct"] = max(out["samp_balance_pct"], out["rbus_balance_pct"])
    return out


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not path or not os.path.isfile(path):
        sys.exit("coupling: no netlist ($SIGNOFF_NETLIST or an argument)")
    with open(path) as f:
        text = f.read()
    mim, caps = parse(text)
    res = coupling(mim, caps)
    print(f"x_nodes = {len(mim)}")
    for group in GROUPS:
        print(f"x_{group}_pct = {res[group][0]:.4f}")
    print(f"x_coupling_pct = {max(res['samp'][0], res['rbus'][0]):.4f}")
    fig = lines(caps)
    print(f"coupling: worst samp-rbus pair {fig.pop('samp_rbus_pair')}", file=sys.stderr)
    for name, v in fig.items():
        print(f"{name} = {v:.4f}")


if __name__ == "__main__":
    main()
