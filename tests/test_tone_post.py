# ----------------------------------------------------------------------------
# test_tone_post.py : null depth from direct tones of synthetic runs
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest
from synthetic import TS, run_post, synthetic_tone_run, true_responses

import nulls

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "tone_post.py"
LOW = 1.25e6 * TS


def run(folder, code=3):
    return run_post(SCRIPT, folder, code=code)


def expected(code, **filter_args):
    """Attenuation at the designed null against the low tone, and the largest image."""
    responses = true_responses(**filter_args)
    mean = np.mean(responses, axis=0)
    f0 = nulls.design_null(code)
    low = abs(nulls.response(mean, LOW)[0])
    atten = -20 * math.log10(abs(nulls.response(mean, f0)[0]) / low)
    # m-th harmonic transfer: phase responses at the image frequency f0 + m/5
    images = []
    for m in range(1, 5):
        values = np.array([nulls.response(r, f0 + m / 5)[0] for r in responses])
        images.append(abs(np.mean(values * np.exp(-2j * math.pi * m * np.arange(5) / 5))))
    return atten, 20 * math.log10(max(images) / low)


@pytest.mark.parametrize("code, a", [(3, 1.376), (0, 1.003), (7, 1.873)])
def test_known_null_with_both_poles(tmp_path, code, a):
    args = dict(a=a, samp_pole=0.12, pole=0.21)
    synthetic_tone_run(tmp_path, nulls.design_null(code) / TS, **args)
    result, fig = run(tmp_path, code)
    assert result.returncode == 0, result.stderr
    atten, _ = expected(code, **args)
    assert 55 < atten < 90
    assert fig["atten_db"] == pytest.approx(atten, abs=0.05)
    assert fig["single_atten_db"] == pytest.approx(atten, abs=0.05)


@pytest.mark.parametrize("a_bank2", [1.385, 1.365])
def test_bank_mismatch_images_stay_out_of_the_null(tmp_path, a_bank2):
    # one bank's middle unit off: images at f0 +- m fs/5 that a single tone fit takes in
    args = dict(a=1.375, a_bank2=a_bank2, samp_pole=0.12, pole=0.21)
    synthetic_tone_run(tmp_path, nulls.design_null(3) / TS, **args)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    atten, image = expected(3, **args)
    assert fig["atten_db"] == pytest.approx(atten, abs=0.05)
    assert fig["image_dbc"] == pytest.approx(image, abs=0.05)
    assert fig["image_dbc"] > -80


def test_tone_off_the_null_fails(tmp_path):
    # a deck that drives another frequency than the code's null
    synthetic_tone_run(tmp_path, nulls.design_null(3) / TS * 1.01)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no clean tone" in result.stderr


def test_record_cut_short_fails(tmp_path):
    synthetic_tone_run(tmp_path, nulls.design_null(3) / TS, periods=120)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "ends before period" in result.stderr


def test_missing_run_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
