#!/usr/bin/env python3
"""Logic bench"""

import argparse
import json
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_tt.json"

sys.path.insert(0, str(ROOT))
from hogard.ngspice import cpu_seconds  # noqa: E402


def parse_arguments():
    parser = argparse.ArgumentParser(description="cocotb cases of hogard_ctrl around the loop model")
    parser.add_argument("--case", default="", help="comma-separated case names (default: every case)")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="loop model parameter file")
    parser.add_argument("--ref-mhz", default="156,160,164", help="reference frequencies of the normal start")
    parser.add_argument("--seed", type=int, default=0, help="loop model seed of the normal start")
    parser.add_argument("--feedback-phase", type=float, default=0.0,
                        help="feedback phase added at the release of vctrl in the normal start, clk_fb cycles")
    parser.add_argument("--phases", type=int, default=1,
                        help="normal starts a reference, at feedback phases spread evenly over one clk_fb cycle")
    parser.add_argument("--folder", default="", help="work folder (default: $SIGNOFF_DIR or build/dev/logic/run)")
    return parser.parse_args()


def read_results(path):
    """Cases and their verdicts from cocotb's xUnit file, in run order."""
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: the simulator did not finish")
    cases = []
    for testcase in ElementTree.parse(path).getroot().iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        cases.append((testcase.get("name"), not failed, float(testcase.get("time", "nan"))))
    return cases


def read_figures(path):
    figures = []
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                figures.append(json.loads(line))
    return figures


def main():
    arguments = parse_arguments()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "logic" / "run")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params).resolve()
    if not params.is_file():
        sys.exit(f"logic: parameter file {params} is missing")
    references = [float(value) for value in arguments.ref_mhz.split(",") if value.strip()]
    if not references:
        sys.exit("logic: no reference frequency given")
    if arguments.phases < 1:
        sys.exit("logic: --phases must be at least 1")
    figures_path = folder / "figures.jsonl"
    results_path = folder / "results.xml"
    for stale in (figures_path, results_path):
        if stale.exists():
            stale.unlink()

    from cocotb_tools.runner import get_runner

    # The pump-code rule in the RTL must be the model's
    check = subprocess.run([sys.executable, str(ROOT / "tools" / "gain_rule.py"), "--check"],
                           capture_output=True, text=True)
    print(f"logic: {(check.stdout + check.stderr).strip()}", flush=True)
    if check.returncode:
        sys.exit(1)

    started = time.monotonic()
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("logic: no RTL under rtl/")

    # Build
    print(f"logic: building {len(sources)} files with Icarus", flush=True)
    try:
        runner.build(sources=sources, hdl_toplevel="hogard_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        print(f"logic: build failed: {error}", flush=True)
        print((folder / "build.log").read_text(errors="replace")[-4000:] if (folder / "build.log").is_file() else "")
        sys.exit(1)

    # Run the cases
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    sys.path[:0] = [str(ROOT), str(BENCH)]
    environment = {
        "HOGARD_PARAMS": str(params),
        "HOGARD_REF_MHZ": ",".join(f"{value:g}" for value in references),
        "HOGARD_FIGURES": str(figures_path),
        "HOGARD_SEED": str(arguments.seed),
        "HOGARD_FEEDBACK_PHASE": repr(arguments.feedback_phase),
        "HOGARD_PHASES": str(arguments.phases),
        "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "INFO"),
    }
    cases = [name.strip() for name in arguments.case.split(",") if name.strip()]
    print(f"logic: running {', '.join(cases) if cases else 'every case'} with {params.name}", flush=True)
    try:
        runner.test(test_module="test_ctrl", hdl_toplevel="hogard_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results_path), extra_env=environment,
                    test_filter=("^test_ctrl\\.(" + "|".join(cases) + ")$") if cases else None,
                    log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        print(f"logic: simulator failed: {error}", flush=True)

    # Report
    try:
        results = read_results(results_path)
    except (RuntimeError, ElementTree.ParseError) as error:
        print(f"logic: {error}", flush=True)
        sys.exit(1)
    if not results or (cases and {name for name, _, _ in results} != set(cases)):
        print(f"logic: asked for {cases or 'every case'}, ran {[name for name, _, _ in results]}", flush=True)
        sys.exit(1)
    figures = read_figures(figures_path)
    for record in figures:
        print(f"logic: {record['case']}: {record['text']}", flush=True)
    failures = [name for name, passed, _ in results if not passed]
    for name, passed, seconds in results:
        print(f"logic: case {name} {'passed' if passed else 'FAILED'} in {seconds:.1f} s", flush=True)
    lock_times = [record["lock_time_us"] for record in figures if "lock_time_us" in record]
    if any(name == "normal_start" for name, _, _ in results):
        starts = len(references) * arguments.phases
        print(f"logic: normal start with seed {arguments.seed}, {arguments.phases} feedback phase"
              f"{'s' if arguments.phases > 1 else ''} a reference from {arguments.feedback_phase:g} clk_fb cycle: "
              f"{len(lock_times)} of {starts} cold starts locked", flush=True)
        if "normal_start" in failures or len(lock_times) != starts:
            print("logic: the normal start did not lock every time, so no lock time is printed")
        else:
            print(f"lock_time_us = {max(lock_times):.2f}")
        outcomes = [record["start_failed"] for record in figures if "start_failed" in record]
        print(f"cold_starts = {starts}")
        print(f"cold_start_failures = {sum(outcomes) + starts - len(outcomes)}")
    print(f"failures = {len(failures)}")
    print(f"cases = {len(results)}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
