"""lc_wave: ngspice raw files and waveform measurements (crossings, transitions, charge) for the checker.

Own code. Times in s, voltages in V, currents in A, charges in C.
"""
import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """ngspice raw file (binary or ascii, real) -> dict name(lower) -> numpy array (first plot only)."""
    with open(path, "rb") as f:
        data = f.read()
    names, npts, nvars, pos, binary = [], None, None, 0, None
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        low = line.lower()
        if low.startswith("no. variables:"):
            nvars = int(line.split(":")[1])
        elif low.startswith("no. points:"):
            npts = int(line.split(":")[1])
        elif low.startswith("flags:") and "complex" in low:
            raise RawError(f"{path}: complex data not supported")
        elif low.startswith("variables:"):
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif low.startswith("binary:"):
            binary = True
            break
        elif low.startswith("values:"):
            binary = False
            break
    if nvars is None or npts is None:
        raise RawError(f"{path}: not an ngspice raw file")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
        if arr.size != npts * nvars:
            raise RawError(f"{path}: truncated ({arr.size} of {npts * nvars} values)")
        arr = arr.reshape(npts, nvars)
    else:
        vals = data[pos:].decode("latin-1").split()
        nums = [float(v) for i, v in enumerate(vals) if (i % (nvars + 1)) != 0]
        arr = np.array(nums).reshape(npts, nvars)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def crossings(t, v, level, rising, t0, t1):
    """Times where v crosses `level` in the given direction within [t0, t1] (linear interpolation)."""
    i0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1)) + 1, len(t))
    tt, vv = t[i0:i1], v[i0:i1]
    d = vv - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    out = []
    for i in idx:
        f = d[i] / (d[i] - d[i + 1])
        tc = tt[i] + f * (tt[i + 1] - tt[i])
        if t0 <= tc <= t1:
            out.append(tc)
    return out


def last_crossing(t, v, level, rising, t0, t1):
    c = crossings(t, v, level, rising, t0, t1)
    return c[-1] if c else None


def first_crossing(t, v, level, rising, t0, t1):
    c = crossings(t, v, level, rising, t0, t1)
    return c[0] if c else None


def value_at(t, v, tx):
    return float(np.interp(tx, t, v))


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] with interpolated end points."""
    i0 = int(np.searchsorted(t, t0, side="right"))
    i1 = int(np.searchsorted(t, t1, side="left"))
    ts = np.concatenate(([t0], t[i0:i1], [t1]))
    ys = np.concatenate(([value_at(t, y, t0)], y[i0:i1], [value_at(t, y, t1)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))
