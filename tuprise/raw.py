"""Reader for ngspice raw files, binary and ASCII."""

import dataclasses
import re

import numpy as np


class RawError(Exception):
    """The file is missing, cut short or not a raw file that we can read."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: np.ndarray  # one row for each point, one column for each variable

    def __getitem__(self, name):
        key = name.lower()
        for index, variable in enumerate(self.variables):
            if variable.lower() == key:
                return self.data[:, index]
        raise RawError(f"the plot '{self.name}' has no vector {name} (it has {', '.join(self.variables)})")

    @property
    def time(self):
        return self["time"].real


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def read(path):
    """Every plot in the file, in order."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path}: the file is empty")
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _read_plot(path, blob, offset)
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def plot(path, name=None):
    """The first plot, or the first whose name starts with this (such as 'Transient')."""
    plots = read(path)
    for one in plots:
        if name is None or one.name.lower().startswith(name.lower()):
            return one
    raise RawError(f"{path}: no plot named {name} (there are: {', '.join(one.name for one in plots)})")


def _read_plot(path, blob, offset):
    header, variables = {}, []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: the header ends before its data")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(path, header, "no. variables")
            for index in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: the list of variables is cut short")
                words = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3 or words[0] != str(index):
                    raise RawError(f"{path}: variable {index} is garbled: {' '.join(words)!r}")
                variables.append(words[1])
        elif key in ("binary", "values"):
            break
        elif key in HEADER_KEYS:
            header[key] = value.strip()
        elif line.strip():
            raise RawError(f"{path}: unexpected header line {line[:60]!r}")
    if not variables:
        raise RawError(f"{path}: the header lists no variables")
    count = _count(path, header, "no. points")
    flags = header.get("flags", "real").lower()
    complex_data = "complex" in flags
    width = len(variables) * (2 if complex_data else 1)
    if key == "binary":
        size = count * width * 8
        if offset + size > len(blob):
            raise RawError(f"{path}: {count} points announced, the data holds {(len(blob) - offset) // (width * 8)}")
        numbers = np.frombuffer(blob, dtype="<f8", count=count * width, offset=offset)
        offset += size
    else:
        numbers, offset = _ascii_values(path, blob, offset, count, len(variables), complex_data)
    if not np.all(np.isfinite(numbers)):
        raise RawError(f"{path}: the data holds values that are not finite numbers")
    numbers = numbers.reshape(count, width)
    data = numbers[:, 0::2] + 1j * numbers[:, 1::2] if complex_data else numbers.copy()
    return Plot(header.get("title", ""), header.get("plotname", ""), variables, data), offset


def _count(path, header, key):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no valid '{key}'") from None
    if count <= 0:
        raise RawError(f"{path}: '{key}' is {count}")
    return count


NUMBER = re.compile(rb"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _ascii_values(path, blob, offset, count, variables, complex_data):
    lines = blob[offset:].split(b"\n")
    values, used = [], 0
    per_point = variables * (2 if complex_data else 1)
    for point in range(count):
        for index in range(variables):
            while used < len(lines) and not lines[used].strip():
                used += 1
            if used >= len(lines):
                raise RawError(f"{path}: {count} points announced, the data stops in point {point}")
            words = lines[used].split()
            used += 1
            if index == 0:
                if not words or words[0] != str(point).encode():
                    raise RawError(f"{path}: point {point} does not start with its index")
                words = words[1:]
            text = b" ".join(words)
            parts = text.split(b",") if complex_data else [text]
            if len(parts) != (2 if complex_data else 1) or not all(NUMBER.fullmatch(part.strip()) for part in parts):
                raise RawError(f"{path}: point {point} holds a garbled value {text[:40]!r}")
            values.extend(float(part) for part in parts)
    consumed = sum(len(line) + 1 for line in lines[:used])
    return np.array(values, dtype=float).reshape(count * per_point), offset + consumed
