# ----------------------------------------------------------------------------
# test_model.py : the real-number model's known answers and parameter file
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "cavnul_model.sv"
MODEL_TB = ROOT / "tb" / "cavnul_model_tb.sv"
CASES = ROOT / "tests" / "cases"


def compile_bench(folder, model_text=None):
    """Compile the model's bench, with the model's text replaced if given."""
    model = MODEL
    if model_text is not None:
        model = folder / "cavnul_model.sv"
        model.write_text(model_text)
    vvp = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(vvp), str(model),
                    str(MODEL_TB)],
                   check=True, capture_output=True, text=True)
    return vvp


def run_bench(vvp, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs],
                          capture_output=True, text=True, timeout=300)


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\d+)$", text, re.M))
    return {name: int(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"))


# ---- Known answers --------------------------------------------------------------
@pytest.mark.parametrize("params", ["model_design.params", "model_poles.params"])
def test_taps_poles_and_dc(bench, params):
    result = run_bench(bench, f"+params={CASES / params}")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0, result.stdout
    # 8 codes x 5 bank phases x 3 windows, 31 reads each, and 8 DC cases
    assert found["cases_checked"] == 128
    assert found["checks"] == 120 * 31 + 8


def test_taps_without_retiming_fail(tmp_path):
    """Units driven by the raw states (no flops) lose the late window and DC."""
    text = MODEL.read_text()
    flop = ("always @(posedge pclk or posedge held)\n"
            "        sampling[6*b + line] <= held ? (line == S1) : flop_d[8*b + line];")
    raw = ("always @(phase[8*b + line] or posedge held)\n"
           "        sampling[6*b + line] <= held ? (line == S1) : phase[8*b + line];")
    assert text.count(flop) == 1
    vvp = compile_bench(tmp_path, text.replace(flop, raw))
    result = run_bench(vvp, f"+params={CASES / 'model_design.params'}")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 100
    assert "window 2" in result.stdout


def test_wrong_tap_fails(tmp_path):
    """A read that drops unit 3's charge is caught."""
    text = MODEL.read_text()
    read = "(q[b][1] + q[b][2] + q[b][3])"
    assert text.count(read) == 1
    vvp = compile_bench(tmp_path, text.replace(read, "(q[b][1] + q[b][2])"))
    result = run_bench(vvp, f"+params={CASES / 'model_design.params'}")
    assert figures(result.stdout)["failures"] > 0


# ---- Parameter file --------------------------------------------------------------
def test_missing_plusarg_is_fatal(bench):
    result = run_bench(bench)
    assert result.returncode != 0
    assert "no +params=FILE" in result.stdout + result.stderr


def test_missing_file_is_fatal(bench, tmp_path):
    result = run_bench(bench, f"+params={tmp_path / 'none.params'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("case, message", [
    ("model_missing.params", "gives no pole_post"),
    ("model_garbled.params", "unparsable value '1.25x' for a_2"),
    ("model_nan.params", "unparsable value 'nan' for gain"),
    ("model_twice.params", "a_3 given twice"),
    ("model_unknown.params", "unknown name pole_mid"),
    ("model_three_words.params", "not a 'name value' pair"),
    ("model_negative_pole.params", "poles must lie in [0, 1)"),
    ("empty.txt", "gives no a_0"),
])
def test_bad_params_are_fatal(bench, case, message):
    result = run_bench(bench, f"+params={CASES / case}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "failures =" not in result.stdout
