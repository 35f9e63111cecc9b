#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
RTL = ROOT / "rtl" / "qpll_ctrl.sv"


class BenchError(Exception):
    pass


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from None


def simulate(names, folder=BUILD, cases_file=None):
    """Run the named cases (all when none) under cocotb in folder.

    Returns the cases run, each one's failure message or None, and the figures they saved.
    cases_file replaces tests/cases/logic_cases.json.
    """
    from cocotb_tools.runner import get_runner

    if cases_file is not None:
        cases_file = Path(cases_file).resolve()
        os.environ["LOGIC_CASES"] = str(cases_file)
    sys.path.insert(0, str(HERE))
    import plant

    cases = [case["name"] for case in plant.load_cases()]
    unknown = sorted(set(names or []) - set(cases))
    if unknown:
        raise BenchError(f"no such case: {', '.join(unknown)}")
    selected = names or cases

    folder = Path(folder).resolve()
    build = folder / "cocotb"
    results = folder / "results.xml"
    figures = folder / "figures.json"
    log = folder / "cocotb.log"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)

    environment = {"PYTHONPATH": str(HERE), "LOGIC_FIGURES": str(figures)}
    if cases_file is not None:
        environment["LOGIC_CASES"] = str(cases_file)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="qpll_ctrl", build_dir=build, always=True, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log")
    try:
        runner.test(test_module="ctrl_cases", hdl_toplevel="qpll_ctrl", build_dir=build, test_dir=folder,
                    testcase=selected, results_xml=str(results), log_file=log, extra_env=environment)
    except SystemExit:
        pass
    if not results.exists():
        raise BenchError(f"the simulation left no results (see {log})")

    outcome = {}
    for testcase in ElementTree.parse(results).getroot().iter("testcase"):
        failure = testcase.find("failure")
        if failure is None:
            failure = testcase.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed").strip()
        outcome[testcase.get("name")] = message
    saved = json.loads(figures.read_text()) if figures.exists() else {}
    for name in selected:
        if name not in outcome:
            raise BenchError(f"case {name} left no result (see {log})")
    return selected, outcome, saved


def run_cases(names):
    sys.path.insert(0, str(HERE))
    import plant

    selected, outcome, saved = simulate(names)
    failures = 0
    figure_lines = []
    kinds = {case["name"]: case["kind"] for case in plant.load_cases()}
    for name in selected:
        message = outcome[name]
        extra = ", ".join(f"{key} {value}" for key, value in saved.get(name, {}).items())
        if message is None:
            print(f"{name}: pass" + (f" ({extra})" if extra else ""))
        else:
            failures += 1
            print(f"{name}: FAIL, {message.splitlines()[0]}" + (f" ({extra})" if extra else ""))
        if kinds[name] == "cold_start":
            for key in ("lock_us", "gain_error_pct"):
                if key in saved.get(name, {}):
                    figure_lines.append(f"{name}_{key} = {saved[name][key]}")
    for line in figure_lines:
        print(line)
    return failures


def run_reset_test():
    image = BUILD / "reset.vvp"
    source = HERE / "reset_test" / "tb_reset.sv"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(source)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test does not compile:\n" + compiled.stderr)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    found = re.search(r"^reset_unknowns = (\d+)$", simulated.stdout, re.MULTILINE)
    if simulated.returncode != 0 or not found:
        raise BenchError("reset test gave no result:\n" + simulated.stdout + simulated.stderr)
    return int(found.group(1))


def main():
    parser = argparse.ArgumentParser(description="qpll_ctrl bench around the sampled loop model, and its reset test")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    arguments = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        require_tools()
        unknowns = run_reset_test()
        failures = run_cases(arguments.cases)
    except BenchError as error:
        print(f"logic bench can't run: {error}", file=sys.stderr)
        return 1

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    print(f"CPU time {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
