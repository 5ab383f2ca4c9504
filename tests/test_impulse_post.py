# ----------------------------------------------------------------------------
# test_impulse_post.py : impulse figures of synthetic runs
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest
from synthetic import (CODE_POWER, DESIGN_A, IBENCH, ONE_CP_POLES, PERIODS, PRE_POLES, VDD,
                       code_layout, code_run, code_true_responses, control_lines, run_post,
                       synthetic_run, timebase, true_responses)

import impulse_post
import nulls
from sampled import RunError, baseline_before, period_edges, periods, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "impulse_post.py"
BITS = {0: "000", 3: "011", 7: "111"}


def run(folder):
    return run_post(SCRIPT, folder)


def exact(code, name, **filter_args):
    """A figure of the code's true mean response (nulls.figures names)."""
    mean = np.mean(code_true_responses(code, **filter_args), axis=0)
    return dict(nulls.figures(mean, code))[name]


def code_fit(folder, shared=False):
    vectors = read_wrdata(folder / "impulse.dat")
    edges, charge, samples = periods(vectors, VDD)
    codes = impulse_post.period_codes(vectors, edges, VDD)
    return impulse_post.code_responses(samples, charge, codes, shared=shared)


CIRCUIT_LIKE = dict(pre=ONE_CP_POLES, post=0.13)


# ---- the three-code record -----------------------------------------------------
def test_designed_filter_gives_designed_nulls(tmp_path):
    code_run(tmp_path, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["null_000_fs"] == pytest.approx(nulls.design_null(0), abs=1e-6)
    assert fig["null_011_fs"] == pytest.approx(nulls.design_null(3), abs=1e-6)
    assert fig["null_111_fs"] == pytest.approx(nulls.design_null(7), abs=1e-6)
    assert fig["null_error_011_fs"] < 1e-6
    for bits in BITS.values():
        assert fig[f"atten_{bits}_db"] > 100
        assert abs(fig[f"a_error_{bits}_pct"]) < 1e-4
        assert abs(fig[f"outer_tap_diff_{bits}_pct"]) < 1e-4
        assert abs(fig[f"tap0_{bits}_pct"]) < 1e-4
    assert fig["atten_db"] > 100
    assert fig["image_dbc"] < -120
    for code, bits in BITS.items():
        assert fig[f"pre_pole_{bits}"] == pytest.approx(ONE_CP_POLES[code], abs=1e-6)
    assert fig["post_pole"] == pytest.approx(0.13, abs=1e-6)
    # the three outputs after each of the two code steps
    assert fig["dropped_outputs"] == 6
    # power over the code-111 segment alone: the deck's three segments draw 1.6, 1.7 and 1.9 mW
    assert fig["power_mw"] == pytest.approx(1e3 * CODE_POWER[7], rel=1e-6)
    assert fig["power_iref_mw"] == pytest.approx(1e3 * VDD * IBENCH, rel=1e-6)


def test_budgets_over_the_baseline_and_the_pulses(tmp_path):
    # the synthetic sampling node swings 0.3 V before the first pulse and 0.4 V in it;
    # the levels are averaged from two periods before the first pulse
    code_run(tmp_path, **CIRCUIT_LIKE)
    _, fig = run(tmp_path)
    assert fig["samp_cm_v"] == pytest.approx(0.55, abs=1e-9)
    assert fig["vrst_v"] == pytest.approx(0.6, abs=1e-9)
    assert fig["vcm_v"] == pytest.approx(0.9, abs=1e-9)
    assert fig["samp_swing_v"] == pytest.approx(0.2, abs=1e-9)


def test_three_segments_return_each_codes_taps(tmp_path):
    # design-review finding R6's case: one C_p through pre poles 0.184, 0.167, 0.149 and a
    # post pole of 0.13, a = 1, 1.375, 1.875, with unequal outer taps and a direct path
    outer = {0: 1.004, 3: 0.997, 7: 1.002}
    feed = {0: -6e-4, 3: 3e-4, 7: 0.0}
    code_run(tmp_path, outer=outer, feed=feed, **CIRCUIT_LIKE)
    fit = code_fit(tmp_path)
    for code in (0, 3, 7):
        fir = fit["fir"][code].mean(axis=0)
        assert fir[2] / fir[1] == pytest.approx(DESIGN_A[code], rel=1e-4)
        assert fir[3] / fir[1] == pytest.approx(outer[code], rel=1e-4)
        assert fir[0] / fir[1] == pytest.approx(feed[code], abs=1e-6)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for code, bits in BITS.items():
        args = dict(outer=outer, feed=feed, **CIRCUIT_LIKE)
        assert fig[f"a_error_{bits}_pct"] == pytest.approx(exact(code, "a_error_pct", **args),
                                                           abs=0.01)
        assert fig[f"outer_tap_diff_{bits}_pct"] == pytest.approx(100 * (1 / outer[code] - 1),
                                                                  abs=0.01)
        assert fig[f"tap0_{bits}_pct"] == pytest.approx(100 * feed[code] / DESIGN_A[code], abs=0.01)
        assert fig[f"atten_{bits}_db"] == pytest.approx(exact(code, "atten_db", **args), abs=0.05)


@pytest.mark.xfail(strict=True, reason="the pre poles 0.184, 0.167 and 0.150 lie on no single "
                   "C_p/(C_p + (24 + k) C0/8): through 0.184 it gives 0.1486 at 111, and the "
                   "one-ratio fit reads a at 111 about 0.02 % off")
def test_three_segments_with_the_review_poles_as_written(tmp_path):
    code_run(tmp_path, pre=PRE_POLES, post=0.13)
    fit = code_fit(tmp_path)
    for code in (0, 3, 7):
        fir = fit["fir"][code].mean(axis=0)
        assert fir[2] / fir[1] == pytest.approx(DESIGN_A[code], rel=1e-4)
        assert fir[3] / fir[1] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="one pre pole shared by the three codes (the fit before the "
                   "code stepped) misplaces charge onto the outer taps: a off by 0.4-0.9 %")
def test_shared_pre_pole_misses_the_three_segments(tmp_path):
    code_run(tmp_path, **CIRCUIT_LIKE)
    fit = code_fit(tmp_path, shared=True)
    for code in (0, 3, 7):
        fir = fit["fir"][code].mean(axis=0)
        assert fir[2] / fir[1] == pytest.approx(DESIGN_A[code], rel=1e-4)
        assert fir[3] / fir[1] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("pre0, post", [(-0.15, 0.2), (0.2, -0.15), (0.0, 0.2), (0.3, 0.0)])
def test_pole_order_sign_and_a_missing_pole(tmp_path, pre0, post):
    ratio = 3 * pre0 / (1 - pre0)
    pre = {code: ratio / (ratio + 3 + code / 8) for code in (0, 3, 7)}
    a = {0: 1.0005, 3: 1.3755, 7: 1.8745}
    code_run(tmp_path, pre=pre, post=post, a=a)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for code, bits in BITS.items():
        expected = exact(code, "atten_db", pre=pre, post=post, a=a)
        assert fig[f"atten_{bits}_db"] == pytest.approx(expected, abs=0.02)
        assert fig[f"pre_pole_{bits}"] == pytest.approx(pre[code], abs=1e-5)
    assert fig["post_pole"] == pytest.approx(post, abs=1e-5)


@pytest.mark.parametrize("a0, a7, worst_code", [(1.001, 1.8725, 7), (1.002, 1.8745, 0)])
def test_worst_of_three_codes_in_both_orders(tmp_path, a0, a7, worst_code):
    # unequal errors of a: the largest (signed) and the shallowest null are those of one code,
    # first 111, then 000
    a = {0: a0, 3: 1.3755, 7: a7}
    code_run(tmp_path, a=a, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    bits = BITS[worst_code]
    assert fig["a_error_pct"] == fig[f"a_error_{bits}_pct"]
    assert fig["atten_db"] == fig[f"atten_{bits}_db"]
    assert fig["worst_phase_atten_db"] == min(fig[f"worst_phase_atten_{b}_db"] for b in BITS.values())
    assert fig["a_error_pct"] == pytest.approx(
        exact(worst_code, "a_error_pct", a=a, **CIRCUIT_LIKE), abs=0.01)
    assert (fig["a_error_pct"] < 0) == (worst_code == 7)
    for stem in ("outer_tap_diff", "tap0"):
        each = [fig[f"{stem}_{b}_pct"] for b in BITS.values()]
        assert fig[f"{stem}_pct"] == max(each, key=abs)


@pytest.mark.parametrize("values, pick, expected", [
    ([50.0, 48.0, 52.0], "min", 48.0), ([52.0, 48.0, 50.0], "min", 48.0),
    ([-0.3, 0.1, 0.2], "abs", -0.3), ([0.2, 0.1, -0.3], "abs", -0.3), ([0.3, -0.1, -0.2], "abs", 0.3),
    ([1e-3, 5e-3, 2e-3], "max", 5e-3), ([5e-3, 1e-3, 2e-3], "max", 5e-3)])
def test_worst_picks_in_either_order(values, pick, expected):
    assert impulse_post.worst(values, pick) == expected


def test_worst_of_a_missing_value_is_none():
    assert impulse_post.worst([50.0, None, 52.0], "min") is None


def test_one_bank_off_shows_in_its_code_only(tmp_path):
    args = dict(phase_a=(3, 2, 1.385), **CIRCUIT_LIKE)
    code_run(tmp_path, **args)
    _, fig = run(tmp_path)
    responses = code_true_responses(3, **args)
    f0 = nulls.design_null(3)
    assert fig["worst_phase_atten_011_db"] == pytest.approx(
        min(nulls.attenuation_db(r, f0) for r in responses), abs=0.01)
    assert fig["worst_phase_atten_db"] == fig["worst_phase_atten_011_db"]
    assert fig["image_011_dbc"] > -80
    assert fig["image_000_dbc"] < -120
    assert fig["image_dbc"] == fig["image_011_dbc"]


def test_inverted_input_gives_the_same_nulls(tmp_path):
    a = {0: 1.0005, 3: 1.3755, 7: 1.8745}
    code_run(tmp_path, sign=-1.0, a=a, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for code, bits in BITS.items():
        assert fig[f"atten_{bits}_db"] == pytest.approx(exact(code, "atten_db", a=a, **CIRCUIT_LIKE),
                                                        abs=0.02)


def test_charge_late_and_offsets_settling(tmp_path):
    # a transconductor's delay, pulse by pulse and unequal, and offsets still settling from
    # start-up through the baseline
    late = [0.03, 0.02, 0.035, 0.025, 0.03] * 3
    a = {0: 1.0005, 3: 1.3755, 7: 1.8745}
    code_run(tmp_path, late=late, settle=(0.7, [0.04, -0.02, 0.03, 0.01, -0.03]), a=a,
             **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for code, bits in BITS.items():
        assert fig[f"atten_{bits}_db"] == pytest.approx(exact(code, "atten_db", a=a, **CIRCUIT_LIKE),
                                                        abs=0.02)
    assert fig["charge_shift"] == pytest.approx(np.mean(late) + 0.005, abs=2e-4)


def test_rising_strobe_sample_is_refused_or_wrong(tmp_path):
    # a strobe that falls 5 ns early samples unsettled outputs
    code_run(tmp_path, swap_strobe=True, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode != 0 or fig["worst_phase_atten_db"] < 40


def test_lines_rising_together_at_power_up_are_no_period_edges(tmp_path):
    code_run(tmp_path, power_up=True, **CIRCUIT_LIKE)
    result, fig = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["null_011_fs"] == pytest.approx(nulls.design_null(3), abs=1e-6)


# ---- inputs that must fail ------------------------------------------------------
def test_missing_run_file_fails(tmp_path):
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_run_file_fails(tmp_path):
    code_run(tmp_path, **CIRCUIT_LIKE)
    path = tmp_path / "impulse.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("vector", ["s2_4", "ibench", "sampcm"])
def test_missing_vector_fails(tmp_path, vector):
    code_run(tmp_path, drop=(vector,), **CIRCUIT_LIKE)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert vector in result.stderr


def test_code_line_between_levels_fails(tmp_path):
    code_run(tmp_path, **CIRCUIT_LIKE)
    vectors = read_wrdata(tmp_path / "impulse.dat")
    edges, _, _ = periods(vectors, VDD)
    line = vectors["s2_2"].copy()
    middle = (vectors["time"] > edges[50]) & (vectors["time"] < edges[51])
    line[middle] = 0.5 * VDD
    vectors["s2_2"] = line
    with pytest.raises(RunError, match="period 50: the unit-2 lines s2_2"):
        impulse_post.period_codes(vectors, edges, VDD)


def test_codes_in_another_order_fail(tmp_path):
    code_run(tmp_path, order=(7, 3, 0), **CIRCUIT_LIKE)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "order" in result.stderr


def test_a_code_outside_the_three_fails(tmp_path):
    pre = {**ONE_CP_POLES, 5: 0.16}
    offsets = {code: [0.01, -0.02, 0.005, 0.0, 0.015] for code in (0, 3, 5)}
    code_run(tmp_path, order=(0, 3, 5), pre=pre, a={**DESIGN_A, 5: 1.625}, post=0.13,
             offsets=offsets)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "code 101" in result.stderr


def test_record_ending_inside_the_last_window_fails(tmp_path):
    code_run(tmp_path, end=code_layout()[2] - 3, **CIRCUIT_LIKE)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "cut short" in result.stderr


def test_outputs_mixing_codes_are_the_three_after_each_step():
    codes = np.array([0] * 20 + [3] * 10 + [7] * 10)
    mixed = impulse_post.mixed_outputs(codes, 4, 39)
    assert list(np.nonzero(mixed)[0] + 4) == [20, 21, 22, 30, 31, 32]


def test_pre_poles_follow_the_unit_capacitance():
    poles = impulse_post.pre_poles(0.184, [0, 3, 7])
    assert poles == pytest.approx([ONE_CP_POLES[0], ONE_CP_POLES[3], ONE_CP_POLES[7]], abs=1e-12)
    assert poles[0] > poles[1] > poles[2]
    assert list(impulse_post.pre_poles(0.184, [0, 3, 7], shared=True)) == [0.184] * 3


# ---- one-code records (the model bench's) ----------------------------------------
@pytest.mark.parametrize("shift", [5e-9, -5e-9])
def test_a_missed_or_added_clock_tick_fails(shift):
    t, edges = timebase(PERIODS)
    edges = edges.copy()
    edges[20:] += shift
    vectors = {"time": t}
    vectors.update(control_lines(t, edges, PERIODS))
    with pytest.raises(RunError, match="clock tick"):
        period_edges(vectors, VDD / 2)


def fitted(folder):
    vectors = read_wrdata(folder / "impulse.dat")
    _, charge, samples = periods(vectors, VDD)
    return charge, samples, impulse_post.phase_responses(samples, charge)


def one_code_atten(fit, code=3):
    return nulls.attenuation_db(impulse_post.mean_response(fit["responses"]), nulls.design_null(code))


def exact_atten(code, **filter_args):
    responses = true_responses(**filter_args)
    return nulls.attenuation_db(np.mean(responses, axis=0), nulls.design_null(code))


ONE_CODE = dict(a=1.376, samp_pole=0.12, pole=0.21)


def test_one_code_two_poles_give_the_true_null(tmp_path):
    # a 0.07 % error in a puts the null about 76 dB deep
    synthetic_run(tmp_path, **ONE_CODE)
    _, _, fit = fitted(tmp_path)
    expected = exact_atten(3, **ONE_CODE)
    assert 72 < expected < 80
    assert one_code_atten(fit) == pytest.approx(expected, abs=0.02)
    assert fit["poles"][0] == pytest.approx(0.12, abs=1e-5)
    assert fit["poles"][1] == pytest.approx(0.21, abs=1e-5)


def test_one_code_tail_and_truncation_stay_below_1e_5_of_the_main_tap(tmp_path):
    synthetic_run(tmp_path, **ONE_CODE)
    _, _, fit = fitted(tmp_path)
    for got, want in zip(fit["responses"], true_responses(**ONE_CODE)):
        n = min(len(got), len(want))
        assert np.max(np.abs(got[:n] - want[:n])) < 1e-5 * np.max(want)
        assert np.abs(want[n:]).sum() < 1e-5 * np.max(want)


def test_window_method_misses_the_same_run(tmp_path):
    # the first script's reading: the mean of 7-tap windows, tails not taken out
    synthetic_run(tmp_path, **ONE_CODE)
    charge, samples, _ = fitted(tmp_path)
    starts = impulse_post.pulse_periods(charge, 5, 7)
    base = baseline_before(samples, starts[0])
    first, last = starts[0], starts[-1] + 6
    y = samples[first:last + 1] - np.array([base[k % 5] for k in range(first, last + 1)])
    window = impulse_post.window_taps(y, charge, first)
    old = nulls.attenuation_db(window.mean(axis=0), nulls.design_null(3))
    assert old < exact_atten(3, **ONE_CODE) - 10


@pytest.mark.parametrize("samp_pole, pole", [(0.21, 0.12), (-0.15, 0.2), (0.0, 0.0)])
def test_one_code_pole_order_sign_and_a_missing_pole(tmp_path, samp_pole, pole):
    args = dict(a=1.3755, samp_pole=samp_pole, pole=pole)
    synthetic_run(tmp_path, **args)
    _, _, fit = fitted(tmp_path)
    assert one_code_atten(fit) == pytest.approx(exact_atten(3, **args), abs=0.02)
    small, large = sorted((samp_pole, pole), key=abs)
    assert fit["poles"][0] == pytest.approx(small, abs=1e-5)
    assert fit["poles"][1] == pytest.approx(large, abs=1e-5)
