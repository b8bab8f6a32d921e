"""Runs the modulator's decks in ngspice under signoff's header and netlist."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "cells" / "abeam_delta.sp"
LOGIC = ROOT / "build" / "rtl" / "conversion_control.vvp"

FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation interrupted|simulation\(s\) aborted|"
                    r"no such vector|could not find a valid modelname|unable to find definition")


class SimulationError(RuntimeError):
    """ngspice did not finish the run, or left out what the run must give."""


def environment():
    """Settings that signoff passes to a command bench, checked before any run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("this bench runs under signoff, which sets " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def top_level(folder):
    """The top level with its logic model linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the compiled logic is reached
    through a short link in the folder where ngspice runs.
    """
    if not LOGIC.exists():
        raise SimulationError(f"{LOGIC} is missing: build the logic first (make rtl)")
    link = pathlib.Path(folder) / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)
    text = TOP_LEVEL.read_text()
    if "$ROOT/build/rtl/conversion_control.vvp" not in text:
        raise SimulationError(f"{TOP_LEVEL} no longer names the compiled logic as this bench expects")
    return text.replace("$ROOT/build/rtl/conversion_control.vvp", "./logic.vvp")


def run(name, body, folder, header, netlist, minutes=90):
    """Runs one deck and returns its log text; any error in the log raises SimulationError."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    output = done.stdout + "\n" + done.stderr
    if done.returncode != 0:
        match = FAILED.search(output)
        cause = ": " + output[match.start():].split("\n", 1)[0].strip() if match else ""
        raise SimulationError(f"ngspice stopped {name} with exit code {done.returncode}{cause}; see {log}")
    if match := FAILED.search(output):
        line = output[match.start():].split("\n", 1)[0]
        raise SimulationError(f"{name}: {line.strip()}; see {log}")
    return done.stdout


def measured(text, names):
    """Values that the deck printed as 'name = number'; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise SimulationError(f"the run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise SimulationError(f"{name} = {match[1]} is no number") from None
    return found


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale: time, then one column per vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"the run wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + len(columns):
            raise SimulationError(f"{path.name} line {number} has {len(words)} numbers, not {1 + len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path.name} line {number} is not numbers") from None
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds fewer than two points")
    data = {"time": [row[0] for row in rows]}
    for index, column in enumerate(columns):
        data[column] = [row[index + 1] for row in rows]
    return data


def report(figures):
    """Prints the figures as signoff reads them, and nothing else on standard output."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def note(text):
    """A line for the bench's log, kept off the figures."""
    print(text, file=sys.stderr)


def cpu_seconds():
    """CPU time of this process and of the simulations that it has run."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime
