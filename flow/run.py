#!/usr/bin/env python3
"""Flow bench"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = Path(__file__).resolve().parent

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FLOW))
from hogard.ngspice import cpu_seconds  # noqa: E402
import reports  # noqa: E402

DESIGN = "hogard_ctrl"
PLATFORM = "sky130hd"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = ["make", "yosys", "openroad", "klayout"]
TYPICAL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def parse_arguments():
    parser = argparse.ArgumentParser(description="hogard_ctrl through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="work folder (default: build/flow)")
    parser.add_argument("--to", default="finish", choices=STAGES, help="last stage to run (default: finish)")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow (default: 2)")
    return parser.parse_args()


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    for variable in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        if not os.environ.get(variable):
            missing.append(f"${variable}")
    if missing:
        sys.exit(f"flow: missing {', '.join(missing)}")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    typical = Path(os.environ["PDK_ROOT"]) / TYPICAL_LIB
    for path in (makefile, typical):
        if not path.is_file():
            sys.exit(f"flow: {path} is missing")
    return makefile, typical


def read(path):
    if not path.is_file():
        raise reports.ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_logged(command, log, **options):
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options).returncode


def fail(message, log=None):
    if log and log.is_file():
        print("\n".join(log.read_text(errors="replace").splitlines()[-30:]))
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def main():
    arguments = parse_arguments()
    makefile, typical = check_setup()
    started = time.monotonic()
    work = Path(arguments.work).resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    report_dir = work / "reports" / PLATFORM / DESIGN / "base"

    # Take the RTL list the way the logic bench does
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("flow: no RTL under rtl/")

    # Start clean
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ)
    environment.update({
        "DESIGN_CONFIG": str(FLOW / "config.mk"),
        "WORK_HOME": str(work),
        "HOGARD_RTL": " ".join(str(path) for path in sources),
        "NUM_CORES": str(arguments.cores),
        "TMPDIR": "/tmp",
    })

    # Run the flow
    log = work / "flow.log"
    print(f"flow: {len(sources)} RTL files through {arguments.to} on {arguments.cores} cores, log in {log}",
          flush=True)
    status = run_logged(["make", "-f", str(makefile), arguments.to], log, cwd=work, env=environment)
    if status:
        fail(f"make {arguments.to} exited with {status}", log)
    print(f"flow: {arguments.to} done after {time.monotonic() - started:.0f} s", flush=True)
    if arguments.to != "finish":
        print(f"wall_s = {time.monotonic() - started:.1f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return

    # Measure the power at the typical corner
    power_log = work / "power.log"
    print("flow: power of the routed layout at tt", flush=True)
    environment.update({"RESULTS_DIR": str(results), "REPORTS_DIR": str(report_dir),
                        "TYPICAL_LIB_FILE": str(typical)})
    status = run_logged(["openroad", "-no_splash", "-exit", str(FLOW / "power.tcl")], power_log,
                        cwd=work, env=environment)
    if status:
        fail(f"the power report exited with {status}", power_log)

    # Read the flow's reports
    try:
        route_log = read(logs / "5_2_route.log")
        route = reports.route_violations(route_log, read(report_dir / "5_route_drc.rpt"))
        antenna_nets, antenna_pins = reports.antenna_violations(route_log)
        slacks = reports.corner_slacks(read(report_dir / "6_corners.rpt"))
        figures = {f"{check}_slack_{corner}_ns": reports.corner_slack(slacks, corner, check)
                   for check in reports.CHECKS for corner in ("slow", "fast")}
        design = reports.design_figures(read(logs / "6_report.json"))
        running, lock = reports.power(read(report_dir / "6_power.rpt"))
    except reports.ReportError as error:
        fail(f"report unreadable: {error}")

    # Print the figures
    print(f"route_violations = {route}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"violations = {route + antenna_nets + antenna_pins}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cells = {design['cells']}")
    print(f"cell_area_um2 = {design['cell_area_um2']:.0f}")
    print(f"area_um2 = {design['area_um2']:.0f}")
    print(f"utilization_pct = {design['utilization_pct']:.1f}")
    print(f"power_mw = {running * 1e3:.3f}")
    print(f"power_lock_mw = {lock * 1e3:.3f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
