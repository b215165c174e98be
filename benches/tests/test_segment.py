"""Tests of the segment bench's count into unary cell 4."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import segment  # noqa: E402
from testrun import expect_failure  # noqa: E402

PS = 1e-12


def table(crossing_ps):
    """Coarse 0 from 400 ps at 3.5 ps a count, the count 31 to 32 crossing_ps."""
    found = {(0, f): 400 * PS + 3.5 * PS * f for f in (0, 31)}
    found[(0, 32)] = found[(0, 31)] + crossing_ps * PS
    found[(0, 63)] = found[(0, 32)] + 3.5 * PS * 31
    return found


def test_unary_count_known_answer():
    # 31 counts of 3.5 ps either side and 1.75 ps across: the mean is 3.4444 ps
    ratio = segment.unary_count_ratio(table(1.75))
    assert abs(ratio - 1.75 / ((3.5 * 62 + 1.75) / 63)) < 1e-9 and 0.5 < ratio < 0.52
    # a cell that counts less than nothing reads negative, as the halved cell's fault does
    assert segment.unary_count_ratio(table(-2.0)) < 0
    # twice the count reads about twice the ratio (the mean moves with it a little)
    doubled = segment.unary_count_ratio(table(3.5)) / segment.unary_count_ratio(table(1.75))
    assert abs(doubled - 2 * (3.5 * 62 + 1.75) / (3.5 * 63)) < 1e-9 and 1.9 < doubled < 2.0


def test_unary_count_missing_or_flat_fails():
    found = table(3.5)
    del found[(0, 32)]
    expect_failure(lambda: segment.unary_count_ratio(found))
    flat = {(0, f): 400 * PS for f in (0, 31, 32, 63)}
    expect_failure(lambda: segment.unary_count_ratio(flat))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
