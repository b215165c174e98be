"""Raw files, edge crossings and the ngspice run for the co-simulation benches."""

import re
import subprocess
from pathlib import Path

import numpy as np

import yqsbench


def read_raw(path):
    """Vectors of a real, binary ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise yqsbench.BenchError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise yqsbench.BenchError(f"{path.name}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", ""):
        raise yqsbench.BenchError(f"{path.name}: complex data not handled")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise yqsbench.BenchError(f"{path.name}: garbled header") from error
    if count != len(names) or count < 2:
        raise yqsbench.BenchError(f"{path.name}: {len(names)} variables listed, {count} declared")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise yqsbench.BenchError(f"{path.name}: {len(body)} data bytes, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise yqsbench.BenchError(f"{path.name}: data not finite")
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def write_raw(path, vectors):
    """A binary raw file in ngspice's layout, for tests; time first."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def crossings(time, values, level, rising=True):
    """Times where values cross level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


REVERSAL = re.compile(r"(?:Error: )?time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!?")


def shim_reversals(log):
    """Sizes in seconds of the Icarus shim's time reversal reports in a log."""
    return [float(a) - float(b) for a, b in REVERSAL.findall(log)]


def run_cosim(deck, cwd, reversal_limit=1e-12, timeout=3600):
    """Run a deck that holds a d_cosim instance; any other error is fatal.

    The Icarus shim reports "Error: time reversal" when ngspice rejects a time
    step after the Verilog side has already moved past it. The Verilog side then
    waits until ngspice catches up, so a reversal well under a picosecond only
    moves an event by that much. We accept those and fail on larger ones.
    """
    deck = Path(deck)
    yqsbench.spiceinit(cwd)
    with yqsbench.ngspice_slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=cwd, capture_output=True,
                                text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (Path(cwd) / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise yqsbench.BenchError(f"ngspice exited {result.returncode} on {deck}")

    reversals = shim_reversals(log)
    if reversals and max(reversals) > reversal_limit:
        raise yqsbench.BenchError(f"{deck.name}: Icarus shim time reversal of {max(reversals):.3g} s")
    for line in REVERSAL.sub("", log).splitlines():
        low = line.lower()
        if "error" in low or "fatal" in low or "measure" in low and "failed" in low:
            raise yqsbench.BenchError(f"{deck.name}: {line.strip()}")
    return log, reversals
