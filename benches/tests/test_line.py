"""Tests of the line bench's measurements on signals and tables with known answers."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import line  # noqa: E402
import model  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from testrun import expect_failure  # noqa: E402

PS = 1e-12


def uniform_table(step_ps=70.0, span_ps=126.0, lowest_ps=1000.0):
    """Table with a constant coarse step and fine range: ratio span/step, overlap known."""
    table = {}
    for c in line.COARSE:
        table[(c, 0)] = (lowest_ps + c * step_ps) * PS
        table[(c, 63)] = (lowest_ps + c * step_ps + span_ps) * PS
    return table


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
    assert len(codes) == len(set(codes)) == 64 + 7 * 4
    assert {(c, f) for c in line.COARSE for f in line.FINE_ENDS} <= set(codes)
    assert {(0, f) for f in range(64)} <= set(codes)
    assert {(c, f) for c in range(1, 8) for f in (31, 32)} <= set(codes)
    assert set(line.SUPPLY_CODES) <= set(codes)
    for codes in line.table_runs():
        segtable.check_sequence(codes)


def test_table_runs_coarse_zero_alone():
    first, bands = line.table_runs()
    assert first == [(0, f) for f in range(64)]
    assert {c for c, _ in bands} == set(range(1, 8))
    assert len(bands) == 28
    # the coarse-0 run keeps the short period, the band run needs a longer one at ss
    settings = dict(process="ss")
    assert segtable.period_s(settings, first) == segtable.PERIOD_NS["ss"] * 1e-9
    assert segtable.period_s(settings, bands) > segtable.period_s(settings, first)


def test_table_codes_build_the_model_table():
    # the measured codes are all the model bench's builder needs
    table = {(c, f): (300 + 70 * c + 2 * f) * PS for c, f in line.table_codes()}
    (low_code, low), (high_code, high) = line.fine_count_ratios(table)
    assert abs(low - 1) < 1e-9 and abs(high - 1) < 1e-9
    missing = dict(table)
    del missing[(0, 17)]
    expect_failure(lambda: line.fine_count_ratios(missing))


def test_table_codes_are_the_model_codes():
    # the model bench's order, less its check codes inside coarse 5 and 7
    checks = set(model.check_codes())
    assert line.table_codes() == [code for code in model.table_codes() if code not in checks]


def test_model_pieces_where_the_model_measures():
    def at(name, temp):
        settings = dict(yqsbench.CORNERS[name], name=name, temp=temp)
        return line.model_pieces(settings)

    wide = segtable.split(model.table_codes(), model.WIDE_PIECES)
    # the corner's own temperature takes the model bench's pieces, ss at -40 C its cold pieces
    assert at("ss", 125.0) == wide and at("ff", -40.0) == wide and at("tt", 25.0) == wide
    cold = at("ss", -40.0)
    assert cold == model.split_cold(dict(yqsbench.CORNERS["ss"], name="ss", temp=-40.0), model.table_codes())
    assert cold != wide and sum(cold, []) == model.table_codes()
    # the other corner-temperatures run the line's own
    for name, temp in (("tt", -40.0), ("tt", 125.0), ("ff", 125.0)):
        assert at(name, temp) is None, (name, temp)


def test_range_runs():
    assert line.range_run(dict(process="ss", temp=125))[:2] == ("min", (0, 0))
    assert line.range_run(dict(process="ff", temp=-40.0))[:2] == ("max", (7, 63))
    assert line.range_run(dict(process="ff", temp=-40.0))[2] > line.range_run(dict(process="ss", temp=125))[2]
    for process, temp in (("tt", 25), ("ss", -40), ("ff", 125), ("tt", 125)):
        assert line.range_run(dict(process=process, temp=temp)) is None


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


def count_table(counts, middles=None, step_ps=70.0):
    """Measured rising delays: every fine code at coarse 0 from the given counts in ps, and at
    coarse 1 to 7 the same profile moved up by coarse steps. middles maps a coarse code to its
    own 31->32 count in ps, which moves its codes 32 and 63 by the difference."""
    table = {(0, 0): 300.0 * PS}
    delay = 300.0
    for f, count in enumerate(counts):
        delay += count
        table[(0, f + 1)] = delay * PS
    for c in range(1, 8):
        extra = ((middles or {}).get(c, counts[31]) - counts[31]) * PS
        for f in (0, 31):
            table[(c, f)] = table[(0, f)] + c * step_ps * PS
        for f in (32, 63):
            table[(c, f)] = table[(0, f)] + c * step_ps * PS + extra
    return table


def test_fine_count_ratios_known():
    # a 1.2 ps count at 31->32 and a 2.8 ps count at 10->11 keep the mean at 2 ps
    counts = [2.0] * 63
    counts[31], counts[10] = 1.2, 2.8
    (low_code, low), (high_code, high) = line.fine_count_ratios(count_table(counts))
    assert abs(low - 0.6) < 1e-9 and abs(high - 1.4) < 1e-9
    assert low_code[1] == 31 and high_code[1] == 10
    ratios = line.count_ratios(count_table(counts))
    assert len(ratios) == 8 * 63
    assert all(abs(ratios[(c, 31)] - 0.6) < 1e-9 for c in range(8))


def test_fine_count_ratios_in_a_band_middle():
    # band 5's own 31->32 count, 1.2 ps against a 126 ps band, is 1.2 * 63 / 126 of its mean
    # count; each half of band 5 takes the rest of the range over its 62 counts
    (low_code, low), (high_code, high) = line.fine_count_ratios(count_table([2.0] * 63, {5: 1.2}))
    mean = (126 - 0.8) / 63
    assert low_code == (5, 31) and abs(low - 1.2 / mean) < 1e-9, (low_code, low)
    assert abs(high - (124 / 62) / mean) < 1e-9 and high_code[0] == 5, (high_code, high)


def test_fine_count_ratios_both_orders():
    # a narrow 7->8 and a wide 55->56 count at coarse 0, then the same two the other way round
    mean = (61 * 2.0 + 1.2 + 3.1) / 63
    for narrow_at, wide_at in ((7, 55), (55, 7)):
        counts = [2.0] * 63
        counts[narrow_at], counts[wide_at] = 1.2, 3.1
        (low_code, low), (high_code, high) = line.fine_count_ratios(count_table(counts))
        assert abs(low - 1.2 / mean) < 1e-9 and low_code[1] == narrow_at, (low_code, low)
        assert abs(high - 3.1 / mean) < 1e-9 and high_code[1] == wide_at, (high_code, high)
    # a narrow middle count in band 2 and a wide one in band 6, then swapped
    for narrow_at, wide_at in ((2, 6), (6, 2)):
        (low_code, low), (high_code, high) = line.fine_count_ratios(
            count_table([2.0] * 63, {narrow_at: 1.0, wide_at: 3.0}))
        assert low_code == (narrow_at, 31) and high_code == (wide_at, 31), (low_code, high_code)
        assert abs(low - 1.0 / (125 / 63)) < 1e-9 and abs(high - 3.0 / (127 / 63)) < 1e-9


def test_fine_count_ratios_failures():
    table = count_table([2.0] * 63)
    del table[(0, 40)]
    expect_failure(lambda: line.fine_count_ratios(table))
    table = count_table([2.0] * 63)
    del table[(4, 32)]
    expect_failure(lambda: line.fine_count_ratios(table))
    expect_failure(lambda: line.fine_count_ratios({}))
    expect_failure(lambda: line.fine_count_ratios(count_table([-1.0] * 63)))
    # a band whose top end sits below its bottom end
    table = count_table([2.0] * 63)
    table[(3, 63)] = table[(3, 0)] - 1 * PS
    expect_failure(lambda: line.fine_count_ratios(table))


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


def deck_elements(deck):
    return {text.split()[0]: text for text in deck.splitlines() if text and text[0] not in "*.+"}


def test_deck_tap_loads_and_sink():
    settings = dict(name="ss", process="ss", vdd=1.71, temp=125, res="high", cap="high",
                    rescap="res_high__cap_high")
    with tempfile.TemporaryDirectory() as folder:
        deck = line.build_deck(settings, folder, [(0, 0)] * 4, 1.71, 7.0, 1.7e-12)
    elements = deck_elements(deck)
    # both detectors where the loop has them, each clocked by a copy of its own tap
    for tap in ("t0", "t4"):
        node = "tap" + tap[1]
        assert elements[f"Xpd_{tap}"].split()[1:4] == [f"ck_{tap}", node, "vref"]
        assert elements[f"Eck_{tap}"].split()[1:6] == [f"ck_{tap}", "vss", node, "vss", "1"]
    assert sorted(name for name in elements if name.startswith("Xpd")) == ["Xpd_t0", "Xpd_t4"]
    # the register gate dummy on tap 0, the next segment's dummies on tap 4
    assert [name for name in elements if name.startswith("Xdgate")] == ["Xdgate_t0"]
    assert sorted(name for name in elements if name.startswith(("Xdpair", "Xdmux"))) == ["Xdmux_t4", "Xdpair_t4"]
    # the spine's chain on taps 0 to 3, its loaded dummy on tap 4, wire everywhere
    for k in range(4):
        assert f"Xnext_t{k}" in elements and f"Rrep_t{k}" in elements
    assert "Xnext_t4" not in elements and "Crep_t4" in elements and "Clane_t4" in elements
    assert all(f"Cwire_t{k}" in elements for k in range(5))
    # the sink holds the loop's load at the operating point, less the deck's own after launch
    load = segtable.loop_load_a(settings)
    assert f"pwl(0 {load:.5g} " in elements["Isink"]
    assert elements["Isink"].endswith(f" {load - 1.7e-12 / 2e-9:.5g})"), elements["Isink"]
    assert ".ic" not in deck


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
