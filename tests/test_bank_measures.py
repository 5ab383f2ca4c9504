# ----------------------------------------------------------------------------
# test_bank_measures.py : known answers of the bank's coupling and line lag
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


coupling = load("coupling")
line_lag = load("line_lag")
MIM = (2.00 * 7.76 * 7.76 + 0.19 * 4 * 7.76) * 1e-15     # 126.33 fF


# ---- coupling -----------------------------------------------------------------
def test_coupling_known_answer():
    mim, caps = coupling.parse((CASES / "bank_c_small.spice").read_text())
    assert set(mim) == {"xa", "xb"}
    assert mim["xa"] == pytest.approx(MIM)
    res = coupling.coupling(mim, caps)
    # xa: 0.1 fF to samp over 126.33 + 0.1 + 0.2 fF
    assert res["samp"][1] == "xa"
    assert res["samp"][0] == pytest.approx(100 * 0.1e-15 / (MIM + 0.3e-15), rel=1e-6)
    # xb: 0.3 fF to rbus, the worst of the two in rbus
    assert res["rbus"] == (pytest.approx(100 * 0.3e-15 / (MIM + 0.4e-15), rel=1e-6), "xb")
    # rd: xa 0.2 fF beats xb 0.1 fF
    assert res["gate"][1] == "xa"


@pytest.mark.parametrize("order", [1, -1])
def test_coupling_worst_in_both_orders(order):
    lines = ["X1 xa vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76",
             "X2 xb vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76",
             "C1 xa samp_p 0.1f", "C2 xb samp_n 0.2f"][::order]
    text = ".subckt cavnul_bank vss samp_p samp_n\n" + "\n".join(lines) + "\n.ends\n"
    res = coupling.coupling(*coupling.parse(text))
    assert res["samp"][1] == "xb"
    assert res["samp"][0] == pytest.approx(100 * 0.2e-15 / (MIM + 0.2e-15), rel=1e-6)


def test_coupling_rc_pieces_count_as_their_net():
    mim, caps = coupling.parse((CASES / "bank_rc_small.spice").read_text())
    res = coupling.coupling(mim, caps)
    # xb__t1 -> samp_n 0.2 fF is xb's, twice xa's 0.1 fF
    assert res["samp"][1] == "xb"
    assert res["samp"][0] == pytest.approx(100 * 0.2e-15 / (MIM + 9.2e-15), rel=1e-6)


def test_coupling_garbled_and_missing_fail():
    with pytest.raises(ValueError):
        coupling.parse((CASES / "bank_garbled.spice").read_text())
    with pytest.raises(ValueError):
        coupling.parse(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        coupling.parse(".subckt cavnul_bank a b\nC1 a b 1f\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"),
                          str(CASES / "no_such.spice")], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0


def test_coupling_prints_figures():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"),
                          str(CASES / "bank_c_small.spice")], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"}, check=True)
    fig = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert fig["x_nodes"] == "2"
    assert float(fig["x_coupling_pct"]) == pytest.approx(100 * 0.3e-15 / (MIM + 0.4e-15), rel=1e-3)


# ---- line lag -----------------------------------------------------------------
def test_pieces_split_metal_and_switch_gates():
    p = line_lag.line_pieces((CASES / "bank_rc_small.spice").read_text().replace(
        "R4 s1__n2 s1__n2t2 900", "R4 s1__n2 s1__n2t2 900\n" + "\n".join(
            f"R{9 + i} {l} {l}__n1 1\nX{9 + i} xa {l}__n1 samp_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15"
            for i, l in enumerate(["s2_8", "s2_4", "s2_2", "s2_1", "s3"]))))
    assert p["s1"]["gate"] == ["s1__n1t0", "s1__n2t1"]        # not the padding gate
    # the feet of the two switches; not the port, nor the padding gate's piece
    assert p["s1"]["metal"] == ["s1__n1", "s1__n2"]


def test_pieces_need_resistance_and_the_cell():
    with pytest.raises(ValueError, match="rc"):
        line_lag.line_pieces((CASES / "bank_c_small.spice").read_text())
    with pytest.raises(ValueError):
        line_lag.line_pieces(".subckt other a\n.ends\n")


def test_crossing_known_answer_and_direction():
    t = np.linspace(0, 10e-12, 11)
    v = np.linspace(0, 1.0, 11)
    assert line_lag.crossing(t, v, 0.5, True) == pytest.approx(5e-12)
    assert line_lag.crossing(t, v, 0.25, True) == pytest.approx(2.5e-12)
    assert line_lag.crossing(t, v, 0.5, False) is None
    assert line_lag.crossing(t, v[::-1], 0.5, False) == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        line_lag.crossing(t, np.where(v > 0.5, np.nan, v), 0.5, True)


def edge(t, t0, rising):
    """A 20 ps ramp 0 -> 1 V (or back) centred on t0."""
    v = np.clip((t - t0) / 20e-12 + 0.5, 0, 1)
    return v if rising else 1 - v


@pytest.mark.parametrize("order", [1, -1])
def test_lags_pick_the_latest_piece(order):
    t = np.arange(0, 5e-9, 1e-12)
    near = np.where(t < 2e-9, edge(t, 1.05e-9, True), edge(t, 3.05e-9, False))
    late = lambda d: np.where(t < 2e-9, edge(t, 1.05e-9 + d, True), edge(t, 3.05e-9 + 2 * d, False))
    names = ["s1__a", "s1__b"][::order]
    waves = {"s1": near, names[0]: late(1e-12), names[1]: late(2e-12), "s1__g": late(4e-12)}
    pieces = {"s1": {"metal": ["s1__a", "s1__b"], "gate": ["s1__g"]}}
    tab = line_lag.lags(t, waves, pieces, 0.5)
    assert tab[("s1", "rise", "metal")] == pytest.approx(2e-12, abs=0.05e-12)
    assert tab[("s1", "fall", "metal")] == pytest.approx(4e-12, abs=0.05e-12)
    assert tab[("s1", "rise", "gate")] == pytest.approx(4e-12, abs=0.05e-12)
    assert line_lag.worst_of(tab, "metal") == pytest.approx(4e-12, abs=0.05e-12)


def test_lags_fail_when_a_piece_never_switches():
    t = np.arange(0, 5e-9, 1e-12)
    near = np.where(t < 2e-9, edge(t, 1.05e-9, True), edge(t, 3.05e-9, False))
    pieces = {"s1": {"metal": ["s1__a"], "gate": []}}
    with pytest.raises(ValueError):
        line_lag.lags(t, {"s1": near, "s1__a": np.zeros_like(t)}, pieces, 0.5)


def test_wrdata_shape_is_checked(tmp_path):
    good = tmp_path / "good.data"
    np.savetxt(good, np.array([[0, 1, 0, 2], [1e-12, 1.5, 1e-12, 2.5]]))
    t, w = line_lag.read_wrdata(good, ["a", "b"])
    assert w["b"][1] == 2.5
    with pytest.raises(ValueError):
        line_lag.read_wrdata(good, ["a", "b", "c"])
    bad = tmp_path / "bad.data"
    bad.write_text("0 1 x\n")
    with pytest.raises(ValueError):
        line_lag.read_wrdata(bad, ["a"])


# ---- buses and lines (review R8, R9) -------------------------------------------
def lines_of(text):
    return coupling.lines(coupling.parse(text)[1])


def test_lines_known_answer():
    fig = lines_of((CASES / "bank_lines_small.spice").read_text())
    # samp_p__t1 - rbus_n 0.5 fF is samp_p's, beating samp_n - rbus_p 0.2 fF
    assert fig["samp_rbus_ff"] == pytest.approx(0.5)
    assert fig["samp_rbus_pair"] == "samp_p-rbus_n"
    assert fig["line_s1_ff"] == pytest.approx(21.0)
    assert fig["line_s2_8_ff"] == pytest.approx(23.0)
    assert fig["line_s3_ff"] == pytest.approx(20.0)
    assert fig["line_spread_ff"] == pytest.approx(23.0 - 18.0)
    assert fig["samp_balance_pct"] == pytest.approx(100 * 1.3 / 101.2)
    assert fig["rbus_balance_pct"] == pytest.approx(100 * 0.3 / 50.2)
    assert fig["pn_balance_pct"] == pytest.approx(100 * 1.3 / 101.2)


def swap_halves(text):
    return (text.replace("_p", "_P").replace("_n", "_p").replace("_P", "_n"))


@pytest.mark.parametrize("swap", [False, True])
def test_lines_worst_in_both_orders(swap):
    text = (CASES / "bank_lines_small.spice").read_text()
    if swap:
        # p and n exchanged, and the capacitor lines in reverse order
        rows = text.strip().split("\n")
        caps = [r for r in rows if r.startswith("C")]
        rest = [r for r in rows if not r.startswith("C")]
        text = swap_halves("\n".join(rest[:-1] + caps[::-1] + rest[-1:]) + "\n")
    fig = lines_of(text)
    assert fig["samp_rbus_ff"] == pytest.approx(0.5)
    assert fig["samp_rbus_pair"] == ("samp_n-rbus_p" if swap else "samp_p-rbus_n")
    assert fig["samp_balance_pct"] == pytest.approx(100 * 1.3 / 101.2)
    assert fig["rbus_balance_pct"] == pytest.approx(100 * 0.3 / 50.2)
    assert fig["line_spread_ff"] == pytest.approx(5.0)


def test_lines_spread_takes_max_and_min_wherever_they_are():
    text = (CASES / "bank_lines_small.spice").read_text()
    # s3 becomes the largest (30 fF): spread 30 - 18
    fig = lines_of(text.replace("C14 s3 vss 2e-14", "C14 s3 vss 3e-14"))
    assert fig["line_spread_ff"] == pytest.approx(12.0)


def test_lines_missing_net_fails():
    text = (CASES / "bank_lines_small.spice").read_text()
    with pytest.raises(ValueError, match="s2_1"):
        lines_of(text.replace("C13 s2_1 vss 18f\n", ""))
    with pytest.raises(ValueError, match="rbus_n"):
        lines_of(text.replace("C4 rbus_n vss 50f\n", "").replace("C5 samp_p__t1 rbus_n 0.5f\n", ""))
    with pytest.raises(ValueError):
        lines_of(text.replace("C12 s2_2 vss 20f", "C12 s2_2 vss twenty"))


def test_lines_printed_by_the_bench():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"),
                          str(CASES / "bank_lines_small.spice")], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"}, check=True)
    fig = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(fig["samp_rbus_ff"]) == pytest.approx(0.5, abs=1e-4)
    assert float(fig["line_spread_ff"]) == pytest.approx(5.0, abs=1e-4)
    assert float(fig["pn_balance_pct"]) == pytest.approx(100 * 1.3 / 101.2, abs=1e-4)
