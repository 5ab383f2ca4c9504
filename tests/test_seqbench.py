# ----------------------------------------------------------------------------
# test_seqbench.py : the sequencer's bench catches planted slips
# ----------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/cavnul_seq.sv"

# Each slip: the text in rtl/cavnul_seq.sv, its replacement, and the kinds of
# check that must fail for it.
SLIPS = {
    "s3_one_bank_early": (
        "assign phase_next[8*b + S3]   = present & sampled[(b + 2) % 5];",
        "assign phase_next[8*b + S3]   = present & sampled[(b + 1) % 5];",
        ["retimed", "outputs"]),
    "s1_held_a_period_longer": (
        "assign phase_next[8*b + S1]   = present ? sampled[b] : 1'b1;",
        "assign phase_next[8*b + S1]   = present ? sampled[b] | sampled[(b + 4) % 5] : 1'b1;",
        ["handover", "retimed", "outputs"]),
    "strobe_a_tick_late": (
        "assign strobe_next   = (tick_next == 2'd2) & ~starting_next;",
        "assign strobe_next   = (tick_next == 2'd3) & ~starting_next;",
        ["lines", "edges"]),
    "pclk_high_a_tick_longer": (
        "assign pclk_next     = ~tick_next[1] & ~starting_next;",
        "assign pclk_next     = (tick_next != 2'd3) & ~starting_next;",
        ["lines"]),
    "code_taken_a_tick_late": (
        "assign code_next = (tick_next == 2'd2) ? code : code_held;",
        "assign code_next = (tick_next == 2'd3) ? code : code_held;",
        ["retimed", "outputs"]),
    "rs_a_tick_longer": (
        ": (tick_next == 2'd1) || (tick_next == 2'd2);",
        ": (tick_next != 2'd0);",
        ["lines", "edges"]),
    "code_bits_swapped": (
        "sampled[(b + 1) % 5] & code_next[2];",
        "sampled[(b + 1) % 5] & code_next[1];",
        ["retimed", "outputs"]),
    "period_0_not_presented": (
        "assign present = ~starting_next | tick_next[1];",
        "assign present = ~starting_next;",
        ["lines", "retimed"]),
    "rd_from_tick_0": (
        "assign read_ticks    = (tick_next != 2'd0) & ~starting_next;",
        "assign read_ticks    = ~starting_next;",
        ["lines", "edges"]),
}
KINDS = ["lines", "retimed", "handover", "edges", "outputs"]


def copy_project(folder):
    for part in ("rtl", "model", "tb", "benches"):
        shutil.copytree(ROOT / part, folder / part)


def run_bench(folder):
    out = folder / "run"
    out.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    return subprocess.run(["bash", "benches/seqbench.sh"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def failed_by_kind(text):
    found = re.findall(r"^failed checks by kind: (.*)$", text, re.M)
    assert len(found) == 1, text[-2000:]
    counts = dict(part.rsplit(" ", 1) for part in found[0].split(", "))
    assert sorted(counts) == sorted(KINDS)
    return {kind: int(value) for kind, value in counts.items()}


def test_clean_sequencer_passes(tmp_path):
    copy_project(tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0, result.stdout
    assert set(failed_by_kind(result.stdout).values()) == {0}
    assert figure(result.stdout, "cycles_checked") > 4000
    assert figure(result.stdout, "cases_checked") > 900


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_slip_is_caught(tmp_path, slip):
    old, new, kinds = SLIPS[slip]
    copy_project(tmp_path)
    sequencer = tmp_path / SEQUENCER
    text = sequencer.read_text()
    assert text.count(old) == 1, f"{slip}: the sequencer no longer holds its line"
    sequencer.write_text(text.replace(old, new))
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = figure(result.stdout, "failures")
    counts = failed_by_kind(result.stdout)
    assert failures == sum(counts.values())
    for kind in kinds:
        assert counts[kind] > 0, f"{slip}: no {kind} failure: {counts}"


def test_broken_source_fails(tmp_path):
    copy_project(tmp_path)
    sequencer = tmp_path / SEQUENCER
    sequencer.write_text(sequencer.read_text().replace("endmodule", ""))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_params_fail(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "tb" / "cavnul_seq_tb.params").unlink()
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_params_fail(tmp_path):
    copy_project(tmp_path)
    params = tmp_path / "tb" / "cavnul_seq_tb.params"
    params.write_text(params.read_text().replace("pole_post 0", "pole_post zero"))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
