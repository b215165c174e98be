"""Tests of the co-simulation deck lines: port order, buffers and kit cells."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cosim"))
import buffers  # noqa: E402
import yqsbench  # noqa: E402

KIT_SAMPLE = """* sample
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_output_order():
    # coarse_01, coarse_23, fine_all, offset_code and status, each MSB first
    nodes = buffers.output_nodes()
    assert len(nodes) == 14 + 14 + 24 + 5 + 4
    assert nodes[0] == "th0_7" and nodes[6] == "th0_1" and nodes[7] == "th1_7" and nodes[27] == "th3_1"
    assert nodes[28] == "f0_5" and nodes[33] == "f0_0" and nodes[51] == "f3_0"
    assert nodes[52:57] == ["o4", "o3", "o2", "o1", "o0"]
    assert nodes[-4:] == ["cal_en", "locked", "preset_done", "preset_ok"]
    assert len(buffers.code_nodes()) == 57 and "cal_en" not in buffers.code_nodes()
    assert buffers.driving_nodes() == buffers.code_nodes() + ["cal_en"]


def test_lines_buffer_only_listed_nodes():
    text = buffers.cosim_lines(buffered=["f0_0", "th2_5"], vdd=1.71)
    assert text.count(buffers.BUFFER) == 2
    assert "xbuf_f0_0 f0_0_dac vss vss vdd vdd f0_0 sky130_fd_sc_hd__buf_2" in text
    assert "in_low=0.855 in_high=0.855" in text and "out_high=1.71" in text
    assert "[clk_logic rst_n decision decision0 ref_ok]" in text
    assert "+ [th0_7_d th0_6_d" in text and "f3_0_d o4_d o3_d o2_d o1_d o0_d cal_en_d locked_d" in text
    full = buffers.cosim_lines()
    assert full.count(buffers.BUFFER) == 58
    assert "xbuf_o4 o4_dac vss vss vdd vdd o4 sky130_fd_sc_hd__buf_2" in full
    # cal_en reaches the calibration load through a kit buffer; the status flags stop at the bridge
    assert "xbuf_cal_en cal_en_dac vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2" in full
    assert "xbuf_locked " not in full and "locked_dac" in full


def test_unknown_buffer_fails():
    # a fifth segment, and an eighth thermometer bit
    for name in ("th4_1", "th0_8"):
        try:
            buffers.cosim_lines(buffered=[name])
        except yqsbench.BenchError:
            continue
        raise AssertionError(f"{name} accepted")


def test_kit_cells_copied_and_missing_fails():
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "kit.spice"
        source.write_text(KIT_SAMPLE)
        text = buffers.kit_cells(folder, source=source).read_text()
        assert text.startswith(".subckt sky130_fd_sc_hd__buf_2") and text.rstrip().endswith(".ends")
        assert "inv_1" not in text
        try:
            buffers.kit_cells(folder, ["sky130_fd_sc_hd__buf_16"], source=source)
        except yqsbench.BenchError:
            return
        raise AssertionError("missing cell accepted")


if __name__ == "__main__":
    from testrun import run_tests
    sys.exit(run_tests(globals()))
