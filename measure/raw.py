"""ngspice raw file reader."""

import numpy as np

from . import MeasureError

HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
               "No. Points", "Dimensions", "Option", "Variables", "Binary", "Values")

KINDS = {
    "operating point": "op",
    "ac analysis": "ac",
    "noise spectral density curves": "noise",
    "integrated noise": "noise_total",
    "transient analysis": "tran",
    "dc transfer characteristic": "dc",
}


class RawError(MeasureError):
    pass


class Plot:
    """One analysis of a raw file, with its vectors by lower-case name."""

    def __init__(self, index, title, name, complex_data, names, data):
        self.index = index
        self.title = title
        self.name = name
        self.kind = KINDS.get(name.lower(), name.lower())
        self.complex = complex_data
        self.names = names
        self.data = data

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        values = self.data[:, 0]
        return values.real if self.complex else values

    def has(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasureError(f"plot {self.index} ({self.name}) has no vector {key}; "
                               f"it holds {', '.join(self.names)}")
        return self.data[:, self.names.index(key)]

    def real(self, name):
        values = self[name]
        return values.real if self.complex else values

    def describe(self):
        return f"plot {self.index} ({self.kind}, {self.points} points)"


def read(path):
    """Return every plot of an ngspice raw file, binary or ascii, in file order."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    if not content:
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(content):
        # skip blank lines between plots
        if content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
            continue
        plot, position = _read_plot(content, position, len(plots), path)
        plots.append(plot)
    return plots


def _read_plot(content, position, index, path):
    where = f"{path}, plot {index}"
    fields = {}
    names = []
    declared = None

    # parse header lines
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{where}: header ends before a Binary: or Values: line (truncated file)")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if declared is not None and len(names) < declared:
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{where}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"{where}: unparsed header line {line!r}")
        value = value.strip()
        if key == "Variables":
            if "No. Variables" not in fields:
                raise RawError(f"{where}: Variables: comes before No. Variables:")
            declared = _count(fields["No. Variables"], "No. Variables", where)
            if declared < 1:
                raise RawError(f"{where}: No. Variables is {declared}")
            continue
        if key in ("Binary", "Values"):
            break
        fields[key] = value

    # check header contents
    for required in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if required not in fields:
            raise RawError(f"{where}: header has no {required}: line")
    if declared is None or len(names) != declared:
        raise RawError(f"{where}: header lists {len(names)} variables, No. Variables says {declared}")
    points = _count(fields["No. Points"], "No. Points", where)
    if points < 1:
        raise RawError(f"{where}: plot '{fields['Plotname']}' has no points")
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawError(f"{where}: unknown Flags: {fields['Flags']!r}")

    # read values
    if key == "Binary":
        data, position = _binary(content, position, points, declared, complex_data, where)
    else:
        data, position = _ascii(content, position, points, declared, complex_data, where)

    plot = Plot(index, fields.get("Title", ""), fields["Plotname"], complex_data, names, data)
    return plot, position


def _count(text, key, where):
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{where}: {key} is not a number: {text!r}") from None


def _binary(content, position, points, variables, complex_data, where):
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    if position + size > len(content):
        raise RawError(f"{where}: binary section holds {len(content) - position} bytes, "
                       f"header promises {size} (truncated file)")
    values = np.frombuffer(content, dtype="<f8", count=points * variables * width, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    data = values.reshape(points, variables).copy()
    position += size

    # a following plot must start right after the data
    rest = content[position:position + 6]
    if rest and not rest.startswith(b"Title:") and rest.strip(b"\r\n"):
        raise RawError(f"{where}: unexpected bytes after the binary section")
    return data, position


def _ascii(content, position, points, variables, complex_data, where):
    data = np.zeros((points, variables), dtype=complex if complex_data else float)
    expected = points * variables
    count = 0
    while count < expected:
        if position >= len(content):
            break
        end = content.find(b"\n", position)
        if end < 0:
            # a last line without its newline may have lost digits
            raise RawError(f"{where}: Values: section ends inside a line (truncated file)")
        line = content[position:end].decode("latin-1").strip()
        position = end + 1
        if not line:
            continue
        parts = line.split()
        column = count % variables
        if column == 0:
            if len(parts) != 2 or not parts[0].isdigit() or int(parts[0]) != count // variables:
                raise RawError(f"{where}: unparsed value line {line!r}")
            parts = parts[1:]
        if len(parts) != 1:
            raise RawError(f"{where}: unparsed value line {line!r}")
        data[count // variables, column] = _number(parts[0], complex_data, where)
        count += 1
    if count < expected:
        raise RawError(f"{where}: Values: section holds {count} values, "
                       f"header promises {expected} (truncated file)")
    return data, position


def _number(text, complex_data, where):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: unparsed value {text!r}") from None
