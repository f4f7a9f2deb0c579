#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.md from a sign-off run and the records.

Each table sits between its begin and end markers in those files, and everything between them
is generated: run this again rather than editing it.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast", "fs_cold")

# rows as the datasheet names them, with the source of their figures
ROWS = {
    "frequency_27c": ("oscillator frequency, 27 C", "extracted core"),
    "trim_error": ("error after one-point trim, settled frequency", "extracted core"),
    "trim_error_mismatch": ("the same, ten mismatch samples a corner", "extracted core"),
    "untrimmed_error": ("error before trim (reported, never binding)", "extracted core"),
    "comparator_delay": ("comparator delay", "extracted core"),
    "startup_time": ("start-up, PWRUP to I_PTAT within 2%", "extracted core"),
    "phase_margin": ("bandgap loop phase margin, both CHOP states", "extracted core"),
    "idle_current": ("analog current, powered down", "extracted core"),
    "active_current": ("analog current, converting", "extracted core"),
    "test_count_error": ("test-mode COUNT against f x 10 us", "extracted core, logic in d_cosim"),
    "conversion": ("conversion COUNT against f x 2 CLK periods", "extracted core, logic in d_cosim"),
    "model_agreement": ("model COUNT against the transistors'", "model against extracted core"),
    "logic_bench": ("logic bench and reset test failures", "RTL in Icarus"),
    "flow_setup_slack": ("routed logic, worst setup slack", "routed logic"),
    "flow_hold_slack": ("routed logic, worst hold slack", "routed logic"),
    "flow_violations": ("routed logic, routing and antenna violations", "routed logic"),
}

# Rows judged at one corner, whose benches also print the figure at the others. The osc bench
# runs at each corner's own temperature, so the frequency at 27 C comes from the tempco bench there.
OTHER_CORNERS = {
    "frequency_27c": ("tempco", "freq_mhz_27c"),
    "idle_current": ("osc", "idle_na"),
    "active_current": ("osc", "active_ua"),
}

# analog part powered for 3.5 CLK periods a conversion
POWERED_S = 3.5 / 32768.0
SUPPLY = {"tt": 1.8, "slow": 1.7, "fast": 1.9, "fs_cold": 1.9}


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing")
    values = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
    return values


def limits():
    data = tomllib.loads((ROOT / "signoff" / "peltick.limits.toml").read_text())
    return {spec["name"]: spec for spec in data["spec"]}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) if parts else "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def by_corner(entries):
    found = {}
    for where, value, _ in entries:
        corner = where.split()[0]
        found.setdefault(corner, []).append(value)
    return found


def readme_table(values, specs, label):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source | run |", "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, (title, source) in ROWS.items():
        if name not in values:
            continue
        spec = specs[name]
        corners = by_corner(values[name])
        unit = values[name][0][2]
        cells = []
        for corner in CORNERS:
            found = corners.get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(number(found[0]))
            else:
                cells.append(f"{number(min(found))} to {number(max(found))}")
        lines.append(f"| {title} | {limit_text(spec)} {unit} | " + " | ".join(cells) + f" | {source} | {label} |")
    return "\n".join(lines)


def bench_figure(runs, bench, corner, figure):
    """A figure that a bench printed at a corner's nominal run, from the first run folder that ran it there."""
    folders = [run / "spec" / bench / corner for run in runs]
    logs = [folder / name for folder in folders for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise SystemExit(f"results: none of {', '.join(map(str, folders))} holds a log")
    found = re.findall(rf"^{figure}\s*=\s*(\S+)$", logs[0].read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"results: {logs[0]} prints {figure} {len(found)} times, not once")
    return float(found[0])


def spanned(runs, name, entries):
    """A row's figures at every corner, taken from the bench logs where the row is judged at one."""
    corners = by_corner(entries)
    if name in OTHER_CORNERS:
        bench, figure = OTHER_CORNERS[name]
        for corner in CORNERS:
            corners.setdefault(corner, [bench_figure(runs, bench, corner, figure)])
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing and not name.startswith(("flow_", "logic_")):
        raise SystemExit(f"results: row {name} has no figure at {', '.join(missing)}")
    return corners


def datasheet_table(runs, values, specs, label, records, corners_label):
    lines = ["| parameter | min | typ | max | unit | source |", "|---|---|---|---|---|---|"]
    for name, (title, source) in ROWS.items():
        if name not in values or name.startswith(("flow_", "logic_")):
            continue
        corners = spanned(runs, name, values[name])
        numbers = [value for found in corners.values() for value in found]

        # typical: the nominal tt figure, the worse one where the row prints two (both CHOP states)
        nominal = corners["tt"] if name in OTHER_CORNERS else [value for where, value, _ in values[name] if where == "tt"]
        typical = (min(nominal) if "min" in specs[name] else max(nominal)) if nominal else None
        lines.append(f"| {title} | {number(min(numbers))} | {number(typical) if typical is not None else ''} | "
                     f"{number(max(numbers))} | {values[name][0][2]} | {source} |")
        if name == "active_current":
            energy = {corner: corners[corner][0] * 1e-6 * SUPPLY[corner] * POWERED_S * 1e9 for corner in CORNERS}
            lines.append(f"| energy a conversion, analog part | {number(min(energy.values()))} | {number(energy['tt'])} | "
                         f"{number(max(energy.values()))} | nJ | {source} |")
    for title, key, unit in (("reading error after the tester's trim, one conversion", "reading_error_c", "C"),
                             ("settled error after the tester's trim", "settled_error_c", "C")):
        figures = {corner: records[corner][key] for corner in CORNERS}
        lines.append(f"| {title} | {min(figures.values()):.2f} | {figures['tt']:.2f} | {max(figures.values()):.2f} | "
                     f"{unit} | model |")
    lines.append("")
    lines.append(f"Every row but the last two is from {label}; the last two are worst absolute values over "
                 f"-40 to 125 C in 1 C steps at each corner, from {records['label']}. The sign-off runs the "
                 f"oscillator bench only at tt and fast, so both currents and the energy at slow and fs_cold are "
                 f"from {corners_label}.")
    return "\n".join(lines)


def read_records(folder, label):
    records = {"label": label}
    for corner in CORNERS:
        log = folder / "spec" / "linearity" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"results: {log} is missing")
        text = log.read_text()
        records[corner] = {key: float(value) for key, value in re.findall(r"^(\w+) = (-?[\d.]+)$", text, re.M)}
    return records


def replace(path, marker, table):
    text = path.read_text()
    begin, end = f"<!-- {marker} begin: generated by doc/results.py -->", f"<!-- {marker} end -->"
    if begin not in text or end not in text:
        raise SystemExit(f"results: {path} lacks the {marker} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + table + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, required=True, help="a signoff run folder of peltick.toml")
    parser.add_argument("--label", required=True, help="the run that made its figures, such as 'CI, abc1234'")
    parser.add_argument("--records", type=Path, required=True, help="the run folder of make records")
    parser.add_argument("--records-label", required=True)
    parser.add_argument("--corners", type=Path, required=True,
                        help="a signoff sim folder of the oscillator bench at every corner, for the corners "
                             "that the sign-off does not run it at")
    parser.add_argument("--corners-label", required=True)
    args = parser.parse_args()
    values, specs = read_values(args.signoff), limits()
    records = read_records(args.records, args.records_label)
    replace(ROOT / "README.md", "results", readme_table(values, specs, args.label))
    replace(ROOT / "doc" / "datasheet.md", "electrical",
            datasheet_table([args.signoff, args.corners], values, specs, args.label, records, args.corners_label))


if __name__ == "__main__":
    sys.exit(main())
