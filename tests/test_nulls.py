# ----------------------------------------------------------------------------
# test_nulls.py : known answers of the null finder
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import nulls

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "nulls.py"
CASES = ROOT / "tests" / "cases"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, check=False)


def figures_of(text):
    out = {}
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        out[name] = value
    return out


# ---- the specification's cases ---------------------------------------------
def test_one_and_a_half_puts_null_at_0385():
    result = run(CASES / "taps_1_1p5_1.txt")
    assert result.returncode == 0, result.stderr
    assert float(figures_of(result.stdout)["null_fs"]) == pytest.approx(0.38497, abs=2e-5)


def test_a_above_two_has_no_null():
    result = run(CASES / "taps_a_2p2.txt")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["null_fs"] == "none"


def test_unequal_outer_taps_either_order():
    forward = nulls.find_null([1.0, 1.5, 0.95])
    backward = nulls.find_null([0.95, 1.5, 1.0])
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(0.38981, abs=2e-4)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "short.txt", "nan.txt"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "nulls.py:" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# ---- own known answers -----------------------------------------------------
def test_equal_taps_null_at_one_third():
    # a factor of 2 in frequency would give 1/6 or 2/3
    assert nulls.find_null([1.0, 1.0, 1.0]) == pytest.approx(1.0 / 3.0, abs=1e-6)


def test_swapped_middle_sign_moves_null_low():
    # 1 - 1.5 z^-1 + z^-2 has its null at acos(0.75) / 2 pi
    f = nulls.find_null([1.0, -1.5, 1.0])
    assert f == pytest.approx(math.acos(0.75) / (2 * math.pi), abs=1e-5)


def test_gain_does_not_move_null():
    assert nulls.find_null([2.0, 3.0, 2.0]) == pytest.approx(0.38497, abs=2e-5)


def test_pole_after_fir_does_not_move_null():
    beta = 0.12
    tail = (1 - beta) * beta ** np.arange(16)
    taps = np.convolve([1.0, 1.375, 1.0], tail)
    assert nulls.find_null(taps) == pytest.approx(nulls.design_null(3), abs=1e-6)


def test_design_nulls_of_the_codes():
    assert nulls.design_null(0) == pytest.approx(0.33333, abs=1e-5)
    assert nulls.design_null(3) == pytest.approx(0.37059, abs=1e-4)
    assert nulls.design_null(7) == pytest.approx(0.44337, abs=1e-4)


def test_code_figures_of_a_response_with_a_too_large():
    result = run(CASES / "taps_1_1p5_1.txt", "--code", 3)
    assert result.returncode == 0, result.stderr
    fig = figures_of(result.stdout)
    assert float(fig["null_error_fs"]) == pytest.approx(0.38497 - 0.37059, abs=1e-4)
    assert float(fig["a_error_pct"]) == pytest.approx(100 * (1.5 - 1.375) / 1.375, abs=1e-3)
    # |1 + 1.5 z^-1 + z^-2| at the code-3 null is 0.125 against 3.5
    assert float(fig["atten_db"]) == pytest.approx(-20 * math.log10(0.125 / 3.5), abs=1e-3)


def test_a_too_small_gives_negative_a_error():
    fig = dict(nulls.figures([1.0, 1.25, 1.0], code=3))
    assert fig["a_error_pct"] == pytest.approx(100 * (1.25 - 1.375) / 1.375, abs=1e-3)


def test_shallow_minimum_is_no_null():
    # outer taps 1 and 0.6 leave an interior dip of 18.6 dB
    assert nulls.find_null([1.0, 1.0, 0.6]) is None
    # and with a middle tap of 1.3 the dip is 22.5 dB deep
    assert nulls.find_null([1.0, 1.3, 0.6]) == pytest.approx(0.41687, abs=1e-4)


def test_bad_code_fails():
    result = run(CASES / "taps_1_1p5_1.txt", "--code", 8)
    assert result.returncode != 0
