# ---------------------------------------------------------------------------
# rawfile.py   reader and writer of ngspice raw files
# ---------------------------------------------------------------------------
"""Reader and writer of ngspice raw files.

ngspice writes plots back to back into one file (``write f.raw tran1.all
ac1.all``), each with its own header, in binary form or, after ``set
filetype=ascii``, as text. Binary values are little-endian IEEE doubles,
two per value (real, imaginary) in a plot flagged complex. A vector shorter
than the plot carries a ``dims=`` attribute. Its missing points are filled
with zeros in a padded plot and left out of an ``unpadded`` one.

The values are decoded by spicelib's RawRead. The reader is strict because
every figure of the benches rests on it, and the headers are therefore
walked and checked here as well. A file cut short, a header line that is
missing, repeated or unreadable, an unknown flag or attribute, a variable
list that disagrees with ``No. Variables`` and a value that is not a finite
number all raise RawFileError, as does every error of spicelib. So does a
name listed twice in a plot, unless the caller allows it.
"""

import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawFileError(ValueError):
    """A raw file that cannot be read exactly as its header describes."""


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

class _Flags:
    """Flags of a plot's header, as properties."""

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def padded(self):
        return "unpadded" not in self.flags


@dataclass
class Plot(_Flags):
    """One plot of a raw file. Names are lower-case, arrays follow names."""

    title:      str
    plotname:   str
    flags:      tuple
    names:      list
    types:      list
    arrays:     list
    date:       str = ""
    points:     int = 0
    dimensions: tuple = ()
    commands:   list = field(default_factory=list)
    options:    list = field(default_factory=list)

    @property
    def scale(self):
        return self.arrays[0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise KeyError(f"plot '{self.plotname}' has no vector '{key}' "
                           f"(it holds {', '.join(self.names)})")
        return self.arrays[self.names.index(key)]


def make_plot(plotname, vectors, title="generated", types=None):
    """Build a plot from a mapping of vector names to equal-length arrays."""
    names = [name.lower() for name in vectors]
    arrays = [np.asarray(vectors[name]) for name in vectors]
    is_complex = any(np.iscomplexobj(array) for array in arrays)
    dtype = complex if is_complex else float
    arrays = [array.astype(dtype) for array in arrays]
    if types is None:
        types = [_default_type(name) for name in names]
    return Plot(title=title, plotname=plotname,
                flags=("complex",) if is_complex else ("real",),
                names=names, types=list(types), arrays=arrays,
                points=len(arrays[0]))


def _default_type(name):
    if name in ("time", "frequency"):
        return name
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    return "notype"


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

_SINGLE_KEYS   = ("title", "date", "plotname", "flags", "no. variables",
                  "no. points", "dimensions")
_REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
_KNOWN_FLAGS   = {"real", "complex", "padded", "unpadded"}
_KNOWN_ATTRS   = {"min", "max", "color", "grid", "plot", "dims", "scale"}

_HEADER_LINE   = re.compile(rb"^[ \t]*[A-Za-z][A-Za-z. ]*:", re.MULTILINE)
_VARIABLE_LINE = re.compile(r"\s*\d+\s+\S+\s+\S+")

# RawRead raises SpiceReadException for most faults, but a header number or
# an ASCII value that does not parse and a missing header line escape as
# ValueError or KeyError, and a short trace as AssertionError.
_SPICELIB_ERRORS = (SpiceReadException, ValueError, LookupError,
                    AssertionError)


@dataclass
class _Header(_Flags):
    """Header of one plot and the byte range of its data section."""

    fields:     dict
    flags:      tuple
    names:      list
    spellings:  list
    labels:     list
    types:      list
    tails:      list
    lengths:    list
    points:     int
    dimensions: tuple
    commands:   list
    options:    list
    section:    str
    start:      int
    list_start: int
    list_end:   int
    data_start: int
    data_end:   int = 0


    @property
    def renamed(self):
        return self.labels != self.spellings


def read(path, unique_names=True):
    """Read every plot of an ngspice raw file, in file order.

    With unique_names false a name may be listed more than once, as in the
    per-device summary of a noise analysis, and a lookup by name gives the
    first of them.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    headers = _split(data, str(path), unique_names)
    tables = _decode(path, data, headers)

    plots = []
    for header, arrays in zip(headers, tables):
        where = f"{path}: plot '{header.fields['plotname']}'"
        arrays = [array[:length]
                  for array, length in zip(arrays, header.lengths)]

        # values that are not finite (RawRead passes them through)
        for name, array in zip(header.names, arrays):
            bad = np.flatnonzero(~np.isfinite(array))
            if bad.size:
                raise RawFileError(f"{where}: vector '{name}' is not a finite "
                                   f"number at point {bad[0]}")

        plots.append(Plot(title=header.fields["title"],
                          plotname=header.fields["plotname"],
                          flags=header.flags, names=header.names,
                          types=header.types, arrays=arrays,
                          date=header.fields.get("date", ""),
                          points=header.points,
                          dimensions=header.dimensions,
                          commands=header.commands, options=header.options))
    return plots


# ---------------------------------------------------------------------------
# Headers and plot boundaries
# ---------------------------------------------------------------------------

def _split(data, source, unique_names):
    """Headers of every plot in file order, each with its data range."""
    # RawRead ignores bytes after the last plot, drops a plot whose header is
    # cut short and checks no variable count, index, flag or attribute. Every
    # header is therefore walked and checked here before RawRead reads it.
    headers = []
    position = 0
    while position < len(data):
        header = _parse_header(data, position, source, unique_names)
        _locate_data(data, header, f"{source}: plot "
                                   f"'{header.fields['plotname']}'")
        headers.append(header)
        position = _skip_blank(data, header.data_end)
    return headers


def _skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _read_line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{where}: header ends before its data section")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_header(data, position, source, unique_names):
    start = position
    where = f"{source}: plot at byte {position}"
    fields = {}
    commands, options = [], []
    variables = None
    list_start = list_end = position

    # header lines
    while True:
        if position >= len(data):
            raise RawFileError(f"{where}: header ends before its data section")
        line_start = position
        line, position = _read_line(data, position, where)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if "plotname" in fields:
            where = f"{source}: plot '{fields['plotname']}'"
        if not colon:
            if variables is not None and _VARIABLE_LINE.match(line):
                raise RawFileError(
                    f"{where}: more variables listed than No. Variables "
                    f"({len(variables)})")
            raise RawFileError(f"{where}: unreadable header line {line!r}")
        if key == "command":
            commands.append(value)
        elif key == "option":
            options.append(value)
        elif key in ("values", "binary"):
            if value:
                raise RawFileError(f"{where}: unreadable header line {line!r}")
            section = key
            break
        elif key == "variables":
            if variables is not None:
                raise RawFileError(f"{where}: repeated 'Variables:' line")
            if "no. variables" not in fields:
                raise RawFileError(
                    f"{where}: 'Variables:' comes before 'No. Variables:'")
            count = _header_int(fields, "no. variables", where)
            lines = [value] if value else []
            while len(lines) < count:
                if position >= len(data):
                    raise RawFileError(f"{where}: variable list cut short")
                line, position = _read_line(data, position, where)
                lines.append(line)
            variables = [_parse_variable(text, index, count, where)
                         for index, text in enumerate(lines)]
            list_start, list_end = line_start, position
        elif key in _SINGLE_KEYS:
            if key in fields:
                raise RawFileError(f"{where}: repeated '{key}:' line")
            fields[key] = value
        else:
            raise RawFileError(f"{where}: unreadable header line {line!r}")

    # header fields
    for key in _REQUIRED_KEYS:
        if key not in fields:
            raise RawFileError(f"{where}: missing '{key}:' line")
    if variables is None:
        raise RawFileError(f"{where}: missing 'Variables:' section")
    where = f"{source}: plot '{fields['plotname']}'"
    count = _header_int(fields, "no. variables", where)
    points = _header_int(fields, "no. points", where)
    flags = _parse_flags(fields["flags"], where)
    dimensions = ()
    if "dimensions" in fields:
        dimensions = _parse_dims(fields["dimensions"], where)
        if int(np.prod(dimensions)) != points:
            raise RawFileError(
                f"{where}: Dimensions {fields['dimensions']} disagree with "
                f"No. Points {points}")
    if len(variables) != count:
        raise RawFileError(f"{where}: {len(variables)} variables listed, "
                           f"No. Variables says {count}")
    names = [variable[0] for variable in variables]
    spellings = [variable[3] for variable in variables]
    labels = spellings
    if len(set(names)) != len(names):
        if unique_names:
            raise RawFileError(f"{where}: a variable name is listed twice")

        # RawRead keys its vectors by name, so a repeated name fails in a
        # binary plot and gives the last column twice in an ASCII one. Such a
        # plot is read under numbered names from a temporary copy.
        labels = [f"vector_{index}" for index in range(count)]
    lengths = [variable[2] or points for variable in variables]
    for name, length in zip(names, lengths):
        if length > points:
            raise RawFileError(f"{where}: vector '{name}' is longer "
                               f"({length}) than No. Points ({points})")

    return _Header(fields=fields, flags=flags, names=names,
                   spellings=spellings, labels=labels,
                   types=[variable[1] for variable in variables],
                   tails=[variable[4] for variable in variables],
                   lengths=lengths, points=points, dimensions=dimensions,
                   commands=commands, options=options, section=section,
                   start=start, list_start=list_start, list_end=list_end,
                   data_start=position)


def _header_int(fields, key, where):
    text = fields[key]
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{where}: unreadable '{key}:' value {text!r}")
    value = int(text)
    if value < 1:
        raise RawFileError(f"{where}: '{key}:' is {value}, nothing to read")
    return value


def _parse_flags(text, where):
    flags = tuple(token.lower() for token in text.split())
    unknown = [flag for flag in flags if flag not in _KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flag '{unknown[0]}'")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: flags {text!r} must hold exactly one "
                           f"of real and complex")
    if "padded" in flags and "unpadded" in flags:
        raise RawFileError(f"{where}: flags {text!r} are contradictory")
    return flags


def _parse_dims(text, where):
    parts = text.split(",")
    if not all(re.fullmatch(r"\s*\d+\s*", part) for part in parts):
        raise RawFileError(f"{where}: unreadable dimensions {text!r}")
    dims = tuple(int(part) for part in parts)
    if min(dims) < 1:
        raise RawFileError(f"{where}: dimensions {text!r} hold a zero")
    return dims


def _parse_variable(line, index, count, where):
    # Split at tabs, as ngspice and RawRead do, because the noise generators
    # of OSDI devices have names with spaces in them.
    fields = line.strip().split("\t")
    tokens = fields[2].split() if len(fields) == 3 else []
    if (not tokens or not fields[0].isdigit() or not fields[1]
            or fields[1] != fields[1].strip()):
        raise RawFileError(
            f"{where}: variable {index} line {line!r} is unreadable "
            f"(No. Variables says {count})")
    number, spelling, tail = fields
    if int(number) != index:
        raise RawFileError(f"{where}: variable line {line!r} should carry "
                           f"index {index}")
    length = 0
    for attribute in tokens[1:]:
        name, equals, value = attribute.partition("=")
        if not equals or name.lower() not in _KNOWN_ATTRS:
            raise RawFileError(f"{where}: unknown attribute {attribute!r} of "
                               f"variable '{spelling}'")
        if name.lower() == "dims":
            length = int(np.prod(_parse_dims(value, where)))
    return spelling.lower(), tokens[0].lower(), length, spelling, tail


def _segments(points, lengths, padded):
    """Runs of points that hold the same set of vectors, in file order."""
    if padded:
        return [(0, points, list(range(len(lengths))))]
    edges = sorted({0, points, *lengths})
    runs = []
    for start, stop in zip(edges[:-1], edges[1:]):
        active = [index for index, length in enumerate(lengths)
                  if length > start]
        runs.append((start, stop, active))
    return runs


def _locate_data(data, header, where):
    runs = _segments(header.points, header.lengths, header.padded)
    values = sum((stop - start) * len(active) for start, stop, active in runs)

    # binary section
    if header.section == "binary":
        width = 2 if header.is_complex else 1
        header.data_end = header.data_start + values * width * 8
        if header.data_end > len(data):
            raise RawFileError(f"{where}: file is cut short, "
                               f"{len(data) - header.data_start} of "
                               f"{values * width * 8} data bytes present")
        return

    # ASCII section
    match = _HEADER_LINE.search(data, header.data_start)
    header.data_end = match.start() if match else len(data)
    section = data[header.data_start:header.data_end]

    # A last value cut short and surplus rows are checked here, because
    # RawRead parses each value with float() and stops after No. Points rows.
    if (header.data_end == len(data)
            and not section.rstrip(b" \t").endswith(b"\n")):
        raise RawFileError(f"{where}: file is cut short inside a value")
    lines = sum(1 for line in section.splitlines() if line.strip())
    if lines < values:
        raise RawFileError(f"{where}: file is cut short, {lines} of "
                           f"{values} values present")
    if lines > values:
        raise RawFileError(f"{where}: {lines - values} values more than "
                           f"No. Points promises")


# ---------------------------------------------------------------------------
# Values through spicelib
# ---------------------------------------------------------------------------

def _decode(path, data, headers):
    """Arrays of every plot, full length, as read by spicelib's RawRead."""
    if all(header.padded and not header.renamed for header in headers):
        return _read_values(path, headers, str(path))

    # Unpadded plots are padded with zeros in a temporary copy first,
    # because RawRead expects a full row at every point. Repeated names are
    # numbered in the same copy.
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_bytes(_readable_copy(data, headers))
        return _read_values(copy, headers, str(path))


def _read_values(path, headers, source):
    # RawRead reads every plot of the file into raw.plots. Every name is
    # listed, because "*" would select the names of the first plot in all.
    wanted = sorted({name for header in headers for name in header.labels})
    try:
        raw = RawRead(path, traces_to_read=wanted, dialect="ngspice",
                      verbose=False)
        # Take the stored data, because get_wave() returns the absolute
        # value of a time axis (a workaround for LTspice).
        tables = [[np.array(plot.get_trace(name).data)
                   for name in plot.get_trace_names()]
                  for plot in raw.plots]
    except _SPICELIB_ERRORS as error:
        raise RawFileError(f"{source}: {error}") from error

    # agreement with the headers
    if len(raw.plots) != len(headers):
        raise RawFileError(f"{source}: spicelib read {len(raw.plots)} plots, "
                           f"the headers describe {len(headers)}")
    for plot, header, arrays in zip(raw.plots, headers, tables):
        where = f"{source}: plot '{header.fields['plotname']}'"
        if plot.get_trace_names() != header.labels:
            raise RawFileError(f"{where}: spicelib read the vectors "
                               f"{', '.join(plot.get_trace_names())}")
        dtype = np.dtype(complex if header.is_complex else float)
        for name, array in zip(header.names, arrays):
            if array.dtype != dtype or array.shape != (header.points,):
                raise RawFileError(
                    f"{where}: spicelib read vector '{name}' as "
                    f"{array.size} {array.dtype} values, the header "
                    f"promises {header.points} {dtype}")
    return tables


def _readable_copy(data, headers):
    """The file again, padded with zeros and with repeated names numbered."""
    chunks = []
    for header in headers:
        section = data[header.data_start:header.data_end]

        # header (RawRead ignores the unpadded flag)
        if header.renamed:
            lines = ["Variables:\n"] + [
                f"\t{index}\t{label}\t{tail}\n"
                for index, (label, tail)
                in enumerate(zip(header.labels, header.tails))]
            chunks += [data[header.start:header.list_start],
                       "".join(lines).encode("latin-1"),
                       data[header.list_end:header.data_start]]
        else:
            chunks.append(data[header.start:header.data_start])

        # data section
        if header.padded:
            chunks.append(section)
        elif header.section == "binary":
            chunks.append(_pad_binary(section, header))
        else:
            chunks.append(_pad_ascii(section, header))
    return b"".join(chunks)


def _pad_binary(section, header):
    width = 2 if header.is_complex else 1
    flat = np.frombuffer(section, dtype="<f8").reshape(-1, width)
    table = np.zeros((header.points, len(header.lengths), width))
    cursor = 0
    for start, stop, active in _segments(header.points, header.lengths,
                                         False):
        size = (stop - start) * len(active)
        table[start:stop, active] = flat[cursor:cursor + size].reshape(
            stop - start, len(active), width)
        cursor += size
    return table.astype("<f8").tobytes()


def _pad_ascii(section, header):
    lines = [line for line in section.splitlines() if line.strip()]
    zero = b"\t0.0,0.0" if header.is_complex else b"\t0.0"
    rows, cursor = [], 0
    for start, stop, active in _segments(header.points, header.lengths,
                                         False):
        for _ in range(start, stop):
            values = lines[cursor:cursor + len(active)]
            cursor += len(active)
            rows += [values[active.index(index)] if index in active else zero
                     for index in range(len(header.lengths))]
    return b"\n".join(rows) + b"\n\n"


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def write(path, plots, ascii=False):
    """Write plots back to back, in the layout that ngspice uses."""
    chunks = []
    for plot in plots:
        points = len(plot.arrays[0])
        if any(len(array) != points for array in plot.arrays):
            raise ValueError(f"plot '{plot.plotname}': vectors differ in "
                             f"length")
        lines = [f"Title: {plot.title}",
                 f"Date: {plot.date or 'generated'}",
                 f"Plotname: {plot.plotname}",
                 f"Flags: {'complex' if plot.is_complex else 'real'}",
                 f"No. Variables: {len(plot.names)}",
                 f"No. Points: {points}",
                 "Variables:"]
        lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind)
                  in enumerate(zip(plot.names, plot.types))]
        lines.append("Values:" if ascii else "Binary:")
        chunks.append(("\n".join(lines) + "\n").encode("latin-1"))
        table = np.column_stack(plot.arrays)
        if ascii:
            chunks.append(_ascii_table(table, plot.is_complex).encode())
        elif plot.is_complex:
            pairs = np.empty(table.shape + (2,))
            pairs[..., 0] = table.real
            pairs[..., 1] = table.imag
            chunks.append(pairs.astype("<f8").tobytes())
        else:
            chunks.append(table.real.astype("<f8").tobytes())
    Path(path).write_bytes(b"".join(chunks))


def _ascii_table(table, is_complex):
    out = []
    for point, row in enumerate(table):
        if is_complex:
            cells = [f"{value.real:.16e},{value.imag:.16e}" for value in row]
        else:
            cells = [f"{value.real:.16e}" for value in row]
        out.append(f" {point}\t" + "".join(f"{cell}\n\t" for cell in cells)
                   .rstrip("\t") + "\n")
    return "".join(out)
