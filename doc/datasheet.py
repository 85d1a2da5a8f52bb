#!/usr/bin/env python3
"""zamfly datasheet

Generates doc/datasheet.md and the plots in doc/plots/ from a sign-off run folder.
"""

import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "zamfly"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LAYOUT_PLOT = "phase_mux_layout.png"
NOISE_FILE = Path("spec") / "noise" / "tt" / "phase_noise.csv"

# Benches whose command prints no run time of its own
UNTIMED = {"logic": "the logic bench prints no run time"}

# Drawn phase mux, from runs outside sign-off
# These stand beside the figures of a run that simulates the mux's schematic, and drop out once the loop
# simulates the extracted mux.
DRAWN_MUX_NOTE = ("With the drawn mux at ss the selector loses edges at W = 4 to 4.75, so the frequency row at "
                  "W = 4, the narrowest pulse and the first stretched edge fail there, while W = 5.25 to 6 hold.")
DRAWN_MUX_FIGURES = {"power": "7.01 mW with the drawn mux (lockx_tt of d79cf80)"}

FIGURE_LINE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TOOK_LINE = re.compile(r"(?m)^(\w+): took ([\d.]+) min of wall time and ([\d.]+) min of CPU")
STOPPED = re.compile(r"at ([^,;]+), the command of bench (\w+) (exited|timed out|was killed)")


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# Input files

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"cannot read {what} {path}: {err.strerror or err}") from err


def figures(text):
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def parse_number(text, name, source):
    try:
        value = float(text)
    except ValueError as err:
        raise DatasheetError(f"{source}: {name} = {text!r} is not a number") from err
    if not np.isfinite(value):
        raise DatasheetError(f"{source}: {name} is not finite")
    return value


def need(found, name, source):
    if name not in found:
        raise DatasheetError(f"{source} prints no {name}")
    return found[name]


def read_table(path):
    lines = [line.strip() for line in read_text(path, "the specification table").splitlines() if line.strip()]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("|")]
    if len(rows) < 2 or rows[0] != TABLE_COLUMNS or not set(rows[1]) <= {"---", ":---", "---:"}:
        raise DatasheetError(f"{path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    table = []
    for number, cells in enumerate(rows[2:], start=3):
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}, row {number}: {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        table.append(dict(zip(TABLE_COLUMNS, cells)))
    if not table:
        raise DatasheetError(f"{path} holds no rows")
    return table


def read_values(path):
    text = read_text(path, "the values table")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != VALUE_COLUMNS:
        raise DatasheetError(f"{path} has the columns {reader.fieldnames}, not {', '.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(reader, start=2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as err:
            raise DatasheetError(f"{path}, line {number}: value {line['value']!r} is not a number") from err
        if not np.isfinite(value) or not line["row"] or not line["where"]:
            raise DatasheetError(f"{path}, line {number} is incomplete or not finite")
        values.setdefault(line["row"], []).append({**line, "value": value})
    return values


def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path, "the sign-off configuration"))
        included = config.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            part = tomllib.loads(read_text(ROOT / name, "the included limits"))
            for key in ("corner", "spec", "bench"):
                config[key] = part.get(key, []) + config.get(key, [])
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"cannot read the configuration {path}: {err}") from err
    config.setdefault("name", path.stem)
    if not config.get("corner") or not config.get("spec"):
        raise DatasheetError(f"{path} names no corners or no specification rows")
    return config


def read_pending(path):
    reasons = {}
    for line in read_text(path, "the pending list").splitlines():
        if line.strip() and not line.startswith("#"):
            key, *reason = line.split(None, 1)
            reasons[key] = reason[0].strip() if reason else ""
    return reasons


def read_report(path):
    try:
        report = json.loads(read_text(path, "the sign-off report"))
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path} is not JSON: {err}") from err
    spec = report.get("checks", {}).get("spec", {}) if isinstance(report, dict) else {}
    if not isinstance(spec.get("items"), list) or "verdict" not in report:
        raise DatasheetError(f"{path} is not a sign-off report with a verdict and a spec check")
    report["date"] = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.UTC).date().isoformat()
    return report


def run_commit(run, commit):
    if commit:
        return commit
    found = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise DatasheetError(f"{run} is not in a git tree, so give its commit with --commit (COMMIT= for make)")
    return found.stdout.strip()


# Specification rows

@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    where: str
    source: str
    result: str
    stretch: bool
    reason: str = ""


def folder_name(where):
    """Run folder of a place in values.csv or the report, such as 'ss word=6' or 'tt sample 3'."""
    where = where.strip()
    return re.sub(r" word=", "_word_", re.sub(r" sample ", "_sample_", where))


def place(where):
    return re.sub(r" word=([\d.]+)", r", W = \1", re.sub(r" sample (\d+)", r", sample \1", where))


def limit_text(limit, unit):
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    text = f"{both[1]} to {both[2]}" if both else limit
    return f"{text} {unit}".strip()


def source_text(spec, netlists):
    names = {"schematic": "schematic", "extracted": "extracted layout"}
    bench = spec["figure"].split(".")[0]
    if spec["figure"] == "logic.reset_unknowns":
        return "RTL"
    if bench == "logic":
        return "model"
    kinds = sorted({names.get(netlist, netlist) for netlist in netlists})
    if bench == "model":
        return f"model ({' and '.join(kinds)} blocks)" if kinds != ["configured"] else "model"
    return " and ".join(kinds)


def report_reasons(report):
    reasons = {}
    for item in report["checks"]["spec"]["items"]:
        if item.get("status") != "pass":
            reasons[item["name"]] = item.get("text", "")
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"stretch row (\w+), not measured: (.*)", note)
        if found:
            reasons[found[1]] = found[2]
    return reasons


def stopped_runs(report):
    """(bench, run folder) of each command that stopped, and what the report says about it."""
    stopped = {}
    for item in report["checks"]["spec"]["items"]:
        for where, bench, _ in STOPPED.findall(item.get("text", "")):
            stopped[(bench, folder_name(where))] = item["text"]
    return stopped


def stop_reason(run, bench, folder, named=True):
    path = run / "spec" / bench / folder / "command.log"
    routine = re.compile(rf"^{bench}: (took|running|waiting|\w+ done|\w+ started|\w+ finished)")
    lines = [line for line in read_text(path, "the log").splitlines()
             if line.startswith(f"{bench}: ") and not routine.match(line)]
    where = " at " + place(folder.replace("_word_", " word=").replace("_sample_", " sample ")) if named else ""
    last = f" ({lines[-1][len(bench) + 2:]})" if lines else ""
    return f"the {bench} bench stopped{where}{last}"


def specification_rows(run, config, pending, report):
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    unused = list(config["spec"])
    from_report = report_reasons(report)
    stopped = stopped_runs(report)
    rows = []
    for line in table:
        spec = next((spec for spec in unused if spec.get("about") == line["Row"]), None)
        if spec is None:
            raise DatasheetError(f"no row of the configuration reads '{line['Row'][:60]}...'")
        unused.remove(spec)
        name = spec["name"]
        status = line["Status"]
        about = line["Row"]
        if spec.get("corners") and sum(other["Row"] == about for other in table) > 1:
            about += f" ({', '.join(spec['corners'])} alone)"
        stretch = status.endswith("(stretch)") or bool(spec.get("stretch"))

        # Judge nothing here: the result is the one that sign-off gave
        if status.startswith("met"):
            result = "met"
        elif status.startswith("missed"):
            result = "not met"
        elif status.startswith("not measured"):
            result = "not measured"
        else:
            raise DatasheetError(f"row {name} has the unknown status '{status}'")

        reason = pending.get(f"{config['name']}:spec:{name}", "")
        if result == "not measured":
            if not reason:
                reason = from_report.get(name, "")
                for (bench, folder), text in stopped.items():
                    if text == reason:
                        reason = stop_reason(run, bench, folder)
            rows.append(Row(name, about, limit_text(line["Limit"], line["Unit"]), "not measured", "none", "none",
                            result, stretch, reason))
            continue

        if name not in values:
            raise DatasheetError(f"row {name} is {status} in table.md but has no value in values.csv")
        if not line["Worst"] or not line["Where"]:
            raise DatasheetError(f"row {name} is {status} in table.md but gives no worst figure or place")
        netlists = [value["netlist"] for value in values[name]]
        rows.append(Row(name, about, limit_text(line["Limit"], line["Unit"]),
                        f"{line['Worst']} {line['Unit']}".strip(), place(line["Where"]), source_text(spec, netlists),
                        result, stretch, reason or (from_report.get(name, "") if result == "not met" else "")))
    return rows


def drawn_mux(rows):
    """Rows with the drawn mux's figures beside the schematic ones, and the note on the drawn mux."""
    if any("extracted" in row.source for row in rows):
        return rows, ""
    rows = [replace(row, worst=f"{row.worst} (schematic), {DRAWN_MUX_FIGURES[row.name]}")
            if row.name in DRAWN_MUX_FIGURES and row.result != "not measured" else row for row in rows]
    return rows, f"No row of this run comes from an extracted layout. {DRAWN_MUX_NOTE} "


def specification_table(rows):
    lines = ["| Row | Limit | Worst | Where | Source | Result |", "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        result = f"{row.result} (stretch)" if row.stretch else row.result
        lines.append(f"| {row.about} | {row.limit} | {row.worst} | {row.where} | {row.source} | {result} |")
    return "\n".join(lines)


# Bench logs

def bench_source(run, config, bench):
    """Netlists that a bench simulated: the schematic, with the extracted layout of any drawn cell it holds."""
    files = sorted((run / "netlists").glob("*.spice"))
    if not files:
        raise DatasheetError(f"{run / 'netlists'} holds no netlist")
    drawn = sorted({path.name.split(".")[0] for path in files if not path.name.endswith(".schematic.spice")})
    cells = next((entry.get("cell") for entry in config.get("bench", []) if entry["name"] == bench), None)
    if cells:
        drawn = [cell for cell in drawn if cell in ([cells] if isinstance(cells, str) else cells)]
    return f"schematic, with the extracted layout of {', '.join(drawn)}" if drawn else "schematic"


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def corner_vdd(config, name):
    return next(float(corner["vdd"]) for corner in config["corner"] if corner["name"] == name)


def tuning_curves(run, corners):
    curves = {}
    for corner in corners:
        source = run / "spec" / "vco" / corner / "run.log"
        text = read_text(source, "the vco log")
        points = {}
        for band, millivolts, frequency in re.findall(r"(?m)^f_b(\d+)_v(\d+) = (\S+)\s*$", text):
            frequency = parse_number(frequency, f"f_b{band}_v{millivolts}", source)
            points.setdefault(int(band), []).append((int(millivolts) / 1000, frequency))
        if not points or any(len(band) < 2 for band in points.values()):
            raise DatasheetError(f"{source} holds no tuning curve of two points or more in each band")
        found = figures(text)
        curves[corner] = {"bands": {band: sorted(band_points) for band, band_points in sorted(points.items())},
                          "best_band": int(need(found, "best_band", source)),
                          "vctrl_400": need(found, "vctrl_400", source),
                          "kvco_400": need(found, "kvco_400", source)}
    return curves


def lock_runs(run, config):
    runs = {}
    for corner in corner_names(config):
        folder = run / "spec" / "lock" / corner
        log = read_text(folder / "command.log", "the lock log")
        found = figures(log)
        settled = re.search(r"(?m)^lock: settle finished at ([\d.]+) us", log)
        resting = re.search(r"(?m)^lock: settled at vctrl ([\d.]+) V", log)
        if not settled or not resting:
            raise DatasheetError(f"{folder / 'command.log'} does not say where the settling run ended")
        try:
            data = waveform.read_raw(folder / "settle.raw", ["v(ref)", "v(fb)", "v(vctrl)"])
        except ValueError as err:
            raise DatasheetError(f"cannot read the settling run: {err}") from err
        level = corner_vdd(config, corner) / 2
        reference = waveform.crossings(*data["v(ref)"], level, "rise")
        feedback = waveform.crossings(*data["v(fb)"], level, "rise")
        if reference.size < 2 or feedback.size < 2:
            raise DatasheetError(f"{folder / 'settle.raw'} holds fewer than two reference or divider edges")
        runs[corner] = {"time": feedback, "error": waveform.phase_errors(reference, feedback),
                        "vctrl": data["v(vctrl)"], "settled_us": float(settled[1]), "vctrl_settled": float(resting[1]),
                        "phase_error_ps": need(found, "phase_error_ps", folder / "command.log"),
                        "duty_high": need(found, "duty_high_steps", folder / "command.log"),
                        "duty_low": need(found, "duty_low_steps", folder / "command.log")}
    return runs


def word_of(name, pattern=r"duty_{}_pct"):
    """The word W of a figure name such as duty_w4p25_pct, or None."""
    found = re.fullmatch(pattern.format(r"w(\d+)(?:p(\d+))?"), name)
    return float(f"{found[1]}.{found[2] or 0}") if found else None


def selector_duty(run, corners):
    duty = {}
    for corner in corners:
        source = run / "spec" / "selector" / corner / "command.log"
        found = figures(read_text(source, "the selector log"))
        words = {word_of(name): value for name, value in found.items() if word_of(name) is not None}
        if not words:
            raise DatasheetError(f"{source} prints no duty cycle")
        duty[corner] = words
    everywhere = set.union(*(set(words) for words in duty.values()))
    for corner, words in duty.items():
        if set(words) != everywhere:
            missing = ", ".join(f"W = {word:g}" for word in sorted(everywhere - set(words)))
            raise DatasheetError(f"{run / 'spec' / 'selector' / corner / 'command.log'} prints no duty cycle at {missing}")
    return duty


def lock_times(run, corners):
    times = {}
    for corner in corners:
        source = run / "spec" / "model" / corner / "command.log"
        times[corner] = figures(read_text(source, "the model log")).get("lock_time_us")
    return times


def latency_runs(run, stopped):
    runs = {}
    droop = run / "spec" / "droop"
    if not droop.is_dir():
        raise DatasheetError(f"{droop} is missing")
    for folder in sorted(droop.iterdir()):
        found = re.fullmatch(r"(\w+)_word_([\d.]+)", folder.name)
        if not found:
            continue
        corner, word = found[1], float(found[2])
        log = folder / "command.log"
        printed = figures(read_text(log, "the droop log"))
        sweeps = {}
        for name in ("sweep", "sweep_earliest"):
            swept = figures(read_text(folder / f"{name}.out", "the latency sweep"))
            sweeps[name] = {word_of(key, "latency_{}_ns"): value for key, value in swept.items()
                            if word_of(key, "latency_{}_ns") is not None}
            if word not in sweeps[name]:
                raise DatasheetError(f"{folder / (name + '.out')} gives no latency at W = {word:g}")
        entry = {"corner": corner, "word": word, "sweep": sweeps["sweep"], "earliest": sweeps["sweep_earliest"]}
        if ("droop", folder.name) in stopped:
            entry["stopped"] = stop_reason(run, "droop", folder.name, named=False)
        else:
            entry["runs"] = [need(printed, f"latency_run{index}_ns", log) for index in (1, 2)]
            entry["offsets"] = [need(printed, f"crossing_offset_run{index}_ps", log) for index in (1, 2)]
            entry["min_pulse"] = need(printed, "min_pulse_ns", log)
        runs[(corner, word)] = entry
    if not runs:
        raise DatasheetError(f"{droop} holds no droop run")
    return runs


def bench_times(run, config):
    corners = corner_names(config)
    order = [bench["name"] for bench in config.get("bench", [])]
    times, untimed = {}, {}
    for bench in sorted((run / "spec").iterdir(), key=lambda path: (order.index(path.name) if path.name in order else len(order))):
        for folder in sorted(bench.iterdir()) if bench.is_dir() else []:
            log = folder / "command.log"
            if not log.exists():
                continue
            found = TOOK_LINE.search(read_text(log, "the log"))
            if not found:
                if bench.name not in UNTIMED:
                    raise DatasheetError(f"{log} has no line with the bench's wall and CPU time")
                untimed[bench.name] = UNTIMED[bench.name]
                continue
            corner, _, rest = folder.name.partition("_")
            if corner not in corners:
                raise DatasheetError(f"{folder} is not a run at a corner of the configuration")
            label = bench.name + (", W = " + rest.removeprefix("word_") if rest.startswith("word_") else "")
            times.setdefault(label, {})[corner] = (float(found[2]), float(found[3]))
    if not times:
        raise DatasheetError(f"{run / 'spec'} holds no command bench with its run time")
    decks = sorted(bench.name for bench in (run / "spec").iterdir()
                   if bench.is_dir() and any((folder / "run.log").exists() for folder in bench.iterdir()))
    return times, untimed, decks


def phase_noise(run):
    path = run / NOISE_FILE
    if not path.exists():
        return None
    rows = list(csv.reader(read_text(path, "the phase noise table").splitlines()))
    header = [cell.strip() for cell in rows[0]] if rows else []
    if len(header) < 3 or header[0] != "frequency_hz" or header[-1] != "total":
        raise DatasheetError(f"{path} does not start with frequency_hz, its sources and total")
    body = [row for row in rows[1:] if row]
    if any(len(row) != len(header) for row in body):
        raise DatasheetError(f"{path} has a line without exactly {len(header)} cells")
    try:
        data = np.array([[float(cell) for cell in row] for row in body], dtype=float)
    except ValueError as err:
        raise DatasheetError(f"{path} holds a cell that is not a number") from err
    if len(body) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds fewer than two lines of finite figures")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path} has frequencies that are not positive and increasing")
    return header, data


# Plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, path):
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    say(f"wrote {shown} ({path.stat().st_size // 1024} kB)")


def plot_tuning(pyplot, curves, commit, source, path):
    figure, axes = pyplot.subplots(1, len(curves), figsize=(10, 3.8), sharey=True, layout="constrained")
    colours = pyplot.get_cmap("viridis")
    for axis, (corner, curve) in zip(np.atleast_1d(axes), curves.items()):
        count = len(curve["bands"])
        for band, points in curve["bands"].items():
            # Leave out the points where the ring did not run, which the bench prints as 0 MHz
            running = [(v, f) for v, f in points if f > 0]
            if not running:
                continue
            vctrl, frequency = zip(*running)
            axis.plot(vctrl, frequency, marker=".", color=colours(band / max(count - 1, 1)), label=f"band {band}")
        axis.axhline(400, color="black", linestyle="--", linewidth=0.8)
        axis.plot(curve["vctrl_400"], 400, marker="o", markersize=7, markerfacecolor="none", color="black")
        axis.set_title(f"{corner}: 400 MHz in band {curve['best_band']} at {curve['vctrl_400']:.3f} V")
        axis.set_xlabel("vctrl (V)")
    np.atleast_1d(axes)[0].set_ylabel("ring frequency (MHz)")
    np.atleast_1d(axes)[0].legend(fontsize=7, ncol=2, loc="upper left")
    figure.suptitle(f"Ring tuning curves, vco bench ({source}), sign-off run of {commit}")
    save(pyplot, figure, path)


def plot_lock(pyplot, runs, commit, source, path):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(9, 5.6), sharex=True, layout="constrained")
    for corner, lock in runs.items():
        colour = CORNER_COLOURS.get(corner)
        upper.plot(lock["time"] * 1e6, lock["error"] * 1e9, marker=".", markersize=3, linewidth=0.8,
                   color=colour, label=corner)
        time, vctrl = lock["vctrl"]
        lower.plot(time * 1e6, vctrl, linewidth=0.6, color=colour, label=corner)
    for bound in (-0.2, 0.2):
        upper.axhline(bound, color="black", linestyle=":", linewidth=0.8)
    upper.text(0.99, 0.2, "±200 ps", transform=upper.get_yaxis_transform(), ha="right", va="bottom", fontsize=8)
    upper.set_ylabel("divider edge less reference edge (ns)")
    upper.legend(title="corner", fontsize=8)
    upper.set_title(f"PLL settling run ({source}) from the preset tap and a 2 ns phase error, "
                    f"sign-off run of {commit}", fontsize=9)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    save(pyplot, figure, path)


def plot_noise(pyplot, noise, commit, path):
    header, data = noise
    figure, axis = pyplot.subplots(figsize=(8, 4.5), layout="constrained")
    for column, source in enumerate(header[1:], start=1):
        total = source == "total"
        axis.semilogx(data[:, 0], data[:, column], label=source, color="black" if total else None,
                      linewidth=2 if total else 1)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.legend(fontsize=8)
    axis.set_title(f"Phase noise by source at tt, noise bench estimate, sign-off run of {commit}")
    save(pyplot, figure, path)


# Datasheet text

DESCRIPTION = """\
zamfly is a per-tile clock generator for a many-core SoC on SKY130 at 1.8 V, designed at transistor level. \
A charge-pump PLL locks an eight-phase current-starved ring to 400 MHz, eight times a 50 MHz reference, \
so the phases are 312.5 ps apart. A two-path flying-adder selector picks the phases that make each tile's clock, \
1600/W MHz for a word W of 4 to 6 in quarter steps (400 to 267 MHz), and changes frequency on the next edge. \
A droop comparator of four StrongARM cores compares the tile supply with its own RC average, and a dip past \
the programmed threshold makes the selector stretch the period by 1 or 2 steps, down to 200 MHz. \
A control logic on the reference clock calibrates the ring band, the pump current and the filter's preset tap, \
declares lock, trims the comparator and releases the stretch."""


def corner_table(config):
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "| --- | --- | --- | --- | --- |"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C | {passives} |")
    return "\n".join(lines)


def tuning_table(curves):
    lines = ["| Corner | Band at 400 MHz | vctrl at 400 MHz | Gain there |", "| --- | --- | --- | --- |"]
    for corner, curve in curves.items():
        lines.append(f"| {corner} | {curve['best_band']} | {curve['vctrl_400']:.3f} V | {curve['kvco_400']:.0f} MHz/V |")
    return "\n".join(lines)


def settling_table(runs):
    lines = ["| Corner | Run ended at | Worst phase error, last 20 cycles | vctrl at the end |", "| --- | --- | --- | --- |"]
    for corner, lock in runs.items():
        lines.append(f"| {corner} | {lock['settled_us']:.3f} µs | {lock['phase_error_ps']:.1f} ps | {lock['vctrl_settled']:.4f} V |")
    return "\n".join(lines)


def lock_time_text(times, commit, source):
    if all(value is None for value in times.values()):
        return ("Lock time from the model's cold start: not measured. The model bench of this run prints no lock time "
                "from its cold start (the figure `lock_time_us` of `zamfly_model cold-start`).")
    lines = [f"The lock time is the time from reset until the logic asserts `locked` in the model's cold start, "
             f"with block parameters from the block benches at each corner (model, {source} blocks, "
             f"sign-off run of {commit}).", "",
             "| Corner | Lock time |", "| --- | --- |"]
    for corner, value in times.items():
        lines.append(f"| {corner} | {f'{value:.1f} µs' if value is not None else 'not measured, the model bench printed none'} |")
    return "\n".join(lines)


def duty_table(duty, runs, corners):
    words = sorted({word for corner in duty.values() for word in corner})
    lines = ["| Word | Bench | " + " | ".join(corners) + " |", "| --- | --- | " + " | ".join("---" for _ in corners) + " |"]
    for word in words:
        cells = [f"{duty[corner][word]:.1f}%" if word in duty.get(corner, {}) else "not run" for corner in corners]
        lines.append(f"| {word:g} | selector | " + " | ".join(cells) + " |")
    cells = []
    for corner in corners:
        lock = runs[corner]
        cells.append(f"{100 * lock['duty_high'] / (lock['duty_high'] + lock['duty_low']):.1f}%")
    lines.append("| 4 | whole IP in lock | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_range(entry, word):
    bounds = sorted((entry["earliest"][word], entry["sweep"][word]))
    return f"{bounds[0]:.2f} to {bounds[1]:.2f} ns"


def latency_tables(latency, corners):
    lines = ["| Corner | W | Dip runs on transistors | Narrowest half-period | Model, worst crossing |",
             "| --- | --- | --- | --- | --- |"]
    for (corner, word), entry in sorted(latency.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        model = model_range(entry, word)
        if "stopped" in entry:
            lines.append(f"| {corner} | {word:g} | not measured, {entry['stopped']} | not measured | {model} |")
            continue
        least, greatest = min(entry["runs"]), max(entry["runs"])
        lines.append(f"| {corner} | {word:g} | {least:.2f} to {greatest:.2f} ns | {entry['min_pulse']:.2f} ns | {model} |")

    # Take every word from the sweep of each corner's lowest-word run
    words = sorted({word for entry in latency.values() for word in entry["sweep"]})
    sweeps = {}
    for (corner, word), entry in sorted(latency.items(), key=lambda item: -item[0][1]):
        sweeps[corner] = entry
    sweep_lines = ["| W | " + " | ".join(corners) + " |", "| --- | " + " | ".join("---" for _ in corners) + " |"]
    for word in words:
        cells = []
        for corner in corners:
            entry = sweeps.get(corner)
            cells.append(model_range(entry, word) if entry and word in entry["sweep"] else "not run")
        sweep_lines.append(f"| {word:g} | " + " | ".join(cells) + " |")
    first = min(word for _, word in latency)
    return "\n".join(lines), "\n".join(sweep_lines), first


def missed_crossings(latency, corners, bound=100):
    """A sentence on the dip runs whose crossing fell more than bound ps from the time the sweep planned."""
    missed = []
    for (corner, word), entry in sorted(latency.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        for index, offset in enumerate(entry.get("offsets", []), start=1):
            if abs(offset) > bound:
                side = "after" if offset > 0 else "before"
                missed.append(f"dip run {index} at {corner}, W = {word:g}, crossed {abs(offset):.0f} ps {side} its "
                              "planned time")
    if not missed:
        return ""
    listed = ", and ".join(missed) if len(missed) < 3 else ", ".join(missed[:-1]) + ", and " + missed[-1]
    return f"Note that {listed}, so those runs do not repeat a worst crossing of the sweep."


def time_table(times, corners):
    lines = ["| Bench | " + " | ".join(corners) + " |", "| --- | " + " | ".join("---" for _ in corners) + " |"]
    for label, runs in times.items():
        cells = [f"{runs[corner][0]:.1f} min, {runs[corner][1]:.1f} min CPU" if corner in runs else "not run"
                 for corner in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def open_rows(rows):
    lines = []
    for heading, result in (("Rows not met", "not met"), ("Rows not measured", "not measured")):
        chosen = [row for row in rows if row.result == result]
        lines += [f"### {heading}", ""]
        if not chosen:
            lines += ["None.", ""]
            continue
        for row in chosen:
            kind = ", a stretch row" if row.stretch else ""
            why = row.reason or "no reason is listed in signoff/pending"
            shown = f" ({row.worst} at {row.where})" if result == "not met" else ""
            lines.append(f"- `{row.name}`{kind}{shown}: {why}")
        lines.append("")
    return "\n".join(lines)


def datasheet(context):
    commit, report, config = context["commit"], context["report"], context["config"]
    rows, layout_note = drawn_mux(context["rows"])
    corners = corner_names(config)
    sources = context["sources"]
    latency, sweep, first_word = latency_tables(context["latency"], corners)
    missed = missed_crossings(context["latency"], corners)
    times, untimed, decks = context["times"]
    spec, faults = report["checks"]["spec"], report["checks"].get("faults", {})
    run_name = f"the sign-off run of {commit}"
    counts = {result: sum(row.result == result for row in rows) for result in ("met", "not met", "not measured")}
    duty_source = " and ".join(dict.fromkeys((sources["selector"], sources["lock"])))
    fault_time = f" and the fault runs {faults['seconds'] / 60:.1f} minutes" if "seconds" in faults else ""

    # Head and design
    text = [
        "# zamfly datasheet", "",
        f"This datasheet is generated by `doc/datasheet.py` from {run_name} (`signoff run signoff/zamfly.toml`, "
        f"report of {report['date']}, verdict `SIGNOFF {report['verdict']}`). Run `make datasheet` after sign-off "
        "to build it again, rather than editing it.", "",
        "## Design", "", DESCRIPTION, "",
        "## Operating conditions", "", "Every figure below is given at the sign-off corners.", "",
        corner_table(config), "",
    ]

    # Specification rows
    text += [
        "## Specification", "",
        f"The table holds every row that {run_name} judged, with the worst figure over its corners, words and "
        f"samples, and the result that sign-off gave ({counts['met']} met, {counts['not met']} not met and "
        f"{counts['not measured']} not measured). The source says whether a figure comes from the model, the "
        f"schematic or an extracted layout. {layout_note}A stretch row is printed and gates nothing. The reasons for "
        "the rows that are not met or not measured are listed at the end.", "",
        specification_table(rows), "",
    ]

    # Ring and lock
    text += [
        "## Ring tuning", "",
        f"The vco bench sweeps vctrl in every band of the ring, with its tail from the bias block "
        f"({run_name}, {sources['vco']}).", "",
        "![Ring tuning curves](plots/tuning_curves.png)", "",
        tuning_table(context["curves"]), "",
        "## Lock", "",
        "The lock bench closes the PLL on transistors from the logic's preset codes with the reference 2 ns behind, "
        "with the phase mux as a measured load, and stops once the worst phase error of the last 20 reference "
        f"cycles is under 100 ps ({run_name}, {sources['lock']}).", "",
        "![PLL settling run](plots/lock_transient.png)", "",
        settling_table(context["lock"]), "",
        lock_time_text(context["lock_times"], commit, sources["model"]), "",
    ]

    # Tile clock
    text += [
        "## Tile clock duty cycle", "",
        "The selector bench drives the phase buffers, the selector, the toggle and the output buffer from eight "
        "ideal 400 MHz phases, and the lock bench runs the whole IP in lock at W = 4 "
        f"({run_name}, {duty_source}). The duty cycle is the high time over the period, averaged over the bench's "
        "window for that word. At a fractional word the half-periods are floor(W) and ceil(W) phase steps in a "
        "repeating pattern, so the high and low times differ by design (4 and 5 steps at W = 4.5, 44.4%).", "",
        duty_table(context["duty"], context["lock"], corners), "",
        "## Stretch latency", "",
        "The stretch latency is the time from the tile supply crossing the threshold to the first output edge that "
        "arrives later than the unstretched sequence, at stretch depth 2. The droop bench measures the comparator's "
        "decision and the selector's delays on transistors, sweeps the crossing time in eighths of a phase step over "
        "the word's whole pattern in the model's latency sweep, and repeats the two worst crossings in dip runs on "
        f"transistors ({run_name}, {sources['droop']}). The model's range runs from the earliest to the latest edge "
        "of the comparator's aperture. The sweep prints only the worst crossing at each word, so the least latency "
        "over the crossings is not given.", "",
        latency, "",
    ] + ([missed, ""] if missed else []) + [
        f"The same sweep at every word, from the delays of the W = {first_word:g} runs (model):", "",
        sweep, "",
    ]

    # Phase noise and layout
    text += ["## Phase noise", ""]
    if context["noise"] is None:
        text += ["Not measured: the noise bench has not run.", ""]
    else:
        names = ", ".join(context["noise"][0][1:-1])
        jitter = next((row for row in rows if row.name == "jitter" and row.result != "not measured"), None)
        netlist = jitter.source if jitter else "the run names no netlist for it, since its jitter row is not measured"
        text += [f"The phase noise at tt is given by source ({names}) and in total ({run_name}, {netlist}). "
                 "It is an estimate from .noise and the impulse sensitivity, because ngspice has no periodic noise "
                 "analysis and its devices are silent in a transient run.", "",
                 "![Phase noise by source](plots/phase_noise.png)", ""]
    text += [
        "## Phase mux layout", "",
        "The phase mux is drawn in Magic from the kit's device generators. The plot is made from the GDS that "
        "`make layout` writes, by `doc/plots/layout_plot.py`, and is not part of the sign-off run.", "",
        f"![Phase mux layout](plots/{LAYOUT_PLOT})", "",
    ]

    # Run times
    notes = [f"{reason[0].upper()}{reason[1:]}." for reason in untimed.values()]
    if decks:
        notes.append(f"The deck benches ({', '.join(decks)}) run one ngspice each, whose log holds no run time, "
                     "so their times are not given.")
    text += [
        "## Bench run times", "",
        "Each command bench prints the wall time of its run and the CPU time of the simulations and tools that it "
        f"ran ({run_name}). The specification check took {spec['seconds'] / 60:.1f} minutes of wall time{fault_time}.",
        "", time_table(times, corners), "",
    ] + ([" ".join(notes), ""] if notes else [])

    # Open rows
    text += ["## Open rows", "",
             f"The reasons come from `signoff/pending` and, where it lists none, from the report of {run_name}.", "",
             open_rows(rows).rstrip(), ""]
    return "\n".join(text)


# Command

def arguments(argv):
    parser = argparse.ArgumentParser(description="Build the zamfly datasheet and its plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="sign-off run folder")
    parser.add_argument("--commit", help="commit of the run, when its folder is not in a git tree")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "zamfly.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    return parser.parse_args(argv)


def build(options):
    run = Path(options.run).resolve()
    if not run.is_dir():
        raise DatasheetError(f"there is no sign-off run folder {run}; run `signoff run signoff/zamfly.toml` first")
    say(f"reading {run}")
    report = read_report(run / "report.json")
    config = read_config(options.config)
    pending = read_pending(options.pending)
    commit = run_commit(run, options.commit)
    corners = corner_names(config)

    # Read every table and log before anything is written
    rows = specification_rows(run, config, pending, report)
    say(f"{len(rows)} specification rows from commit {commit}, report of {report['date']}")
    context = {"commit": commit, "report": report, "config": config, "rows": rows,
               "curves": tuning_curves(run, corners), "lock": lock_runs(run, config),
               "duty": selector_duty(run, corners), "lock_times": lock_times(run, corners),
               "latency": latency_runs(run, stopped_runs(report)), "times": bench_times(run, config),
               "noise": phase_noise(run),
               "sources": {bench: bench_source(run, config, bench) for bench in ("vco", "lock", "selector", "droop", "model")}}
    say("read the vco, lock, selector, model and droop logs")
    if all(value is None for value in context["lock_times"].values()):
        say("no lock time: the model bench of this run prints none, so the datasheet says not measured")
    plots = Path(options.plots)
    if not (plots / LAYOUT_PLOT).exists():
        raise DatasheetError(f"{plots / LAYOUT_PLOT} is missing; draw it with doc/plots/layout_plot.py")

    # Draw the plots
    plots.mkdir(parents=True, exist_ok=True)
    pyplot = plotting()
    plot_tuning(pyplot, context["curves"], commit, context["sources"]["vco"], plots / "tuning_curves.png")
    plot_lock(pyplot, context["lock"], commit, context["sources"]["lock"], plots / "lock_transient.png")
    if context["noise"] is None:
        say(f"phase noise not measured: the noise bench has not run (no {NOISE_FILE})")
        (plots / "phase_noise.png").unlink(missing_ok=True)
    else:
        plot_noise(pyplot, context["noise"], commit, plots / "phase_noise.png")

    # Write the datasheet
    output = Path(options.output)
    output.write_text(datasheet(context))
    say(f"wrote {output.resolve().relative_to(ROOT) if output.resolve().is_relative_to(ROOT) else output}")


def main(argv=None):
    try:
        build(arguments(argv))
    except DatasheetError as err:
        say(str(err))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
