"""Reader for ngspice raw files, binary or ascii."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path, plotname=None):
    """Vectors of one plot by lower-case name; the last plot unless plotname picks one."""
    plots = read_plots(path)

    if plotname is None:
        plot = plots[-1]
    else:
        matches = [p for p in plots if p["plotname"].lower().startswith(plotname.lower())]
        if not matches:
            names = ", ".join(p["plotname"] for p in plots)
            raise RawFileError(f"{path}: no plot named {plotname!r} (has {names})")
        plot = matches[0]

    if plot["complex"]:
        raise RawFileError(f"{path}: plot {plot['plotname']!r} holds complex data, which is not read")
    return plot["vectors"]


def read_plots(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1

        if not line:
            continue
        if line in ("Binary:", "Values:"):
            layout = line[:-1].lower()
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key, value = key.strip().lower(), value.strip()
        header[key] = value

        if key == "variables":
            count = _header_int(header, "no. variables", path)
            lines, position = _next_lines(data, position, count, path)
            for entry in lines:
                fields = entry.split()
                if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                    raise RawFileError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[1].lower())

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    flags = header.get("flags", "").lower()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: missing or unknown Flags line {flags!r}")
    if len(names) != count or count < 1:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name appears twice")

    width = 2 if is_complex else 1
    if layout == "binary":
        size = points * count * width * 8
        if len(data) - position < size:
            raise RawFileError(f"{path}: binary data truncated "
                               f"({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
    else:
        table, position = _read_values(data, position, points, count, is_complex, path)

    if is_complex:
        table = table.reshape(points, count, 2)
        table = table[..., 0] + 1j * table[..., 1]
    else:
        table = table.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds a value that is not finite")

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    plot = {"plotname": header.get("plotname", ""), "complex": is_complex, "vectors": vectors}
    return plot, position


def _header_int(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise RawFileError(f"{path}: header has no {key!r} line") from None
    except ValueError:
        raise RawFileError(f"{path}: garbled {key!r} line {header[key]!r}") from None


def _next_lines(data, position, count, path):
    lines = []
    for _ in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: variable list truncated")
        lines.append(data[position:end].decode("latin-1").strip())
        position = end + 1
    return lines, position


def _read_values(data, position, points, count, is_complex, path):
    # Each point is its index followed by one value per variable; a complex
    # value is written as "re,im". The next plot, if any, starts with Title:.
    end = data.find(b"Title:", position)
    end = len(data) if end < 0 else end
    tokens = data[position:end].decode("latin-1").split()

    expected = points * (count + 1)
    if len(tokens) != expected:
        raise RawFileError(f"{path}: ascii data has {len(tokens)} fields, expected {expected}")

    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(index != str(k) for k, index in enumerate(rows[:, 0])):
        raise RawFileError(f"{path}: ascii point indices out of order")

    fields = rows[:, 1:].ravel()
    if is_complex:
        fields = [part for field in fields for part in field.split(",")]
    try:
        table = np.array(fields, dtype=float)
    except ValueError:
        raise RawFileError(f"{path}: ascii data holds a field that is not a number") from None
    if table.size != points * count * (2 if is_complex else 1):
        raise RawFileError(f"{path}: garbled complex values in ascii data")
    return table, end
