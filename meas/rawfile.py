# ---------------------------------------------------------------------------
# rawfile.py   ngspice raw files through spicelib, strictly read
# ---------------------------------------------------------------------------
"""spicelib's RawRead, and the checks it lacks: it ignores bytes after the last
plot and the unpadded flag, drops a plot whose header is cut short, checks no
count, index, flag or attribute, fails on a repeated name (unique_names=False
allows one, as in a noise summary) and passes values that are not finite. It
reads a copy with numbered names and, where unpadded, zeros filled in."""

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
    __contains__ = lambda self, name: name.lower() in self.names  # noqa: E731

    def __getitem__(self, name):
        if name.lower() not in self.names:
            raise KeyError(f"plot '{self.plotname}' has no vector '{name.lower()}' ({', '.join(self.names)})")
        return self.arrays[self.names.index(name.lower())]


def read(path, unique_names=True):
    """Every plot of the file in file order; a repeated name looks up the first."""
    path, heads = Path(path), []
    try:
        data = rest = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")
    while rest.strip():
        heads.append(_header(data, len(data) - len(rest.lstrip()), f"{path}", unique_names))
        rest = data[heads[-1]["end"]:]
    with tempfile.TemporaryDirectory() as folder:
        (copy := Path(folder) / path.name).write_bytes(b"".join(head["copy"] for head in heads))
        try:
            raw = RawRead(copy, dialect="ngspice", verbose=False)
            # the stored data, because get_wave() gives a time axis its absolute value
            tables = [[np.array(plot.get_trace(n).data) for n in plot.get_trace_names()] for plot in raw.plots]
        except SPICELIB_ERRORS as error:
            raise RawFileError(f"{path}: {error}") from error
    labels = [[f"v{i}" for i in range(len(head["names"]))] for head in heads]
    if [plot.get_trace_names() for plot in raw.plots] != labels or any(
            array.size != head["points"] for head, table in zip(heads, tables) for array in table):
        raise RawFileError(f"{path}: spicelib read other plots, vectors or values than the headers list")
    plots = [Plot(*(head[key] for key in ("title", "plotname", "kinds", "names", "types")),
                  [array[:length] for array, length in zip(table, head["lengths"])], head["points"])
             for head, table in zip(heads, tables)]
    for plot, name, array in ((plot, n, a) for plot in plots for n, a in zip(plot.names, plot.arrays)):
        if (bad := np.flatnonzero(~np.isfinite(array))).size:
            raise RawFileError(f"{path}: plot '{plot.plotname}', {name}: not a finite number at point {bad[0]}")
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
    names, tails, lengths = zip(*(_variable(text, index, where) for index, text in enumerate(listing)))
    if len({*names}) != count and unique_names or max(lengths) > points:
        raise RawFileError(f"{where}: a variable name is listed twice, or a vector is longer than its {points} points")
    head.update(kinds=tuple(flags), names=list(names), types=[tail.split()[0].lower() for tail in tails],
                tails=tails, points=points, lengths=[length or points for length in lengths],
                width=1 + ("complex" in flags), binary=mark[1] == b"Binary")
    # values stored per point, where unpadded only those of vectors still running
    filled = np.arange(points)[:, None] < np.array(head["lengths"] if "unpadded" in flags else [points] * count)
    values, width = int(filled.sum()), head["width"]
    if head["binary"]:
        if (end := mark.end() + values * 8 * width) > len(data):
            raise RawFileError(f"{where}: cut short, {len(data) - mark.end()} of {values * 8 * width} bytes or more")
        (table := np.zeros((points, count, width)))[filled] = \
            np.frombuffer(data[mark.end():end], "<f8").reshape(-1, width)
        section = table.tobytes()
    else:
        end = match.start() if (match := HEADER_LINE.search(data, mark.end())) else len(data)
        lines = [text for text in data[mark.end():end].splitlines() if text.strip()]
        if len(lines) != values or end == len(data) and not data.rstrip(b" \t").endswith(b"\n"):
            raise RawFileError(f"{where}: {len(lines)} values where {values} are promised, or the file is cut short")
        lines, zero = iter(lines), b"\t0.0" + b",0.0" * (width - 1)
        section = b"\n".join(next(lines) if used else zero for used in filled.flat) + b"\n\n"
    # the copy for RawRead, with numbered names and zeros filled in where unpadded
    text = "".join(f"{key.title()}: {head[key]}\n" for key in FIELDS if key in head) + "Variables:\n" + "".join(
        f"\t{i}\tv{i}\t{tail}\n" for i, tail in enumerate(head["tails"])) + ("Values:\n", "Binary:\n")[head["binary"]]
    return head | {"end": end, "copy": text.encode("latin-1") + section}


def _count(text, where, many=False):
    if not re.fullmatch(r"\s*[1-9]\d*\s*" + (r"(,\s*[1-9]\d*\s*)*" if many else ""), text):
        raise RawFileError(f"{where}: unreadable count {text!r}")
    return int(np.prod([int(part) for part in text.split(",")]))


def _variable(text, index, where):
    # (lower-case name, type and attributes, length), split at tabs as ngspice writes them
    fields = text.strip().split("\t")
    tokens = fields[2].split() if len(fields) == 3 else []
    if not tokens or fields[0] != str(index) or not fields[1] or fields[1] != fields[1].strip():
        raise RawFileError(f"{where}: variable line {text!r} is unreadable or should carry index {index}")
    attributes = [token.partition("=") for token in tokens[1:]]
    if any(not equals or name.lower() not in ATTRIBUTES for name, equals, _ in attributes):
        raise RawFileError(f"{where}: unknown attribute of variable '{fields[1]}'")
    dims = [_count(value, where, many=True) for name, _, value in attributes if name.lower() == "dims"]
    return fields[1].lower(), fields[2], dims[0] if dims else 0
