# =============================================================================
# logic.py                 dll_ctrl bench and reset test in Icarus
# =============================================================================

import argparse
import ast
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dll_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
RESET_BENCH = TESTS / "dll_ctrl_reset_tb.sv"
CASES_MODULE = "dll_ctrl_cases"
LOCK_TIME_MODULE = "dll_ctrl_lock_time"
TOP = "dll_ctrl"

# The runner hands its own sys.path to the simulator's Python.
sys.path[:0] = [str(ROOT), str(TESTS)]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- tools
def tool(name):
    path = shutil.which(name) or shutil.which(name, path="/usr/local/bin")
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def work_dir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------- reset test
def reset_test():
    folder = work_dir("reset")
    image = folder / "reset.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
                   check=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test stopped with code {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output:"):
            print(f"reset: {line}")
    counts = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if len(counts) != 1:
        raise BenchError("reset test printed no count of unknown outputs")
    return int(counts[0])


# ----------------------------------------------------------------------------- cocotb runs
def runner(folder):
    tool("iverilog")
    tool("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}") from error
    simulator = get_runner("icarus")
    simulator.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    return simulator


def run_module(module, folder, extra_env=None):
    """Runs one cocotb module, returns {case: passed}."""
    simulator = runner(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                       test_dir=folder, results_xml=str(results), extra_env=extra_env or {}, seed=1,
                       timescale=("1ns", "1ps"), log_file=folder / "sim.log")
    except SystemExit as stop:
        raise BenchError(f"{module}: simulator stopped with code {stop.code}, see {folder / 'sim.log'}")
    if not results.is_file():
        raise BenchError(f"{module}: no results, see {folder / 'sim.log'}")

    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    return outcome


def declared_cases(module):
    tree = ast.parse((TESTS / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def case_bench():
    expected = declared_cases(CASES_MODULE)
    if not expected:
        raise BenchError(f"{CASES_MODULE} declares no cases")
    outcome = run_module(CASES_MODULE, work_dir("cases"))
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError(f"cases with no result: {', '.join(missing)}")
    for name in expected:
        print(f"case {name:34s} {'pass' if outcome[name] else 'FAIL'}")
    return sum(not outcome[name] for name in expected)


# ----------------------------------------------------------------------------- lock time
def lock_time(params, fref_mhz):
    folder = work_dir(f"lock_time_{fref_mhz:g}mhz")
    result = folder / "lock_time.json"
    result.unlink(missing_ok=True)
    environment = {
        "DLL_PARAMS": str(Path(params).resolve()),
        "DLL_FREF_HZ": repr(fref_mhz * 1e6),
        "DLL_RESULT": str(result),
    }
    outcome = run_module(LOCK_TIME_MODULE, folder, environment)
    if not result.is_file():
        raise BenchError("lock-time run wrote no result")
    figures = json.loads(result.read_text())
    if not outcome.get("lock_time") or not figures["locked"]:
        raise BenchError(f"no lock from reset at {fref_mhz:g} MHz: fail = {figures['fail']}, "
                         f"band {figures['band']}")
    return figures["cycles"] / figures["fref_hz"] * 1e6


# ----------------------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description="dll_ctrl bench and reset test")
    commands = parser.add_subparsers(dest="command")
    timing = commands.add_parser("lock-time", help="lock time from reset with the loop model")
    timing.add_argument("--params", required=True)
    timing.add_argument("--fref-mhz", type=float, required=True)
    arguments = parser.parse_args()

    try:
        if arguments.command == "lock-time":
            print(f"lock_time_us = {lock_time(arguments.params, arguments.fref_mhz):.3f}")
            return 0
        unknown = reset_test()
        failed = case_bench()
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failed_cases = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
