# ---------------------------------------------------------------------------
# test_crossings.py   checks of the crossings table generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

STRETCH = {"load_undershoot_stretch", "psrr_1m_stretch"}


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_met_run():
    entry = crossings.read_output(case("crossings_met.txt"), 0, "startup", "sf_cold", STRETCH)
    assert entry.result == "met"
    assert entry.figures == [("settle_us", "9.125"), ("vout_peak_v", "1.2031")]


def test_missed_rows_are_named():
    entry = crossings.read_output(case("crossings_missed.txt"), 1, "loadstep", "fs_hot", STRETCH)
    assert entry.result.startswith("missed: load_undershoot, 640.5 mV (at most 150)")
    assert "load_undershoot_stretch (stretch)" in entry.result
    assert "load_overshoot" not in entry.result
    assert ("undershoot_mv", "640.5") in entry.figures


def test_stretch_miss_alone_exits_zero():
    text = case("crossings_missed.txt").replace(
        "row load_undershoot, missed on the schematic: 640.5 mV (at most 150)",
        "row load_undershoot, met on the schematic: 64.5 mV (at most 150)")
    entry = crossings.read_output(text, 0, "loadstep", "fs_hot", STRETCH)
    assert entry.result.startswith("missed: load_undershoot_stretch (stretch)")


def test_bench_without_row_is_recorded():
    text = ("ota fs_hot: vout_op=1.1995, boost_dc_db=35.059\n"
            "Not a sign-off. Schematic of ldo_bias; runs in build/x/spec\n")
    entry = crossings.read_output(text, 0, "ota", "fs_hot")
    assert entry.result == "recorded, no row"
    assert entry.figures == [("vout_op", "1.1995"), ("boost_dc_db", "35.059")]


def test_fault_fails_with_reason():
    entry = crossings.read_output(case("crossings_fault.txt"), 1, "dc", "ss_bcs_cold")
    assert entry.result.startswith("failed to run: ngspice: Error: Transient op failed")
    assert "; see" not in entry.result
    assert entry.figures == []


# ---------------------------------------------------------------------------
# Missing or garbled output
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, returncode", [
    ("", 1),
    ("", 0),
    ("SIGNOFF ERROR: another run is using build/crossings/x; give another --out\n", 2),
])
def test_crash_or_silence_fails(text, returncode):
    entry = crossings.read_output(text, returncode, "startup", "sf_cold")
    assert entry.result.startswith("failed to run")


@pytest.mark.parametrize("old, new", [
    ("Not a sign-off.", "Traceback (most recent call last):"),
    ("settle_us=9.125", "settle_us=9.1.25"),
    ("settle_us=9.125", "settle_us=none"),
    ("startup sf_cold iload=20m ramp_us=0:", "startup sf_hot iload=20m ramp_us=0:"),
    ("row startup_peak, met on the schematic:", "row startup_peak met"),
    ("row startup_peak, met on the schematic:", "row startup_peak, not measured:"),
    ("met on the schematic: 9.125", "open on the schematic: 9.125"),
])
def test_garbled_output_fails(old, new):
    text = case("crossings_met.txt")
    assert old in text
    entry = crossings.read_output(text.replace(old, new), 0, "startup", "sf_cold")
    assert entry.result.startswith("failed to run")


def test_exit_status_must_agree():
    met = case("crossings_met.txt")
    missed = case("crossings_missed.txt")
    assert crossings.read_output(met, 1, "startup", "sf_cold").result.startswith("failed")
    assert crossings.read_output(missed, 0, "loadstep", "fs_hot", STRETCH).result.startswith("failed")


# ---------------------------------------------------------------------------
# Fallback, benches and configuration
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("logs, answer", [
    ([], "no log"),
    (["Note: Starting dynamic gmin stepping\n"], "no"),
    (["Note: Transient op started\nNote: Transient op finished successfully\n"], "yes"),
    (["Note: Transient op started\nNote: Transient op finished successfully\n",
      "Note: Transient op started\nError: Transient op failed, timestep too small\n"],
     "yes, 1 of 2 failed"),
])
def test_fallback(tmp_path, logs, answer):
    for index, text in enumerate(logs):
        folder = tmp_path / "spec" / "dc" / f"point{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert crossings.fallback(tmp_path) == answer


def test_missing_deck_is_not_built():
    benches = {"dc": {"name": "dc", "deck": "benches/dc.sp"},
               "slew": {"name": "slew", "deck": "benches/no_such_deck.sp"}}
    assert crossings.built(benches, "dc") is None
    assert "does not exist" in crossings.built(benches, "slew")
    assert "no [[bench]] entry" in crossings.built(benches, "lockout")


def test_config_holds_the_crossings():
    corners, benches, stretch = crossings.read_config(crossings.CONFIG)
    assert len(corners) == 9
    assert all(corner["vdd"] == 2.2 for corner in corners)
    assert {"bias_start", "startup", "ota", "loop", "dc", "loadstep", "mission", "psr"} <= set(benches)
    assert stretch == STRETCH


def test_missing_config_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_config(str(tmp_path / "missing.toml"))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_table_is_valid_rst(tmp_path):
    corners = [{"name": "sf_cold", "process": "sf", "vdd": 2.2, "temp": -40},
               {"name": "fs_hot", "process": "fs", "vdd": 2.2, "temp": 125}]
    runs = [
        crossings.Run("sf_cold", "startup", "ldo_softstart", ["signoff", "sim"], "exit 0", 12.0,
                      crossings.read_output(case("crossings_met.txt"), 0, "startup", "sf_cold"), "no"),
        crossings.Run("fs_hot", "startup", "ldo_softstart", [], "not run", 0.0,
                      crossings.Entry([], "not built: deck benches/x_*.sp does not exist"), ""),
    ]
    out = tmp_path / "crossings.rst"
    crossings.write(out, corners, runs, "0123456789abcdef", [], True, 1)
    text = out.read_text()
    assert "scripts/crossings.py" in "".join(text.splitlines()[:5])
    assert "0123456789ab" in text
    for table in text.split(".. list-table::")[1:]:
        body = table.split("\n\n", 2)[1]
        widths = [line for line in table.splitlines() if ":widths:" in line][0].split()[1:]
        rows = [[]]
        for line in body.splitlines():
            if line.startswith("   * -"):
                rows.append([])
            assert line.startswith(("   * -", "     -")), line
            rows[-1].append(line)
        assert all(len(row) == len(widths) for row in rows[1:]), table
