"""conversion_control through the stock OpenROAD flow, then its violations and slack at the slow and fast corners."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam.flow_reports import FlowError, corner_checks, metric, route_drc  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "conversion_control"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def run(command, log, environment):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        tail = "".join(pathlib.Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}\n{tail}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    platform = pathlib.Path(flow_home) / "platforms" / PLATFORM
    start = time.monotonic()

    # FLOW
    # Every run starts from an empty work folder, so no stage is taken from an earlier run.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, NUM_CORES=str(CORES))
    settings = [f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}",
                f"NUM_CORES={CORES}"]
    run(["make", "-C", flow_home, *settings, "finish"], WORK / "make.log", environment)

    results = WORK / "results" / PLATFORM / "conversion_control" / VARIANT
    reports = WORK / "reports" / PLATFORM / "conversion_control" / VARIANT
    logs = WORK / "logs" / PLATFORM / "conversion_control" / VARIANT
    final = results / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"{final} is missing")

    # CHECKS AT EACH CORNER
    # Each corner is its own OpenROAD session with only its own Liberty loaded.
    checks = {}
    for corner, liberty in CORNERS.items():
        report = WORK / f"checks_{corner}.rpt"
        session = dict(environment, CHECK_LIBERTY=str(platform / "lib" / liberty), CHECK_ODB=str(final),
                       CHECK_REPORT=str(report), CONVERSION_CONTROL_SDC=str(DESIGN / "constraint.sdc"),
                       RCX_RULES=str(platform / "rcx_patterns.rules"))
        command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES), str(DESIGN / "checks.tcl")]
        run(command, WORK / f"checks_{corner}.log", session)
        checks[corner] = corner_checks(read(report))
        if checks[corner]["setup_warnings"]:
            raise FlowError(f"check_setup warns at {corner}, so the slack leaves paths out; see checks_{corner}.log")

    # VIOLATIONS
    # Detailed-route DRC, antenna violations of the final routing, and Liberty's max slew,
    # capacitance and fanout at each corner.
    drc = route_drc(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
    antennas = max(checks[corner]["antennas"] for corner in CORNERS)
    limits = ("max_slew", "max_capacitance", "max_fanout")
    electrical = sum(checks[corner][name] for corner in CORNERS for name in limits)

    # FIGURES
    finish = read(logs / "6_report.json")
    slacks = [checks[corner][name] for corner in CORNERS for name in ("setup_slack_ns", "hold_slack_ns")]
    figures = {
        "violations": drc + antennas + electrical,
        "worst_slack_ns": min(slacks),
        "route_drc": drc,
        "antennas": antennas,
        "electrical": electrical,
    }
    for corner in CORNERS:
        figures[f"setup_{corner}_ns"] = checks[corner]["setup_slack_ns"]
        figures[f"hold_{corner}_ns"] = checks[corner]["hold_slack_ns"]
    figures["cells"] = metric(finish, "finish__design__instance__count__stdcell")
    figures["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell")
    figures["core_area_um2"] = metric(finish, "finish__design__core__area")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = children.ru_utime + children.ru_stime
    figures["wall_seconds"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
