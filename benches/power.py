#!/usr/bin/env python3
"""Power at 500 MHz in lock: the blocks on transistors, the logic from OpenSTA on its routed netlist."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "cosim"))
import buffers  # noqa: E402
import lockpoint  # noqa: E402
import loop  # noqa: E402
import plumbing  # noqa: E402
import segtable  # noqa: E402
import yqsbench  # noqa: E402
from yqsbench import BenchError  # noqa: E402

ROOT = yqsbench.ROOT
PERIOD_NS = 2.0
LOGIC_CYCLES = 3          # the first is start-up, the last two are averaged
REFERENCE_CYCLES = 8
TMAX_PS = 20.0

# Each instance of the top level by the block it belongs to; its vdd and vline pins get nets of
# their own, so that a probe reads each block's supply current. The spine is probed and left out
# of the total, and a new instance must be placed here before the bench runs. The dummies on the
# 0 and 360 deg taps go with the blocks they stand for.
GROUPS = {
    "line": r"xseg\d|xdgate0|xdpair360|xdmux360",
    "ref_buf": r"xref|xdac|xdacpd|xcal|xcal0|xdpd\w*",
    "detectors": r"xpd|xpd0",
    "divider": r"xdiv",
    "retime": r"xrclk|xrhold|xrwin|xhold|xhold0",
    "bias": r"xbias",
    "spine": r"xspine|xdspine360",
}
SUPPLIES = ("vdd", "vline")
# bias_ref makes vline from vddl, so only its vdd pin is its own supply
OWN_SUPPLIES = {"bias": ("vdd",)}
EXCLUDED = ("spine",)

# budget of each share in mW, and the blocks that it covers
BUDGET_MW = {
    "line and ref_buf": (2.5, ("line", "ref_buf")),
    "detectors": (0.1, ("detectors",)),
    "divider": (0.05, ("divider",)),
    "retime and bias": (0.15, ("retime", "bias")),
    "logic": (0.8, ("logic",)),
}


def group_of(instance):
    for group, pattern in GROUPS.items():
        if re.fullmatch(pattern, instance):
            return group
    raise BenchError(f"top-level instance {instance} belongs to no block of the power bench")


def probed_top(text):
    """yqs_top with each block's supply pins on nets of their own, brought out as ports with vline.
    Returns the subcircuit's text and the added ports."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    header = [k for k, row in enumerate(lines) if re.match(r"\.subckt\s+yqs_top\s", row)]
    if len(header) != 1:
        raise BenchError("no single .subckt yqs_top")
    added = []
    out = []
    for row in lines:
        fields = row.split()
        if not fields or not fields[0].lower().startswith("x") or row.startswith("*"):
            out.append(row)
            continue
        group = group_of(fields[0])
        last = max(k for k, field in enumerate(fields) if "=" not in field)
        for k in range(1, last):
            if fields[k] in OWN_SUPPLIES.get(group, SUPPLIES):
                net = f"{fields[k]}_{group}"
                fields[k] = net
                if net not in added:
                    added.append(net)
        out.append(" ".join(fields))
    head = out[header[0]].split()
    head[1] = "yqs_top_power"
    out[header[0]] = " ".join(head + ["vline"] + added)
    return "\n".join(out) + "\n", added


def power_deck(settings, header, cells, top, added, codes, offset_code):
    vdd = settings["vdd"]
    start_ns = loop.START_NS
    stop_ns = start_ns + LOGIC_CYCLES * REFERENCE_CYCLES * PERIOD_NS
    ports = " ".join(loop.code_ports())
    lanes = " ".join(loop.LANES)
    lane_loads = "\n".join(f"cl_{n} {n} vss {loop.LANE_LOAD_FF:g}f" for n in loop.LANES)
    drives = "\n".join(f"vd_{n} {n}_dac 0 {volts:g}\nxbuf_{n} {n}_dac vss vss vdd vdd {n} {buffers.BUFFER}"
                       for n, volts in loop.code_levels(codes, offset_code, vdd))
    probes = "\n".join(f"vp_{net} {net.split('_')[0]} {net} 0" for net in added)
    clamps = "\n".join(yqsbench.start_clamps(loop.register_levels(codes, vdd), tag="reg"))
    still = segtable.loop_load_a(settings)
    saved = " ".join(["i(vvddl)"] + [f"i(vp_{net})" for net in added] + ["v(vline)", "v(clk_logic)"])
    return f"""yucquadspine power: the whole loop at its lock codes, each block's supply probed
.include {header}
.include {cells}
{yqsbench.parents(["segment", "spine"])}
.include {top}
.include kit_cells.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvss vss 0 0
vrst rst_n 0 {vdd}

* reference through 50 ohm, still until {start_ns:g} ns
vref ref_source 0 pulse(0 {vdd} {start_ns}n {loop.EDGE_PS}p {loop.EDGE_PS}p {PERIOD_NS * 500 - loop.EDGE_PS}p {PERIOD_NS}n)
rref ref_source ref_in 50

* the line's load on vline while the reference is still, so that vline starts settled
istill vline vss pwl(0 {still:.5g} {start_ns:.4f}n {still:.5g} {start_ns + 0.05:.4f}n 0)

xtop ref_in rst_n clk_logic decision decision0 ref_ok win
+ {ports}
+ {" ".join(loop.LOGIC_PORTS)}
+ {lanes}
+ vddl vdd vss vline {" ".join(added)} yqs_top_power
{lane_loads}

* block supplies
{probes}

* logic outputs at the lock codes
{drives}

* code registers and divider at their start levels
{clamps}
{loop.divider_start(loop.DIVIDER_START, vdd)}

.control
set num_threads=1
option trtol=1
save {saved}
tran 10p {stop_ns:.3f}n 0 {TMAX_PS:g}p
wrdata currents.txt {saved}
rusage time traniter tranpoints
quit
.endc
.end
"""


def average_power(time_s, currents, names, vdd, start_s, stop_s):
    """Mean power in mW through each named source between start_s and stop_s. A probe (vp_) passes
    the current from its + node to the block, and a supply (any other) drives it out of its + node."""
    if time_s[0] > start_s or time_s[-1] < stop_s:
        raise BenchError(f"the run spans {time_s[0] * 1e9:.1f} to {time_s[-1] * 1e9:.1f} ns, not "
                         f"{start_s * 1e9:.1f} to {stop_s * 1e9:.1f} ns")
    window = (time_s >= start_s) & (time_s <= stop_s)
    if window.sum() < 100:
        raise BenchError("fewer than 100 points in the averaged window")
    found = {}
    for name, current in zip(names, currents):
        mean = np.trapezoid(current[window], time_s[window]) / np.ptp(time_s[window])
        found[name] = (1 if name.startswith("vp_") else -1) * vdd * mean * 1e3
    return found


def block_power(by_source, added):
    """mW by block from the probes' mW (vdd and vline of each block)."""
    blocks = {}
    for net in added:
        supply, group = net.split("_", 1)
        blocks[group] = blocks.get(group, 0.0) + by_source[f"vp_{net}"]
    return blocks


def shares(blocks, logic_mw):
    """Each budget share's mW and the total, the excluded blocks left out."""
    every = dict(blocks, logic=logic_mw)
    missing = [b for _, members in BUDGET_MW.values() for b in members if b not in every]
    if missing:
        raise BenchError(f"no power measured for {', '.join(missing)}")
    found = {name: sum(every[b] for b in members) for name, (_, members) in BUDGET_MW.items()}
    counted = set(m for _, members in BUDGET_MW.values() for m in members)
    stray = [b for b in every if b not in counted and b not in EXCLUDED]
    if stray:
        raise BenchError(f"blocks outside every share: {', '.join(stray)}")
    return found, sum(found.values())


def transistor_run(settings, folder, codes, offset_code):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    buffers.kit_cells(folder)
    text, added = probed_top((ROOT / "ip" / "yqs_top.spice").read_text())
    top = folder / "yqs_top_power.spice"
    top.write_text(text)
    deck = folder / "power.sp"
    deck.write_text(power_deck(settings, header, cells, top, added, codes, offset_code))
    currents = folder / "currents.txt"
    currents.unlink(missing_ok=True)
    started = time.time()
    log = yqsbench.run_ngspice(deck, folder, heavy=True)
    names = ["vvddl"] + [f"vp_{net}" for net in added]
    time_s, columns = segtable.read_waves(currents, len(names) + 2)
    cycle_s = REFERENCE_CYCLES * PERIOD_NS * 1e-9
    start_s = loop.START_NS * 1e-9 + cycle_s
    by_source = average_power(time_s, columns[:len(names)], names, settings["vdd"], start_s,
                              start_s + (LOGIC_CYCLES - 1) * cycle_s)
    vline = columns[len(names)]
    window = time_s >= start_s
    found = dict(by_source=by_source, added=added, vline=float(np.mean(vline[window])),
                 vline_drift_mv=float(vline[window][-1] - vline[window][0]) * 1e3, wall_s=time.time() - started)
    found.update(segtable.run_cost(log))
    return found


def logic_power(path, folder, period_ps=lockpoint.PERIOD_PS):
    """The logic's mW from OpenSTA with the activity of a locked model run on path's input."""
    trace = Path(folder) / "logic_trace.txt"
    command = [str(lockpoint.loop_behavioural.MODEL), str(path), "--trace", str(trace), "--period-ps", f"{period_ps:g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (Path(folder) / "model_trace.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"yqs_model --trace exited {result.returncode}: {result.stderr[-400:]}")
    flow = subprocess.run(["make", "-s", "flow"], cwd=ROOT, capture_output=True, text=True)
    if flow.returncode != 0:
        raise BenchError(f"the logic's flow failed: {(flow.stderr or flow.stdout)[-400:]}")
    sys.path.insert(0, str(ROOT / "flow"))
    import logic_power as estimate
    return estimate.logic_power(trace, folder=Path(folder) / "logic"), result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS))
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/bench/power)")
    args = parser.parse_args(argv)

    settings = yqsbench.corner(args.corner)
    yqsbench.priority = yqsbench.PRIORITY_LOOP
    folder = Path(args.folder).resolve() if args.folder else yqsbench.workdir(f"power_{settings['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    path, values, _ = lockpoint.measure(settings, folder / "blocks")
    codes, registers = lockpoint.lock_codes(path, folder)
    offset_code = registers["OFFSET"] & 0x1F
    print(f"model lock codes at 500 MHz {' '.join(f'{c}.{f}' for c, f in codes)}, offset code {offset_code} "
          f"({lockpoint.NOTE})")

    logic, traced = logic_power(path, folder)
    print(f"logic: {traced}")
    print(f"logic from OpenSTA over {logic['cycles']} locked clocks: {logic['logic_mw']:.4f} mW (internal "
          f"{logic['internal_mw']:.4f}, switching {logic['switching_mw']:.4f}, leakage {logic['leakage_mw']:.6f}, "
          f"clock network {100 * logic['clock_share']:.0f}%), parasitics {logic['parasitics']}")
    run = transistor_run(settings, folder / "top", codes, offset_code)
    blocks = block_power(run["by_source"], run["added"])
    found, total = shares(blocks, logic["logic_mw"])
    from_vddl = run["by_source"]["vvddl"]
    on_vline = sum(v for k, v in run["by_source"].items() if k.startswith("vp_vline_"))
    print(f"whole loop on transistors at the lock codes, {LOGIC_CYCLES - 1} logic cycles averaged: vline "
          f"{run['vline']:.4f} V (drift {run['vline_drift_mv']:+.2f} mV), vddl {from_vddl:.3f} mW against "
          f"{on_vline:.3f} mW on the vline probes; {run['analysis_s']:.0f} s analysis, {run['points']:.0f} points")
    for name, mw in sorted(run["by_source"].items()):
        print(f"  {name} {mw:.4f} mW")
    for name, (budget, members) in BUDGET_MW.items():
        state = "over" if found[name] > budget else "within"
        print(f"{name}: {found[name]:.3f} mW against {budget:g} mW, {state}")
    print(f"spine (left out): {blocks.get('spine', 0.0):.3f} mW")

    for name, key in (("line_ref_buf_mw", "line and ref_buf"), ("detectors_mw", "detectors"),
                      ("divider_mw", "divider"), ("retime_bias_mw", "retime and bias"), ("logic_mw", "logic")):
        yqsbench.emit(name, found[key])
    yqsbench.emit("spine_mw", blocks.get("spine", 0.0))
    yqsbench.emit("total_mw", total)
    print(f"runtime_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
