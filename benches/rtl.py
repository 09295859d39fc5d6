import json
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "rtl"
SOURCES = [ROOT / "rtl" / "bigilt_edge_counter.sv", ROOT / "rtl" / "bigilt_ctrl.sv"]

# Most cases run on a short window and wait; the product's N and WAIT run the bank tables.
BUILDS = {
    "product": ({"N": 1900, "WAIT": 1500}, "product_cases"),
    "short": ({"N": 64, "WAIT": 100}, "short_cases"),
}

RESET_LINE = re.compile(r"^reset case (\w+): outputs \S+, unknown bits = (\d+)$")
RESET_COUNT = re.compile(r"^reset cases = (\d+)$")


class BenchError(RuntimeError):
    pass


# RESULTS
def read_results(path):
    """Names of the cocotb tests in a JUnit file and whether each passed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    results = {}
    for testcase in root.iter("testcase"):
        name = f"{testcase.get('classname')}.{testcase.get('name')}"
        failed = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results[name] = not failed
    if not results:
        raise BenchError(f"{path} holds no test")
    return results


def read_checks(path):
    """Checks by case from the bench's JSON lines, and the cases that finished."""
    checks, done = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path}:{number}: not JSON") from None
        if entry.get("done") is True and isinstance(entry.get("case"), str):
            done.append(entry["case"])
        elif isinstance(entry.get("ok"), bool) and isinstance(entry.get("check"), str) and "case" in entry:
            checks.append(entry)
        else:
            raise BenchError(f"{path}:{number}: neither a check nor a finished case")
    return checks, done


def count_failures(results, checks, done):
    """Failed checks, once every test has passed through cocotb and recorded its finish."""
    crashed = [name for name, passed in results.items() if not passed]
    if crashed:
        raise BenchError(f"cocotb tests that did not run to their end: {', '.join(crashed)}")
    if len(done) != len(results) or len(set(done)) != len(done):
        raise BenchError(f"{len(results)} tests but {len(done)} finished cases ({len(set(done))} distinct)")
    unchecked = set(done) - {entry["case"] for entry in checks}
    if unchecked:
        raise BenchError(f"cases with no check: {', '.join(sorted(unchecked))}")
    return sum(not entry["ok"] for entry in checks)


def read_reset(text):
    """Unknown output bits over every reset case of the reset test's log."""
    cases = {}
    expected = None
    for line in text.splitlines():
        line = line.strip()
        match = RESET_LINE.match(line)
        if match:
            if match.group(1) in cases:
                raise BenchError(f"reset case {match.group(1)} printed twice")
            cases[match.group(1)] = int(match.group(2))
        match = RESET_COUNT.match(line)
        if match:
            expected = int(match.group(1))
    if expected is None or expected == 0 or len(cases) != expected:
        raise BenchError(f"reset test printed {len(cases)} cases against {expected}")
    return sum(cases.values()), cases


# RUNS
def run_cocotb(name, folder):
    from cocotb_tools.runner import get_runner

    parameters, module = BUILDS[name]
    build = folder / name
    checks = build / "checks.jsonl"
    build.mkdir(parents=True, exist_ok=True)
    checks.unlink(missing_ok=True)
    runner = get_runner("icarus")
    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "RTL_CHECKS": str(checks),
        "COCOTB_RANDOM_SEED": "1",
    }
    try:
        runner.build(sources=SOURCES + [BENCH / "bigilt_ctrl_bench.sv"], hdl_toplevel="bigilt_ctrl_bench",
                     build_dir=build, build_args=["-g2012"], parameters=parameters, always=True,
                     log_file=build / "build.log")
        results = runner.test(test_module=module, hdl_toplevel="bigilt_ctrl_bench", build_dir=build,
                              test_dir=build, extra_env=environment, results_xml=str(build / "results.xml"),
                              log_file=build / "sim.log")
    except (RuntimeError, OSError, SystemExit) as error:
        raise BenchError(f"{name}: Icarus or cocotb failed ({error}); see {build}") from None
    return read_results(results), *read_checks(checks)


def run_reset(folder):
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    compiled = build / "reset.vvp"
    sources = [str(path) for path in SOURCES + [BENCH / "bigilt_ctrl_reset.sv"]]
    steps = [["iverilog", "-g2012", "-o", str(compiled), *sources], ["vvp", "-n", str(compiled)]]
    output = ""
    for step in steps:
        try:
            done = subprocess.run(step, cwd=build, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"reset test: {error}") from None
        output = done.stdout + done.stderr
        (build / f"{step[0]}.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"reset test: {step[0]} exited {done.returncode}")
    return read_reset(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)
    report, summary = [], []
    failures = 0
    for name in BUILDS:
        results, checks, done = run_cocotb(name, folder)
        failed = count_failures(results, checks, done)
        failures += failed
        report += [f"{name} {entry['case']}: {entry['check']}: {'pass' if entry['ok'] else 'FAIL'} {entry['detail']}"
                   for entry in checks]
        summary.append(f"{name} (N {BUILDS[name][0]['N']}): {len(done)} cases, {len(checks)} checks, {failed} failed")
    unknowns, cases = run_reset(folder)
    summary += [f"reset {case}: {count} unknown output bits" for case, count in cases.items()]
    (folder / "rtl_report.txt").write_text("\n".join(report + summary) + "\n")
    for line in [line for line in report if ": FAIL " in line] + summary:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        sys.exit(1)
