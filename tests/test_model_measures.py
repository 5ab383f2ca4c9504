# ----------------------------------------------------------------------------
# test_model_measures.py : model bench measurements on known records
# ----------------------------------------------------------------------------
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from synthetic import filter_outputs, ramp_pulse

import model_measures
import nulls
from sampled import RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

VDD = 1.8
NS = 1e-9

# ---- a block record of known parameters ----------------------------------------
KNOWN = {"a": 1.37, "unit3_ratio": 0.995, "pole_pre": 0.28, "pole_post": 0.24, "gain": 0.72}
FOLLOWER = 0.88      # follower gain, output per bus volt
VID = 0.06


def block_record(sign, a=KNOWN["a"], unit3=KNOWN["unit3_ratio"], pre=KNOWN["pole_pre"],
                 post=KNOWN["pole_post"], gain=KNOWN["gain"], reads=(85, 65, 45, 105)):
    """One block record as benches/model_blocks.sp writes it, for a pulse of `sign`.

    Offsets that do not depend on the input are added to every node.
    """
    t = np.arange(0.0, 120.0, 0.05) * NS
    lines = {"sample": ramp_pulse(t, 0.0 * NS, 10 * NS) + ramp_pulse(t, 20 * NS, 40 * NS)}
    for bank, start in zip((0, 1, 2), reads[:3]):
        lines[f"read{bank}"] = ramp_pulse(t, start * NS, (start + 15) * NS)
    lines["read4"] = ramp_pulse(t, -1 * NS, 35 * NS) + ramp_pulse(t, reads[3] * NS, 200 * NS)
    lines["reset4"] = ramp_pulse(t, -1 * NS, 100 * NS)
    vectors = {name: VDD * wave for name, wave in lines.items()}

    pulse = ramp_pulse(t, 23 * NS, 33 * NS)
    vectors["vin"] = sign * VID * pulse
    charge = VID * 10 * NS / (20 * NS)          # volt-periods of the pulse
    held = (1 - pre) * charge
    weights = np.array([1.0, a, unit3]) / (2 + a)
    outputs = gain * held * weights             # at the follower's output
    ramp = np.cumsum(pulse) / pulse.sum()
    samp = 0.04 * ramp * np.where(t < 40.2 * NS, 1.0, pre)
    vectors["samp"] = sign * samp + 2e-4 + 1e-6 * t / NS

    level, bus = sign * 5e-4, np.full(t.size, sign * 5e-4)
    events = sorted(zip(reads, list(outputs / FOLLOWER) + [0.0]))
    for start, value in events:
        level = (1 - post) * sign * value + post * level
        bus[t >= (start + 0.2) * NS] = level
    vectors["rbus"] = bus + 3e-3 * (t > 35.2 * NS)
    vectors["vout"] = FOLLOWER * vectors["rbus"] - 4e-4
    vectors["time"] = t
    return vectors


def test_known_block_record_gives_its_parameters():
    figures = model_measures.block_figures(block_record(+1), block_record(-1), VDD)
    for name in ("a", "unit3_ratio", "pole_pre", "pole_post"):
        assert figures[name] == pytest.approx(KNOWN[name], rel=1e-6), name
    # the gain counts the charge that the three reads hold
    a, unit3 = KNOWN["a"], KNOWN["unit3_ratio"]
    assert figures["gain"] == pytest.approx(KNOWN["gain"] * (1 + a + unit3) / (2 + a), rel=1e-6)


def test_gain_of_a_record_with_equal_outer_units():
    figures = model_measures.block_figures(block_record(+1, unit3=1.0), block_record(-1, unit3=1.0), VDD)
    assert figures["gain"] == pytest.approx(KNOWN["gain"], rel=1e-6)


def test_records_in_either_order_give_the_same_parameters():
    forward = model_measures.block_figures(block_record(+1), block_record(-1), VDD)
    backward = model_measures.block_figures(block_record(-1), block_record(+1), VDD)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_a_from_reads_is_not_taken_from_the_raw_bus():
    # without the read-bus memory taken out, a would read 1.37 * (1 - 0.24) + 0.24 * ...
    figures = model_measures.block_figures(block_record(+1, post=0.5), block_record(-1, post=0.5), VDD)
    assert figures["pole_post"] == pytest.approx(0.5, rel=1e-6)
    assert figures["a"] == pytest.approx(KNOWN["a"], rel=1e-6)


def test_block_record_without_a_read_line_fails():
    positive = block_record(+1)
    del positive["read4"]
    with pytest.raises(RunError, match="read4"):
        model_measures.block_figures(positive, block_record(-1), VDD)


def test_block_records_without_signal_fail():
    with pytest.raises(RunError, match="no signal"):
        model_measures.block_figures(block_record(+1), block_record(+1), VDD)


def test_reads_out_of_order_fail():
    swapped = (85, 45, 65, 105)
    with pytest.raises(RunError, match="order"):
        model_measures.block_figures(block_record(+1, reads=swapped), block_record(-1, reads=swapped), VDD)


def test_record_ending_before_the_last_read_settles_fails():
    positive, negative = block_record(+1), block_record(-1)
    for record in (positive, negative):
        keep = record["time"] < 110 * NS
        for name in record:
            record[name] = record[name][keep]
    with pytest.raises(RunError, match="ends before"):
        model_measures.block_figures(positive, negative, VDD)


# ---- params file -------------------------------------------------------------------
def test_params_file_holds_the_measured_a_at_its_code_alone():
    text = model_measures.params_text(5, 1.6123, 0.2, 0.3, 0.7, "tt")
    pairs = {}
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if fields:
            name, value = fields
            assert name not in pairs
            pairs[name] = float(value)
    assert sorted(pairs) == sorted([f"a_{k}" for k in range(8)] + ["pole_pre", "pole_post", "gain"])
    assert pairs["a_5"] == pytest.approx(1.6123)
    assert pairs["a_4"] == pytest.approx(1.5) and pairs["a_6"] == pytest.approx(1.75)
    assert "a_5 1.612300000   # measured" in text


# ---- one-pulse circuit record --------------------------------------------------
def one_pulse(a=1.375, start=8, periods=24, settle=-3e-3, decay=0.7, feed=0.0):
    charge = np.zeros(periods)
    charge[start], charge[start + 1] = 6e-10, 1.4e-10
    outputs = filter_outputs(charge, a=a, samp_pole=0.22, pole=0.3, feed=feed)
    outputs += -2e-4 + settle * decay ** np.arange(periods)
    return charge, outputs


@pytest.mark.parametrize("a", [1.0, 1.375, 1.5, 1.875])
def test_one_pulse_record_gives_the_null_of_its_a(a):
    charge, outputs = one_pulse(a=a)
    fit = model_measures.pulse_response(outputs, charge, 2, 20)
    assert nulls.find_null(fit["response"]) == pytest.approx(nulls.design_null(a * 8 - 8), abs=1e-5)
    assert fit["poles"] == pytest.approx((0.22, 0.3), abs=1e-4)


def test_one_pulse_of_a_1p5_has_its_null_at_0385():
    charge, outputs = one_pulse(a=1.5)
    fit = model_measures.pulse_response(outputs, charge, 2, 20)
    assert nulls.find_null(fit["response"]) == pytest.approx(0.38497, abs=1e-4)


def test_one_pulse_record_with_a_missing_output_fails():
    charge, outputs = one_pulse()
    outputs[12] = math.nan
    with pytest.raises(RunError, match="missing"):
        model_measures.pulse_response(outputs, charge, 2, 20)


def test_two_pulses_in_a_one_pulse_record_fail():
    charge, outputs = one_pulse()
    charge[15] = 6e-10
    with pytest.raises(RunError, match="pulses"):
        model_measures.pulse_response(outputs, charge, 2, 20)


def test_pulse_outside_the_fitted_periods_fails():
    charge, outputs = one_pulse()
    with pytest.raises(RunError, match="inside"):
        model_measures.pulse_response(outputs, charge, 9, 20)


# ---- model record -----------------------------------------------------------------
def model_record(path, extra=""):
    lines = ["vin 0.000000 0.0"]
    lines += [f"edge {82.5 + 20 * k:.6f}" for k in range(4)]
    lines += ["vin 92.500000 0.06", "vin 105.500000 0.0"]
    lines += [f"sample {97.5 + 20 * k:.6f} {0.001 * k:.6e}" for k in range(3)]
    path.write_text("\n".join(lines) + "\n" + extra, encoding="ascii")
    return path


def test_model_record_gives_exact_charge_and_one_output_a_period(tmp_path):
    edges, charge, outputs = model_measures.read_model_record(model_record(tmp_path / "r.txt"))
    assert edges == pytest.approx(np.array([82.5, 102.5, 122.5, 142.5]) * NS)
    assert charge == pytest.approx([0.06 * 10 * NS, 0.06 * 3 * NS, 0.0])
    assert outputs == pytest.approx([0.0, 0.001, 0.002])


@pytest.mark.parametrize("extra", ["sample 98.0 oops\n", "edge\n", "vout 1 2\n"])
def test_garbled_model_record_fails(tmp_path, extra):
    with pytest.raises(RunError):
        model_measures.read_model_record(model_record(tmp_path / "r.txt", extra))


def test_two_samples_in_a_period_fail(tmp_path):
    with pytest.raises(RunError, match="two samples"):
        model_measures.read_model_record(model_record(tmp_path / "r.txt", "sample 99.0 0.1\n"))


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(RunError):
        model_measures.read_model_record(tmp_path / "none.txt")


def test_model_in_icarus_places_the_null_of_its_a(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed"
    params = tmp_path / "p.params"
    params.write_text(model_measures.params_text(4, 1.5, 0.2, 0.3, 0.8, "test"), encoding="ascii")
    sources = [str(ROOT / p) for p in ("benches/model_pulses.sv", "rtl/cavnul_seq.sv", "model/cavnul_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", "m.vvp", *sources], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "m.vvp", f"+params={params}", "+code=4", "+record=r.txt"],
                   cwd=tmp_path, check=True, capture_output=True)
    null, fit = model_measures.model_null(tmp_path / "r.txt")
    assert null == pytest.approx(0.38497, abs=1e-4)
    assert fit["poles"] == pytest.approx((0.2, 0.3), abs=1e-6)


# ---- decks of the command bench --------------------------------------------------
def test_circuit_deck_is_expanded_with_its_header_first(tmp_path):
    deck = model_bench.write_deck(model_bench.CIRCUIT, tmp_path, "/h/header.spice", "/h/cells.spice")
    lines = deck.read_text(encoding="ascii").splitlines()
    assert lines[0].startswith("CAVNUL model bench")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    assert not any("$ROOT" in line for line in lines)
    assert any("./cavnul_seq_cosim.vvp" in line for line in lines)
    assert any(line.startswith(".subckt cavnul_top") for line in lines)



@pytest.mark.parametrize("argv", [["--block"], ["--blocks", "--blocks"], ["blocks"]])
def test_bench_refuses_an_unknown_argument(argv):
    with pytest.raises(RunError, match="usage"):
        model_bench.main(argv)


@pytest.mark.parametrize("argv", [[], ["--blocks"]])
def test_bench_without_its_run_folder_fails(argv, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="SIGNOFF_HEADER"):
        model_bench.main(argv)

# ---- error of the block runs' a ----------------------------------------------------
def test_a_error_of_known_values():
    # a of code 011 is 1.375: 1.37 is 0.3636 % low, 1.38 as much high
    assert model_measures.a_error_pct(1.37, 3) == pytest.approx(-0.36364, abs=1e-4)
    assert model_measures.a_error_pct(1.38, 3) == pytest.approx(0.36364, abs=1e-4)
    # one eighth of unit 2 dropped at code 011: 10/8 against 11/8
    assert model_measures.a_error_pct(1.25, 3) == pytest.approx(-100 / 11, abs=1e-9)
    # the same a is an error at another code
    assert model_measures.a_error_pct(1.0, 0) == 0.0
    assert model_measures.a_error_pct(1.0, 7) == pytest.approx(-46.6667, abs=1e-3)


@pytest.mark.parametrize("a, code", [(float("nan"), 3), (-1.37, 3), (0.0, 3), (1.37, 8),
                                     (1.37, -1), (1.37, 3.0)])
def test_a_error_refuses_a_bad_reading(a, code):
    with pytest.raises(RunError):
        model_measures.a_error_pct(a, code)
