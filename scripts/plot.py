#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py   PNG plots of bench raw files
# ---------------------------------------------------------------------------
"""Plot bench results.

    python3 scripts/plot.py mission RUN_DIR OUT.png    VOUT through the mission
    python3 scripts/plot.py loadstep RUN_DIR OUT.png   VOUT through the load steps
    python3 scripts/plot.py loop RUN_DIR OUT.png       loop gain at every load
    python3 scripts/plot.py noise RUN_DIR OUT.png      output noise density
    python3 scripts/plot.py startup RUN_DIR OUT.png    VOUT after enable, 0 and 20 mA
    python3 scripts/plot.py psr RUN_DIR OUT.png        rejection, model and transistors

RUN_DIR is the corner's folder of a bench run; for startup, the folder that
holds the corner's runs of each load and ramp; for loadstep, either a
corner's folder or the bench's folder above its corners.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import loop, rawfile  # noqa: E402


def transient(run_dir, name, out, title):
    plot = rawfile.read(Path(run_dir) / f"{name}.raw")[0]
    time = plot["time"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, plot["v(vout)"], linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(title)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


def load_edges(run_dir, out):
    """Both edges of the 0 to 20 mA step and the 10 to 20 mA step, for the
    run folder of one corner or for every corner folder below run_dir."""
    run_dir = Path(run_dir)
    if (run_dir / "loadstep.raw").exists():
        runs = [(run_dir.name, run_dir)]
    else:
        order = {"tt": 0, "slow_cold": 1, "fast_hot": 2}
        runs = sorted(((p.name, p) for p in run_dir.iterdir()
                       if (p / "loadstep.raw").exists()),
                      key=lambda run: (order.get(run[0], 9), run[0]))
    if not runs:
        raise SystemExit(f"no loadstep.raw in or below {run_dir}")

    edges = ((40, "0 to 20 mA at 40 us"), (80, "20 to 0 mA at 80 us"),
             (115, "10 to 20 to 10 mA at 115 us"))
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), dpi=100, sharey=True)
    for corner, folder in runs:
        plot = rawfile.read(folder / "loadstep.raw")[0]
        time = plot["time"] * 1e6
        for axis, (start, _) in zip(axes, edges):
            stop = start + (12 if start == 115 else 4)
            window = (time >= start - 0.5) & (time <= stop)
            axis.plot(time[window], plot["v(vout)"][window], linewidth=1,
                      label=corner)
    for axis, (start, title) in zip(axes, edges):
        axis.axvspan(start, start + 1, color="grey", alpha=0.15)
        if start == 115:
            axis.axvspan(start + 10, start + 11, color="grey", alpha=0.15)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def loop_gain(run_dir, out):
    files = sorted(Path(run_dir).glob("loop_*.raw"),
                   key=lambda p: float(p.stem[5:].replace("u", "e-6").replace("m", "e-3")))
    if not files:
        raise SystemExit(f"no loop_*.raw in {run_dir}")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    for path in files:
        run1, run2 = rawfile.read(path)[:2]
        frequency, t = loop.loop_gain(run1, run2)
        label = path.stem[5:] + "A"
        gain.semilogx(frequency, 20 * np.log10(np.abs(t)), linewidth=1, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(t))), linewidth=1)
    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("|T| (dB)")
    gain.legend(fontsize=7, ncol=4)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def noise_density(run_dir, out):
    plot = rawfile.read(Path(run_dir) / "noise.raw")[0]
    # the bench sets sqrnoise, so the spectrum is in V^2/Hz
    density = np.sqrt(plot["onoise_spectrum"]) * 1e9
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.loglog(plot["frequency"], density, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/rtHz)")
    axis.set_title("output noise density, 20 mA")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def startup(run_dir, out):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for load in ("0", "20m"):
        runs = sorted(Path(run_dir).glob(f"*_iload_{load}_ramp_us_0"))
        if len(runs) != 1:
            raise SystemExit(f"expected one run at iload {load}, ramp 0 in {run_dir}")
        plot = rawfile.read(runs[0] / "startup.raw")[0]
        time = (plot["time"] - 1.1e-3) * 1e6
        window = (time >= -2) & (time <= 20)
        axis.plot(time[window], plot["v(vout)"][window], linewidth=1, label=f"{load}A")
    axis.axvline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time after EN (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("start-up from enable")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


def rejection(run_dir, out):
    data = np.loadtxt(Path(run_dir) / "model_psr.csv", delimiter=",", skiprows=1)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.semilogx(data[:, 0], data[:, 2], linewidth=1.5, label="transistors")
    axis.semilogx(data[:, 0], data[:, 1], linewidth=1, linestyle="--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("supply rejection at 20 mA, 2.2 V")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    kind, run_dir, out = argv
    if kind == "mission":
        transient(run_dir, "mission", out, "mission profile (enable, 0-20-0 mA pulse, 0/10/20 mA, supply step, 0 mA)")
    elif kind == "loadstep":
        load_edges(run_dir, out)
    elif kind == "loop":
        loop_gain(run_dir, out)
    elif kind == "noise":
        noise_density(run_dir, out)
    elif kind == "startup":
        startup(run_dir, out)
    elif kind == "psr":
        rejection(run_dir, out)
    else:
        raise SystemExit(__doc__)
    print(f"plot written to {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
