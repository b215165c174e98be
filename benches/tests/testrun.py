"""Run a test module's test_ functions without pytest."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from yqsbench import BenchError  # noqa: E402


def expect_failure(action):
    """action must raise a BenchError."""
    try:
        action()
    except BenchError:
        return
    raise AssertionError("expected a BenchError")


def run_tests(namespace):
    """Call every test_ function in namespace, print each result, return the exit code."""
    failed = 0
    for name, test in sorted(namespace.items()):
        if name.startswith("test_") and callable(test):
            try:
                test()
                print(f"pass {name}")
            except Exception as error:  # report every failure, then exit non-zero
                failed += 1
                print(f"FAIL {name}: {error!r}")
    return 1 if failed else 0
