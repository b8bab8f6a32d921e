"""Builds and runs the logic's Icarus benches and reads their summaries."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
COUNT = re.compile(r"(\w+) = (-?\d+)")
FAILURE = "FAIL "


class IcarusError(RuntimeError):
    """Icarus did not build or finish a bench, or the bench's output is not a whole summary."""


def folder(name):
    """$SIGNOFF_DIR under signoff, build/NAME otherwise."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def build(sources, target):
    """Compiles the sources in order with iverilog -g2012 and returns the compiled file."""
    missing = [str(path) for path in sources if not pathlib.Path(path).exists()]
    if missing:
        raise IcarusError("missing sources: " + ", ".join(missing))
    target = pathlib.Path(target)
    if target.exists():
        target.unlink()
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise IcarusError("iverilog is not installed") from None
    if done.returncode != 0 or not target.exists():
        raise IcarusError("iverilog refused the bench: " + (done.stderr or done.stdout).strip())
    return target


def simulate(compiled, arguments, where, name, minutes=10):
    """Runs the compiled bench in vvp and returns its standard output; the log keeps both streams.

    The time-out only guards against a hung run, and a run that reaches it fails.
    """
    log = pathlib.Path(where) / f"{name}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(compiled)] + list(arguments), capture_output=True, text=True,
                              timeout=minutes * 60, cwd=where)
    except FileNotFoundError:
        raise IcarusError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{name} ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise IcarusError(f"vvp stopped {name} with exit code {done.returncode}; see {log}")
    if done.stderr.strip():
        raise IcarusError(f"vvp wrote to standard error during {name}: {done.stderr.strip().splitlines()[0]}")
    return done.stdout


def summary(text, names, tally):
    """The counts NAME = N that a bench printed, exactly the names given, and its FAIL lines.

    Any other line raises. FAIL lines must stand if and only if the counts in tally add up to
    more than zero, because a bench lists a capped number of its failures.
    """
    counts, failures = {}, []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip():
            continue
        if line.startswith(FAILURE):
            failures.append(line)
            continue
        match = COUNT.fullmatch(line.strip())
        if not match:
            raise IcarusError(f"line {number} is neither a count nor a failure: {line.strip()[:120]}")
        if match[1] in counts:
            raise IcarusError(f"{match[1]} is printed twice")
        if match[1] not in names:
            raise IcarusError(f"{match[1]} is not a count of this bench")
        counts[match[1]] = int(match[2])
    missing = [name for name in names if name not in counts]
    if missing:
        raise IcarusError("the bench printed no summary line for " + ", ".join(missing))
    total = sum(counts[name] for name in tally)
    if total > 0 and not failures:
        raise IcarusError(f"the bench counted {total} failures but listed none")
    if total == 0 and failures:
        raise IcarusError(f"the bench listed {len(failures)} failures but counted none")
    if any(value < 0 for value in counts.values()):
        raise IcarusError("a count is negative")
    return counts, failures


def report(figures):
    """Prints the figures as signoff reads them: counts as whole numbers, others to four digits."""
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
