import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


_NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)", re.IGNORECASE)
_REQUIRED = ("plotname", "flags", "no. variables", "no. points")
_REPEATABLE = ("command", "option")
_SINGLE = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")


@dataclass(frozen=True, eq=False)
class Plot:
    title: str
    name: str
    flags: tuple[str, ...]
    variables: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale(self) -> np.ndarray:
        values = self.vectors[self.variables[0]]
        return values.real.copy() if self.is_complex else values

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"{name!r} is not in plot {self.name!r} (it has {', '.join(self.variables)})")
        return self.vectors[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors


def read(path) -> list[Plot]:
    data = Path(path).read_bytes()
    plots = []
    cursor = _skip_space(data, 0)
    while cursor < len(data):
        plot, cursor = _read_plot(data, cursor, path)
        plots.append(plot)
        cursor = _skip_space(data, cursor)
    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return plots


def read_plot(path, kind: str) -> Plot:
    words = kind.lower().split()
    if not words:
        raise ValueError("plot kind is empty")
    matches = [plot for plot in read(path) if plot.name.lower().split()[: len(words)] == words]
    if not matches:
        raise RawFileError(f"{path}: no plot named {kind!r}")
    return matches[-1]


def _skip_space(data: bytes, cursor: int) -> int:
    while cursor < len(data) and data[cursor] in b" \t\r\n":
        cursor += 1
    return cursor


def _line(data: bytes, cursor: int, path) -> tuple[str, int]:
    end = data.find(b"\n", cursor)
    if end < 0:
        raise RawFileError(f"{path}: header line not terminated at byte {cursor}")
    try:
        text = data[cursor:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-text header line at byte {cursor}") from None
    return text.rstrip("\r"), end + 1


def _count(header: dict, key: str, path) -> int:
    text = header[key].strip()
    if not text.isdigit():
        raise RawFileError(f"{path}: bad {key} line {text!r}")
    return int(text)


def _read_plot(data: bytes, cursor: int, path) -> tuple[Plot, int]:
    # header
    header = {}
    line, cursor = _line(data, cursor, path)
    if not line.lower().startswith("title:"):
        raise RawFileError(f"{path}: plot does not begin with a Title line: {line[:60]!r}")
    header["title"] = line.partition(":")[2].strip()
    while True:
        line, cursor = _line(data, cursor, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        if key == "variables":
            break
        if key in _REPEATABLE:
            continue
        if key not in _SINGLE:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        if key in header:
            raise RawFileError(f"{path}: repeated {key} line")
        header[key] = value
    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise RawFileError(f"{path}: plot {header.get('plotname', '?').strip()!r} lacks {', '.join(missing)}")

    # flags and counts
    name = header["plotname"].strip()
    flags = tuple(header["flags"].lower().split())
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plot {name!r} is not supported")
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1 or any(flag not in ("real", "complex", "padded") for flag in flags):
        raise RawFileError(f"{path}: bad Flags line {header['flags']!r}")
    is_complex = kinds[0] == "complex"
    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot {name!r} has {count} variables and {points} points")

    # variable list
    variables = []
    for index in range(count):
        line, cursor = _line(data, cursor, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index) or fields[1].endswith(":"):
            raise RawFileError(f"{path}: plot {name!r} variable {index} line is {line[:60]!r}")
        variables.append(fields[1].lower())
    if len(set(variables)) != count:
        raise RawFileError(f"{path}: plot {name!r} repeats a variable name")

    # data section
    line, cursor = _line(data, cursor, path)
    section = line.strip().lower()
    if section == "binary:":
        table, cursor = _binary(data, cursor, points, count, is_complex, name, path)
    elif section == "values:":
        table, cursor = _ascii(data, cursor, points, count, is_complex, name, path)
    else:
        raise RawFileError(f"{path}: plot {name!r} has {line[:60]!r} where its data section should start")

    if not np.all(np.isfinite(table[:, 0])):
        raise RawFileError(f"{path}: plot {name!r} has a non-finite value in its scale {variables[0]!r}")
    vectors = {variable: table[:, column].copy() for column, variable in enumerate(variables)}
    plot = Plot(title=header["title"], name=name, flags=flags, variables=variables, vectors=vectors)
    return plot, cursor


def _binary(data, cursor, points, count, is_complex, name, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - cursor < size:
        raise RawFileError(
            f"{path}: plot {name!r} is truncated ({len(data) - cursor} bytes of {size} for "
            f"{points} points x {count} variables)"
        )
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=cursor)
    if is_complex:
        table = (values[0::2] + 1j * values[1::2]).reshape(points, count)
    else:
        table = values.reshape(points, count).copy()
    cursor += size
    rest = _skip_space(data, cursor)
    if rest < len(data) and not data[rest:rest + 6].lower() == b"title:":
        raise RawFileError(f"{path}: plot {name!r} is followed by {len(data) - cursor} bytes that do not start a plot")
    return table, cursor


def _ascii(data, cursor, points, count, is_complex, name, path):
    end = len(data)
    match = re.compile(rb"^Title:", re.IGNORECASE | re.MULTILINE).search(data, cursor)
    if match:
        end = match.start()
    # A cut inside the last number can still leave a readable number, so the section must end
    # with the newline that ngspice writes after every value.
    if not data[cursor:end].rstrip(b" \t").endswith(b"\n"):
        raise RawFileError(f"{path}: plot {name!r} Values section ends inside a line, the file is truncated")
    try:
        tokens = data[cursor:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: plot {name!r} has non-text bytes in its Values section") from None
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawFileError(
            f"{path}: plot {name!r} has {len(tokens)} fields in its Values section, "
            f"expected {expected} for {points} points x {count} variables"
        )

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1): (point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: plot {name!r} point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            table[point, column] = _value(token, is_complex, name, path)
    return table, end


def _value(token: str, is_complex: bool, name, path):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(_NUMBER.fullmatch(part) for part in parts):
        raise RawFileError(f"{path}: plot {name!r} has an unreadable value {token!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
