import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abeam import icarus  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOGIC = load("logic")
RESET = load("reset")


def logic_output(failures=0, listed=0, skip=()):
    lines = [f"FAIL {index} ps: D is 60, expected 59" for index in range(listed)]
    for name in LOGIC.COUNTS:
        if name in skip:
            continue
        value = failures if name == "failures" else 7
        lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


# KNOWN OUTPUT
def test_a_known_logic_output_is_read():
    counts, failures = icarus.summary(logic_output(), LOGIC.COUNTS, ["failures"])
    assert counts["failures"] == 0 and counts["steps_down_5"] == 7 and failures == []


def test_listed_failures_are_kept():
    counts, failures = icarus.summary(logic_output(failures=45, listed=40), LOGIC.COUNTS, ["failures"])
    assert counts["failures"] == 45 and len(failures) == 40


def test_a_known_reset_output_is_read():
    text = "checked_bits = 5726\nrestarts = 4\nrestart_errors = 0\nunknown_outputs = 0\n"
    counts, _ = icarus.summary(text, RESET.COUNTS, ["unknown_outputs", "restart_errors"])
    assert counts == {"checked_bits": 5726, "restarts": 4, "restart_errors": 0, "unknown_outputs": 0}


# GARBLED OR MISSING SUMMARY
@pytest.mark.parametrize("text", [
    logic_output() + "t.sv:1: $finish called at 0 (1s)\n",
    logic_output().replace("failures = 0", "failures = 0.5"),
    logic_output().replace("clocks = 7", "clocks = seven"),
    logic_output().replace("checks = 7", "checks 7"),
    logic_output() + "WARNING: something\n",
])
def test_a_garbled_line_fails(text):
    with pytest.raises(icarus.IcarusError):
        icarus.summary(text, LOGIC.COUNTS, ["failures"])


@pytest.mark.parametrize("text", ["", "\n\n", logic_output(skip=("failures",)), logic_output(skip=("refreshes",))])
def test_a_missing_summary_fails(text):
    with pytest.raises(icarus.IcarusError):
        icarus.summary(text, LOGIC.COUNTS, ["failures"])


def test_a_repeated_or_foreign_count_fails():
    with pytest.raises(icarus.IcarusError):
        icarus.summary(logic_output() + "failures = 0\n", LOGIC.COUNTS, ["failures"])
    with pytest.raises(icarus.IcarusError):
        icarus.summary(logic_output() + "coverage = 3\n", LOGIC.COUNTS, ["failures"])


def test_failures_and_their_lines_must_agree():
    with pytest.raises(icarus.IcarusError):
        icarus.summary(logic_output(failures=3), LOGIC.COUNTS, ["failures"])
    with pytest.raises(icarus.IcarusError):
        icarus.summary(logic_output(failures=0, listed=1), LOGIC.COUNTS, ["failures"])


# SCRIPTS
def run_script(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], capture_output=True, text=True,
                          env=environment, timeout=600)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if line.strip()}


def test_reset_script_counts_no_unknown_output(tmp_path):
    done = run_script("reset", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["unknown_outputs"] == 0 and found["restart_errors"] == 0
    assert found["checked_bits"] > 0 and found["restarts"] > 0


def test_logic_script_reports_its_figures(tmp_path):
    done = run_script("logic", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(LOGIC.COUNTS) <= set(found)
    assert found["clocks"] > 0 and found["checks"] > 0


def test_a_bench_that_prints_no_summary_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text('module silent; initial begin $display("done"); $finish(0); end endmodule\n')
    compiled = icarus.build([source], tmp_path / "silent.vvp")
    text = icarus.simulate(compiled, [], tmp_path, "silent")
    with pytest.raises(icarus.IcarusError):
        icarus.summary(text, RESET.COUNTS, ["unknown_outputs"])


def test_a_bench_that_stops_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text('module stops; initial $fatal(1, "stopped"); endmodule\n')
    compiled = icarus.build([source], tmp_path / "stops.vvp")
    with pytest.raises(icarus.IcarusError):
        icarus.simulate(compiled, [], tmp_path, "stops")


def test_a_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin end\n")
    with pytest.raises(icarus.IcarusError):
        icarus.build([source], tmp_path / "broken.vvp")
    with pytest.raises(icarus.IcarusError):
        icarus.build([tmp_path / "absent.sv"], tmp_path / "absent.vvp")


def test_a_missing_stimulus_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(LOGIC, "STIMULUS", tmp_path / "absent.txt")
    with pytest.raises(icarus.IcarusError):
        LOGIC.main()
