# ---------------------------------------------------------------------------
# rawfile.py   ngspice raw files through spicelib, strictly read
# ---------------------------------------------------------------------------
"""spicelib's RawRead decodes the values, and this module adds what it lacks.
RawRead ignores bytes after the last plot, drops a plot whose header is cut
short, checks no count, index, flag or attribute, fails on a repeated name,
ignores the unpadded flag and passes values that are not finite; each raises
RawFileError here, as does every error of spicelib. Repeated names (allowed
with unique_names=False, as in a noise summary) and unpadded vectors are
read from a copy with numbered names and zeros filled in."""

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
ATTRIBUTES = {"min", "max", "color", "grid", "plot", "dims", "scale"}
DATA_LINE = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M)
HEADER_LINE = re.compile(rb"^[ \t]*[A-Za-z][A-Za-z. ]*:", re.M)
# a bad number or header line escapes RawRead as ValueError or KeyError, a short trace as AssertionError
SPICELIB_ERRORS = (SpiceReadException, ValueError, LookupError, AssertionError)


class RawFileError(ValueError):
    """A raw file that cannot be read exactly as its header describes."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: tuple
    names: list
    types: list
    arrays: list
    points: int = 0

    is_complex = property(lambda self: "complex" in self.flags)
    padded = property(lambda self: "unpadded" not in self.flags)
    scale = property(lambda self: self.arrays[0])

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        if name.lower() not in self.names:
            raise KeyError(f"plot '{self.plotname}' has no vector '{name.lower()}' ({', '.join(self.names)})")
        return self.arrays[self.names.index(name.lower())]


def read(path, unique_names=True):
    """Every plot of the file in file order; a repeated name looks up the first."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")
    heads = [_header(data, 0, str(path), unique_names)]
    while data[heads[-1]["end"]:].strip():
        heads.append(_header(data, len(data) - len(data[heads[-1]["end"]:].lstrip()), str(path), unique_names))
    with tempfile.TemporaryDirectory() as folder:
        source = path if all(head["plain"] for head in heads) else Path(folder) / path.name
        if source != path:
            source.write_bytes(b"".join(_readable(data, head) for head in heads))
        try:
            raw = RawRead(source, traces_to_read=sorted({n for head in heads for n in head["labels"]}),
                          dialect="ngspice", verbose=False)
            # the stored data, because get_wave() gives a time axis its absolute value
            tables = [[np.array(plot.get_trace(n).data) for n in plot.get_trace_names()] for plot in raw.plots]
        except SPICELIB_ERRORS as error:
            raise RawFileError(f"{path}: {error}") from error
    if [plot.get_trace_names() for plot in raw.plots] != [head["labels"] for head in heads] or any(
            array.size != head["points"] for head, arrays in zip(heads, tables) for array in arrays):
        raise RawFileError(f"{path}: spicelib read other plots, vectors or values than the headers list")
    plots = []
    for head, arrays in zip(heads, tables):
        arrays = [array[:length] for array, length in zip(arrays, head["lengths"])]
        for name, array in zip(head["names"], arrays):
            if (bad := np.flatnonzero(~np.isfinite(array))).size:
                raise RawFileError(f"{path}: plot '{head['plotname']}': vector '{name}' is not a finite "
                                   f"number at point {bad[0]}")
        plots.append(Plot(*(head[key] for key in ("title", "plotname", "flags", "names", "types")),
                          arrays, head["points"]))
    return plots


def _header(data, start, source, unique_names):
    """One plot's header, checked, with the byte range of its data."""
    head, listing, where = {}, None, f"{source}: plot at byte {start}"
    if not (mark := DATA_LINE.search(data, start)):
        raise RawFileError(f"{where}: header ends before its data section")
    lines = data[start:mark.start()].decode("latin-1").splitlines()
    while lines:
        text = lines.pop(0)
        key, colon, value = (part.strip() for part in text.partition(":"))
        if key.lower() == "variables" and colon and listing is None and "no. variables" in head:
            listing = [value] * bool(value) + lines[:_count(head["no. variables"], where) - bool(value)]
            lines = lines[len(listing) - bool(value):]
        elif key.lower() in FIELDS and colon and key.lower() not in head:
            head[key.lower()] = value
            where = f"{source}: plot '{head['plotname']}'" if "plotname" in head else where
        elif text.strip() and not (key.lower() in ("command", "option") and colon):
            raise RawFileError(f"{where}: unreadable, repeated or misplaced header line {text!r}")
    if missing := [key for key in FIELDS if key not in head and key != "date"] + ["variables"] * (not listing):
        raise RawFileError(f"{where}: missing '{missing[0]}:' line")
    points, count, flags = _count(head["no. points"], where), len(listing), head["flags"].lower().split()
    if not {*flags} <= {"real", "complex", "padded", "unpadded"} or ("real" in flags) == ("complex" in flags) \
            or {"padded", "unpadded"} <= {*flags} or count != _count(head["no. variables"], where):
        raise RawFileError(f"{where}: flags {head['flags']!r} are unknown or contradictory, or the variables cut short")
    variables = [_variable(text, index, where) for index, text in enumerate(listing)]
    names = [name.lower() for name, *_ in variables]
    if len({*names}) != count and unique_names:
        raise RawFileError(f"{where}: a variable name is listed twice")
    head.update(flags=tuple(flags), names=names, types=[kind for _, kind, _, _ in variables], points=points,
                lengths=[length or points for *_, length in variables], tails=[tail for *_, tail, _ in variables],
                labels=[name for name, *_ in variables] if len({*names}) == count else [f"v{i}" for i in range(count)],
                plain="unpadded" not in flags and len({*names}) == count, width=1 + ("complex" in flags),
                binary=mark[1] == b"Binary", data=mark.end())
    if max(head["lengths"]) > points:
        raise RawFileError(f"{where}: a vector is longer than its {points} points")
    values = points * count if "unpadded" not in flags else sum(head["lengths"])
    if head["binary"]:
        head["end"] = mark.end() + values * 8 * head["width"]
        if head["end"] > len(data):
            raise RawFileError(f"{where}: file is cut short, {len(data) - mark.end()} of {values * 8} bytes or more")
        return head
    head["end"] = match.start() if (match := HEADER_LINE.search(data, mark.end())) else len(data)
    found = sum(1 for text in data[mark.end():head["end"]].splitlines() if text.strip())
    if found != values or head["end"] == len(data) and not data.rstrip(b" \t").endswith(b"\n"):
        raise RawFileError(f"{where}: {found} values where {values} are promised, or the file is cut short")
    return head


def _count(text, where, many=False):
    """A positive count, or with many the product of a list such as 3,17."""
    if not re.fullmatch(r"\s*[1-9]\d*\s*" + (r"(,\s*[1-9]\d*\s*)*" if many else ""), text):
        raise RawFileError(f"{where}: unreadable count {text!r}")
    return int(np.prod([int(part) for part in text.split(",")]))


def _variable(text, index, where):
    """(name, type, attributes, length) of a variable line, split at tabs as ngspice writes it."""
    fields = text.strip().split("\t")
    tokens = fields[2].split() if len(fields) == 3 else []
    if not tokens or fields[0] != str(index) or not fields[1] or fields[1] != fields[1].strip():
        raise RawFileError(f"{where}: variable line {text!r} is unreadable or should carry index {index}")
    attributes = [token.partition("=") for token in tokens[1:]]
    if any(not equals or name.lower() not in ATTRIBUTES for name, equals, _ in attributes):
        raise RawFileError(f"{where}: unknown attribute of variable '{fields[1]}'")
    dims = [_count(value, where, many=True) for name, _, value in attributes if name.lower() == "dims"]
    return fields[1], tokens[0].lower(), fields[2], dims[0] if dims else 0


def _readable(data, head):
    """The plot again, with numbered names and, where unpadded, zeros filled in."""
    text = "".join(f"{key.title()}: {' '.join(head[key]) if key == 'flags' else head[key]}\n"
                   for key in FIELDS if key in head) + "Variables:\n" + "".join(
        f"\t{i}\t{label}\t{tail}\n" for i, (label, tail) in enumerate(zip(head["labels"], head["tails"])))
    text, section = (text + ("Binary:\n" if head["binary"] else "Values:\n")).encode("latin-1"), \
        data[head["data"]:head["end"]]
    if "unpadded" not in head["flags"]:
        return text + section
    active = [[i for i, length in enumerate(head["lengths"]) if length > point] for point in range(head["points"])]
    if head["binary"]:
        flat, table = iter(np.frombuffer(section, "<f8").reshape(-1, head["width"])), \
            np.zeros((len(active), len(head["lengths"]), head["width"]))
        for point, used in enumerate(active):
            table[point, used] = [next(flat) for _ in used]
        return text + table.astype("<f8").tobytes()
    lines, zero = iter(line for line in section.splitlines() if line.strip()), b"\t0.0" + b",0.0" * (head["width"] - 1)
    return text + b"\n".join(next(lines) if i in used else zero for used in active
                             for i in range(len(head["lengths"]))) + b"\n\n"
