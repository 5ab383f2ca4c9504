# ----------------------------------------------------------------------------
# test_impulse_post.py : impulse figures of a synthetic run
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest
from synthetic import run_post, synthetic_run

import nulls

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "impulse_post.py"


def run(folder, code=3):
    return run_post(SCRIPT, folder, code=code)


def test_designed_filter_gives_designed_null(tmp_path):
    synthetic_run(tmp_path)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["null_fs"] == pytest.approx(nulls.design_null(3), abs=1e-5)
    assert fig["null_error_fs"] < 1e-5
    assert fig["atten_db"] > 80
    # the bus pole's tail of one pulse reaches the next window at about -90 dB
    assert fig["image_dbc"] < -80
    assert fig["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert fig["power_iref_mw"] == pytest.approx(0.036, rel=1e-6)
    assert abs(fig["a_error_pct"]) < 0.01


def test_lines_rising_together_at_power_up_are_no_period_edges(tmp_path):
    synthetic_run(tmp_path, power_up=True)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["null_fs"] == pytest.approx(nulls.design_null(3), abs=1e-5)


def test_a_of_1p5_moves_null_to_0385(tmp_path):
    synthetic_run(tmp_path, a=1.5)
    _, fig = run(tmp_path)
    assert fig["null_fs"] == pytest.approx(0.38497, abs=1e-4)
    assert fig["a_error_pct"] == pytest.approx(100 * (1.5 - 1.375) / 1.375, abs=0.01)


def test_inverted_input_gives_the_same_null(tmp_path):
    synthetic_run(tmp_path, sign=-1.0)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["null_fs"] == pytest.approx(nulls.design_null(3), abs=1e-5)


def test_one_bank_off_shows_an_image(tmp_path):
    synthetic_run(tmp_path, a_bank2=1.4, pole=0.0)
    _, fig = run(tmp_path)
    expected = 20 * math.log10(0.025 / 5 / (3.375 + 0.025 / 5))
    assert fig["image_dbc"] == pytest.approx(expected, abs=0.3)
    assert fig["worst_phase_atten_db"] < fig["atten_db"]


def test_rising_strobe_sample_is_refused_or_wrong(tmp_path):
    # a strobe that falls 5 ns early samples unsettled outputs
    synthetic_run(tmp_path, swap_strobe=True)
    result, fig = run(tmp_path)
    assert result.returncode != 0 or fig["worst_phase_atten_db"] < 40


def test_missing_run_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_run_file_fails(tmp_path):
    synthetic_run(tmp_path)
    path = tmp_path / "impulse.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
