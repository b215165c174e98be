"""Tests of the shared bench plumbing: figure parsing and corner headers."""

import math
import os
import sys
import tempfile
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import yqsbench  # noqa: E402


def expect_error(function, *args):
    try:
        function(*args)
    except yqsbench.BenchError:
        return
    raise AssertionError(f"{function.__name__}{args} did not fail")


def test_figures_known_values():
    text = "noise\nmin_delay_ns = 1.52\n  band_overlap_pct = -3.5e1  \nother = 2\n"
    found = yqsbench.figures(text, ["min_delay_ns", "band_overlap_pct"])
    assert found == {"min_delay_ns": 1.52, "band_overlap_pct": -35.0}


def test_figures_missing_fails():
    expect_error(yqsbench.figures, "min_delay_ns = 1.5\n", ["min_delay_ns", "max_delay_ns"])


def test_figures_garbled_fails():
    expect_error(yqsbench.figures, "min_delay_ns = 1.5.2\n", ["min_delay_ns"])
    expect_error(yqsbench.figures, "", ["min_delay_ns"])


def test_header_corners_differ():
    with tempfile.TemporaryDirectory() as folder:
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            slow = yqsbench.header(folder, yqsbench.corner("ss")).read_text()
            assert "parameters_fet_ss" in slow and ".temp 125" in slow and "vdd=1.71" in slow
            assert "res_high__cap_high" in slow
            fast = yqsbench.header(folder, yqsbench.corner("ff")).read_text()
            assert "parameters_fet_ff" in fast and ".temp -40" in fast and "res_low__cap_low" in fast
        finally:
            os.environ.update(saved)
    expect_error(yqsbench.corner, "nokit")


def test_start_clamp_holds_then_lets_go():
    # 1 V through 10 kohm into 100 pF, clamped at 0.3 V: the operating point sits where
    # the 10 mS clamp and the 0.1 mS resistor balance, 0.3069 V (a reversed clamp gives
    # 0.2929 V, a doubled one 0.3035 V); then the node relaxes with tau = 1 us toward 1 V
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "clamp.sp"
        clamp = yqsbench.start_clamps([("n", 0.3)])
        assert len(clamp) == 1 and clamp[0].startswith("Bstart0 n 0 ")
        deck.write_text("\n".join([
            "* clamp", "V1 a 0 1", "R1 a n 10k", "C1 n 0 100p", *clamp,
            ".control", "op", "print v(n)", "tran 10n 1u", "print v(n)[length(v(n))-1]",
            "quit", ".endc", ".end", ""]))
        log = yqsbench.run_ngspice(deck, folder)
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("v(n)") and "=" in line]
    assert len(values) == 2, log
    held, later = values
    balance = (1e-4 + 0.01 * 0.3) / (1e-4 + 0.01)
    assert abs(held - balance) < 1e-3
    assert abs(later - (1 - (1 - balance) * math.exp(-1))) < 5e-3


def test_start_clamp_holds_until_its_time():
    # the same node held at 0.3 V until 0.5 us: still there at 0.45 us, and 1 us after the
    # release it has relaxed by 1 - 1/e of the way to 1 V
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "clamp.sp"
        clamp = yqsbench.start_clamps([("n", 0.3)], tag="div", hold_s=0.5e-6)
        assert clamp[0].startswith("Bdiv0 n 0 ")
        deck.write_text("\n".join([
            "* clamp held", "V1 a 0 1", "R1 a n 10k", "C1 n 0 100p", *clamp,
            ".control", "tran 5n 1.5u", "meas tran held find v(n) at=0.45u",
            "meas tran later find v(n) at=1.5u", "quit", ".endc", ".end", ""]))
        log = yqsbench.run_ngspice(deck, folder)
    found = yqsbench.figures(log, ["held", "later"])
    balance = (1e-4 + 0.01 * 0.3) / (1e-4 + 0.01)
    assert abs(found["held"] - balance) < 1e-3
    assert abs(found["later"] - (1 - (1 - balance) * math.exp(-1))) < 5e-3


def slot_order(ranks, stale=False):
    """Order in which waiters of the given ranks, queued in turn, get a single slot."""
    with tempfile.TemporaryDirectory() as folder:
        saved = {k: os.environ.get(k) for k in ("YQS_SLOT_DIR", "YQS_NGSPICE_SLOTS")}
        os.environ.update(YQS_SLOT_DIR=folder, YQS_NGSPICE_SLOTS="1")
        try:
            if stale:
                (Path(folder) / "queue").mkdir()
                (Path(folder) / "queue" / "0-00000000000000000001-999999999-1").touch()
            order, lock = [], threading.Lock()

            def wait(label, rank):
                with yqsbench.ngspice_slot(rank):
                    with lock:
                        order.append(label)

            with yqsbench.ngspice_slot(1):
                threads = []
                for label, rank in enumerate(ranks):
                    thread = threading.Thread(target=wait, args=(label, rank))
                    thread.start()
                    threads.append(thread)
                    time.sleep(0.2)
            for thread in threads:
                thread.join(timeout=30)
                assert not thread.is_alive(), "a waiter never got the slot"
            return order
        finally:
            for key, value in saved.items():
                if value is None:
                    os.environ.pop(key, None)
                else:
                    os.environ[key] = value


def test_slot_priority_then_arrival():
    assert slot_order([1, 0, 1, 0]) == [1, 3, 0, 2]
    assert slot_order([0, 1, 0, 1]) == [0, 2, 1, 3]


def test_slot_dead_waiter_skipped():
    assert slot_order([1], stale=True) == [0]


def test_heavy_runs_limited_beside_others():
    """Three slots and one heavy token: the second heavy run waits, a plain run does not."""
    with tempfile.TemporaryDirectory() as folder:
        keys = ("YQS_SLOT_DIR", "YQS_NGSPICE_SLOTS", "YQS_HEAVY_SLOTS")
        saved = {k: os.environ.get(k) for k in keys}
        os.environ.update(YQS_SLOT_DIR=folder, YQS_NGSPICE_SLOTS="3", YQS_HEAVY_SLOTS="1")
        got, lock = [], threading.Lock()
        try:
            def run(label, heavy):
                with yqsbench.ngspice_slot(heavy=heavy):
                    with lock:
                        got.append(label)
                    time.sleep(0.8)

            with yqsbench.ngspice_slot(heavy=True):
                threads = [threading.Thread(target=run, args=("heavy", True)),
                           threading.Thread(target=run, args=("plain", False))]
                for thread in threads:
                    thread.start()
                    time.sleep(0.3)
                time.sleep(0.5)
                assert got == ["plain"], got
            for thread in threads:
                thread.join(timeout=10)
            assert got == ["plain", "heavy"], got
            assert yqsbench.heavy_slots(8) >= 1
        finally:
            for key, value in saved.items():
                if value is None:
                    os.environ.pop(key, None)
                else:
                    os.environ[key] = value


FLAT_SEGMENT = """* drawn segment
.subckt segment in out vline vss
X0 xreg_xb_th1_mb xreg_xb_th1_m xreg_xb_th1_mbx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 xreg_xb_th1_sb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def with_netlist(text, action):
    """Run action with SIGNOFF_NETLIST set to a file holding text (unset for None)."""
    saved = os.environ.pop("SIGNOFF_NETLIST", None)
    with tempfile.TemporaryDirectory() as folder:
        try:
            if text is not None:
                path = Path(folder) / "given.spice"
                path.write_text(text)
                os.environ["SIGNOFF_NETLIST"] = str(path)
            return action(folder)
        finally:
            os.environ.pop("SIGNOFF_NETLIST", None)
            if saved is not None:
                os.environ["SIGNOFF_NETLIST"] = saved


def test_segment_net_schematic_and_drawn():
    assert with_netlist(None, lambda _: yqsbench.segment_net("xseg", "xreg.xb_th1.sb")) == "xseg.xreg.xb_th1.sb"
    drawn = with_netlist(FLAT_SEGMENT, lambda _: yqsbench.segment_net("xtop.xseg2", "xreg.xb_th1.sb"))
    assert drawn == "xtop.xseg2.xreg_xb_th1_sb", drawn
    # a hierarchical schematic that also gives the children is not drawn
    hierarchical = FLAT_SEGMENT + ".subckt seg_register clk\n.ends\n"
    assert with_netlist(hierarchical, lambda _: yqsbench.segment_net("xseg", "xreg.xb_th1.sb")) == "xseg.xreg.xb_th1.sb"


def test_segment_net_missing_fails():
    def missing(_):
        yqsbench.segment_net("xseg", "xreg.xb_th2.sb")
    expect_error(lambda: with_netlist(FLAT_SEGMENT, missing))
    expect_error(lambda: with_netlist(FLAT_SEGMENT.replace("xb_th1_sb", "xb_th1_sbx"),
                                        lambda _: yqsbench.segment_net("xseg", "xreg.xb_th1.sb")))


def test_netlist_adds_missing_leaves_and_parents_skip_given():
    def build(folder):
        return yqsbench.netlist(folder).read_text(), yqsbench.parents()
    text, parents = with_netlist(FLAT_SEGMENT, build)
    have = yqsbench.defined(text)
    assert set(yqsbench.LEAVES) <= have and "segment" in have
    assert text.lower().count(".subckt segment ") == 1
    assert "segment.spice" not in parents and "spine.spice" in parents
    text, parents = with_netlist(None, build)
    assert "segment.spice" in parents and "segment" not in yqsbench.defined(text)


def test_netlist_missing_file_fails():
    saved = os.environ.get("SIGNOFF_NETLIST")
    os.environ["SIGNOFF_NETLIST"] = "/nonexistent/given.spice"
    try:
        with tempfile.TemporaryDirectory() as folder:
            expect_error(lambda: yqsbench.netlist(folder))
    finally:
        if saved is None:
            os.environ.pop("SIGNOFF_NETLIST")
        else:
            os.environ["SIGNOFF_NETLIST"] = saved



def cached_run(folder, cache, name, value, include_value, waves="waves.txt"):
    """An RC deck that includes a file holding R1, run through the run cache; its log and the
    last value it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "part.spice").write_text(f"* part\nR1 a n {include_value}\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}", f".include {folder / 'part.spice'}", f"V1 a 0 {value}", "C1 n 0 1p",
        ".control", "tran 10p 10n uic", f"wrdata {waves} v(n)", "quit", ".endc", ".end", ""]))
    saved = os.environ.get("YQS_RUN_CACHE")
    os.environ["YQS_RUN_CACHE"] = str(cache)
    try:
        log = yqsbench.run_ngspice(deck, folder, cached=True)
    finally:
        if saved is None:
            os.environ.pop("YQS_RUN_CACHE")
        else:
            os.environ["YQS_RUN_CACHE"] = saved
    last = (folder / waves).read_text().split()[-1]
    return log, float(last)


def test_run_cache_hits_identical_runs_only():
    # from 0 V, 1 V into 1 kohm and 1 pF settles to 1 V in 10 ns, 2 V to 2 V, and through 1 Mohm
    # reaches only 10 mV
    with tempfile.TemporaryDirectory() as root:
        root, cache = Path(root), Path(root) / "cache"
        log, last = cached_run(root / "first", cache, "rc", 1.0, "1k")
        assert yqsbench.CACHE_NOTE not in log and abs(last - 1.0) < 1e-3
        # same deck text and included text in another folder, another title and output name
        log, last = cached_run(root / "second", cache, "rc_again", 1.0, "1k", waves="other.txt")
        assert yqsbench.CACHE_NOTE in log and abs(last - 1.0) < 1e-3
        assert "ngspice-45 done" in log or "done" in log
        # a changed source or a changed included file runs again
        log, last = cached_run(root / "third", cache, "rc", 2.0, "1k")
        assert yqsbench.CACHE_NOTE not in log and abs(last - 2.0) < 1e-3
        log, last = cached_run(root / "fourth", cache, "rc", 1.0, "1meg")
        assert yqsbench.CACHE_NOTE not in log and last < 0.1


def test_run_cache_missing_include_fails():
    with tempfile.TemporaryDirectory() as root:
        deck = Path(root) / "broken.sp"
        deck.write_text("* broken\n.include nowhere.spice\nV1 a 0 1\n.end\n")
        os.environ["YQS_RUN_CACHE"] = str(Path(root) / "cache")
        try:
            expect_error(yqsbench.run_ngspice, deck, root, 60, False, True)
        finally:
            os.environ.pop("YQS_RUN_CACHE")


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
