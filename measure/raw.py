import os

import numpy as np


class RawError(Exception):
    pass


class Record:
    def __init__(self, path, title, plotname, names, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.names = names
        self.vectors = {name: data[:, column] for column, name in enumerate(names)}
        self.time = self.vectors[names[0]]

    def _candidates(self, name):
        key = name.strip().lower().replace(" ", "")
        if key.startswith("v(") and key.endswith(")"):
            inner = key[2:-1]
            return [key, inner]
        if key.startswith("i(") and key.endswith(")"):
            inner = key[2:-1]
            return [key, inner + "#branch"]
        if key.endswith("#branch"):
            return [key, "i(" + key[:-7] + ")"]
        return [key, "v(" + key + ")"]

    def find(self, name):
        for candidate in self._candidates(name):
            if candidate in self.vectors:
                return candidate
        return None

    def __contains__(self, name):
        return self.find(name) is not None or self._is_ground(name)

    def _is_ground(self, name):
        return name.strip().lower() in ("0", "v(0)", "gnd", "v(gnd)")

    def __getitem__(self, name):
        if self._is_ground(name):
            return np.zeros_like(self.time)
        found = self.find(name)
        if found is None:
            raise RawError(f"{self.path}: no vector {name!r} in the record "
                           f"(it holds {len(self.names)} vectors)")
        return self.vectors[found]

    def missing(self, names):
        return [name for name in names if name not in self]


def _fail(path, what):
    raise RawError(f"{path}: {what}")


def read_raw(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: raw file not found")
    with open(path, "rb") as handle:
        content = handle.read()

    header = {}
    variables = []
    position = 0
    body_kind = None
    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            _fail(path, "header ends before the Binary: or Values: line")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("\t") or line.startswith(" ") and "No." not in line:
            if "nvars" not in header:
                _fail(path, f"variable line before 'No. Variables': {line.strip()!r}")
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                _fail(path, f"garbled variable line {line.strip()!r}")
            variables.append(fields[1].lower())
            continue
        if ":" not in line:
            _fail(path, f"garbled header line {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key in ("binary", "values"):
            body_kind = key
            break
        if key == "no. variables":
            header["nvars"] = _count(path, key, value)
        elif key == "no. points":
            header["npoints"] = _count(path, key, value)
        elif key == "variables":
            if value:
                _fail(path, f"garbled 'Variables:' line {line!r}")
        else:
            header[key] = value

    if body_kind is None:
        _fail(path, "no Binary: or Values: section, so this is not an ngspice raw file")
    for key in ("title", "plotname", "flags", "nvars", "npoints"):
        if key not in header:
            _fail(path, f"header lacks {key!r}")
    if "complex" in header["flags"].lower():
        _fail(path, f"complex data (flags {header['flags']!r}), only real transient records are read")
    nvars, npoints = header["nvars"], header["npoints"]
    if len(variables) != nvars:
        _fail(path, f"header lists {len(variables)} variables but says No. Variables: {nvars}")
    if variables[0] != "time":
        _fail(path, f"first variable is {variables[0]!r}, not time")

    if body_kind == "binary":
        data = _binary_body(path, content[position:], nvars, npoints)
    else:
        data = _ascii_body(path, content[position:], nvars, npoints)

    time = data[:, 0]
    if npoints > 1 and np.any(np.diff(time) <= 0):
        _fail(path, "time axis is not strictly increasing")
    return Record(path, header["title"], header["plotname"], variables, data)


def _count(path, key, value):
    try:
        number = int(value)
    except ValueError:
        _fail(path, f"bad '{key}' value {value!r}")
    if number < 1:
        _fail(path, f"bad '{key}' value {number}")
    return number


def _binary_body(path, body, nvars, npoints):
    needed = 8 * nvars * npoints
    if len(body) < needed:
        _fail(path, f"binary body truncated: {len(body)} bytes for {npoints} points of "
                    f"{nvars} variables, {needed} expected")
    # a second plot may follow the first one, anything else is damage
    rest = body[needed:]
    if rest.strip() and not rest.lstrip().startswith((b"Title:", b"Plotname:")):
        _fail(path, f"{len(rest)} unexpected bytes after {npoints} points")
    data = np.frombuffer(body[:needed], dtype="<f8").reshape(npoints, nvars)
    if not np.all(np.isfinite(data)):
        _fail(path, "binary body holds non-finite numbers")
    return data.copy()


def _ascii_body(path, body, nvars, npoints):
    text = body.decode("latin-1")
    cut = text.find("Title:")
    if cut >= 0:
        text = text[:cut]
    tokens = text.split()
    expected = npoints * (nvars + 1)
    if len(tokens) != expected:
        _fail(path, f"ascii body holds {len(tokens)} numbers, {expected} expected for "
                    f"{npoints} points of {nvars} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(npoints, nvars + 1)
    except ValueError as error:
        _fail(path, f"garbled number in ascii body ({error})")
    if not np.array_equal(table[:, 0], np.arange(npoints)):
        _fail(path, "ascii point indices are out of sequence")
    return table[:, 1:]
