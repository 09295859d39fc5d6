import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "rtl.py"
spec = importlib.util.spec_from_file_location("rtl_bench", SCRIPT)
rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rtl)

JUNIT = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="short_cases" tests="2">
<testcase classname="short_cases" name="tie_37" time="0.1"/>
<testcase classname="short_cases" name="odd_totals/seed=1" time="0.1">{extra}</testcase>
</testsuite></testsuites>
"""


def junit(tmp_path, extra=""):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT.format(extra=extra))
    return path


def checks_file(tmp_path, entries):
    path = tmp_path / "checks.jsonl"
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def check(case, ok):
    return {"case": case, "check": "final code", "ok": ok, "detail": ""}


# COCOTB RESULTS

def test_results_of_passing_tests(tmp_path):
    assert rtl.read_results(junit(tmp_path)) == {"short_cases.tie_37": True, "short_cases.odd_totals/seed=1": True}


@pytest.mark.parametrize("extra", ['<failure message="boom"/>', '<error message="boom"/>', '<skipped/>'])
def test_results_of_a_test_that_did_not_finish(tmp_path, extra):
    assert rtl.read_results(junit(tmp_path, extra))["short_cases.odd_totals/seed=1"] is False


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(rtl.BenchError):
        rtl.read_results(tmp_path / "absent.xml")
    (tmp_path / "cut.xml").write_text(JUNIT[:120])
    with pytest.raises(rtl.BenchError):
        rtl.read_results(tmp_path / "cut.xml")
    (tmp_path / "empty.xml").write_text("<testsuites/>")
    with pytest.raises(rtl.BenchError):
        rtl.read_results(tmp_path / "empty.xml")


# CHECKS

def test_failures_are_the_failed_checks(tmp_path):
    entries = [check("a", True), check("a", False), {"case": "a", "done": True},
               check("b", False), check("b", False), check("b", True), {"case": "b", "done": True}]
    checks, done = rtl.read_checks(checks_file(tmp_path, entries))
    results = {"m.a": True, "m.b": True}
    assert done == ["a", "b"]
    assert rtl.count_failures(results, checks, done) == 3


def test_a_crashed_test_is_no_count(tmp_path):
    checks, done = rtl.read_checks(checks_file(tmp_path, [check("a", True), {"case": "a", "done": True}]))
    with pytest.raises(rtl.BenchError):
        rtl.count_failures({"m.a": False}, checks, done)


def test_a_case_that_did_not_finish_is_no_count(tmp_path):
    checks, done = rtl.read_checks(checks_file(tmp_path, [check("a", True), {"case": "a", "done": True},
                                                          check("b", True)]))
    with pytest.raises(rtl.BenchError):
        rtl.count_failures({"m.a": True, "m.b": True}, checks, done)


def test_a_case_without_checks_is_no_count(tmp_path):
    checks, done = rtl.read_checks(checks_file(tmp_path, [{"case": "a", "done": True}]))
    with pytest.raises(rtl.BenchError):
        rtl.count_failures({"m.a": True}, checks, done)


def test_garbled_checks_fail(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text('{"case": "a", "check": "final code", "ok": true}\n{"case": "a", "ok"\n')
    with pytest.raises(rtl.BenchError):
        rtl.read_checks(path)
    path.write_text('{"case": "a", "check": "final code", "ok": "yes"}\n')
    with pytest.raises(rtl.BenchError):
        rtl.read_checks(path)
    with pytest.raises(rtl.BenchError):
        rtl.read_checks(tmp_path / "absent.jsonl")


# RESET TEST

RESET = """reset case en_low: outputs 000000000000, unknown bits = 0
reset case bias_ok_low: outputs 0000000x0xx1, unknown bits = 3
reset case en_low_clocked: outputs 000000000000, unknown bits = 0
reset case bias_ok_low_clocked: outputs x00000000001, unknown bits = 1
reset cases = 4
"""


def test_reset_unknowns_add_up():
    total, cases = rtl.read_reset(RESET)
    assert total == 4
    assert cases["bias_ok_low"] == 3 and cases["bias_ok_low_clocked"] == 1


@pytest.mark.parametrize("text", [
    RESET.replace("reset cases = 4\n", ""),
    RESET.replace("reset cases = 4", "reset cases = 5"),
    "\n".join(RESET.splitlines()[1:]),
    RESET.replace("en_low_clocked", "en_low"),
    "",
])
def test_incomplete_reset_log_fails(text):
    with pytest.raises(rtl.BenchError):
        rtl.read_reset(text)
