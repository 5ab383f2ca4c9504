# ----------------------------------------------------------------------------
# test_supply_post.py : supply rejection of synthetic runs
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest
from synthetic import TS, run_post, synthetic_run


ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "supply_post.py"
A = 1.375


def input_gain(frequency, gain):
    x = frequency * TS
    w = 2 * math.pi * x
    fir = abs(A + 2 * math.cos(w))
    return gain * fir * TS * math.sin(math.pi * x) / (math.pi * x)


def write_run(folder, rejection_1, rejection_10, periods=84):
    gain = 5e6
    tones = []
    for frequency, rejection in ((10e6, rejection_10), (1e6, rejection_1)):
        out = 0.02 * input_gain(frequency, gain) / 10 ** (rejection / 20)
        tones.append((frequency, out, 25, 200))
    synthetic_run(folder, a=A, pole=0.0, name="supply.dat", periods=periods, pulses=1, tone=tones)


def run(folder):
    return run_post(SCRIPT, folder)


def test_known_rejections(tmp_path):
    write_run(tmp_path, 40.0, 30.0)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["psrr_db"] == pytest.approx(40.0, abs=0.05)
    assert fig["psrr10_db"] == pytest.approx(30.0, abs=0.05)
    # half the tone at half the gain on one side
    assert fig["outp_psrr_db"] == pytest.approx(40.0, abs=0.05)


def test_rejections_in_the_other_order(tmp_path):
    write_run(tmp_path, 28.0, 47.0)
    _, fig = run(tmp_path)
    assert fig["psrr_db"] == pytest.approx(28.0, abs=0.05)
    assert fig["psrr10_db"] == pytest.approx(47.0, abs=0.05)


def test_record_cut_short_fails(tmp_path):
    write_run(tmp_path, 40.0, 30.0, periods=75)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "fewer than 50 outputs" in result.stderr


def test_missing_run_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
