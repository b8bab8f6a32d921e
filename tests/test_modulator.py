import pytest

from abeam import modulator, ngspice

SETTINGS = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def fake_run(outcomes, calls):
    def run(name, body, folder, header, netlist):
        calls.append(body)
        log = outcomes.pop(0)
        if log is not None:
            (folder / f"{name}.log").write_text(log)
            raise ngspice.SimulationError(f"ngspice stopped {name} with exit code 1")
        return "done"
    return run


def test_a_run_that_stops_on_the_step_is_repeated_at_the_default(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(["doAnalyses: TRAN:  Timestep too small; time = 2e-06", None], calls))
    text, repeats = modulator.run_transient("tran", lambda tolerance: f"chgtol {tolerance}", tmp_path, SETTINGS)
    assert (text, repeats) == ("done", 1)
    assert calls == [f"chgtol {modulator.CHARGE_TOLERANCE}", "chgtol None"]


def test_a_run_that_passes_is_not_repeated(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run([None], calls))
    assert modulator.run_transient("tran", lambda tolerance: str(tolerance), tmp_path, SETTINGS) == ("done", 0)
    assert len(calls) == 1


def test_any_other_failure_is_not_repeated(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ngspice, "run", fake_run(["Error: unknown subckt quantizer"], calls))
    with pytest.raises(ngspice.SimulationError):
        modulator.run_transient("tran", lambda tolerance: str(tolerance), tmp_path, SETTINGS)
    assert len(calls) == 1


def test_a_repeat_that_fails_again_fails(tmp_path, monkeypatch):
    calls = []
    too_small = "doAnalyses: TRAN:  Timestep too small"
    monkeypatch.setattr(ngspice, "run", fake_run([too_small, too_small], calls))
    with pytest.raises(ngspice.SimulationError):
        modulator.run_transient("tran", lambda tolerance: str(tolerance), tmp_path, SETTINGS)
    assert len(calls) == 2
