# ----------------------------------------------------------------------------
# test_impulse_post.py : impulse figures of a synthetic run
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest
from synthetic import (IBENCH, PERIODS, VDD, control_lines, run_post, synthetic_run, timebase,
                       true_responses)

import impulse_post
import nulls
from sampled import RunError, baseline_before, period_edges, periods, read_wrdata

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
    assert fig["image_dbc"] < -120
    assert fig["pole_large"] == pytest.approx(0.08, abs=1e-6)
    assert abs(fig["pole_small"]) < 1e-6
    assert fig["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert fig["power_iref_mw"] == pytest.approx(1e3 * VDD * IBENCH, rel=1e-6)
    assert abs(fig["a_error_pct"]) < 0.01


@pytest.mark.parametrize("shift", [5e-9, -5e-9])
def test_a_missed_or_added_clock_tick_fails(shift):
    t, edges = timebase(PERIODS)
    edges = edges.copy()
    edges[20:] += shift
    vectors = {"time": t}
    vectors.update(control_lines(t, edges, PERIODS))
    with pytest.raises(RunError, match="clock tick"):
        period_edges(vectors, VDD / 2)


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


# ---- memory poles: known answers ---------------------------------------------
def fitted(folder):
    vectors = read_wrdata(folder / "impulse.dat")
    _, charge, samples = periods(vectors, VDD)
    return charge, samples, impulse_post.phase_responses(samples, charge)


def exact_atten(code, **filter_args):
    responses = true_responses(**filter_args)
    return nulls.attenuation_db(np.mean(responses, axis=0), nulls.design_null(code))


CIRCUIT_LIKE = dict(a=1.376, samp_pole=0.12, pole=0.21)


def test_two_poles_and_overlapping_pulses_give_the_true_null(tmp_path):
    # a 0.07 % error in a puts the null about 76 dB deep, below the old window method's floor
    synthetic_run(tmp_path, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = exact_atten(3, **CIRCUIT_LIKE)
    assert 72 < expected < 80
    assert fig["atten_db"] == pytest.approx(expected, abs=0.02)
    assert fig["worst_phase_atten_db"] == pytest.approx(expected, abs=0.02)
    assert fig["pole_small"] == pytest.approx(0.12, abs=1e-5)
    assert fig["pole_large"] == pytest.approx(0.21, abs=1e-5)
    assert fig["fit_residual"] < 1e-7


def test_tail_and_truncation_stay_below_1e_5_of_the_main_tap(tmp_path):
    synthetic_run(tmp_path, **CIRCUIT_LIKE)
    _, _, fit = fitted(tmp_path)
    responses = fit["responses"]
    for got, want in zip(responses, true_responses(**CIRCUIT_LIKE)):
        n = min(len(got), len(want))
        assert np.max(np.abs(got[:n] - want[:n])) < 1e-5 * np.max(want)
        # what the fit leaves beyond its own length is negligible too
        assert np.abs(want[n:]).sum() < 1e-5 * np.max(want)


def test_window_method_misses_the_same_run(tmp_path):
    # the previous script's reading: the mean of 7-tap windows, tails not taken out
    synthetic_run(tmp_path, **CIRCUIT_LIKE)
    charge, samples, _ = fitted(tmp_path)
    starts = impulse_post.pulse_periods(charge, 5, 7)
    base = baseline_before(samples, starts[0])
    first, last = starts[0], starts[-1] + 6
    y = samples[first:last + 1] - np.array([base[k % 5] for k in range(first, last + 1)])
    window = impulse_post.window_taps(y, charge, first)
    old = nulls.attenuation_db(window.mean(axis=0), nulls.design_null(3))
    assert old < exact_atten(3, **CIRCUIT_LIKE) - 10


@pytest.mark.parametrize("samp_pole, pole", [(0.21, 0.12), (-0.15, 0.2), (0.2, -0.15), (0.0, 0.2),
                                             (0.2, 0.0), (0.0, 0.0)])
def test_pole_order_sign_and_a_missing_pole(tmp_path, samp_pole, pole):
    args = dict(a=1.3755, samp_pole=samp_pole, pole=pole)
    synthetic_run(tmp_path, **args)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["atten_db"] == pytest.approx(exact_atten(3, **args), abs=0.02)
    small, large = sorted((samp_pole, pole), key=abs)
    assert fig["pole_small"] == pytest.approx(small, abs=1e-5)
    assert fig["pole_large"] == pytest.approx(large, abs=1e-5)


def test_feedthrough_in_the_pulse_period_is_kept(tmp_path):
    # a direct path to the pulse's own output, as the circuit shows, at -6e-4 of the main tap
    args = dict(a=1.375, samp_pole=0.12, pole=0.21, feed=-6e-4 * 1.375)
    synthetic_run(tmp_path, **args)
    _, fig = run(tmp_path)
    expected = exact_atten(3, **args)
    assert expected < 80
    assert fig["atten_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("a_bank2, samp_pole, pole", [(1.3765, 0.12, 0.21), (1.3735, 0.12, 0.21),
                                                       (1.385, 0.21, 0.12), (1.365, -0.15, 0.2)])
def test_one_bank_off_with_both_poles(tmp_path, a_bank2, samp_pole, pole):
    # bank-to-bank mismatch: the pre-FIR pole and the FIR no longer commute,
    # so which pole is which shows
    args = dict(a=1.375, a_bank2=a_bank2, samp_pole=samp_pole, pole=pole)
    synthetic_run(tmp_path, **args)
    _, fig = run(tmp_path)
    responses = true_responses(**args)
    f0 = nulls.design_null(3)
    assert fig["atten_db"] == pytest.approx(exact_atten(3, **args), abs=0.005)
    worst = min(nulls.attenuation_db(r, f0) for r in responses)
    assert fig["worst_phase_atten_db"] == pytest.approx(worst, abs=0.005)


def test_inverted_input_with_both_poles(tmp_path):
    synthetic_run(tmp_path, sign=-1.0, **CIRCUIT_LIKE)
    _, fig = run(tmp_path)
    assert fig["atten_db"] == pytest.approx(exact_atten(3, **CIRCUIT_LIKE), abs=0.02)
    assert fig["pole_large"] == pytest.approx(0.21, abs=1e-5)


def test_missing_bench_current_fails(tmp_path):
    synthetic_run(tmp_path, ibench=False)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "ibench" in result.stderr


def test_charge_reaching_the_units_late_pulse_by_pulse(tmp_path):
    # a transconductor's delay moves part of each pulse's first charge over the edge;
    # unequal shares, as unequal time steps at the edges give, in both orders
    late = [0.03, 0.02, 0.035, 0.025, 0.03]
    synthetic_run(tmp_path, late=late, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["atten_db"] == pytest.approx(exact_atten(3, **CIRCUIT_LIKE), abs=0.02)
    assert fig["charge_shift"] == pytest.approx(np.mean(late) + 0.005, abs=2e-4)
    _, _, fit = fitted(tmp_path)
    assert np.allclose(fit["shift"], np.array(late) + 0.005 * (1 - np.array(late)), atol=1e-6)


@pytest.mark.parametrize("decay", [0.7, 0.85])
def test_offsets_still_settling_at_the_baseline(tmp_path, decay):
    # unequal settling of the bank offsets, as a mismatch sample shows after start-up;
    # at period 8 they still move by several per cent of the main tap a period
    settle = (decay, [0.04, -0.02, 0.03, 0.01, -0.03])
    synthetic_run(tmp_path, settle=settle, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["atten_db"] == pytest.approx(exact_atten(3, **CIRCUIT_LIKE), abs=0.02)
    assert fig["pole_large"] == pytest.approx(0.21, abs=1e-5)


def test_image_of_one_bank_off_with_both_poles(tmp_path):
    args = dict(a=1.375, a_bank2=1.385, samp_pole=0.12, pole=0.21)
    synthetic_run(tmp_path, **args)
    _, fig = run(tmp_path)
    responses = true_responses(**args)
    f0 = nulls.design_null(3)
    images = []
    for m in range(1, 5):
        values = np.array([nulls.response(r, f0 + m / 5)[0] for r in responses])
        images.append(abs(np.mean(values * np.exp(-2j * math.pi * m * np.arange(5) / 5))))
    expected = 20 * math.log10(max(images) / np.mean(responses, axis=0).sum())
    assert fig["image_dbc"] == pytest.approx(expected, abs=0.01)


def test_record_ending_inside_the_last_window_fails(tmp_path):
    synthetic_run(tmp_path, periods=51, **CIRCUIT_LIKE)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cut short" in result.stderr
