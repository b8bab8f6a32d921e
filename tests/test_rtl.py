import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_conversion_control_bench_passes():
    done = subprocess.run(["sh", str(ROOT / "tests" / "rtl" / "run_tb.sh")], capture_output=True, text=True, timeout=300)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert summary, "the RTL bench printed no summary:\n" + done.stdout + done.stderr
    assert done.returncode == 0 and summary[2] == "0", done.stdout
    assert int(summary[1]) > 0
