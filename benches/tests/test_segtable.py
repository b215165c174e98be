"""Tests of the segment table's edge pairing, code check and run parsing on known waveforms."""

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import segtable  # noqa: E402
from testrun import expect_failure  # noqa: E402

PS = 1e-12
NS = 1e-9
VLINE = 1.77
PERIOD = 2.5 * NS
EDGE = 40 * PS


def levels(time_s, changes, start):
    """A wave from start (0 or 1) that moves to each (time, level) over EDGE."""
    points_t, points_v = [0.0], [start * VLINE]
    for moment, level in sorted(changes):
        points_t += [moment - EDGE / 2, moment + EDGE / 2]
        points_v += [points_v[-1], level * VLINE]
    return np.interp(time_s, points_t, points_v)


# Codes with distinct delays, so that a code read from the wrong period shows.
CODES = [(0, 0), (0, 1), (1, 1), (1, 63), (2, 63)]
RISE = {(0, 0): 300, (0, 1): 303, (1, 1): 370, (1, 63): 520, (2, 63): 590}
FALL = {(0, 0): 340, (0, 1): 344, (1, 1): 405, (1, 63): 560, (2, 63): 640}


def synthetic(codes=CODES, rise=RISE, fall=FALL, load_late=0.0, tap_step=70 * PS, skip_rise=None, hold=1,
              fresh_ps=0.0):
    """Saved columns of a run in which each period's rising output edge loads that period's code;
    a falling edge in the period that changed the code comes fresh_ps sooner."""
    per_period = segtable.period_codes(codes, hold)
    edges = segtable.reference_edges(len(per_period), PERIOD)
    stop = edges[-1] + 0.9 * PERIOD
    time_s = np.arange(0, stop, 2 * PS)
    in_rise = edges + 60 * PS
    in_fall = edges + PERIOD / 2 + 60 * PS
    held = [per_period[0]] + per_period[:-1]
    out_rise = [t + rise[code] * PS for t, code in zip(in_rise, held)]
    out_fall = [t + (fall[code] - (fresh_ps if code != before else 0.0)) * PS
                for t, code, before in zip(in_fall, per_period, held)]
    if skip_rise is not None:
        del out_rise[skip_rise]
    changes_in = [(t, 1) for t in in_rise] + [(t, 0) for t in in_fall]
    changes_out = [(t, 1) for t in out_rise] + [(t, 0) for t in out_fall if t < stop]
    vin = levels(time_s, changes_in, 0)
    vout = levels(time_s, changes_out, 0)
    bits = []
    for k in range(len(segtable.BITS)):
        history = [(t + 80 * PS + load_late, segtable.code_bits(*code)[k])
                   for t, code in zip(out_rise, per_period)]
        bits.append(levels(time_s, history, segtable.code_bits(*per_period[0])[k]))
    taps = [levels(time_s, [(t + c * tap_step, 1) for t in in_rise] + [(t + c * tap_step, 0) for t in in_fall], 0)
            for c in range(1, segtable.COARSE_TOP + 1)]
    supply = -1.5e-3 * np.ones_like(time_s)
    columns = [vin, vout, VLINE * np.ones_like(time_s), supply] + bits + taps
    return time_s, columns


def write(path, time_s, columns):
    np.savetxt(path, np.column_stack([c for column in columns for c in (time_s, column)]))


def run_file(folder, **options):
    path = Path(folder) / "waves.txt"
    time_s, columns = synthetic(**options)
    write(path, time_s, columns)
    return path


# pairing

def test_pair_edges_known():
    inputs = np.array([1.0, 3.5, 6.0]) * NS
    outputs = inputs + np.array([0.3, 1.2, 2.4]) * NS
    assert np.allclose(segtable.pair_edges(inputs, outputs, PERIOD), [0.3e-9, 1.2e-9, 2.4e-9])


def test_pair_edges_extra_missing_or_early_fails():
    inputs = np.array([1.0, 3.5, 6.0]) * NS
    outputs = inputs + 0.3 * NS
    expect_failure(lambda: segtable.pair_edges(inputs, np.append(outputs, 2.0 * NS), PERIOD))
    expect_failure(lambda: segtable.pair_edges(inputs, outputs[[0, 2]], PERIOD))
    expect_failure(lambda: segtable.pair_edges(inputs, np.append(outputs, 0.5 * NS), PERIOD))
    expect_failure(lambda: segtable.pair_edges(np.array([]), outputs, PERIOD))


def test_period_edges_one_each():
    edges = np.array([0.5, 3.0]) * NS
    found = segtable.period_edges(np.array([0.56, 1.81, 3.06]) * NS, edges, PERIOD, 0.0)
    assert np.allclose(found, [0.56e-9, 3.06e-9])
    expect_failure(lambda: segtable.period_edges(np.array([0.56, 0.9, 3.06]) * NS, edges, PERIOD, 0.0))
    expect_failure(lambda: segtable.period_edges(np.array([0.56]) * NS, edges, PERIOD, 0.0))


# codes

def test_code_bits_and_decode():
    assert segtable.decode(segtable.code_bits(7, 45)) == (7, 45)
    assert segtable.code_bits(3, 5) == [1, 1, 1] + [0] * 4 + [1, 0, 1, 0, 0, 0]
    broken = segtable.code_bits(3, 5)
    broken[5] = 1
    assert segtable.decode(broken) == (None, 5)
    expect_failure(lambda: segtable.code_bits(8, 0))
    expect_failure(lambda: segtable.code_bits(-1, 0))
    expect_failure(lambda: segtable.code_bits(0, 64))


def test_sequences():
    segtable.check_sequence([(0, 0), (0, 63), (1, 0), (0, 31), (1, 32)])
    expect_failure(lambda: segtable.check_sequence([(0, 63), (2, 0)]))
    expect_failure(lambda: segtable.check_sequence([]))
    assert segtable.fine_sweep(7, 63, 61) == [(7, 63), (7, 62), (7, 61)]
    assert segtable.band_ends(1, 3) == [(1, 0), (1, 63), (2, 63), (2, 0), (3, 0), (3, 63)]
    assert [len(p) for p in segtable.split(list(range(10)), 3)] == [3, 4, 3]
    expect_failure(lambda: segtable.split([1], 2))


def test_check_codes():
    time_s = np.linspace(0, 1 * NS, 101)
    code = (4, 9)
    waves = [np.full_like(time_s, VLINE * bit) for bit in segtable.code_bits(*code)]
    segtable.check_codes(time_s, waves, VLINE, [0.5 * NS], [code])
    expect_failure(lambda: segtable.check_codes(time_s, waves, VLINE, [0.5 * NS], [(5, 9)]))
    expect_failure(lambda: segtable.check_codes(time_s, waves, VLINE, [0.5 * NS], [(4, 8)]))
    expect_failure(lambda: segtable.check_codes(time_s, waves[:-1], VLINE, [0.5 * NS], [code]))
    expect_failure(lambda: segtable.check_codes(time_s, waves, VLINE, [2 * NS], [code]))
    halfway = list(waves)
    halfway[12] = np.full_like(time_s, 0.5 * VLINE)
    expect_failure(lambda: segtable.check_codes(time_s, halfway, VLINE, [0.5 * NS], [code]))


# whole run files

def test_measure_waves_pairs_each_code():
    with tempfile.TemporaryDirectory() as folder:
        found = segtable.measure_waves(run_file(folder), CODES, PERIOD)
    assert found["codes"] == CODES
    # rising delay from the period after the load, falling from the load's own period
    assert np.allclose(np.array(found["rise"]) / PS, [RISE[c] for c in CODES], atol=0.5), found["rise"]
    assert np.allclose(np.array(found["fall"]) / PS, [FALL[c] for c in CODES], atol=0.5), found["fall"]
    assert abs(found["vline"] - VLINE) < 1e-9
    assert abs(found["load"] - 1.5e-3) < 1e-9
    assert abs(found["repeat"]) < 0.5 * PS
    assert found["margin"] > 0


def test_measure_waves_held_codes_read_the_last_period():
    # a falling edge 3 ps early in the period that loads a new code: held one period, the fall
    # reads 3 ps short at every changed code; held two, it reads the steady value, and the rise
    # is the same either way
    with tempfile.TemporaryDirectory() as folder:
        once = segtable.measure_waves(run_file(folder, fresh_ps=3.0), CODES, PERIOD)
        twice = segtable.measure_waves(run_file(folder, fresh_ps=3.0, hold=2), CODES, PERIOD, hold=2)
        # a file of one-period codes read as held two periods lacks edges, and the reverse reads
        # the wrong codes
        expect_failure(lambda: segtable.measure_waves(run_file(folder), CODES, PERIOD, hold=2))
        expect_failure(lambda: segtable.measure_waves(run_file(folder, hold=2), CODES, PERIOD))
    steady = [FALL[c] for c in CODES]
    # the first code follows its own warm-up, so only the later ones changed
    assert np.allclose(np.array(once["fall"]) / PS, [steady[0]] + [f - 3.0 for f in steady[1:]], atol=0.5)
    assert np.allclose(np.array(twice["fall"]) / PS, steady, atol=0.5), twice["fall"]
    assert np.allclose(np.array(twice["rise"]) / PS, [RISE[c] for c in CODES], atol=0.5)
    assert np.allclose(np.array(once["rise"]) / PS, [RISE[c] for c in CODES], atol=0.5)
    assert len(twice["rise_vline"]) == len(twice["fall_vline"]) == len(CODES)
    expect_failure(lambda: segtable.period_codes(CODES, 0))
    assert segtable.period_codes([(0, 1), (0, 2)], 2) == [(0, 1)] * segtable.WARMUP + [(0, 1), (0, 1), (0, 2), (0, 2), (0, 2)]


def test_measure_waves_late_code_fails():
    # the code reaches the register after the falling edge has passed its tap
    with tempfile.TemporaryDirectory() as folder:
        path = run_file(folder, load_late=1.0 * NS)
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))


def test_measure_waves_wrong_code_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = run_file(folder)
        wrong = list(CODES)
        wrong[2] = (1, 2)
        expect_failure(lambda: segtable.measure_waves(path, wrong, PERIOD))


def test_measure_waves_missing_edge_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = run_file(folder, skip_rise=4)
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))


def test_measure_waves_file_failures():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "waves.txt"
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))
        time_s, columns = synthetic()
        write(path, time_s, columns[:-1])
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))
        write(path, time_s, columns)
        text = path.read_text().splitlines()
        text[300] = text[300].replace("e", "q", 1)
        path.write_text("\n".join(text) + "\n")
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))
        short = time_s < 8 * NS
        write(path, time_s[short], [c[short] for c in columns])
        expect_failure(lambda: segtable.measure_waves(path, CODES, PERIOD))


def test_merge_repeats():
    first = dict(codes=[(0, 0), (0, 1)], rise=[300 * PS, 303 * PS], fall=[340 * PS, 344 * PS])
    second = dict(codes=[(0, 1), (1, 1)], rise=[303.3 * PS, 370 * PS], fall=[344 * PS, 405 * PS])
    table = segtable.merge([first, second])
    assert abs(table[(1, 1)][0] - 370 * PS) < 1e-16 and abs(table[(0, 0)][1] - 340 * PS) < 1e-16
    second["rise"][0] = 304 * PS
    expect_failure(lambda: segtable.merge([first, second]))


def test_period_covers_the_slowest_code():
    ss = dict(process="ss")
    # 0.42 + 7 x 0.125 + 0.21 ns with 0.4 ns clear doubles to 3.81 ns, rounded up to 3.9
    assert abs(segtable.period_s(ss, [(0, 0), (7, 63)]) - 3.9 * NS) < 1e-15
    assert abs(segtable.period_s(ss, [(7, 63), (0, 0)]) - 3.9 * NS) < 1e-15
    # short codes keep the process's own period
    assert abs(segtable.period_s(ss, [(0, 0), (1, 63)]) - 3.0 * NS) < 1e-15
    assert abs(segtable.period_s(ss) - 3.0 * NS) < 1e-15
    # 0.33 + 0.70 + 0.19 + 0.4 ns doubles to 3.24 ns
    assert abs(segtable.period_s(dict(process="tt"), [(7, 63)]) - 3.3 * NS) < 1e-15


def test_measure_waves_late_rising_edge_fails():
    # (2, 63) leaves 150 ps between its rising output edge and the falling input edge
    slow = dict(RISE)
    slow[(2, 63)] = 1100
    with tempfile.TemporaryDirectory() as folder:
        found = segtable.measure_waves(run_file(folder), CODES, PERIOD)
        assert np.allclose(found["rise_vline"], VLINE) and len(found["fall_vline"]) == len(CODES)
        assert abs(found["clearance"] - (1250 - 590) * PS) < 5 * PS
        expect_failure(lambda: segtable.measure_waves(run_file(folder, rise=slow), CODES, PERIOD))


def test_merge_scales_to_the_mean_vline():
    # one run 0.5 mV above and one 0.5 mV below their mean, each with a code 0.2 mV off its own
    high = dict(codes=[(7, 0), (7, 1)], rise=[1500 * PS, 1503 * PS], fall=[1480 * PS, 1483 * PS],
                vline=1.6725, rise_vline=[1.6725, 1.6727], fall_vline=[1.6725, 1.6725])
    low = dict(codes=[(7, 2), (7, 3)], rise=[1506 * PS, 1509 * PS], fall=[1486 * PS, 1489 * PS],
               vline=1.6715, rise_vline=[1.6715, 1.6713], fall_vline=[1.6715, 1.6715])
    for runs in ([high, low], [low, high]):
        table = segtable.merge(runs, 1.2)
        # 1.2 per volt: 0.7 mV above the mean lengthens 1503 ps by 1.26 ps, 0.7 mV below
        # shortens 1509 ps by 1.27 ps
        assert abs(table[(7, 1)][0] - 1503 * PS * (1 + 1.2 * 0.7e-3)) < 1e-16
        assert abs(table[(7, 3)][0] - 1509 * PS * (1 - 1.2 * 0.7e-3)) < 1e-16
        assert abs(table[(7, 0)][1] - 1480 * PS * (1 + 1.2 * 0.5e-3)) < 1e-16
    assert segtable.merge([high, low])[(7, 1)][0] == 1503 * PS
    expect_failure(lambda: segtable.merge([high, dict(low, rise_vline=[1.6715])], 1.2))


def test_run_cost():
    log = ("Total analysis time (seconds) = 71.3\n\nTransient iterations = 10827\n\n"
           "Transient timepoints = 2759\n")
    cost = segtable.run_cost(log)
    assert cost == dict(analysis_s=71.3, points=2759, iterations=10827)
    expect_failure(lambda: segtable.run_cost(log.replace("timepoints", "points")))


def test_deck_codes_and_sink():
    settings = dict(name="tt", process="tt", vdd=1.8, temp=25, res="nom", cap="nom",
                    rescap="res_typical__cap_typical")
    with tempfile.TemporaryDirectory() as folder:
        deck = segtable.build_deck(settings, folder, [(0, 0), (1, 5)], 1.8, PERIOD)
    lines = deck.splitlines()
    # th1 rises for the second code: before the reference edge of period WARMUP + 1
    th1 = next(text for text in lines if text.startswith("Vdth1 "))
    change = segtable.LAUNCH_NS + (segtable.WARMUP + 1) * 2.5 - segtable.DATA_LEAD_NS
    assert f"{change:.4f}n 0 {change + segtable.DATA_EDGE_NS:.4f}n 1.8" in th1, th1
    f0 = next(text for text in lines if text.startswith("Vdf0 "))
    assert f"{change + segtable.DATA_EDGE_NS:.4f}n 1.8" in f0
    assert next(text for text in lines if text.startswith("Vdf1 ")).endswith("pwl(0.0000n 0)")
    # the sink starts at the whole loop's load and steps down by the deck's own draw
    sink = next(text for text in lines if text.startswith("Isink "))
    load = segtable.loop_load_a(settings)
    assert f"pwl(0 {load:.5g} " in sink, sink
    assert f"{load - segtable.DECK_CHARGE_C / PERIOD:.5g})" in sink, sink
    assert "set num_threads=1" in lines
    clamps = [text for text in lines if text.startswith("Breg")]
    assert len(clamps) == 13 and all("-1.8000)" in text for text in clamps)


def names(lines):
    return {text.split()[0]: text for text in lines if text.strip() and not text.startswith("*")}


def test_tap_loads():
    load = names(segtable.tap_load("in", "in", register=True, sense=True))
    # the spine's repeater drives its wire, the next repeater and the lane
    assert load["Xrep_in"].split()[1:4] == ["in", "rep_in", "lane_in"]
    assert load["Rrep_in"].split()[1:] == ["rep_in", "repmid_in", "11.75"]
    assert load["Xnext_in"].split()[1] == "repend_in"
    assert load["Clane_in"].endswith("20f") and load["Cwire_in"].split()[1:] == ["in", "vss", "10f"]
    assert load["Xdgate_in"].split()[1] == "in"
    # the detector's clock copies the tap, so that it fires as the tap crosses mid-supply
    assert load["Eck_in"].split()[1:] == ["ck_in", "vss", "in", "vss", "1"]
    assert load["Xpd_in"].split()[1:4] == ["ck_in", "in", "vref"]
    assert not any(name.startswith(("Xdpair", "Xdmux")) for name in load)

    load = names(segtable.tap_load("out", "out", segment=True))
    assert not any(name.startswith(("Xpd", "Eck", "Xdgate")) for name in load)
    assert load["Xdmux_out"].split()[1:17] == ["out"] + ["vss"] * 14 + ["dmux_out"]
    assert load["Cdpair_out"].split()[1:] == ["dpair_out", "vss", "2f"]
    assert load["Cdwire_out"].endswith("4.1f")

    last = names(segtable.tap_load("tap4", "t4", segment=True, last=True, sense=True))
    assert "Xnext_t4" not in last and "Rrep_t4" not in last
    assert last["Crep_t4"].split()[1:] == ["rep_t4", "vss", "8f"]
    assert "Xpd_t4" in last


def test_deck_detector_on_the_input_alone():
    settings = dict(name="tt", process="tt", vdd=1.8, temp=25, res="nom", cap="nom",
                    rescap="res_typical__cap_typical")
    with tempfile.TemporaryDirectory() as folder:
        deck = segtable.build_deck(settings, folder, [(0, 0), (0, 1)], 1.8, PERIOD)
    elements = names(deck.splitlines())
    assert [name for name in elements if name.startswith("Xpd")] == ["Xpd_in"]
    assert "Xdgate_in" in elements and "Xdpair_out" in elements and "Xnext_out" in elements


def test_deck_with_the_segment_before():
    settings = dict(name="tt", process="tt", vdd=1.8, temp=25, res="nom", cap="nom",
                    rescap="res_typical__cap_typical")
    with tempfile.TemporaryDirectory() as folder:
        deck = segtable.build_deck(settings, folder, segtable.chain_codes(), 1.8, PERIOD, hold=2, pre=True)
    elements = names(deck.splitlines())
    # the reference drives the segment before, as the 0 deg tap; it drives the measured one
    assert elements["Xdrive"].split()[1:3] == ["drv", "pre"]
    words = elements["Xpre"].split()
    assert words[1:3] == ["pre", "in"] and words[3:10] == ["vss"] * 7
    assert words[10:16] == [f"df{b}" for b in range(6)] and words[16:21] == ["vdd", "vdd", "vdd", "vline", "vss"]
    assert words[21] == "segment"
    # the detector and the register dummy sit on the segment before's input, the middle tap's load on in
    assert sorted(name for name in elements if name.startswith("Xpd")) == ["Xpd_pre"]
    assert "Xdgate_pre" in elements and "Xdgate_in" not in elements and "Xnext_in" in elements
    # both registers start at the first code, the one before at coarse 0
    assert "xpre.xreg.xb_f0.sb" in deck and "xseg.xreg.xb_th1.sb" in deck
    plain = None
    with tempfile.TemporaryDirectory() as folder:
        plain = segtable.build_deck(settings, folder, segtable.chain_codes(), 1.8, PERIOD, hold=2)
    assert "Xpre" not in plain and "xpre." not in plain


def chain_runs(extra_rise, extra_fall, vline=1.77):
    codes = segtable.chain_codes()
    rise = [400 * PS + f * 3 * PS + extra_rise(f) for _, f in codes]
    fall = [450 * PS + f * 2 * PS + extra_fall for _, f in codes]
    return dict(codes=codes, rise=rise, fall=fall, vline=vline, rise_vline=[vline] * 3, fall_vline=[vline] * 3)


def test_chain_excess_known_answer():
    table = {(c, f): (400 * PS + f * 3 * PS + c * 70 * PS, 450 * PS + f * 2 * PS) for c in range(8) for f in range(64)}
    runs = [dict(vline=1.77)]
    chained = chain_runs(lambda f: (4 + 4 * f / 63) * PS, 2 * PS)
    excess = segtable.chain_excess(table, chained, runs, 1.1)
    assert abs(excess[0][0] - 4 * PS) < 1e-15 and abs(excess[63][0] - 8 * PS) < 1e-15
    assert all(abs(fall - 2 * PS) < 1e-15 for _, fall in excess.values())
    built = segtable.with_chain(table, excess)
    # three quarters of the excess, at each entry's own fine code, whatever the coarse code
    for c, f in ((0, 0), (5, 16), (7, 63)):
        want = table[(c, f)][0] + 0.75 * (4 + 4 * f / 63) * PS
        assert abs(built[(c, f)][0] - want) < 1e-15, (c, f)
        assert abs(built[(c, f)][1] - table[(c, f)][1] - 1.5 * PS) < 1e-15
    # a chained run 1 mV under the tables' vline is scaled up to it first
    low = chain_runs(lambda f: 4 * PS, 2 * PS, vline=1.769)
    excess = segtable.chain_excess(table, low, runs, 1.1)
    assert abs(excess[0][0] - (404 * PS * (1 - 1.1e-3) - 400 * PS)) < 1e-15


def test_chain_excess_missing_codes_fail():
    table = {(0, f): (400 * PS, 450 * PS) for f in range(64)}
    chained = chain_runs(lambda f: 4 * PS, 2 * PS)
    short = dict(chained, codes=chained["codes"][:2], rise=chained["rise"][:2], fall=chained["fall"][:2],
                 rise_vline=chained["rise_vline"][:2], fall_vline=chained["fall_vline"][:2])
    expect_failure(lambda: segtable.chain_excess(table, short, [dict(vline=1.77)], 1.1))
    del table[(0, 63)]
    expect_failure(lambda: segtable.chain_excess(table, chained, [dict(vline=1.77)], 1.1))


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
