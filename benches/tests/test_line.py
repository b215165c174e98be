"""Tests of the line bench's measurements on signals and tables with known answers."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import line  # noqa: E402
import segtable  # noqa: E402
from yqsbench import BenchError  # noqa: E402

PS = 1e-12


def uniform_table(step_ps=70.0, span_ps=126.0, lowest_ps=1000.0):
    """Table with a constant coarse step and fine range: ratio span/step, overlap known."""
    table = {}
    for c in line.COARSE:
        table[(c, 0)] = (lowest_ps + c * step_ps) * PS
        table[(c, 63)] = (lowest_ps + c * step_ps + span_ps) * PS
    return table


def expect_failure(action):
    try:
        action()
    except BenchError:
        return
    raise AssertionError("expected a BenchError")


def square(time_s, period, delay, high=1.8, edge=50 * PS):
    """Trapezoidal clock from 0 to high, rising at delay + k * period."""
    phase = np.mod(time_s - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


# crossings and delay

def test_crossing_interpolates():
    time_s = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(line.crossings(time_s, volts, 0.25), [0.25])
    assert np.allclose(line.crossings(time_s, volts, 0.25, rising=False), [2.75])


STAGES = [0.30e-9, 0.45e-9, 1.20e-9, 0.62e-9]


def line_taps(time_s, stages=STAGES, start=0.2e-9, period=2e-9, high=1.78):
    """Taps of a line from rest: tap k follows tap 0 by the sum of the first k stages."""
    taps = []
    delay = start
    for k in range(len(stages) + 1):
        taps.append(square(time_s, period, delay, high) * (time_s >= delay))
        if k < len(stages):
            delay += stages[k]
    return taps


def test_tap_delays_known():
    time_s = np.arange(0, 12e-9, 5 * PS)
    delays = line.tap_delays(time_s, line_taps(time_s), 0.89)
    assert np.allclose(delays, STAGES, atol=1 * PS), delays


def test_tap_delays_edge_count_past_period():
    # 2.57 ns through the line at a 2 ns period: edge k in pairs with edge k out
    time_s = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(time_s)
    first = line.tap_delays(time_s, taps, 0.89, edge=1)
    second = line.tap_delays(time_s, taps, 0.89, edge=2)
    assert np.allclose(first, STAGES, atol=1 * PS)
    assert np.allclose(second, STAGES, atol=1 * PS)
    assert abs(sum(second) - 2.57e-9) < 2 * PS


def test_tap_delays_only_rising_edges():
    # a 0.4 ns stage with its falling edge 1 ns after the rising one
    time_s = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(time_s, [0.4e-9])
    assert abs(line.tap_delays(time_s, taps, 0.89)[0] - 0.4e-9) < 1 * PS


def test_tap_delays_swapped_taps_fail():
    time_s = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(time_s)
    taps[1], taps[2] = taps[2], taps[1]
    expect_failure(lambda: line.tap_delays(time_s, taps, 0.89))


def test_tap_delays_inverted_tap_fails():
    # an inverted tap starts high and would pair its rising edge with the wrong input edge
    time_s = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(time_s)
    taps[3] = 1.78 - taps[3]
    expect_failure(lambda: line.tap_delays(time_s, taps, 0.89))


def test_tap_delays_too_few_edges_fails():
    time_s = np.arange(0, 3e-9, 5 * PS)
    expect_failure(lambda: line.tap_delays(time_s, line_taps(time_s), 0.89))
    time_s = np.arange(0, 12e-9, 5 * PS)
    taps = line_taps(time_s)
    taps[4] = np.zeros_like(time_s)
    expect_failure(lambda: line.tap_delays(time_s, taps, 0.89))


# one run's waveform file

def write_run(path, time_s, columns):
    data = np.column_stack([c for column in columns for c in (time_s, column)])
    np.savetxt(path, data)


def ramp_vline(time_s, start=1.770, end=1.776):
    return start + (end - start) * time_s / time_s[-1]


def test_measure_run_known():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        time_s = np.linspace(0, 12e-9, 2401)
        write_run(path, time_s, line_taps(time_s) + [ramp_vline(time_s)])
        found = line.measure_run(path, 2.2e-9)
        assert np.allclose(found["segments"], STAGES, atol=1 * PS)
        assert abs(found["line"] - sum(STAGES)) < 2 * PS
        # mean of the ramp from 2.2 to 12 ns; it rises, so the drift is negative
        assert abs(found["vline"] - (1.770 + 0.006 * 7.1 / 12)) < 1e-5
        # window means at 3.2 and 11 ns
        assert abs(found["drift"] - (-0.006 * 7.8 / 12)) < 2e-6, found["drift"]
        assert abs(found["span"] - 7.8e-9) < 1 * PS


def test_measure_run_file_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        expect_failure(lambda: line.measure_run(path, 2.2e-9))

        time_s = np.arange(0, 12e-9, 5 * PS)
        taps = line_taps(time_s)
        write_run(path, time_s, taps)
        expect_failure(lambda: line.measure_run(path, 2.2e-9))

        write_run(path, time_s, taps + [ramp_vline(time_s)])
        text = path.read_text().splitlines()
        text[400] = text[400].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
        expect_failure(lambda: line.measure_run(path, 2.2e-9))

        # ends before the measured span, then before the edge reaches the last tap
        for end in (4.0e-9, 4.5e-9):
            short = time_s < end
            write_run(path, time_s[short], [t[short] for t in taps] + [ramp_vline(time_s)[short]])
            expect_failure(lambda: line.measure_run(path, 2.2e-9))


# runs and codes

def test_table_codes_cover_and_step_once():
    codes = line.table_codes()
    assert len(codes) == len(set(codes)) == 20 + 14
    assert {(c, f) for c in line.COARSE for f in line.FINE_ENDS} <= set(codes)
    assert set(line.SUPPLY_CODES) <= set(codes)
    segtable.check_sequence(codes)
    for piece in line.balanced_split(codes, 2, 8):
        segtable.check_sequence(piece)


def test_count_codes_cover_the_named_counts():
    named = [(0, 1), (1, 2), (2, 3), (3, 4), (7, 8), (15, 16), (23, 24), (31, 32), (39, 40),
             (47, 48), (55, 56)]
    assert sorted(line.COUNTS) == named
    needed = {f for pair in named for f in pair} | {0, 63}
    assert set(line.COUNT_FINE) == needed
    codes = set(line.table_codes())
    assert {(c, f) for c in line.COUNT_COARSE for f in needed} <= codes


def test_balanced_split_sizes():
    codes = line.table_codes()
    pieces = line.balanced_split(codes, 2, 8)
    assert sum(pieces, []) == codes
    # 34 codes, 3 periods of overhead a run, 8 periods after the last: 22 and 12
    assert [len(p) for p in pieces] == [22, 12]
    expect_failure(lambda: line.balanced_split(codes[:1], 2, 8))


def test_supply_sensitivity_known():
    # 4 ps a segment over 20 mV at the code nearest 0.5 ns: a 2 ns line moves 0.8 ps/mV
    table = uniform_table(70, 126, 300)
    raised = [table[code] for code in line.SUPPLY_CODES]
    raised[2] -= 4e-12
    near, sensitivity = line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES, rise=raised))
    assert near == (3, 0)
    assert abs(sensitivity * 1e12 / 1e3 - 0.8) < 1e-9
    # a longer delay at the higher supply turns the sign
    raised[2] += 8e-12
    assert abs(line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES, rise=raised))[1] * 1e9 + 0.8) < 1e-9


def test_supply_code_follows_the_table():
    # a slow corner: 0.5 ns falls at coarse 1, and a change at coarse 5 is ignored
    table = uniform_table(70, 126, 430)
    raised = [table[code] for code in line.SUPPLY_CODES]
    raised[0] -= 2e-12
    raised[4] -= 50e-12
    near, sensitivity = line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES, rise=raised))
    assert near == (1, 0)
    assert abs(sensitivity * 1e12 / 1e3 - 0.4) < 1e-9


def test_supply_run_missing_or_wrong_fails():
    table = uniform_table(70, 126, 300)
    raised = [table[code] for code in line.SUPPLY_CODES]
    expect_failure(lambda: line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES, rise=raised[:-1])))
    expect_failure(lambda: line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES[::-1], rise=raised)))
    del table[(3, 0)]
    expect_failure(lambda: line.supply_sensitivity(table, dict(codes=line.SUPPLY_CODES, rise=raised)))


def count_table(counts):
    """Rising delays at coarse 0 built from the given fine counts in ps."""
    table = {}
    delay = 300.0
    table[(0, 0)] = delay * PS
    for f, count in enumerate(counts):
        delay += count
        table[(0, f + 1)] = delay * PS
    return table


def test_fine_count_ratios_known():
    counts = [2.0] * 63
    counts[0], counts[31] = 1.0, 4.0
    # mean count (2 * 61 + 5) / 63
    mean = 127 / 63
    low, high = line.fine_count_ratios(count_table(counts))
    assert abs(low - 1.0 / mean) < 1e-9 and abs(high - 4.0 / mean) < 1e-9


def test_fine_count_ratios_both_orders():
    # a narrow 7->8 and a wide 55->56 count, then the same two values the other way round
    mean = (61 * 2.0 + 1.2 + 3.1) / 63
    for narrow_at, wide_at in ((7, 55), (55, 7)):
        counts = [2.0] * 63
        counts[narrow_at], counts[wide_at] = 1.2, 3.1
        low, high = line.fine_count_ratios(count_table(counts))
        assert abs(low - 1.2 / mean) < 1e-9, low
        assert abs(high - 3.1 / mean) < 1e-9, high


def test_fine_count_ratios_judge_only_the_named_counts():
    # 19->20 is no named count: its 5 ps count is left out, while 39->40 at 3 ps is judged
    counts = [2.0] * 63
    counts[19], counts[39] = 5.0, 3.0
    mean = (61 * 2.0 + 8.0) / 63
    full = count_table(counts)
    low, high = line.fine_count_ratios(full)
    assert abs(high - 3.0 / mean) < 1e-9 and abs(low - 2.0 / mean) < 1e-9
    # the measured code set alone gives the same answer
    measured = {code: full[code] for code in line.table_codes() if code in full}
    assert line.fine_count_ratios(measured) == (low, high)
    ratios = line.count_ratios(measured)
    assert len(ratios) == len(line.COUNTS) and abs(ratios[(0, 39, 40)] - 3.0 / mean) < 1e-9


def test_fine_count_ratios_failures():
    table = count_table([2.0] * 63)
    del table[(0, 40)]
    expect_failure(lambda: line.fine_count_ratios(table))
    expect_failure(lambda: line.fine_count_ratios(count_table([-1.0] * 63)))


def test_edge_balance_both_signs():
    late = {(0, 0): (300 * PS, 310 * PS), (11, 63): (1200 * PS, 1166 * PS)}
    assert abs(line.edge_balance(late) - 34 * PS) < 1e-15
    early = {(0, 0): (300 * PS, 366 * PS), (11, 63): (1200 * PS, 1190 * PS)}
    assert abs(line.edge_balance(early) - 66 * PS) < 1e-15
    expect_failure(lambda: line.edge_balance({}))


def test_rising_picks_the_rising_delay():
    assert line.rising({(2, 5): (1 * PS, 2 * PS)}) == {(2, 5): 1 * PS}


def test_register_start_code():
    # coarse 3, fine 5: th1 to th3 and f0, f2 set; sb holds the complement
    lines = line.register_start(2, 3, 5, 1.775)
    assert len(lines) == 13
    levels = {}
    for text in lines:
        name, node, ground, current = text.split(maxsplit=3)
        assert name.startswith("Bseg2_") and ground == "0"
        levels[node] = float(current.split("-")[1].split(")")[0])
    assert len(set(name.split()[0] for name in lines)) == 13
    assert levels["xseg2.xreg.xb_th3.sb"] == 0.0
    assert levels["xseg2.xreg.xb_th4.sb"] == 1.775
    assert levels["xseg2.xreg.xb_f0.sb"] == 0.0
    assert levels["xseg2.xreg.xb_f1.sb"] == 1.775
    assert levels["xseg2.xreg.xb_f2.sb"] == 0.0
    assert levels["xseg2.xreg.xb_f5.sb"] == 1.775


def test_code_bits_thermometer():
    bits = line.code_bits(7, 63)
    assert all(bits.values()) and len(bits) == 13
    bits = line.code_bits(0, 0)
    assert not any(bits.values())
    bits = line.code_bits(1, 32)
    assert bits["th1"] and not bits["th2"] and bits["f5"] and not bits["f0"]


# figures from tables

def test_fine_per_coarse_known():
    assert abs(line.fine_per_coarse(uniform_table(70, 126)) - 1.8) < 1e-9
    assert abs(line.fine_per_coarse(uniform_table(70, 252)) - 3.6) < 1e-9


def test_band_overlap_known():
    # span 126, step 70: overlap (126 - 70) / 126
    assert abs(line.band_overlap_pct(uniform_table(70, 126)) - 100 * 56 / 126) < 1e-9


def test_band_overlap_negative_when_bands_gap():
    assert line.band_overlap_pct(uniform_table(100, 70)) < 0


def test_worst_band_first_and_last():
    for bad in (0, 6):
        table = uniform_table(70, 126)
        # a longer step from coarse bad to bad + 1 shifts every code above it
        for c in range(bad + 1, 8):
            for f in (0, 63):
                table[(c, f)] += 30 * PS
        ratio = line.fine_per_coarse(table)
        assert abs(ratio - 126 / 100) < 1e-9, (bad, ratio)
        overlap = line.band_overlap_pct(table)
        assert abs(overlap - 100 * 26 / 126) < 1e-9, (bad, overlap)


def test_narrow_fine_range_first_and_last():
    for bad in (0, 6):
        table = uniform_table(70, 126)
        table[(bad, 63)] = table[(bad, 0)] + 84 * PS
        assert abs(line.fine_per_coarse(table) - 1.2) < 1e-9
        assert abs(line.band_overlap_pct(table) - 100 * 14 / 84) < 1e-9


def test_coarse_steps_and_crossing_known():
    table = uniform_table(70, 126)
    steps = line.coarse_steps(table)
    assert len(steps) == 7 and np.allclose(np.array(steps) / PS, 70)
    # a crossing 7 ps longer than the six steps inside the groups
    for c in range(line.GROUP_CROSSING + 1, 8):
        for f in (0, 63):
            table[(c, f)] += 7 * PS
    steps = line.coarse_steps(table)
    assert abs(steps[3] - 77 * PS) < 1e-15 and abs(steps[2] - 70 * PS) < 1e-15
    assert abs(line.crossing_share(steps) - 1.1) < 1e-9


def test_fine_over_largest_step_known():
    # 126 ps at coarse 0 over 70 ps steps
    assert abs(line.fine_over_largest_step(uniform_table(70, 126)) - 1.8) < 1e-9
    assert abs(line.fine_over_largest_step(uniform_table(90, 126)) - 1.4) < 1e-9


def test_fine_over_largest_step_both_orders():
    # the largest step first, then last: 126 / 84 either way, not the first or the mean step
    for bad in (0, 6):
        table = uniform_table(70, 126)
        for c in range(bad + 1, 8):
            for f in (0, 63):
                table[(c, f)] += 14 * PS
        assert abs(line.fine_over_largest_step(table) - 1.5) < 1e-9, bad


def test_fine_over_largest_step_failures():
    table = uniform_table(70, 126)
    del table[(5, 0)]
    expect_failure(lambda: line.fine_over_largest_step(table))
    table = uniform_table(70, 126)
    del table[(0, 63)]
    expect_failure(lambda: line.fine_over_largest_step(table))
    table = uniform_table(70, 126)
    table[(4, 0)], table[(5, 0)] = table[(5, 0)], table[(4, 0)]
    expect_failure(lambda: line.fine_over_largest_step(table))
    table = uniform_table(70, 126)
    table[(0, 63)] = table[(0, 0)] - 1 * PS
    expect_failure(lambda: line.fine_over_largest_step(table))


def test_nonmonotonic_coarse_fails():
    table = uniform_table()
    table[(5, 0)], table[(6, 0)] = table[(6, 0)], table[(5, 0)]
    expect_failure(lambda: line.fine_per_coarse(table))


def test_nearest_code():
    table = uniform_table(70, 126, 1000)
    assert line.nearest_code(table, 1.49e-9) == (7, 0)
    assert line.nearest_code(table, 1.62e-9) == (7, 63)


# files

def test_table_round_trip_and_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "line_table.csv"
        table = uniform_table()
        line.write_table(path, table)
        back = line.read_table(path)
        assert all(abs(back[code] - table[code]) < 0.01 * PS for code in table)

        expect_failure(lambda: line.read_table(Path(folder) / "missing.csv"))

        text = path.read_text().splitlines()
        path.write_text("\n".join(text[:-1]) + "\n")
        expect_failure(lambda: line.read_table(path))

        text[5] = "4,0,abc"
        path.write_text("\n".join(text) + "\n")
        expect_failure(lambda: line.read_table(path))


def test_waveform_file_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case0.txt"
        expect_failure(lambda: line.read_waves(path, 2))
        path.write_text("0 0.0 0 1.0\n1e-12 0.1 1e-12 1.1\n")
        time_s, (first, second) = line.read_waves(path, 2)
        assert np.allclose(second, [1.0, 1.1])
        expect_failure(lambda: line.read_waves(path, 3))
        path.write_text("0 0.0 0 1.0\n1e-12 nan? 1e-12 1.1\n")
        expect_failure(lambda: line.read_waves(path, 2))
        path.write_text("0 0.0 0 1.0\n1e-12 nan 1e-12 1.1\n")
        expect_failure(lambda: line.read_waves(path, 2))
        path.write_text("")
        expect_failure(lambda: line.read_waves(path, 2))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
