# ---------------------------------------------------------------------------
# rawwrite.py   raw files in ngspice's layout, for the tests
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from meas.rawfile import Plot


def make_plot(plotname, vectors, title="generated", types=None):
    """A plot from a mapping of vector names to equal-length arrays."""
    names, arrays = [name.lower() for name in vectors], [np.asarray(array) for array in vectors.values()]
    dtype = complex if any(np.iscomplexobj(array) for array in arrays) else float
    kind = {"v(": "voltage", "i(": "current"}
    types = types or [name if name in ("time", "frequency") else kind.get(name[:2], "notype") for name in names]
    return Plot(title, plotname, ("complex",) if dtype is complex else ("real",), names, list(types),
                [array.astype(dtype) for array in arrays], len(arrays[0]))


def write(path, plots, ascii=False):
    """Plots back to back, as ngspice writes them."""
    chunks = []
    for plot in plots:
        points, table = len(plot.arrays[0]), np.column_stack(plot.arrays)
        if any(len(array) != points for array in plot.arrays):
            raise ValueError(f"plot '{plot.plotname}': vectors differ in length")
        lines = [f"Title: {plot.title}", "Date: generated", f"Plotname: {plot.plotname}",
                 f"Flags: {'complex' if plot.is_complex else 'real'}", f"No. Variables: {len(plot.names)}",
                 f"No. Points: {points}", "Variables:"] + [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(plot.names, plot.types))]
        chunks.append(("\n".join(lines) + ("\nValues:\n" if ascii else "\nBinary:\n")).encode("latin-1"))
        cell = (lambda v: f"{v.real:.16e},{v.imag:.16e}") if plot.is_complex else (lambda v: f"{v.real:.16e}")
        if ascii:
            chunks.append("".join(f" {p}\t" + "\n\t".join(map(cell, row)) + "\n\n" for p, row in enumerate(table)).encode())
        else:
            chunks.append((np.stack([table.real, table.imag], -1) if plot.is_complex else table.real).astype("<f8").tobytes())
    Path(path).write_bytes(b"".join(chunks))
