"""Reader for ngspice raw files (binary and ASCII, real and complex)."""

import numpy as np


class RawFileError(ValueError):
    pass


OPTIONAL_KEYS = ("Title", "Date", "Command", "Option", "Offset", "Dimensions")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded", "forward", "log"}


class Plot:
    def __init__(self, title, plotname, flags, names, kinds, data):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self._data = data

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self._data[0]) if self._data else 0

    @property
    def scale(self):
        return self._data[0]

    def _index(self, name):
        lowered = [n.lower() for n in self.names]
        key = name.lower()
        candidates = [key, f"v({key})", f"i({key})"]
        if key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")
        if key.startswith("i(") and key.endswith(")"):
            candidates.append(key[2:-1] + "#branch")
        for candidate in candidates:
            if candidate in lowered:
                return lowered.index(candidate)
        raise RawFileError(
            f"no vector '{name}' in plot '{self.plotname}' (has: {', '.join(self.names)})")

    def __contains__(self, name):
        try:
            self._index(name)
        except RawFileError:
            return False
        return True

    def __getitem__(self, name):
        return self._data[self._index(name)]

    def vector(self, name):
        return self[name]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawFileError(f"vector '{name}' is complex where a real one is needed")
            values = values.real
        return values


def _line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header cut off at byte {position}")
    try:
        text = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header has non-ASCII bytes at byte {position}") from None
    return text, end + 1


def _count(value, key, path):
    try:
        number = int(value.strip())
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not an integer: '{value.strip()}'") from None
    if number < 0:
        raise RawFileError(f"{path}: '{key}' is negative")
    return number


def _parse_value(token, is_complex, where, path):
    try:
        if is_complex:
            parts = token.split(",")
            if len(parts) != 2:
                raise ValueError
            value = complex(float(parts[0]), float(parts[1]))
        else:
            value = float(token)
    except ValueError:
        raise RawFileError(f"{path}: garbled value '{token}' at {where}") from None
    return value


def _read_plot(data, position, path):
    header = {}
    names, kinds = [], []

    # header lines up to Variables:
    text, position = _line(data, position, path)
    if not text.startswith("Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (first line '{text[:40]}')")
    header["Title"] = text.partition(":")[2].strip()
    while True:
        text, position = _line(data, position, path)
        key, colon, value = text.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{text[:60]}'")
        if key == "Variables":
            break
        if key in ("Plotname", "Flags", "No. Variables", "No. Points") or key in OPTIONAL_KEYS:
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unknown header line '{text[:60]}'")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    flags = set(header["Flags"].lower().split())
    if not flags or not flags <= KNOWN_FLAGS or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: unknown flags '{header['Flags']}'")
    is_complex = "complex" in flags
    variables = _count(header["No. Variables"], "No. Variables", path)
    points = _count(header["No. Points"], "No. Points", path)
    if variables < 1:
        raise RawFileError(f"{path}: plot has no variables")

    # variable list
    for index in range(variables):
        text, position = _line(data, position, path)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {index}: '{text[:60]}'")
        names.append(fields[1])
        kinds.append(fields[2])
    if len({n.lower() for n in names}) != len(names):
        raise RawFileError(f"{path}: repeated vector names")

    # data
    text, position = _line(data, position, path)
    columns = variables * (2 if is_complex else 1)
    if text == "Binary:":
        size = 8 * columns * points
        if position + size > len(data):
            raise RawFileError(
                f"{path}: binary data cut off ({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=columns * points, offset=position)
        table = table.reshape(points, columns)
        position += size
        if is_complex:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    elif text == "Values:":
        table = np.empty((points, variables), dtype=complex if is_complex else float)
        for point in range(points):
            for index in range(variables):
                while True:
                    if position >= len(data):
                        raise RawFileError(
                            f"{path}: ASCII data cut off at point {point} of {points}")
                    text, position = _line(data, position, path)
                    if text.strip():
                        break
                fields = text.split()
                where = f"point {point}, vector {names[index]}"
                if index == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawFileError(f"{path}: garbled point line '{text[:60]}' at {where}")
                elif len(fields) != 1:
                    raise RawFileError(f"{path}: garbled value line '{text[:60]}' at {where}")
                table[point, index] = _parse_value(fields[-1], is_complex, where, path)
        while position < len(data) and not data[position:position + 1].strip():
            position += 1
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{text[:40]}'")

    if not np.all(np.isfinite(table)):
        point, index = np.argwhere(~np.isfinite(table))[0]
        raise RawFileError(
            f"{path}: non-finite value in vector {names[index]} at point {point}")
    data_columns = [np.array(table[:, i]) for i in range(variables)]
    plot = Plot(header["Title"], header["Plotname"], flags, names, kinds, data_columns)
    return plot, position


def read_plots(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read(path, plot=None):
    """One plot, by index or plot name; a file of several plots needs the choice."""
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots, name the one to read")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: no plot {plot} (holds {len(plots)})")
        return plots[plot]
    for candidate in plots:
        if candidate.plotname.lower() == str(plot).lower():
            return candidate
    raise RawFileError(f"{path}: no plot named '{plot}'")


def write(path, names, kinds, vectors, plotname="Transient Analysis", title="generated",
          binary=True):
    """Write one plot as ngspice does, for test inputs."""
    vectors = [np.asarray(v) for v in vectors]
    is_complex = any(np.iscomplexobj(v) for v in vectors)
    points = len(vectors[0])
    if any(len(v) != points for v in vectors):
        raise ValueError("vectors differ in length")
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, (name, kind) in enumerate(zip(names, kinds)):
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))
            if is_complex:
                table = np.empty((points, 2 * len(vectors)))
                for index, vector in enumerate(vectors):
                    table[:, 2 * index] = np.real(vector)
                    table[:, 2 * index + 1] = np.imag(vector)
            else:
                table = np.column_stack(vectors)
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for point in range(points):
                for index, vector in enumerate(vectors):
                    value = vector[point]
                    text = (f"{value.real:.15e},{value.imag:.15e}" if is_complex
                            else f"{float(value):.15e}")
                    lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))
