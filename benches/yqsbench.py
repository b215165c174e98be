"""Shared plumbing for the yucquadspine bench scripts."""

import contextlib
import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# leaf blocks, in the order the netlist lists them
LEAVES = [
    "delay_pair", "tap_mux", "fine_load", "seg_register", "out_stage",
    "ref_buf", "offset_dac", "cal_load", "pd_strongarm", "retime_dff", "div8_tspc", "bias_ref", "spine_rep",
]

# levels above the leaves, included by the decks after the netlist
PARENTS = ["segment", "spine", "yqs_top"]

CORNERS = {
    "tt": dict(process="tt", vdd=1.80, temp=25, res="nom", cap="nom", rescap="res_typical__cap_typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high", rescap="res_high__cap_high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low", rescap="res_low__cap_low"),
}


class BenchError(RuntimeError):
    pass


def corner(name=None):
    """Corner settings from signoff's environment, else from the named corner (default tt)."""
    if os.environ.get("SIGNOFF_CORNER") and name is None:
        name = os.environ["SIGNOFF_CORNER"]
        settings = dict(CORNERS[name])
        settings["vdd"] = float(os.environ["SIGNOFF_VDD"])
        settings["temp"] = float(os.environ["SIGNOFF_TEMP"])
    else:
        name = name or "tt"
        if name not in CORNERS:
            raise BenchError(f"unknown corner {name}")
        settings = dict(CORNERS[name])
    settings["name"] = name
    return settings


def workdir(label):
    path = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "bench" / label
    path.mkdir(parents=True, exist_ok=True)
    return path


def header(folder, settings):
    """signoff's header where it gave one, else the same model list written for the corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    process, res, cap = settings["process"], settings["res"], settings["cap"]
    lines = [f"* {settings['name']} temp={settings['temp']}"]
    lines += [f".param {p}=0" for p in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{part}.spice")
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/{settings['rescap']}.spice")
    lines.append(f".include {COMBINED}/rescap/{settings['rescap']}__lin.spice")
    lines += [".option seed=1", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


def given_netlist():
    """Text of signoff's cell netlist, or None outside signoff."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if not given:
        return None
    path = Path(given)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    return path.read_text()


def defined(text):
    return {name.lower() for name in SUBCKT.findall(text or "")}


def netlist(folder):
    """signoff's cell netlist, with every leaf from ip/ that it lacks.

    Once the segment is drawn, signoff gives its extraction in place of its children, and the
    blocks outside the segment that reuse those children (the 360 degree tap's dummies) take
    them from ip/."""
    text = given_netlist()
    parts = [text] if text is not None else []
    have = defined(text)
    for cell in LEAVES:
        source = ROOT / "ip" / f"{cell}.spice"
        if cell not in have and source.exists():
            parts.append(source.read_text())
            have |= defined(parts[-1])
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def parents(names=PARENTS):
    """.include lines for the levels above the leaves that exist and that signoff did not give."""
    have = defined(given_netlist())
    return "\n".join(f".include {ROOT / 'ip' / (n + '.spice')}" for n in names
                     if n not in have and (ROOT / "ip" / f"{n}.spice").exists())


@functools.lru_cache(maxsize=4)
def _flat_nets(text):
    return {token.lower() for token in re.findall(r"[\w]+", text)}


def segment_drawn():
    """True where signoff gives the segment as one flat extraction rather than its children."""
    have = defined(given_netlist())
    return "segment" in have and "seg_register" not in have


def segment_net(instance, path):
    """Name of a net inside a segment instance: instance.xreg.xb_th1.sb on the schematic, and
    instance.xreg_xb_th1_sb in a drawn segment's flat extraction, which must hold that net."""
    if not segment_drawn():
        return f"{instance}.{path}"
    flat = path.replace(".", "_").lower()
    if flat not in _flat_nets(given_netlist()):
        raise BenchError(f"the drawn segment has no net {flat}")
    return f"{instance}.{flat}"


# The kit's transistors are subcircuits that carry every size bin as a model
# card, and ngspice's default mode copies all of them for each instance, so a
# netlist of a few thousand devices takes many minutes to parse. The HSPICE
# compatible mode drops the unused bins. ngspice's default solver is Sparse 1.3;
# KLU runs the whole loop about twice as fast.
SPICEINIT = "set ngbehavior=hs\nset num_threads=1\noption klu\n"

# Runs of the loop bench wait ahead of every other run, because its runs follow one
# another while the others are independent and can fill the gaps.
PRIORITY_LOOP = 0
PRIORITY_DEFAULT = 1
priority = PRIORITY_DEFAULT


GB = 1 << 30
SLOT_BYTES = 2.5 * GB

# A heavy run (the quad bench's top-level deck under mismatch, about 2.9 GB) needs more than a
# slot is sized for; HEAVY_EXTRA_BYTES a run over the slots' memory bounds how many run at once.
HEAVY_EXTRA_BYTES = 0.75 * GB


def _memory():
    try:
        return os.sysconf("SC_PHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    except (ValueError, OSError):
        return 8 * GB


def default_slots():
    """ngspice runs allowed at once on this machine: one a core, 2.5 GB each.

    A one-segment table run held about 0.85 GB in a signoff run; the whole loop's deck is the
    largest of the corner-only decks."""
    return max(1, min(os.cpu_count() or 1, int(_memory() / SLOT_BYTES)))


def heavy_slots(slots=None):
    """Heavy runs allowed at once beside the others: what memory is left over the slots."""
    slots = default_slots() if slots is None else slots
    return max(1, min(slots, int((_memory() - slots * SLOT_BYTES) / HEAVY_EXTRA_BYTES)))


def _waiter_alive(ticket):
    try:
        os.kill(int(ticket.name.split("-")[2]), 0)
    except PermissionError:
        return True
    except (IndexError, ValueError, ProcessLookupError):
        return False
    return True


def _take_free(folder, count):
    """Every slot that is free now, locked; the caller keeps one and releases the rest."""
    taken = []
    for index in range(count):
        handle = open(folder / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError:
            handle.close()
            continue
        taken.append((index, handle))
    return taken


def _release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


@contextlib.contextmanager
def ngspice_slot(rank=None, heavy=False):
    """Hold one of the machine's ngspice slots for the duration of a run.

    The benches start runs from several processes at once (signoff's corners, the
    benches' own pools), and a deck of the whole line needs over 2 GB, so a file
    lock per slot keeps the total within the cores and the memory. Waiters queue
    as ticket files named by priority and arrival, and a waiter takes a free slot
    only when fewer waiters stand ahead of it than there are free slots. A ticket
    whose process has died is removed. A heavy run first takes one of the heavy tokens,
    so that only as many heavy runs as memory allows hold slots at once."""
    folder = Path(os.environ.get("YQS_SLOT_DIR", "/tmp/yqs_ngspice_slots"))
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = int(os.environ.get("YQS_NGSPICE_SLOTS", default_slots()))
    if heavy:
        tokens = folder / "heavy"
        tokens.mkdir(exist_ok=True)
        limit = int(os.environ.get("YQS_HEAVY_SLOTS", heavy_slots(count)))
        while True:
            held = _take_free(tokens, limit)
            if held:
                break
            time.sleep(0.5)
        for _, other in held[1:]:
            _release(other)
        try:
            with ngspice_slot(rank) as index:
                yield index
        finally:
            _release(held[0][1])
        return
    rank = priority if rank is None else rank
    ticket = queue / f"{rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            ahead = []
            for other in queue.iterdir():
                if other.name >= ticket.name:
                    continue
                if _waiter_alive(other):
                    ahead.append(other)
                else:
                    other.unlink(missing_ok=True)
            taken = _take_free(folder, count)
            if len(ahead) < len(taken):
                index, handle = taken.pop(0)
                for _, other in taken:
                    _release(other)
                ticket.unlink(missing_ok=True)
                try:
                    yield index
                finally:
                    _release(handle)
                return
            for _, other in taken:
                _release(other)
            time.sleep(0.5)
    finally:
        ticket.unlink(missing_ok=True)


def start_clamps(levels, tag="start", hold_s=0.0):
    """Behavioural clamps that hold each node at its level until hold_s and let go over 10 ps.

    With hold_s = 0 they stand in for .ic in a deck that solves an operating point:
    ngspice scans the matrix for every .ic node on every iteration of it, so the line's
    operating point took 35 s at tt and about 345 s at ff and -40 C with .ic, and about
    10 s and 50 s with these. At 10 mS a clamp overrides a latch's small devices. A deck
    that starts without an operating point holds its dynamic nodes with hold_s, through
    the first steps, in which nodes left at 0 V settle and couple into them."""
    fade = f"max(0,min(1,({hold_s:.4g}+10e-12-time)/10e-12))"
    return [f"B{tag}{k} {node} 0 I=0.01*(v({node})-{volts:.4f})*{fade}"
            for k, (node, volts) in enumerate(levels)]


def spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


def check_log(log, deck):
    """A run's log must hold no ngspice error and no failed measure."""
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "measure" in low and "failed" in low:
            raise BenchError(f"{Path(deck).name}: {line.strip()}")


def run_ngspice(deck, cwd, timeout=3600, heavy=False, cached=False):
    """Run one deck in batch mode; any ngspice error is fatal to the bench.

    With cached, a deck that an earlier run has already simulated, with the same text and the
    same included files, takes that run's log and wrdata files from the run cache instead."""
    deck = Path(deck)
    if cached:
        return _run_cached(deck, cwd, timeout, heavy)
    spiceinit(cwd)
    name = deck.name if deck.resolve().parent == Path(cwd).resolve() else str(deck.resolve())
    with ngspice_slot(heavy=heavy):
        result = subprocess.run(["ngspice", "-b", name], cwd=cwd, capture_output=True,
                                text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (Path(cwd) / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}")
    check_log(log, deck)
    return log


# run cache
# The benches of one corner measure the same blocks: the model and loop benches the whole table,
# the ripple and power benches the same table for their lock codes. A run is keyed by what
# ngspice reads, the deck and every file it includes, so a changed cell, bench or fault patch
# is a new key and runs again. Files of the kit are keyed by path, size and time, the others by
# their text, comment lines left out.

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
CACHE_NOTE = "yqsbench: log and waveforms of an identical earlier run, from the run cache"


def cache_folder():
    return Path(os.environ.get("YQS_RUN_CACHE") or Path(tempfile.gettempdir()) / "yqs_run_cache")


def _identity(path):
    stat = path.stat()
    return f"{path}:{stat.st_size}:{stat.st_mtime_ns}"


@functools.lru_cache(maxsize=256)
def _file_key(path, size, mtime):
    """Key of an included file: its text without comments, each include replaced by its key."""
    path = Path(path)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    if kit in path.parents:
        return _identity(path)
    digest = hashlib.sha256()
    for line in path.read_text().splitlines():
        digest.update(_line_key(line, path.parent, None).encode() + b"\n")
    return digest.hexdigest()


def _resolve(name, folder, cwd):
    for base in (folder, cwd):
        if base is None:
            continue
        path = (Path(base) / name).resolve()
        if path.is_file():
            return path
    raise BenchError(f"included file {name} not found")


def _line_key(line, folder, cwd):
    stripped = line.strip()
    if not stripped or stripped.startswith("*"):
        return ""
    match = INCLUDE.match(line)
    if match:
        path = _resolve(match.group(2), folder, cwd)
        stat = path.stat()
        return f".{match.group(1).lower()} {_file_key(str(path), stat.st_size, stat.st_mtime_ns)}{match.group(3)}"
    return stripped


def run_key(deck, cwd):
    """The cache key of a deck run in cwd and the names of its wrdata files, in deck order."""
    lines = Path(deck).read_text().splitlines()
    digest = hashlib.sha256()
    digest.update(SPICEINIT.encode())
    digest.update(_identity(Path(shutil.which("ngspice") or "ngspice").resolve()).encode())
    outputs = []
    # the first line is the deck's title, which ngspice does not read as a statement
    for line in lines[1:]:
        match = WRDATA.match(line)
        if match:
            outputs.append(match.group(1))
            line = line.replace(match.group(1), f"output{len(outputs) - 1}", 1)
        digest.update(_line_key(line, Path(deck).resolve().parent, cwd).encode() + b"\n")
    return digest.hexdigest(), outputs


def _run_cached(deck, cwd, timeout, heavy):
    cwd = Path(cwd)
    key, outputs = run_key(deck, cwd)
    entry = cache_folder() / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / "done").exists():
            log = run_ngspice(deck, cwd, timeout, heavy)
            staging = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=entry.parent))
            for k, name in enumerate(outputs):
                shutil.copyfile(cwd / name, staging / f"output{k}")
            (staging / "log").write_text(log)
            (staging / "done").write_text(f"{deck.resolve()}\n")
            shutil.rmtree(entry, ignore_errors=True)
            staging.rename(entry)
            return log
    for k, name in enumerate(outputs):
        shutil.copyfile(entry / f"output{k}", cwd / name)
    log = (entry / "log").read_text() + f"\n{CACHE_NOTE} {key} ({(entry / 'done').read_text().strip()})\n"
    (cwd / (deck.stem + ".log")).write_text(log)
    check_log(log, deck)
    return log


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text, names):
    """The named 'name = number' values of a log; a missing or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled figure line: {line!r}") from error
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return found


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
