import shutil
import subprocess
import sys
from pathlib import Path

import pytest

pytest_plugins = ["pytester"]

CONFTEST = Path(__file__).resolve().parent / "conftest.py"
NODE = "tests/test_listed.py::test_listed"
REASON = "written: the native pair carries the signal with VDS below 0.1 V at 2 point(s)"
OTHER = "segora:refine                        the refinement over the templated benches is not built yet"

SUITE = """\
import pytest

from segora.errors import SegoraError


@pytest.fixture
def broken():
    raise SegoraError("no such netlist")


def test_listed({arguments}):
    {body}


def test_unlisted(listed_miss):
    assert listed_miss is None
"""


def run_suite(pytester, rows, body, arguments="listed_miss"):
    pytester.makeini("[pytest]\n")
    for folder in ("tests", "signoff"):
        (pytester.path / folder).mkdir()
    shutil.copy(CONFTEST, pytester.path / "tests" / "conftest.py")
    (pytester.path / "signoff" / "pending").write_text("".join(f"{row}\n" for row in [OTHER, *rows]))
    (pytester.path / "tests" / "test_listed.py").write_text(SUITE.format(arguments=arguments, body=body))
    return pytester.runpytest("-p", "no:cacheprovider", "-rA")


def listed_run(pytester, body, arguments="listed_miss"):
    return run_suite(pytester, [f"segora:miss:{NODE}  {REASON}"], body, arguments)


# a listed test

def test_assertion_is_the_listed_miss(pytester):
    result = listed_run(pytester, f"assert listed_miss == {REASON!r} and False")
    result.assert_outcomes(passed=1, xfailed=1)
    assert result.ret == pytest.ExitCode.OK
    result.stdout.fnmatch_lines([f"XFAIL {NODE} - listed in signoff/pending: {REASON}"])


@pytest.mark.parametrize("body, raised", [
    ('raise SegoraError("ngspice.out: Error: no such vector")', "segora.errors.SegoraError: ngspice.out: Error: *"),
    ("undefined_name", "NameError: name 'undefined_name' is not defined"),
    ("{}['key']", "KeyError: 'key'"),
    ('pytest.fail("another failure than the listed one")', "Failed: another failure than the listed one"),
], ids=["segora_error", "name_error", "key_error", "pytest_fail"])
def test_crash_fails_the_run(pytester, body, raised):
    result = listed_run(pytester, body)
    result.assert_outcomes(passed=1, failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    result.stdout.fnmatch_lines([f"E   *{raised}", f"FAILED {NODE} - *"])


def test_fixture_error_fails_the_run(pytester):
    result = listed_run(pytester, "assert False", arguments="broken")
    result.assert_outcomes(passed=1, errors=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    result.stdout.fnmatch_lines(["E   *segora.errors.SegoraError: no such netlist", f"ERROR {NODE} - *"])


def test_pass_fails_the_run(pytester):
    result = listed_run(pytester, "assert listed_miss")
    result.assert_outcomes(passed=1, failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    assert f"[XPASS(strict)] listed in signoff/pending: {REASON}\n" in result.stdout.str()
    result.stdout.fnmatch_lines([f"FAILED {NODE} - *"])


# rows of signoff/pending

def test_unlisted_assertion_fails(pytester):
    result = run_suite(pytester, [], "assert listed_miss is None and False")
    result.assert_outcomes(failed=1, passed=1)


@pytest.mark.parametrize("row", [
    f"segora:miss:{NODE}[case]  {REASON}",
    f"segora:miss:tests/test_other.py::test_listed  {REASON}",
    f"segora:other:{NODE}  {REASON}",
    f"{NODE}  {REASON}",
], ids=["parameter", "file", "prefix", "bare"])
def test_row_of_another_test(pytester, row):
    result = run_suite(pytester, [row], "assert listed_miss is None and False")
    result.assert_outcomes(failed=1, passed=1)


# every listed miss names a test of the suite

def collected(nodes):
    """The node ids among NODES that pytest collects from their files."""
    files = sorted({node.split("::")[0] for node in nodes})
    done = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *files],
                          cwd=CONFTEST.parent.parent, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-400:] + done.stderr[-400:]
    return {line.strip() for line in done.stdout.splitlines()} & set(nodes)


def test_every_listed_miss_names_a_test():
    from conftest import listed_misses
    nodes = sorted(listed_misses())
    assert nodes
    assert collected(nodes) == set(nodes)


def test_a_row_of_no_test_is_found():
    from conftest import listed_misses
    real = sorted(listed_misses())[0]
    stale = "tests/test_coverage.py::test_condition_holds[ss_cold_1.08V]"
    assert collected([real, stale]) == {real}
