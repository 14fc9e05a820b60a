"""Reader for ngspice raw files, binary or ASCII, with one or more plots."""

import numpy as np

from measure import MeasureError

REQUIRED_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
OPTIONAL_FIELDS = ("command", "option", "dimensions")


class Plot:
    def __init__(self, title, date, name, complex_data, vectors):
        self.title = title
        self.date = date
        self.name = name
        self.complex_data = complex_data
        self.vectors = vectors
        self.scale = next(iter(vectors))

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"plot '{self.name}' has no vector '{name}'") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.vectors)} vectors, {len(self[self.scale])} points)"


class _Cursor:
    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.position = 0

    def at_end(self):
        return self.position >= len(self.data)

    def line(self):
        if self.at_end():
            raise MeasureError(f"{self.path}: file ends inside a plot")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            raise MeasureError(f"{self.path}: truncated, the last line has no line end")
        text = self.data[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text

    def skip_blank_lines(self):
        while not self.at_end():
            end = self.data.find(b"\n", self.position)
            if end < 0:
                end = len(self.data)
            if self.data[self.position:end].strip():
                return
            self.position = end + 1

    def take(self, count):
        if self.position + count > len(self.data):
            raise MeasureError(
                f"{self.path}: truncated, {count} bytes of data announced and "
                f"{len(self.data) - self.position} present"
            )
        chunk = self.data[self.position:self.position + count]
        self.position += count
        return chunk


def _count(fields, key, path):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(f"{path}: '{key}' is not a count: {text!r}") from None
    if value < 1:
        raise MeasureError(f"{path}: '{key}' must be at least 1, not {value}")
    return value


def _header(cursor):
    fields = {}
    while True:
        line = cursor.line()
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in REQUIRED_FIELDS + OPTIONAL_FIELDS + ("variables",):
            raise MeasureError(f"{cursor.path}: garbled header line {line!r}")
        if key == "variables":
            break
        if key in REQUIRED_FIELDS and key in fields:
            raise MeasureError(f"{cursor.path}: header field '{key}' given twice")
        fields[key] = value.strip()

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise MeasureError(f"{cursor.path}: header lacks {', '.join(missing)}")
    return fields


def _variable_names(cursor, count):
    names = []
    for index in range(count):
        words = cursor.line().split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{cursor.path}: garbled variable line for index {index}")
        names.append(words[1].lower())
    return names


def _binary_values(cursor, points, variables, complex_data):
    width = 2 if complex_data else 1
    count = points * variables * width
    values = np.frombuffer(cursor.take(8 * count), dtype="<f8").reshape(points, variables, width)
    if complex_data:
        return values[:, :, 0] + 1j * values[:, :, 1]
    return values[:, :, 0].copy()


def _ascii_number(text, complex_data, path):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: value {text!r} does not parse") from None


def _ascii_values(cursor, points, variables, complex_data):
    values = np.zeros((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        cursor.skip_blank_lines()
        for variable in range(variables):
            words = cursor.line().split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise MeasureError(f"{cursor.path}: point {point} is missing or garbled")
                words = words[1:]
            if len(words) != 1:
                raise MeasureError(f"{cursor.path}: garbled value line in point {point}")
            values[point, variable] = _ascii_number(words[0], complex_data, cursor.path)
    return values


def _plot(cursor):
    fields = _header(cursor)
    variables = _count(fields, "no. variables", cursor.path)
    points = _count(fields, "no. points", cursor.path)

    flags = fields["flags"].lower().split()
    if "unpadded" in flags:
        raise MeasureError(f"{cursor.path}: unpadded plots are not supported")
    if "real" in flags and "complex" not in flags:
        complex_data = False
    elif "complex" in flags and "real" not in flags:
        complex_data = True
    else:
        raise MeasureError(f"{cursor.path}: flags {fields['flags']!r} name neither real nor complex")

    names = _variable_names(cursor, variables)

    marker = cursor.line().strip().lower()
    if marker == "binary:":
        values = _binary_values(cursor, points, variables, complex_data)
    elif marker == "values:":
        values = _ascii_values(cursor, points, variables, complex_data)
    else:
        raise MeasureError(f"{cursor.path}: expected 'Binary:' or 'Values:', found {marker!r}")

    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{cursor.path}: plot '{fields['plotname']}' holds NaN or infinity")

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, values[:, index].copy())
    return Plot(fields["title"], fields["date"], fields["plotname"], complex_data, vectors)


def read(path):
    with open(path, "rb") as stream:
        cursor = _Cursor(stream.read(), path)

    plots = []
    cursor.skip_blank_lines()
    while not cursor.at_end():
        plots.append(_plot(cursor))
        cursor.skip_blank_lines()

    if not plots:
        raise MeasureError(f"{path}: no plot in the file")
    return plots


def vector(path, name):
    for plot in reversed(read(path)):
        if name in plot:
            return plot[name]
    raise MeasureError(f"{path}: no plot holds '{name}'")
