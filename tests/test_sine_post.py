# ----------------------------------------------------------------------------
# test_sine_post.py : SFDR of synthetic sine-bench runs
# ----------------------------------------------------------------------------
import math
import pathlib

import pytest
from synthetic import control_lines, output_waveform, run_post, timebase, write_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "sine_post.py"


def sine_run(folder, periods=46, spur_db=-50.0, harmonic=3, drift=0.0):
    """A sine-bench run whose outputs hold an fs/16 tone and one spur, as sine.sp writes it."""
    t, edges = timebase(periods)
    vectors = {"time": t}
    vectors.update(control_lines(t, edges, periods))
    amplitude = 0.06
    spur = amplitude * 10 ** (spur_db / 20)
    bus = [amplitude * math.sin(2 * math.pi * k / 16 + 0.4)
           + spur * math.sin(2 * math.pi * harmonic * k / 16 + 1.3)
           + drift * k
           for k in range(periods)]
    vectors["vout"] = output_waveform(t, edges, bus)
    write_run(folder, "sine.dat", vectors, ["time", "vout", "strobe"] + [f"s1_{b}" for b in range(5)])


@pytest.mark.parametrize("spur_db, harmonic, spur_bin", [(-50.0, 3, 6), (-62.0, 2, 4)])
def test_known_spur_gives_its_sfdr(tmp_path, spur_db, harmonic, spur_bin):
    sine_run(tmp_path, spur_db=spur_db, harmonic=harmonic)
    result, fig = run_post(SCRIPT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["sfdr_db"] == pytest.approx(-spur_db, abs=0.05)
    assert fig["sfdr_spur_bin"] == spur_bin
    assert fig["out_amplitude_v"] == pytest.approx(0.06, rel=1e-3)


def test_record_still_settling_reads_low(tmp_path):
    # a drift of 0.1 % of the tone a period is a spur the record must show
    sine_run(tmp_path, spur_db=-90.0, drift=6e-5)
    result, fig = run_post(SCRIPT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert fig["sfdr_db"] < 45


def test_short_record_fails(tmp_path):
    sine_run(tmp_path, periods=40)
    result, _ = run_post(SCRIPT, tmp_path)
    assert result.returncode != 0
    assert "fewer than 32 outputs" in result.stderr


def test_missing_run_file_fails(tmp_path):
    result, _ = run_post(SCRIPT, tmp_path)
    assert result.returncode != 0
