#!/usr/bin/env python3
"""Detector flip point against the 0 deg tap, decision time and branch skew."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import yqsbench  # noqa: E402

PERIOD = 2e-9
CYCLES = 3
USED_FROM = 1          # cycles before this one are start-up and are not judged
STEPS = 9
EARLY_END = -50e-12    # data edge search range from the reference edge
LATE_END = 200e-12
REF_START = 1.0e-9
LINE_DROP = 0.03       # vline below vdd, the line filter's drop
OVERDRIVE = 50e-12     # data edge distance from the flip point for the decision time
SIGNALS = ["ck0", "ckpd", "tap360", "q"]

# ckpd dummy. Four vline inverters on 2 fF each, with the StrongARM clock and 10 fF of wire,
# give ckpd the delay of ck0 under its real tap load (within 0.5 ps at tt); the top level copies it.
PD_DUMMY = """\
xdumn1 dum1 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump1 dum1 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum1 dum1 0 2f
xdumn2 dum2 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump2 dum2 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum2 dum2 0 2f
xdumn3 dum3 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump3 dum3 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum3 dum3 0 2f
xdumn4 dum4 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump4 dum4 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum4 dum4 0 2f
"""


# flip point against the 0 deg tap, the static phase error budget's share
APERTURE_BUDGET_PS = 5.0


def have(cell):
    return (yqsbench.ROOT / "ip" / f"{cell}.spice").exists()


def tap_load(node, tag):
    """The load every tap carries: next segment input, register clock, spine input, wire."""
    lines = [f"* tap load on {node}"]
    if have("delay_pair"):
        lines.append(f"xnext_{tag} {node} nx_{tag} vline 0 delay_pair")
    else:
        lines += [f"xnextn_{tag} nx_{tag} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
                  f"xnextp_{tag} nx_{tag} {node} vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18"]
    lines.append(f"cnx_{tag} nx_{tag} 0 4f")
    if have("tap_mux"):
        # t0 selected, as at the lowest coarse code
        rest = " ".join(["0"] * 22)
        lines.append(f"xmux_{tag} {node} {rest} mx_{tag} vline 0 tap_mux")
    else:
        lines += [f"xmuxn_{tag} mx_{tag} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
                  f"xmuxp_{tag} mx_{tag} {node} vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18"]
    lines.append(f"cmx_{tag} mx_{tag} 0 4f")
    if have("seg_register"):
        data = " ".join(["0"] * 17)
        outputs = " ".join(f"rg{k}_{tag}" for k in range(17))
        lines.append(f"xreg_{tag} {node} 0 vline {data} {outputs} vline 0 seg_register")
    else:
        lines += [f"xregn_{tag} rg_{tag} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
                  f"xregp_{tag} rg_{tag} {node} vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18",
                  f"crg_{tag} rg_{tag} 0 2f"]
    if have("spine_rep"):
        lines += [f"xsp_{tag} {node} sp_{tag} st_{tag} vdd 0 spine_rep",
                  f"csp_{tag} sp_{tag} 0 30f", f"cst_{tag} st_{tag} 0 20f"]
    else:
        lines += [f"xspn_{tag} sp_{tag} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
                  f"xspp_{tag} sp_{tag} {node} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
                  f"csp_{tag} sp_{tag} 0 4f"]
    lines.append(f"* wire, about 10 fF\ncw_{tag} {node} 0 10f")
    return "\n".join(lines)


def deck(header, cells, data_delay, data_period, waves):
    """One transient: ref_buf with its loads, the detector and a data path making the 360 deg tap."""
    width = data_period / 2
    stop = REF_START + CYCLES * PERIOD
    return f"""\
* pd_aperture: detector flip point against ck0
.include {header}
.include {cells}

vvdd vdd 0 {{vdd}}
vvline vline 0 {{vdd-{LINE_DROP}}}

* reference, 80 ps edges through 50 ohm
vref_src refsrc 0 pulse(0 {{vdd}} {REF_START - 40e-12:.6e} 80p 80p {PERIOD / 2 - 80e-12:.6e} {PERIOD:.6e})
rref refsrc ref_in 50
xrefbuf ref_in ck0 ckpd ckdiv vline vdd 0 ref_buf
{tap_load("ck0", "c0")}

* detector clock
xpd ckpd tap360 vrefn q qb vdd 0 pd_strongarm
{PD_DUMMY}cwpd ckpd 0 10f

* divider clock, about 20 fF
xdivn dv ckdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdivp dv ckdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdv dv 0 2f
cwdiv ckdiv 0 16f

* 360 deg tap, 50 ps edges through 100 ohm into an out_stage
vdat_src datsrc 0 pulse(0 {{vdd-{LINE_DROP}}} {data_delay - 25e-12:.6e} 50p 50p {width - 50e-12:.6e} {data_period:.6e})
rdat datsrc datin 100
xdat datin tap360 vline 0 out_stage
{tap_load("tap360", "c360")}

* vref, kit poly divider and MOS decoupling
xrtop vdd vrefn 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbot vrefn 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcref 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p {stop:.6e}
wrdata {waves} v(vline) v(vdd) {" ".join(f"v({s})" for s in SIGNALS)}
.endc
.end
"""


def read_waves(path):
    """Columns of a wrdata file by name; a missing, short or garbled file is an error."""
    path = Path(path)
    if not path.exists():
        raise yqsbench.BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise yqsbench.BenchError(f"{path.name}: too few rows")
    names = [n.strip() for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise yqsbench.BenchError(f"{path.name}: garbled row") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise yqsbench.BenchError(f"{path.name}: ragged or non-finite rows")
    waves = {name.replace("v(", "").replace(")", ""): data[:, k] for k, name in enumerate(names)}
    for name in ["time", "vline", "vdd"] + SIGNALS:
        if name not in waves:
            raise yqsbench.BenchError(f"{path.name}: no column {name}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise yqsbench.BenchError(f"{path.name}: time not increasing")
    return waves


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles(waves, period=PERIOD):
    """Per reference edge: data offset from ck0, ckpd skew, detector decision (True = early)."""
    time = waves["time"]
    half_line = float(np.median(waves["vline"])) / 2
    half_vdd = float(np.median(waves["vdd"])) / 2
    clocks = crossings(time, waves["ck0"], half_line)
    detector = crossings(time, waves["ckpd"], half_line)
    data = crossings(time, waves["tap360"], half_line)
    if len(clocks) < USED_FROM + 2:
        raise yqsbench.BenchError(f"only {len(clocks)} ck0 edges")
    result = []
    for edge in clocks[USED_FROM:]:
        if edge + period / 2 > time[-1]:
            break
        near = detector[np.abs(detector - edge) < period / 4]
        if len(near) != 1:
            raise yqsbench.BenchError(f"no single ckpd edge near ck0 edge at {edge:.4e}")
        nearest = data[np.argmin(np.abs(data - edge))] if len(data) else np.nan
        sample = np.interp(edge + period / 2, time, waves["q"])
        result.append(dict(offset=nearest - edge, skew=near[0] - edge, early=bool(sample > half_vdd)))
    if len(result) < 2:
        raise yqsbench.BenchError("too few judged cycles")
    return result


def steady_decision(judged):
    """The decision of the last cycle, which every judged cycle must share."""
    decisions = {c["early"] for c in judged}
    if len(decisions) != 1:
        raise yqsbench.BenchError("decision changes from cycle to cycle at one data setting")
    return judged[-1]["early"]


def bisect(decide, early_end, late_end, steps=STEPS):
    """Narrow [early_end, late_end] around the early-to-late change; the ends must disagree."""
    if not decide(early_end):
        raise yqsbench.BenchError(f"not early at {early_end:.4e}")
    if decide(late_end):
        raise yqsbench.BenchError(f"not late at {late_end:.4e}")
    for _ in range(steps):
        middle = (early_end + late_end) / 2
        if decide(middle):
            early_end = middle
        else:
            late_end = middle
    return early_end, late_end


def decision_times(waves, period=PERIOD):
    """Worst clk-to-q delay, rising and falling q, over the judged cycles."""
    time = waves["time"]
    half_line = float(np.median(waves["vline"])) / 2
    half_vdd = float(np.median(waves["vdd"])) / 2
    clocks = crossings(time, waves["ckpd"], half_line)[USED_FROM:]
    outputs = np.sort(np.concatenate([crossings(time, waves["q"], half_vdd, True),
                                      crossings(time, waves["q"], half_vdd, False)]))
    delays = []
    for edge in clocks:
        if edge + period / 2 > time[-1]:
            break
        after = outputs[(outputs > edge) & (outputs < edge + period / 2)]
        if len(after) != 1:
            raise yqsbench.BenchError(f"q did not change once after the clk edge at {edge:.4e}")
        delays.append(after[0] - edge)
    if len(delays) < 2:
        raise yqsbench.BenchError("too few q changes for the decision time")
    return max(delays)


def measure_aperture(corner=None, folder=None):
    """Flip point (data minus ck0, ps), decision time (ps) and ckpd minus ck0 (ps) at a corner."""
    settings = yqsbench.corner(corner)
    folder = Path(folder) if folder else yqsbench.workdir(f"pd_aperture_{settings['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    header = yqsbench.header(folder, settings)
    cells = yqsbench.netlist(folder)
    runs = {"count": 0}

    def simulate(data_delay, data_period=PERIOD):
        runs["count"] += 1
        name = f"aperture_{runs['count']:02d}"
        waves = folder / f"{name}.txt"
        if waves.exists():
            waves.unlink()
        text = deck(header, cells, data_delay, data_period, waves.name)
        (folder / f"{name}.sp").write_text(text)
        yqsbench.run_ngspice(folder / f"{name}.sp", folder)
        return read_waves(waves)

    seen = {}

    def decide(data_delay):
        judged = cycles(simulate(data_delay))
        seen[data_delay] = judged
        return steady_decision(judged)

    early_end, late_end = bisect(decide, REF_START + EARLY_END, REF_START + LATE_END)
    flip = np.mean([seen[early_end][-1]["offset"], seen[late_end][-1]["offset"]])
    skew = np.mean([c["skew"] for c in seen[late_end]])

    # data period 2T: early by the overdrive on one edge, late by it on the next
    middle = (early_end + late_end) / 2
    waves = simulate(middle - OVERDRIVE, 2 * PERIOD)
    decision = decision_times(waves)
    return dict(aperture_ps=flip * 1e12, decision_ps=decision * 1e12, branch_skew_ps=skew * 1e12,
                runs=runs["count"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(yqsbench.CORNERS), default=None)
    args = parser.parse_args()
    try:
        result = measure_aperture(args.corner)
    except (yqsbench.BenchError, OSError) as error:
        print(f"pd_aperture: {error}", file=sys.stderr)
        return 1
    for name in ("aperture_ps", "decision_ps", "branch_skew_ps"):
        yqsbench.emit(name, result[name])
    # A miss of the flip-point budget is a listed miss: it is printed and does not stop the tests.
    if abs(result["aperture_ps"]) > APERTURE_BUDGET_PS:
        print(f"listed miss: flip point {result['aperture_ps']:+.1f} ps is outside the "
              f"{APERTURE_BUDGET_PS:g} ps budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
