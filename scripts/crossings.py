#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   crossing-corner runs and their results table
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/ldo_crossings.toml"
OUTPUT = "doc/crossings.rst"
RUNS = "build/crossings"

# ---------------------------------------------------------------------------
# Benches, one line each
# ---------------------------------------------------------------------------

# Each block is checked by its shortest bench. Conditions are passed to
# signoff sim as --at and replace those of the bench's rows.
BENCHES = [
    # blocks                   bench          conditions
    ("ldo_bias",               "bias_start",  {}),
    ("ldo_softstart",          "startup",     {"iload": "20m", "ramp_us": "0"}),
    ("ldo_ota, ldo_comp",      "ota",         {}),
    ("ldo_ota, ldo_comp",      "loop",        {}),
    ("ldo_pass, ldo_divider",  "dc",          {}),
    ("ldo",                    "loadstep",    {}),
    ("ldo",                    "mission",     {}),
    ("ldo",                    "psr",         {"vdd": "2.2"}),
    ("ldo_slew",               "slew",        {}),
    ("ldo_bias",               "lockout",     {}),
]

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------


class CrossingsError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads((ROOT / path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def read_config(path):
    """Own corners of the crossings file, and every bench and stretch row it includes."""
    own = read_toml(path)
    corners = own.get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: no [[corner]] entries")
    benches, stretch, pending = {}, set(), [path]
    while pending:
        table = read_toml(pending.pop())
        included = table.get("include", [])
        pending += [included] if isinstance(included, str) else included
        benches |= {entry["name"]: entry for entry in table.get("bench", [])}
        stretch |= {row["name"] for row in table.get("spec", []) if row.get("stretch")}
    return corners, benches, stretch


def built(benches, name):
    """Reason why a bench can't run yet, or None."""
    entry = benches.get(name)
    if entry is None:
        return "no [[bench]] entry in the sign-off configuration"
    deck = entry.get("deck")
    if deck and not (ROOT / deck).is_file():
        return f"deck {deck} does not exist"
    if not deck and "command" not in entry:
        return "the [[bench]] entry names neither a deck nor a command"
    return None


# ---------------------------------------------------------------------------
# Output of signoff sim
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+)=(none|[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[-+]?inf)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


@dataclasses.dataclass
class Entry:
    figures: list
    result: str


def failed(reason):
    return Entry([], f"failed to run: {reason}")


def read_output(text, returncode, bench, crossing, stretch=frozenset()):
    """Figures and result of one signoff sim call, from what it printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return failed(f"signoff sim printed nothing (exit {returncode})")
    if returncode not in (0, 1):
        return failed(f"{lines[-1]} (exit {returncode})")

    label = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?: [\w.]+=\S+)*: (.*)$")
    summaries = [match[1] for line in lines if (match := label.match(line))]
    if len(summaries) != 1 or not any(line.startswith("Not a sign-off.") for line in lines):
        return failed(f"unexpected output of signoff sim: {lines[-1]}")

    # figures, or the reason the run gave none
    summary = summaries[0]
    words = summary.split(", ")
    if not all(FIGURE.match(word) for word in words):
        return failed(re.sub(r"; see \S+$", "", summary))
    figures = [tuple(word.split("=", 1)) for word in words]
    if blank := [name for name, value in figures if value == "none"]:
        return failed(f"no number printed for {', '.join(blank)}")

    # rows judged by signoff
    matches = [ROW.match(line) for line in lines if line.startswith("row ")]
    if not all(matches):
        return failed("a row line of signoff sim could not be read")
    rows = [match.groups() for match in matches]
    if unmeasured := [name for name, status, _ in rows if status.startswith("not measured")]:
        return failed(f"row {', '.join(unmeasured)} not measured")
    unknown = [name for name, status, _ in rows if not status.startswith(("met", "missed", "measured"))]
    if unknown:
        return failed(f"row {', '.join(unknown)} has no verdict")
    judged = [row for row in rows if not row[1].startswith("measured")]
    missed = [(name, detail) for name, status, detail in judged if status.startswith("missed")]
    binding = [name for name, _ in missed if name not in stretch]

    # the exit status must agree with the rows
    if bool(binding) != (returncode == 1):
        return failed(f"exit {returncode} disagrees with the rows printed")
    if missed:
        parts = [f"{name}{' (stretch)' * (name in stretch)}, {detail}" for name, detail in missed]
        return Entry(figures, "missed: " + "; ".join(parts))
    if not judged:
        return Entry(figures, "recorded, no row")
    return Entry(figures, "met")


def fallback(folder):
    """Use of ngspice's transient fallback for the operating point, from the run logs."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        return "no log"
    text = "".join(log.read_text(errors="replace") for log in logs)
    started = text.count("Transient op started")
    stopped = text.count("Transient op failed")
    if not started:
        return "no"
    if stopped:
        return f"yes, {stopped} of {started} failed"
    return "yes"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


@dataclasses.dataclass
class Run:
    crossing: str
    bench: str
    blocks: str
    command: list
    status: str
    seconds: float
    entry: Entry
    fallback: str


def simulate(config, crossing, blocks, bench, conditions, benches, stretch):
    command = ["signoff", "sim", config, bench, "--corner", crossing,
               "--samples", "0", "-j", "1", "--out", f"{RUNS}/{crossing}/{bench}"]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value}"]

    if reason := built(benches, bench):
        print(f"{crossing:<14} {bench:<11} not built: {reason}", flush=True)
        return Run(crossing, bench, blocks, [], "not run", 0.0,
                   Entry([], f"not built: {reason}"), "")

    # Logs of an earlier run must not stand in for this one.
    folder = ROOT / RUNS / crossing / bench
    shutil.rmtree(folder, ignore_errors=True)

    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        entry = read_output(done.stdout + done.stderr, done.returncode, bench, crossing, stretch)
        status = f"exit {done.returncode}"
    except OSError as error:
        entry, status = failed(str(error)), "not started"
    seconds = time.monotonic() - start
    used = fallback(folder)
    print(f"{crossing:<14} {bench:<11} {entry.result} ({seconds:.0f} s)", flush=True)
    return Run(crossing, bench, blocks, command, status, seconds, entry, used)


def commit():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise CrossingsError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout

    head = git("rev-parse", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return head, [path for path in changed if path != OUTPUT]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {escape(cell)}".rstrip())
    return lines + [""]


def short(result):
    return result.split(":", 1)[0].split(",", 1)[0]


def corner_words(corner):
    words = [corner.get("process", "tt"), f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
             f"res {corner.get('res', 'typ')}", f"cap {corner.get('cap', 'typ')}"]
    return ", ".join(words)


def write(path, corners, runs, head, changed, complete, jobs):
    names = [corner["name"] for corner in corners]
    benches = list(dict.fromkeys(run.bench for run in runs))
    by_key = {(run.crossing, run.bench): run for run in runs}
    counts = {}
    for run in runs:
        counts[short(run.entry.result)] = counts.get(short(run.entry.result), 0) + 1

    text = [
        ".. " + "-" * 75,
        ".. crossings.rst   results of the LDO at the crossing corners",
        ".. " + "-" * 75,
        ".. Generated by scripts/crossings.py (make crossings) from the runs listed in",
        ".. section 4. It is remade after a change of the circuit and is not edited.",
        "",
        "======================================",
        "1.2 V core LDO: crossing corners",
        "======================================",
        "",
        "1. Corners",
        "==========",
        "",
        "The crossings complement the three corners of CI (tt, slow_cold and",
        "fast_hot). They combine process, temperature and the resistor and",
        "capacitor corners in the ways that CI does not, each at the lowest",
        "supply of 2.2 V. The ff crossing with worst-case passives is taken at",
        "125 C, where pass-device leakage is largest against the smallest divider",
        "current, and the ss crossing with best-case passives at -40 C, where",
        "headroom binds. The tt crossing at 125 C with typical passives shows the",
        "hot, low-supply corner without process skew. They are defined in the",
        "configuration",
        "crossings/ldo_crossings.toml, which includes the sign-off configuration,",
        "so the benches and rows are the same as in CI. The crossings are listed",
        "below.",
        "",
        *list_table(["Crossing", "Process, temperature, supply, passives"],
                    [[corner["name"], corner_words(corner)] for corner in corners], [20, 80]),
        "2. Benches",
        "==========",
        "",
        "Each block is checked by its shortest bench, run once at each crossing",
        "without mismatch samples, on the netlists of the sign-off configuration",
        "(each block as its own extraction, the wiring between them estimated).",
        "A bench that is not built yet is listed with the reason. The benches",
        "and their conditions are listed below.",
        "",
        *list_table(["Blocks", "Bench", "Conditions"],
                    [[blocks, bench, ", ".join(f"{name} = {value}" for name, value in conditions.items())
                      or "as in the deck"] for blocks, bench, conditions in BENCHES
                     if bench in benches], [35, 20, 45]),
        "3. Results",
        "==========",
        "",
        "A run is met when every row of the locked limits that it feeds holds,",
        "and missed when one does not, with the row named. It failed to run",
        "when signoff sim reported a fault, printed no figure or left a row",
        "unmeasured. A bench with no row is recorded only. A figure whose",
        "operating point needed ngspice's transient fallback does not count as",
        "measured, even where its row is met. The result of each crossing and",
        "bench is given in the table below.",
        "",
        *list_table(["Crossing", *benches],
                    [[name, *(short(by_key[name, bench].entry.result) if (name, bench) in by_key else "not run"
                              for bench in benches)] for name in names],
                    [20, *[80 // max(len(benches), 1)] * len(benches)]),
        "The runs gave " + ", ".join(f"{count} {word}" for word, count in sorted(counts.items())) + ".",
        "The figures of each run are given in the table below.",
        "",
        *list_table(["Crossing", "Bench", "Figures", "Fallback", "Result"],
                    [[run.crossing, run.bench,
                      ", ".join(f"{name} = {value}" for name, value in run.entry.figures),
                      run.fallback, run.entry.result] for run in runs],
                    [12, 10, 43, 10, 25]),
        "4. Runs",
        "=======",
        "",
        f"The runs were made on commit {head[:12]}"
        + (" of the project." if not changed else
           f", with uncommitted changes to {', '.join(changed)}."),
        "Every run was one call of signoff sim with the crossings configuration,",
        f"on one core, {jobs} at a time, and its folder is build/crossings/CROSSING/BENCH.",
        ("Every crossing and every built bench of the map was run."
         if complete else "Only the crossings and benches listed were run."),
        "The calls are listed below.",
        "",
        *list_table(["Crossing", "Bench", "Command", "Status", "Time (s)"],
                    [[run.crossing, run.bench, " ".join(run.command) or "none",
                      run.status, f"{run.seconds:.0f}" if run.command else ""] for run in runs],
                    [12, 10, 60, 9, 9]),
    ]
    (ROOT / path).write_text("\n".join(text).rstrip() + "\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def main(argv):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at a time, one core each")
    args = parser.parse_args(argv)

    try:
        corners, benches, stretch = read_config(args.config)
        head, changed = commit()
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    names = [corner["name"] for corner in corners]
    mapped = [bench for _, bench, _ in BENCHES]
    if unknown := sorted(set(args.crossing or []) - set(names)) + sorted(set(args.bench or []) - set(mapped)):
        print(f"crossings: unknown crossing or bench {', '.join(unknown)}", file=sys.stderr)
        return 2

    chosen = [corner for corner in corners if not args.crossing or corner["name"] in args.crossing]
    if args.jobs < 1:
        print("crossings: --jobs must be at least 1", file=sys.stderr)
        return 2
    calls = [(args.config, corner["name"], blocks, bench, conditions, benches, stretch)
             for corner in chosen
             for blocks, bench, conditions in BENCHES if not args.bench or bench in args.bench]
    # Each run has its own folder and one ngspice thread; the table keeps the
    # order of the calls, whatever order they end in.
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda call: simulate(*call), calls))
    write(args.output, chosen, runs, head, changed, not args.crossing and not args.bench, args.jobs)
    print(f"table written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
