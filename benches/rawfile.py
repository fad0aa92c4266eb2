# ============================================================================
# rawfile.py : ngspice raw-file reader and waveform helpers
# ============================================================================
"""Read an ngspice transient raw file (binary or ASCII) and find threshold crossings."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {name: array} for the first plot of a real-valued raw file; 'time' is included."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    header, variables, count, body, binary = {}, [], None, None, None
    position = 0
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value:
            raise RawError(f"{path}: complex data is not a transient")
        if key == "no. variables":
            header["variables"] = int(value)
        elif key == "no. points":
            count = int(value)
        elif key == "variables":
            for _ in range(header.get("variables", 0)):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line")
                variables.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = position
            break
    if body is None or not variables or count is None:
        raise RawError(f"{path}: no data section")
    width = len(variables)
    if binary:
        data = np.frombuffer(blob, dtype="<f8", count=count * width, offset=body) \
            if len(blob) - body >= count * width * 8 else None
        if data is None:
            raise RawError(f"{path}: data section is short")
        data = data.reshape(count, width)
    else:
        try:
            numbers = [float(word.split()[-1]) for word in
                       blob[body:].decode("latin-1").split("\n") if word.strip()]
        except ValueError as error:
            raise RawError(f"{path}: garbled value: {error}") from None
        if len(numbers) < count * width:
            raise RawError(f"{path}: data section is short")
        data = np.array(numbers[:count * width]).reshape(count, width)
    table = {name: data[:, index].copy() for index, name in enumerate(variables)}
    if "time" not in table:
        raise RawError(f"{path}: no time vector")
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: non-finite values")
    return table


def vector(table, name):
    """A saved node by name, as v(name) or name."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise RawError(f"vector {name} was not saved")


def crossings(time, wave, level, rising=True, start=0.0, stop=np.inf):
    """Times where wave crosses level in one direction inside [start, stop], interpolated."""
    above = wave >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = wave[edges], wave[edges + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times <= stop)]


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.interp(t, time, wave)
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)
