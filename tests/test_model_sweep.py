# ----------------------------------------------------------------------------
# test_model_sweep.py : known answers of the model sweep's figures
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import model_sweep
import nulls

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "model_sweep.py"


def design_a(code):
    return 1.0 + code / 8.0


def write_log(path, taps_of, a_of=design_a, skip=()):
    """A sweep log with taps_of(code, phase) for every code and phase."""
    lines = ["VCD info: noise the bench may print"]
    for code in range(8):
        if ("a", code) not in skip:
            lines.append(f"a {code} {a_of(code):.15g}")
        for phase in range(5):
            if (code, phase) in skip:
                continue
            values = " ".join(f"{v:.15e}" for v in taps_of(code, phase))
            lines.append(f"taps {code} {phase} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def expected_atten(a, code):
    # |1 + a z^-1 + z^-2| at the designed null is |a - a_design| against 2 + a
    return -20.0 * math.log10(abs(a - design_a(code)) / (2.0 + a))


def test_known_null_and_attenuation(tmp_path):
    offset = 0.01
    log = write_log(tmp_path / "sweep.log",
                    lambda code, phase: [0.0, 1.0, design_a(code) + offset, 1.0, 0.0])
    a_table, responses = model_sweep.read_log(log)
    assert a_table[5] == pytest.approx(1.625, abs=1e-15)
    for code in range(8):
        row = model_sweep.code_figures(responses[code], code)
        a = design_a(code) + offset
        null = math.acos(-a / 2.0) / (2.0 * math.pi)
        assert row["null_fs"] == pytest.approx(null, abs=1e-9)
        assert row["null_error_fs"] == pytest.approx(null - nulls.design_null(code), abs=1e-9)
        assert row["atten_db"] == pytest.approx(expected_atten(a, code), abs=1e-6)
        assert row["worst_phase_atten_db"] == pytest.approx(expected_atten(a, code), abs=1e-6)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_phase_in_both_orders(tmp_path, worse_first):
    def taps(code, phase):
        worse = (phase == 0) if worse_first else (phase == 4)
        return [1.0, design_a(code) + (0.02 if worse else 0.005), 1.0]
    log = write_log(tmp_path / "sweep.log", taps)
    _, responses = model_sweep.read_log(log)
    row = model_sweep.code_figures(responses[3], 3)
    assert row["worst_phase_atten_db"] == pytest.approx(expected_atten(1.395, 3), abs=1e-6)
    mean_a = 1.375 + (0.02 + 4 * 0.005) / 5
    assert row["atten_db"] == pytest.approx(expected_atten(mean_a, 3), abs=1e-6)


def test_script_writes_table_and_magnitude(tmp_path):
    log = write_log(tmp_path / "sweep.log",
                    lambda code, phase: [1.0, design_a(code) + 0.01, 1.0])
    result = run(log, "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "out" / "sweep.txt").read_text().splitlines()
    assert len([line for line in table if not line.startswith("#")]) == 8
    data = np.loadtxt(tmp_path / "out" / "magnitude.csv", delimiter=",", skiprows=1)
    assert data.shape == (501, 9)
    assert data[0, 1:] == pytest.approx(0.0, abs=1e-9)
    # code 0, a = 1.01: |H| = |a + 2 cos(2 pi f)| against 2 + a
    for row in (100, 333, 450):
        f = data[row, 0]
        want = 20.0 * math.log10(abs(1.01 + 2.0 * math.cos(2.0 * math.pi * f)) / 3.01)
        assert data[row, 1] == pytest.approx(want, abs=1e-4)


@pytest.mark.parametrize("skip", [{("a", 2)}, {(6, 3)}])
def test_missing_entries_fail(tmp_path, skip):
    log = write_log(tmp_path / "sweep.log", lambda code, phase: [1.0, 1.2, 1.0], skip=skip)
    result = run(log, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "model_sweep:" in result.stderr
    assert not (tmp_path / "out" / "sweep.txt").exists()


@pytest.mark.parametrize("bad_line", [
    "taps 1 2 1.0 nan 1.0",
    "taps 1 2 1.0 1.2x 1.0",
    "taps 1 7 1.0 1.2 1.0",
    "taps 1 2 1.0 1.2 1.0",     # phase given twice
    "a 4 1.5 1.6",
])
def test_garbled_lines_fail(tmp_path, bad_line):
    log = write_log(tmp_path / "sweep.log", lambda code, phase: [1.0, 1.2, 1.0])
    log.write_text(log.read_text() + bad_line + "\n")
    result = run(log, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert "model_sweep:" in result.stderr


def test_missing_and_empty_logs_fail(tmp_path):
    assert run(tmp_path / "none.log", "--out", tmp_path / "out").returncode == 1
    (tmp_path / "empty.log").write_text("")
    assert run(tmp_path / "empty.log", "--out", tmp_path / "out").returncode == 1
