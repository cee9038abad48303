from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path, required=()):
    """Read the first plot of an ngspice raw file (binary or ASCII, real data).

    Returns a dict from lower-case vector name to a float array. Raises
    RawFileError for a missing, cut or garbled file, and for any name in
    required that the plot does not hold.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    header, data, form = _split(content, path)
    names, points = _parse_header(header, path)

    if form == "binary":
        values = _binary_values(data, len(names), points, path)
    else:
        values = _ascii_values(data, len(names), points, path)

    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in vectors]
    if missing:
        raise RawFileError(f"{path}: missing vectors {', '.join(missing)}")
    return vectors


# HEADER
def _split(content, path):
    for marker, form in ((b"\nBinary:\n", "binary"), (b"\nValues:\n", "ascii")):
        position = content.find(marker)
        if position >= 0:
            header = content[: position + 1]
            try:
                text = header.decode("ascii")
            except UnicodeDecodeError:
                raise RawFileError(f"{path}: header is not ASCII text") from None
            return text, content[position + len(marker):], form
    raise RawFileError(f"{path}: no Binary: or Values: line, header cut or garbled")


def _parse_header(text, path):
    fields = {}
    lines = text.splitlines()
    variables_at = None
    for number, line in enumerate(lines):
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: header line {number + 1} has no field: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            variables_at = number + 1
            break
        fields[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' field")
    if variables_at is None:
        raise RawFileError(f"{path}: header has no Variables: list")

    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: flags '{fields['flags']}' are not real data")

    count = _positive_integer(fields["no. variables"], "No. Variables", path)
    points = _positive_integer(fields["no. points"], "No. Points", path)

    rows = [line for line in lines[variables_at:] if line.strip()]
    if len(rows) != count:
        raise RawFileError(f"{path}: {len(rows)} variable lines, header says {count}")
    names = []
    for index, row in enumerate(rows):
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {row!r}")
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector names")
    return names, points


def _positive_integer(text, label, path):
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {label} is not an integer: {text!r}") from None
    if value <= 0:
        raise RawFileError(f"{path}: {label} is {value}")
    return value


# DATA
def _binary_values(data, count, points, path):
    needed = count * points * 8
    if len(data) < needed:
        raise RawFileError(
            f"{path}: truncated, {len(data)} data bytes for {points} points of {count} vectors"
        )
    return np.frombuffer(data[:needed], dtype="<f8").reshape(points, count)


def _ascii_values(data, count, points, path):
    # Each point is its index followed by one value per vector. A second plot
    # may follow the first, so only the tokens of the first are read.
    tokens = data.split(maxsplit=points * (count + 1))
    if len(tokens) < points * (count + 1):
        raise RawFileError(f"{path}: truncated, fewer than {points} points")
    table = tokens[: points * (count + 1)]
    if any(table[row * (count + 1)] != str(row).encode() for row in range(points)):
        raise RawFileError(f"{path}: point indices out of sequence")
    try:
        values = np.array(table, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in data section") from None
    return values[:, 1:]
