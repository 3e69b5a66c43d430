from collections.abc import Mapping
from pathlib import Path

import numpy as np

KNOWN_FLAGS = {"real", "padded"}


class MissingVector(KeyError, ValueError):
    pass


class RawVectors(Mapping):
    """Real vectors of one transient plot, looked up by name in any case.

    ngspice writes a node voltage as v(name) and a current vector as i(name), so a
    bare name also finds the vector wrapped in v() or i() when exactly one matches.
    """

    def __init__(self, title, plotname, vectors):
        self.title = title
        self.plotname = plotname
        self._vectors = dict(vectors)
        self._exact = {}
        self._bare = {}
        for name in self._vectors:
            self._exact[name.lower()] = name
            bare = unwrap(name).lower()
            if bare != name.lower():
                self._bare.setdefault(bare, []).append(name)

    def resolve(self, name):
        key = name.lower()
        if key in self._exact:
            return self._exact[key]
        wrapped = self._bare.get(key, [])
        if len(wrapped) == 1:
            return wrapped[0]
        if len(wrapped) > 1:
            raise MissingVector(f"vector {name!r} is ambiguous: {', '.join(wrapped)}")
        raise MissingVector(f"no vector {name!r} in plot {self.plotname!r}")

    def __getitem__(self, name):
        return self._vectors[self.resolve(name)]

    def __iter__(self):
        return iter(self._vectors)

    def __len__(self):
        return len(self._vectors)

    def bare_names(self):
        return [unwrap(name) for name in self._vectors]


def unwrap(name):
    lowered = name.lower()
    if len(name) > 3 and lowered[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


# HEADER

def _read_header(data, position, path):
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise ValueError(f"{path}: unreadable header line {line!r}")
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(len(variables)):
                    raise ValueError(f"{path}: garbled variable line {fields!r}")
                variables.append(fields[1])
            continue
        if key in ("binary", "values"):
            return header, variables, key, position
        header[key] = value.strip()


def _count(header, key, path):
    if key not in header:
        raise ValueError(f"{path}: header has no {key!r} line")
    try:
        value = int(header[key])
    except ValueError:
        raise ValueError(f"{path}: {key!r} is not a number: {header[key]!r}") from None
    if value <= 0:
        raise ValueError(f"{path}: {key!r} is {value}")
    return value


# DATA

def _read_binary(data, position, points, count, path):
    size = points * count * 8
    if len(data) - position < size:
        raise ValueError(f"{path}: binary data is truncated "
                         f"({len(data) - position} of {size} bytes)")
    table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
    return table.reshape(points, count).copy(), position + size


def _read_ascii(data, position, points, count, path):
    next_title = data.find(b"\nTitle:", position)
    end = len(data) if next_title < 0 else next_title + 1
    tokens = data[position:end].split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: ASCII data holds {len(tokens)} fields, "
                         f"expected {points * (count + 1)}")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(b"," in token for token in tokens):
        raise ValueError(f"{path}: complex values in ASCII data")
    try:
        index = rows[:, 0].astype(int)
        table = rows[:, 1:].astype(float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ASCII value ({error})") from None
    if not np.array_equal(index, np.arange(points)):
        raise ValueError(f"{path}: ASCII point indices are out of order")
    return table, end


def _read_plot(data, position, path):
    header, variables, layout, position = _read_header(data, position, path)
    flags = set(header.get("flags", "").lower().split())
    if "complex" in flags:
        raise ValueError(f"{path}: complex data is not read (plot {header.get('plotname')!r})")
    if "real" not in flags or not flags <= KNOWN_FLAGS:
        raise ValueError(f"{path}: unknown flags {header.get('flags')!r}")
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(variables) != count:
        raise ValueError(f"{path}: {len(variables)} variables listed, header says {count}")

    if layout == "binary":
        table, position = _read_binary(data, position, points, count, path)
    else:
        table, position = _read_ascii(data, position, points, count, path)
    return header, variables, table, position


def _skip_space(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def read_raw(path):
    """Read the one transient plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file not found: {path}")
    data = path.read_bytes()
    if not data.strip():
        raise ValueError(f"{path}: file is empty")

    plots = []
    position = _skip_space(data, 0)
    while position < len(data):
        if not data.startswith(b"Title:", position):
            raise ValueError(f"{path}: unexpected data after a plot at byte {position}")
        plots.append(_read_plot(data, position, path))
        position = _skip_space(data, plots[-1][3])

    chosen = [entry for entry in plots
              if entry[0].get("plotname", "").lower().startswith("transient")]
    if len(chosen) != 1:
        names = [entry[0].get("plotname") for entry in plots]
        raise ValueError(f"{path}: expected one transient plot, found {names}")

    header, variables, table, _ = chosen[0]
    if variables[0].lower() != "time":
        raise ValueError(f"{path}: first vector is {variables[0]!r}, not time")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds NaN or infinite values")
    vectors = {name: table[:, column] for column, name in enumerate(variables)}
    if len(vectors) != len(variables):
        raise ValueError(f"{path}: duplicate vector names")
    return RawVectors(header.get("title", ""), header["plotname"], vectors)
