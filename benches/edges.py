"""Edge times and phase error from sampled waveforms."""

import numpy as np


class EdgeError(RuntimeError):
    pass


def crossings(time, volts, level, rising=True):
    """Times where the waveform crosses level, linearly interpolated, rising or falling only."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise EdgeError("waveform must be two equal one-dimensional arrays")
    if not np.all(np.isfinite(volts)) or not np.all(np.diff(time) >= 0):
        raise EdgeError("waveform has non-finite samples or time runs backwards")
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, tap_edges, period):
    """For each reference edge, the nearest tap edge minus that reference edge.

    A tap edge more than a quarter period away from every reference edge means the line is not
    near lock, so it is an error rather than a value."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    tap_edges = np.asarray(tap_edges, dtype=float)
    if reference_edges.size == 0 or tap_edges.size == 0:
        raise EdgeError("no edges")
    nearest = np.searchsorted(tap_edges, reference_edges)
    errors = []
    times = []
    for edge, index in zip(reference_edges, nearest):
        candidates = [tap_edges[i] for i in (index - 1, index) if 0 <= i < tap_edges.size]
        best = min(candidates, key=lambda t: abs(t - edge))
        if abs(best - edge) > period / 4:
            continue
        errors.append(best - edge)
        times.append(edge)
    if not errors:
        raise EdgeError("no tap edge within a quarter period of any reference edge")
    return np.array(times), np.array(errors)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: returns time and one array per vector."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise EdgeError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise EdgeError(f"{path}: expected {2 * columns} columns, got shape {data.shape}")
    time = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], time, rtol=1e-9, atol=0):
            raise EdgeError(f"{path}: column {2 * k} is not the time axis")
    return time, [data[:, 2 * k + 1] for k in range(columns)]
