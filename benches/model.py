# ----------------------------------------------------------------------------
# model.py : real-number model against the transistors, one code
# ----------------------------------------------------------------------------
"""Command bench `model` (signoff/cavnul.toml), run once for each corner and code.

1. benches/model_blocks.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, once
   with a positive and once with a negative pulse: a of the code, both
   memory poles and the gain (analysis/model_measures.py).
2. The params file of the model, and the model in Icarus on the impulse
   bench's five pulses (benches/model_pulses.sv): the model's null.
3. benches/model_circuit.sp, the whole circuit with one pulse: its null.

Prints null_diff_fs = |model - circuit| and the figures behind it, with the
CPU minutes of each part. Nothing is kept between runs.

With --blocks (command bench `blocks`) only part 1 runs, and the block figures
are printed: the row model_blocks_a and its planted fault need no more, and
part 3's whole circuit is five sixths of a run's time.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import model_measures  # noqa: E402
import nulls  # noqa: E402
from sampled import RunError, env_float, periods, read_wrdata  # noqa: E402

BLOCKS = ROOT / "benches/model_blocks.sp"
CIRCUIT = ROOT / "benches/model_circuit.sp"
PULSES = ROOT / "benches/model_pulses.sv"
MODEL = ROOT / "model/cavnul_model.sv"
SEQUENCER = ROOT / "rtl/cavnul_seq.sv"
SEQUENCER_VVP = ROOT / "build/seq/cavnul_seq_cosim.vvp"

# The circuit fit leaves out the first two outputs after reset, which settle
# faster than the offset's decay from start-up.
FIRST_OUTPUT = 2

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
# signoff's own ngspice start-up lines for decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# ---- decks ---------------------------------------------------------------------
def expand(path, lines):
    """A deck's lines with every .include of the project inlined, as signoff does for decks.

    The co-simulated sequencer names its compiled model under $ROOT, which is
    a deck bench's own; here it is a link in the run folder.
    """
    for line in pathlib.Path(path).read_text(encoding="ascii").splitlines():
        match = INCLUDE.match(line)
        if match:
            expand(pathlib.Path(path).parent / match.group(1).strip("'\""), lines)
        else:
            lines.append(line.replace("$ROOT/build/seq/cavnul_seq_cosim.vvp", "./cavnul_seq_cosim.vvp"))
    return lines


def write_deck(deck, folder, header, netlist):
    body = expand(deck, [])
    text = [body[0], f".include {header}", f".include {netlist}"] + body[1:]
    run = folder / (pathlib.Path(deck).stem + ".sp")
    run.write_text("\n".join(text) + "\n", encoding="ascii")
    return run


class Runner:
    """Runs the tools in the run folder and counts their CPU time."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}

    def run(self, part, command, log):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (self.folder / log).write_text(done.stdout + done.stderr, encoding="utf-8")
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[part] = self.cpu.get(part, 0.0) + used / 60.0
        if done.returncode != 0:
            raise RunError(f"{command[0]} failed in the {part} run (exit {done.returncode}), see {log}")
        return done.stdout

    def ngspice(self, part, deck):
        out = self.run(part, ["ngspice", "-b", deck.name], deck.stem + ".log")
        # ngspice exits 0 after some failures; its own error lines fail the run
        for line in out.splitlines():
            if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line:
                raise RunError(f"{deck.name}: {line.strip()}")


# ---- parts -----------------------------------------------------------------------
def blocks(runner, header, netlist, vdd):
    deck = write_deck(BLOCKS, runner.folder, header, netlist)
    runner.ngspice("block", deck)
    records = [read_wrdata(runner.folder / name) for name in ("blocks_pos.dat", "blocks_neg.dat")]
    return model_measures.block_figures(*records, vdd)


def model(runner, code, figures, corner):
    params = runner.folder / "model.params"
    params.write_text(model_measures.params_text(code, figures["a"], figures["pole_pre"],
                                             figures["pole_post"], figures["gain"], corner),
                      encoding="ascii")
    for path in (MODEL, SEQUENCER, PULSES):
        if not path.is_file():
            raise RunError(f"no {path.relative_to(ROOT)}")
    runner.run("model", ["iverilog", "-g2012", "-o", "model_pulses.vvp",
                         str(PULSES), str(SEQUENCER), str(MODEL)], "iverilog.log")
    runner.run("model", ["vvp", "-n", "model_pulses.vvp", f"+params={params.name}",
                         f"+code={code}", "+record=model_pulses.txt"], "vvp.log")
    null, _ = model_measures.model_null(runner.folder / "model_pulses.txt")
    return null


def circuit(runner, header, netlist, vdd):
    if not SEQUENCER_VVP.is_file():
        raise RunError(f"no {SEQUENCER_VVP.relative_to(ROOT)}; run make first")
    link = runner.folder / "cavnul_seq_cosim.vvp"
    if not link.exists():
        link.symlink_to(SEQUENCER_VVP)
    deck = write_deck(CIRCUIT, runner.folder, header, netlist)
    runner.ngspice("circuit", deck)
    _, charge, samples = periods(read_wrdata(runner.folder / "circuit.dat"), vdd)
    last = max(k for k, value in enumerate(samples) if value == value)
    fit = model_measures.pulse_response(samples, charge, FIRST_OUTPUT, last)
    return nulls.find_null(fit["response"]), fit


def main(argv):
    if argv not in ([], ["--blocks"]):
        raise RunError(f"usage: model.py [--blocks], not {' '.join(argv)}")
    blocks_only = argv == ["--blocks"]
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        raise RunError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    code = env_float("SIGNOFF_CODE")
    if code != round(code) or not 0 <= code <= 7:
        raise RunError(f"SIGNOFF_CODE {code} is not a code 0..7")
    code = int(code)
    vdd = env_float("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")

    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    runner = Runner(folder)

    figures = blocks(runner, header, netlist, vdd)
    block_figures = [
        ("a_model", figures["a"]),
        ("a_blocks_error_pct", model_measures.a_error_pct(figures["a"], code)),
        ("unit3_ratio", figures["unit3_ratio"]),
        ("pole_pre", figures["pole_pre"]),
        ("pole_post", figures["pole_post"]),
        ("gain", figures["gain"]),
    ]
    if blocks_only:
        print(nulls.format_figures(block_figures + [("block_cpu_min", runner.cpu["block"])]))
        return 0
    model_null_fs = model(runner, code, figures, corner)
    circuit_null_fs, fit = circuit(runner, header, netlist, vdd)
    if model_null_fs is None or circuit_null_fs is None:
        raise RunError(f"no null: model {model_null_fs}, circuit {circuit_null_fs}")

    cpu = runner.cpu
    print(nulls.format_figures([
        ("null_diff_fs", abs(model_null_fs - circuit_null_fs)),
        ("model_null_fs", model_null_fs),
        ("circuit_null_fs", circuit_null_fs),
        ("a_circuit", nulls.a_from_null(circuit_null_fs)),
    ] + block_figures + [
        ("circuit_pole_small", fit["poles"][0]),
        ("circuit_pole_large", fit["poles"][1]),
        ("circuit_fit_residual", fit["residual"]),
        ("block_cpu_min", cpu["block"]),
        ("circuit_cpu_min", cpu["circuit"]),
        ("model_cpu_min", cpu["model"]),
        ("cpu_min", sum(cpu.values())),
    ]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, nulls.ResponseError, OSError) as err:
        print(f"model.py: {err}", file=sys.stderr)
        sys.exit(2)
