from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = {
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
    "options",
}


@dataclass
class Plot:
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)
    scale: str = ""

    def vector(self, name):
        # ngspice writes node voltages as v(node) and current-type let vectors as i(name),
        # so a bare name is tried in those two forms as well
        wanted = name.lower()
        by_name = {key.lower(): key for key in self.vectors}
        if wanted in by_name:
            return self.vectors[by_name[wanted]]
        matches = [by_name[form] for form in (f"v({wanted})", f"i({wanted})") if form in by_name]
        if len(matches) == 1:
            return self.vectors[matches[0]]
        if matches:
            raise RawError(f"plot '{self.name}': vector '{name}' is ambiguous ({', '.join(matches)})")
        raise RawError(f"plot '{self.name}': no vector '{name}'")

    def has(self, name):
        try:
            self.vector(name)
        except RawError:
            return False
        return True

    @property
    def scale_vector(self):
        return self.vectors[self.scale]


def read_raw(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error
    try:
        return parse_raw(data)
    except RawError as error:
        raise RawError(f"{path}: {error}") from error


def parse_raw(data):
    if not data:
        raise RawError("empty raw file")
    plots = []
    position = 0
    while position < len(data):
        plot, position = _parse_plot(data, position)
        plots.append(plot)
    return plots


def _parse_plot(data, position):
    if not data.startswith(b"Title:", position):
        raise RawError(f"garbled header at byte {position}")
    marker = data.find(b"Binary:\n", position)
    if marker < 0:
        if data.find(b"Values:\n", position) >= 0:
            raise RawError("ASCII raw file, expected binary (set filetype=binary)")
        raise RawError(f"truncated header at byte {position}")
    try:
        lines = data[position:marker].decode("utf-8").replace("\r", "").split("\n")
    except UnicodeDecodeError as error:
        raise RawError(f"garbled header at byte {position}") from error
    start = marker + len(b"Binary:\n")

    header = {}
    variable_lines = None
    for line in lines:
        if not line.strip():
            continue
        if variable_lines is not None:
            variable_lines.append(line)
            continue
        if line.strip() == "Variables:":
            variable_lines = []
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"unparsed header line '{line}'")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"header has no '{key}' line")
    if variable_lines is None:
        raise RawError("header has no 'Variables:' line")

    flags = header["flags"].lower()
    if flags not in ("real", "complex"):
        raise RawError(f"unknown flags '{header['flags']}'")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError as error:
        raise RawError(f"garbled variable or point count: {error}") from error
    if variable_count < 1 or point_count < 0:
        raise RawError(f"bad counts: {variable_count} variables, {point_count} points")

    names = []
    for index, line in enumerate(variable_lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"unparsed variable line '{line}'")
        names.append(fields[1])
    if len(names) != variable_count:
        raise RawError(f"header declares {variable_count} variables, lists {len(names)}")
    if len({name.lower() for name in names}) != len(names):
        raise RawError(f"duplicate vector names in plot '{header['plotname']}'")

    width = 2 if flags == "complex" else 1
    size = point_count * variable_count * width * 8
    if len(data) - start < size:
        raise RawError(
            f"truncated: plot '{header['plotname']}' declares {point_count} points, "
            f"data holds {(len(data) - start) // (variable_count * width * 8)}"
        )
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=start)
    values = values.reshape(point_count, variable_count, width)

    vectors = {}
    for index, name in enumerate(names):
        column = values[:, index, :]
        if width == 2:
            column = column[:, 0] + 1j * column[:, 1]
            if index == 0 and not np.any(column.imag):
                column = column.real
        else:
            column = column[:, 0]
        vectors[name] = column.copy()

    plot = Plot(name=header["plotname"], flags=flags, vectors=vectors, scale=names[0])
    return plot, start + size


def find_plot(plots, *names, scale=None):
    found = [
        plot
        for plot in plots
        if all(plot.has(name) for name in names) and (scale is None or plot.scale.lower() == scale)
    ]
    wanted = ", ".join(names)
    if not found:
        raise RawError(f"no plot holds {wanted}")
    if len(found) > 1:
        raise RawError(f"{len(found)} plots hold {wanted}")
    return found[0]


def require_stop(scale, stop, rel=1e-6):
    scale = np.real(np.asarray(scale))
    if scale.size == 0:
        raise RawError("record holds no points")
    if scale[-1] < stop * (1 - rel):
        raise RawError(f"record ends at {scale[-1]:g}, short of the requested stop {stop:g}")
