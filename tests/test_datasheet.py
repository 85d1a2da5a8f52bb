"""Datasheet generator tests"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)

LOCK_ABOUT = "Largest PFD phase error over the last 20 reference cycles of the settling run"
JITTER_ABOUT = "Integrated random jitter from 10 kHz to 25 MHz at the tile clock, W = 4"

CONFIG = f"""\
name = "zamfly"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "lock_every_corner"
figure = "lock.phase_error_ps"
max = 200
unit = "ps"
about = "{LOCK_ABOUT}"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 15
unit = "ps"
corners = ["tt"]
reason = "the specification names the typical corner"
about = "{JITTER_ABOUT}"
"""

TABLE = f"""\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| {LOCK_ABOUT} | at most 200 | 95.434 | ps | ss | 84.329 | 95.434 | met on the schematic |
| {JITTER_ABOUT} | at most 15 |  | ps |  |  |  | not measured |
"""

VALUES = """\
row,where,value,unit,netlist
lock_every_corner,tt,84.329,ps,schematic
lock_every_corner,ss,95.4343,ps,extracted
"""

PENDING = """\
# Rows not met yet
zamfly:spec:jitter   the noise bench is not built yet
"""

REPORT = {"verdict": "OPEN", "checks": {"spec": {"status": "fail", "seconds": 60.0, "items": [
    {"name": "lock_every_corner", "status": "pass", "text": "95.4343 ps (at most 200) at ss"},
    {"name": "jitter", "status": "fail", "text": "there is no [[bench]] named noise yet"}], "notes": []}}}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    (folder / "report.json").write_text(json.dumps(REPORT))
    (tmp_path / "zamfly.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)
    return folder


def options(run):
    return [str(run), "--commit", "abc1234", "--config", str(run.parent / "zamfly.toml"),
            "--pending", str(run.parent / "pending"), "--output", str(run.parent / "datasheet.md"),
            "--plots", str(run.parent / "plots")]


def rows(run):
    config = datasheet.read_config(run.parent / "zamfly.toml")
    pending = datasheet.read_pending(run.parent / "pending")
    report = datasheet.read_report(run / "report.json")
    return datasheet.specification_rows(run, config, pending, report)


def test_missing_table_fails(run, capsys):
    (run / "spec" / "table.md").unlink()
    assert datasheet.main(options(run)) == 1
    assert "table.md" in capsys.readouterr().out
    assert not (run.parent / "datasheet.md").exists()


def test_values_row_comes_out_in_table(run):
    table = datasheet.specification_table(rows(run))
    line = next(line for line in table.splitlines() if line.startswith(f"| {LOCK_ABOUT} |"))
    assert line.endswith("| at most 200 ps | 95.434 ps | ss | extracted layout and schematic | met |")


def test_unmeasured_row_gives_pending_reason(run):
    jitter = next(row for row in rows(run) if row.name == "jitter")
    assert (jitter.result, jitter.worst) == ("not measured", "not measured")
    assert jitter.reason == "the noise bench is not built yet"
    assert "- `jitter`: the noise bench is not built yet" in datasheet.open_rows(rows(run))


def test_garbled_value_fails(run):
    (run / "spec" / "values.csv").write_text(VALUES.replace("95.4343", "95.4.343"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        rows(run)


def test_measured_row_without_values_fails(run):
    (run / "spec" / "values.csv").write_text(VALUES.splitlines()[0] + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no value in values.csv"):
        rows(run)


def power_row(worst="6.2426 mW", result="met", source="schematic"):
    return datasheet.Row("power", "Total supply power at W = 4", "at most 24 mW", worst, "tt", source, result, False)


def test_schematic_run_gives_drawn_mux_power_and_note():
    rows, note = datasheet.drawn_mux([power_row()])
    assert rows[0].worst == "6.2426 mW (schematic), 7.01 mW with the drawn mux (lockx_tt of d79cf80)"
    assert note.startswith("No row of this run comes from an extracted layout. With the drawn mux at ss")
    assert "W = 4 to 4.75" in note


def test_extracted_run_drops_drawn_mux_figures():
    extracted = power_row(source="extracted layout and schematic")
    rows, note = datasheet.drawn_mux([power_row(), extracted])
    assert (rows[0].worst, rows[1].worst, note) == ("6.2426 mW", "6.2426 mW", "")
    rows, note = datasheet.drawn_mux([extracted, power_row()])
    assert (rows[0].worst, rows[1].worst, note) == ("6.2426 mW", "6.2426 mW", "")


def test_unmeasured_power_gets_no_drawn_mux_figure():
    rows, _ = datasheet.drawn_mux([power_row("not measured", "not measured", "none")])
    assert rows[0].worst == "not measured"
