"""Reader and writer for ngspice raw files, binary and ASCII."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, cut short or not in ngspice's format."""

    def __init__(self, path, message):
        self.path = str(path)
        self.reason = message
        super().__init__(f"{path}: {message}")


@dataclass
class Variable:
    name: str
    kind: str
    extra: str = ""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: list[str]
    variables: list[Variable]
    vectors: dict[str, np.ndarray]
    date: str = ""
    command: str = ""
    source: str = ""

    @property
    def names(self) -> list[str]:
        return [variable.name for variable in self.variables]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(next(iter(self.vectors.values()))) if self.vectors else 0

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.variables[0].name]

    def find(self, name: str) -> str | None:
        """Name of the vector that `name` refers to, or None."""
        if name in self.vectors:
            return name
        key = canonical_name(name)
        matches = [stored for stored in self.vectors if canonical_name(stored) == key]
        if len(matches) > 1:
            raise KeyError(f"{self.source}: {name!r} matches several vectors: {', '.join(matches)}")
        return matches[0] if matches else None

    def __contains__(self, name: str) -> bool:
        return self.find(name) is not None

    def vector(self, name: str) -> np.ndarray:
        stored = self.find(name)
        if stored is None:
            raise KeyError(
                f"{self.source}: plot {self.plotname!r} has no vector {name!r} "
                f"(it holds {', '.join(self.names)})"
            )
        return self.vectors[stored]

    __getitem__ = vector


_VOLTAGE = re.compile(r"^v\((.+)\)$")
_CURRENT = re.compile(r"^i\((.+)\)$")


def canonical_name(name: str) -> str:
    """Key under which v(xin), V(XIN) and xin, or i(vsup) and vsup#branch, are one vector."""
    key = name.strip().lower()
    match = _VOLTAGE.match(key)
    if match and "," not in match.group(1):
        return match.group(1).strip()
    match = _CURRENT.match(key)
    if match:
        return f"i({match.group(1).strip()})"
    if key.endswith("#branch"):
        return f"i({key[: -len('#branch')]})"
    return key


# Header

_HEADER_KEYS = {
    "title": "title",
    "date": "date",
    "command": "command",
    "option": "option",
    "options": "option",
    "plotname": "plotname",
    "flags": "flags",
    "no. variables": "variables_count",
    "no. points": "points_count",
    "dimensions": "dimensions",
}


class _Cursor:
    def __init__(self, data: bytes, path):
        self.data = data
        self.path = path
        self.pos = 0
        self.line = 0

    def at_end(self) -> bool:
        return self.pos >= len(self.data)

    def read_line(self, what: str) -> str:
        if self.at_end():
            raise RawFileError(self.path, f"file ends inside the {what} (line {self.line + 1})")
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            raise RawFileError(self.path, f"file ends inside the {what} (line {self.line + 1} is cut)")
        raw = self.data[self.pos:end]
        self.pos = end + 1
        self.line += 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(self.path, f"line {self.line} of the {what} is not text") from None

    def fail(self, message: str):
        raise RawFileError(self.path, f"line {self.line}: {message}")


def _read_header(cursor: _Cursor) -> tuple[dict, list[Variable], bool]:
    fields: dict[str, str] = {}
    first = True
    while True:
        line = cursor.read_line("header")
        if first and not line.startswith("Title:"):
            cursor.fail(f"expected 'Title:' to start a plot, found {line[:40]!r}")
        first = False
        key, colon, value = line.partition(":")
        if not colon:
            cursor.fail(f"header line without a colon: {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in _HEADER_KEYS:
            cursor.fail(f"unknown header line {line[:60]!r}")
        fields[_HEADER_KEYS[key]] = value.strip()

    for required in ("plotname", "flags", "variables_count", "points_count"):
        if required not in fields:
            cursor.fail(f"header has no {required.replace('_', ' ')} line before 'Variables:'")
    counts = {}
    for name in ("variables_count", "points_count"):
        try:
            counts[name] = int(fields[name])
        except ValueError:
            cursor.fail(f"bad {name.replace('_', ' ')} {fields[name]!r}")
        if counts[name] < (1 if name == "variables_count" else 0):
            cursor.fail(f"bad {name.replace('_', ' ')} {fields[name]!r}")
    fields["variables_count"] = counts["variables_count"]
    fields["points_count"] = counts["points_count"]

    variables = []
    for index in range(fields["variables_count"]):
        parts = cursor.read_line("variable list").split()
        if len(parts) < 3 or parts[0] != str(index):
            cursor.fail(f"expected variable {index} as 'index name type', found {' '.join(parts)!r}")
        variables.append(Variable(parts[1], parts[2], " ".join(parts[3:])))
    names = [variable.name for variable in variables]
    if len(set(names)) != len(names):
        cursor.fail("a variable name is listed twice")

    marker = cursor.read_line("header")
    if marker == "Binary:":
        binary = True
    elif marker == "Values:":
        binary = False
    else:
        cursor.fail(f"expected 'Binary:' or 'Values:' after the variables, found {marker[:40]!r}")
    return fields, variables, binary


# Data

def _read_binary(cursor: _Cursor, variables_count: int, points: int, complex_values: bool) -> np.ndarray:
    width = 16 if complex_values else 8
    needed = points * variables_count * width
    available = len(cursor.data) - cursor.pos
    if available < needed:
        whole = available // (variables_count * width)
        raise RawFileError(
            cursor.path,
            f"binary data is cut short: {available} of {needed} bytes, "
            f"{whole} of {points} points",
        )
    block = np.frombuffer(cursor.data, dtype="<f8", count=needed // 8, offset=cursor.pos)
    cursor.pos += needed
    if complex_values:
        values = block[0::2] + 1j * block[1::2]
    else:
        values = block.copy()
    return values.reshape(points, variables_count)


def _parse_number(cursor: _Cursor, text: str, complex_values: bool):
    try:
        if complex_values:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        cursor.fail(f"bad number {text!r}")


def _read_ascii(cursor: _Cursor, variables_count: int, points: int, complex_values: bool) -> np.ndarray:
    values = np.empty((points, variables_count), dtype=complex if complex_values else float)
    for point in range(points):
        line = ""
        while not line.strip():
            line = cursor.read_line(f"values (point {point} of {points})")
        parts = line.split()
        if len(parts) != 2 or parts[0] != str(point):
            cursor.fail(f"expected point {point} as 'index value', found {line.strip()[:60]!r}")
        values[point, 0] = _parse_number(cursor, parts[1], complex_values)
        for column in range(1, variables_count):
            parts = cursor.read_line(f"values (point {point} of {points})").split()
            if len(parts) != 1:
                cursor.fail(f"expected one value of point {point}, found {' '.join(parts)[:60]!r}")
            values[point, column] = _parse_number(cursor, parts[0], complex_values)
    return values


def _skip_blank(cursor: _Cursor):
    while not cursor.at_end() and cursor.data[cursor.pos:cursor.pos + 1] in (b"\n", b"\r", b" ", b"\t"):
        if cursor.data[cursor.pos:cursor.pos + 1] == b"\n":
            cursor.line += 1
        cursor.pos += 1


# Public entry points

def read_raw(path) -> list[Plot]:
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror or error})") from None
    if not data:
        raise RawFileError(path, "file is empty")

    cursor = _Cursor(data, path)
    plots = []
    while True:
        fields, variables, binary = _read_header(cursor)
        flags = fields["flags"].lower().split()
        complex_values = "complex" in flags
        if not complex_values and "real" not in flags:
            cursor.fail(f"flags {fields['flags']!r} name neither real nor complex")
        reader = _read_binary if binary else _read_ascii
        table = reader(cursor, len(variables), fields["points_count"], complex_values)

        # The scale of a complex plot (frequency) is stored as complex with a zero imaginary part.
        vectors = {}
        for column, variable in enumerate(variables):
            vector = table[:, column]
            if complex_values and column == 0:
                vector = vector.real.copy()
            vectors[variable.name] = np.ascontiguousarray(vector)
        if not np.all(np.isfinite(vectors[variables[0].name])):
            raise RawFileError(path, f"scale vector {variables[0].name!r} of plot "
                                     f"{fields['plotname']!r} holds non-finite values")

        plots.append(Plot(
            title=fields.get("title", ""),
            plotname=fields["plotname"],
            flags=flags,
            variables=variables,
            vectors=vectors,
            date=fields.get("date", ""),
            command=fields.get("command", ""),
            source=str(path),
        ))

        _skip_blank(cursor)
        if cursor.at_end():
            return plots
        if not data.startswith(b"Title:", cursor.pos):
            raise RawFileError(path, f"unexpected bytes after plot {len(plots)} "
                                     f"({fields['plotname']!r}) at byte {cursor.pos}")


def read_plot(path, analysis: str = "transient") -> Plot:
    """The first plot whose name starts with `analysis` (case ignored)."""
    plots = read_raw(path)
    for plot in plots:
        if plot.plotname.lower().startswith(analysis.lower()):
            return plot
    raise RawFileError(path, f"no {analysis!r} plot (plots: {', '.join(p.plotname for p in plots)})")


def write_raw(path, plots: list[Plot], binary: bool = True):
    """Write plots in ngspice's raw format, one after another."""
    chunks = []
    for plot in plots:
        complex_values = plot.is_complex
        points = plot.points
        header = [
            f"Title: {plot.title}",
            f"Date: {plot.date}",
            f"Plotname: {plot.plotname}",
            f"Flags: {' '.join(plot.flags)}",
            f"No. Variables: {len(plot.variables)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        for index, variable in enumerate(plot.variables):
            extra = f" {variable.extra}" if variable.extra else ""
            header.append(f"\t{index}\t{variable.name}\t{variable.kind}{extra}")
        header.append("Binary:" if binary else "Values:")
        chunks.append(("\n".join(header) + "\n").encode("ascii"))

        columns = [np.asarray(plot.vectors[v.name]) for v in plot.variables]
        if any(len(column) != points for column in columns):
            raise ValueError(f"plot {plot.plotname!r}: vectors differ in length")
        table = np.column_stack(columns).astype(complex if complex_values else float)

        if binary:
            if complex_values:
                pairs = np.empty(table.shape + (2,), dtype="<f8")
                pairs[..., 0] = table.real
                pairs[..., 1] = table.imag
                chunks.append(pairs.tobytes())
            else:
                chunks.append(table.astype("<f8").tobytes())
            continue

        lines = []
        for point, row in enumerate(table):
            if complex_values:
                texts = [f"{value.real:.16e},{value.imag:.16e}" for value in row]
            else:
                texts = [f"{value:.16e}" for value in row]
            lines.append(f" {point}\t{texts[0]}")
            lines.extend(f"\t{text}" for text in texts[1:])
            lines.append("")
        chunks.append(("\n".join(lines) + "\n").encode("ascii"))

    Path(path).write_bytes(b"".join(chunks))
