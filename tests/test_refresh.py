import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def refresh_clocks(text, pattern):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ValueError(f"expected one refresh interval, found {found}")
    return int(found[0])


LOGIC = r"localparam int REFRESH_CLOCKS = (\d+);"
BENCH = r"(?m)^\.param refresh_clocks=(\d+)$"


def test_logic_bench_and_leakage_bench_share_the_refresh_interval():
    logic = refresh_clocks((ROOT / "rtl" / "conversion_control.sv").read_text(), LOGIC)
    expected = refresh_clocks((ROOT / "tests" / "rtl" / "conversion_control_tb.sv").read_text(), LOGIC)
    drift = refresh_clocks((ROOT / "benches" / "leakage.sp").read_text(), BENCH)
    assert logic == expected == drift
    assert logic & (logic - 1) == 0


def test_missing_or_repeated_interval_fails():
    with pytest.raises(ValueError):
        refresh_clocks("localparam int IDLE_BITS = 6;", LOGIC)
    with pytest.raises(ValueError):
        refresh_clocks(".param refresh_clocks=64\n.param refresh_clocks=32\n", BENCH)
