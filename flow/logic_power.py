"""Logic power at the typical corner: a stimulus replayed into the routed netlist, then OpenSTA."""

import argparse
import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from yqsbench import BenchError  # noqa: E402

RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "yqs_logic" / "base"
FLOW_LOCK = ROOT / "build" / "flow.lock"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v"]
PERIOD_NS = 16.0
SCOPE = "replay/dut"
MINUTES = 30

FIELDS = ("rst_n", "decision", "decision0", "ref_ok", "reg_we", "reg_addr", "reg_wdata")
LIMITS = (1, 1, 1, 1, 1, 15, 65535)
LOCKED_FROM = re.compile(r"^#\s*locked_from\s+(\S+)\s*$")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
PARTS = ("internal", "switching", "leakage", "total")
# smallest share of the netlist's pins that the VCD must annotate
ANNOTATED_SHARE = 0.9


# stimulus

def read_stimulus(path):
    """Cycles as tuples of FIELDS, and the first cycle of the locked window."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"stimulus {path} is missing")
    cycles = []
    locked_from = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            match = LOCKED_FROM.match(text)
            if match:
                if locked_from is not None:
                    raise BenchError(f"{path}:{number}: locked_from given twice")
                try:
                    locked_from = int(match.group(1))
                except ValueError:
                    raise BenchError(f"{path}:{number}: locked_from is not a cycle: {text!r}") from None
            continue
        parts = text.split()
        if len(parts) != len(FIELDS):
            raise BenchError(f"{path}:{number}: {len(parts)} values, not {len(FIELDS)}: {text!r}")
        try:
            values = tuple(int(part) for part in parts)
        except ValueError:
            raise BenchError(f"{path}:{number}: not decimal integers: {text!r}") from None
        for name, value, limit in zip(FIELDS, values, LIMITS):
            if not 0 <= value <= limit:
                raise BenchError(f"{path}:{number}: {name} = {value} outside 0 to {limit}")
        cycles.append(values)
    if not cycles:
        raise BenchError(f"{path}: no cycles")
    if locked_from is None:
        raise BenchError(f"{path}: no '# locked_from N' line")
    if not 0 <= locked_from < len(cycles):
        raise BenchError(f"{path}: locked_from {locked_from} outside the {len(cycles)} cycles")
    return cycles, locked_from


def write_replay(folder, cycles, locked_from):
    """The replay bench and its plain stimulus, one line a cycle."""
    values = folder / "replay_values.txt"
    values.write_text("".join(" ".join(str(v) for v in cycle) + "\n" for cycle in cycles))
    half = PERIOD_NS / 2
    bench = f"""`timescale 1ns / 1ps
module replay;
  logic        clk = 1'b0;
  logic        rst_n, decision, decision0, ref_ok, reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;

  yqs_logic dut (
    .clk(clk), .rst_n(rst_n), .decision(decision), .decision0(decision0), .ref_ok(ref_ok),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(), .coarse_therm(), .fine(), .offset(), .locked(), .cal_en()
  );

  always #{half} clk = ~clk;

  integer file, cycle, count;
  integer r, d, d0, ok, we, addr, wdata;

  // Each cycle's values go in half a period before its rising edge, on the falling edge.
  initial begin
    file = $fopen("{values}", "r");
    if (file == 0) $fatal(1, "cannot open {values}");
    $dumpfile("{folder / 'replay.vcd'}");
    for (cycle = 0; cycle < {len(cycles)}; cycle = cycle + 1) begin
      count = $fscanf(file, "%d %d %d %d %d %d %d\\n", r, d, d0, ok, we, addr, wdata);
      if (count != 7) $fatal(1, "cycle %0d: read %0d values", cycle, count);
      rst_n = r; decision = d; decision0 = d0; ref_ok = ok; reg_we = we;
      reg_addr = addr; reg_wdata = wdata;
      if (cycle == {locked_from}) $dumpvars(2, dut);
      #{PERIOD_NS};
    end
    $fclose(file);
    #0.001 $display("replayed %0d cycles", cycle);
    $finish;
  end
endmodule
"""
    path = folder / "replay.sv"
    path.write_text(bench)
    return path


def run(command, folder, log, what):
    with open(folder / log, "w") as output:
        try:
            status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} did not finish in {MINUTES} minutes; see {folder / log}") from None
        except OSError as error:
            raise BenchError(f"{what} could not start: {error}") from None
    text = (folder / log).read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{what} failed with status {status}; see {folder / log}\n{tail}")
    return text


def replay(folder, netlist, cycles, locked_from):
    bench = write_replay(folder, cycles, locked_from)
    # Gates switch in zero time and flops after one unit, so no glitch is counted.
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "replay", "-o", "replay.vvp",
         *map(str, CELL_MODELS), str(netlist), str(bench)], folder, "iverilog.log", "Icarus compile")
    text = run(["vvp", "-n", "replay.vvp"], folder, "vvp.log", "the replay")
    if f"replayed {len(cycles)} cycles" not in text:
        raise BenchError(f"the replay stopped early; see {folder / 'vvp.log'}")
    vcd = folder / "replay.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"the replay wrote no VCD {vcd}")
    unknown = count_unknown(vcd)
    if unknown:
        raise BenchError(f"{unknown} values in the dumped window are x or z; see {vcd}")
    return vcd


def count_unknown(vcd):
    """x or z values in a VCD's value changes; unknown nets would count as half transitions."""
    unknown = 0
    with open(vcd) as lines:
        for line in lines:
            if line[:1] in "xXzZ" or (line[:1] in "bB" and re.search(r"[xXzZ]", line.split()[0])):
                unknown += 1
    return unknown


# power

def power_script(folder, netlist, sdc, spef, vcd):
    lines = [
        f"read_liberty {LIBERTY}",
        f"read_verilog {netlist}",
        "link_design yqs_logic",
        f"read_sdc {sdc}",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        "set_propagated_clock [all_clocks]",
    ]
    if spef:
        lines.append(f"read_spef {spef}")
    lines += [
        f"read_vcd -scope {SCOPE} {vcd}",
        f"report_activity_annotation > {folder / 'annotation.rpt'}",
        "puts \"pins [llength [get_pins -hierarchical *]]\"",
        f"report_power -digits 6 > {folder / 'power.rpt'}",
        "exit",
    ]
    path = folder / "power.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_power(path):
    """report_power's groups and total, in mW, from its Watts."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"power report {path} is missing")
    text = path.read_text(errors="replace")
    if "(Watts)" not in text:
        raise BenchError(f"{path}: no power table in Watts")
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in GROUPS + ("Total",):
            continue
        # newer OpenSTA adds the row's share of the total as a sixth column
        if len(parts) == 6 and parts[5].endswith("%"):
            parts = parts[:5]
        if len(parts) != 5:
            raise BenchError(f"{path}: unreadable row {line.strip()!r}")
        try:
            watts = [float(part) for part in parts[1:]]
        except ValueError:
            raise BenchError(f"{path}: unreadable row {line.strip()!r}") from None
        if parts[0] in rows:
            raise BenchError(f"{path}: row {parts[0]} given twice")
        rows[parts[0]] = dict(zip(PARTS, (1e3 * w for w in watts)))
    if "Total" not in rows or "Clock" not in rows:
        raise BenchError(f"{path}: no Total or Clock row")
    total = rows["Total"]
    if total["total"] <= 0:
        raise BenchError(f"{path}: total power is not positive")
    if abs(sum(total[p] for p in PARTS[:3]) - total["total"]) > 1e-3 * total["total"]:
        raise BenchError(f"{path}: the total's parts do not add up")
    return rows


def read_annotation(text, pins):
    """Annotated pin count from report_activity_annotation, checked against the netlist's pins."""
    match = re.search(r"^\s*vcd\s+(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("report_activity_annotation gives no vcd count")
    annotated = int(match.group(1))
    if annotated < ANNOTATED_SHARE * pins:
        raise BenchError(f"the VCD annotates {annotated} of {pins} pins")
    return annotated


def logic_power(stimulus, folder=None):
    """Figures of one replay, in mW; the folder keeps the bench, VCD and reports."""
    cycles, locked_from = read_stimulus(stimulus)
    folder = Path(folder).resolve() if folder else ROOT / "build" / "power" / Path(stimulus).stem
    folder.mkdir(parents=True, exist_ok=True)
    # A shared hold on the flow's lock keeps a new flow run from clearing the results meanwhile.
    FLOW_LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(FLOW_LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_SH)
        return replay_and_report(folder, cycles, locked_from)


def replay_and_report(folder, cycles, locked_from):
    netlist, sdc, spef = RESULTS / "6_final.v", RESULTS / "6_final.sdc", RESULTS / "6_final.spef"
    for path in (netlist, sdc, LIBERTY, *CELL_MODELS):
        if not path.is_file():
            raise BenchError(f"{path} is missing; run `make flow` first for the routed logic")
    spef = spef if spef.is_file() else None

    vcd = replay(folder, netlist, cycles, locked_from)
    for stale in ("annotation.rpt", "power.rpt"):
        (folder / stale).unlink(missing_ok=True)
    script = power_script(folder, netlist, sdc, spef, vcd)
    text = run(["sta", "-no_splash", "-exit", str(script)], folder, "sta.log", "OpenSTA")
    problems = [line for line in text.splitlines() if re.match(r"(Error|\[ERROR)", line)
                or re.search(r"Warning.*(vcd period|no vcd transitions|max time is zero)", line)]
    # The netlist leaves out the antenna diodes, so the SPEF's diode pins and their nets are
    # not found; a name missing for any other reason would drop real parasitics.
    unmatched = re.findall(r"^Warning 16(?:48|50): .* (?:net|instance) (\S+) not found", text, re.MULTILINE)
    problems += [f"SPEF name {name} is not in the netlist" for name in unmatched
                 if not name.startswith("ANTENNA_")]
    if problems:
        raise BenchError(f"OpenSTA: {problems[0]}; see {folder / 'sta.log'}")
    pins = re.search(r"^pins (\d+)$", text, re.MULTILINE)
    if not pins:
        raise BenchError(f"OpenSTA gave no pin count; see {folder / 'sta.log'}")
    annotation = folder / "annotation.rpt"
    if not annotation.is_file():
        raise BenchError(f"{annotation} is missing")
    read_annotation(annotation.read_text(), int(pins.group(1)))

    rows = read_power(folder / "power.rpt")
    total = rows["Total"]
    return {
        "logic_mw": total["total"],
        "internal_mw": total["internal"],
        "switching_mw": total["switching"],
        "leakage_mw": total["leakage"],
        "clock_mw": rows["Clock"]["total"],
        "clock_share": rows["Clock"]["total"] / total["total"],
        "cycles": len(cycles) - locked_from,
        "parasitics": (f"SPEF from the routed layout, less {len(unmatched)} antenna-diode entries"
                       if spef else "none: the flow wrote no SPEF, so wires add no load"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", help="stimulus file, one line of inputs a clk cycle")
    parser.add_argument("--folder", help="work folder (default build/power/STIMULUS)")
    args = parser.parse_args()
    try:
        figures = logic_power(args.stimulus, args.folder)
    except BenchError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_mw = {figures['logic_mw']:.4f}")
    print(f"internal_mw = {figures['internal_mw']:.4f}")
    print(f"switching_mw = {figures['switching_mw']:.4f}")
    print(f"leakage_mw = {figures['leakage_mw']:.6f}")
    print(f"clock_mw = {figures['clock_mw']:.4f}")
    print(f"clock_share = {figures['clock_share']:.3f}")
    print(f"locked_cycles = {figures['cycles']}")
    print(f"parasitics: {figures['parasitics']}")
    print("activity: zero-delay gates and unit-delay flops, so glitches are not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
