import argparse
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/lunmix_crossings.toml"
LIMITS = ROOT / "signoff/lunmix.limits.toml"
PROJECT = ROOT / "signoff/lunmix.toml"
OUTPUT = ROOT / "doc/crossings.rst"
BENCHES = ["conv", "blocker", "stability", "startup", "ifpole", "twotone"]
LO_BENCH = "lorange"

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.+)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.+)$")
ITEM = re.compile(r"^(\w+)=(\S+)$")


class CrossingsError(Exception):
    pass


# CONFIGURATION

def crossing_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: no [[corner]]")
    return corners


def spec_rows(path, source):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return [dict(row, source=source) for row in rows]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return " and ".join(parts) + unit


# SIGNOFF OUTPUT

def parse_output(text, benches):
    """Figures and failure messages by bench and corner from `signoff sim` output.

    A line whose items are not all NAME=VALUE is the message of a run that failed.
    """
    figures, failures = {}, {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in benches:
            continue
        bench, corner, body = match.groups()
        items = [ITEM.match(item) for item in body.split(", ")]
        if all(items):
            figures[(bench, corner)] = {item.group(1): item.group(2) for item in items}
        else:
            failures[(bench, corner)] = body
    return figures, failures


def parse_figures(text):
    return parse_output(text, BENCHES + [LO_BENCH])[0]


def parse_rows(text):
    """Row verdicts from `signoff sim` output, by row name."""
    verdicts = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            name, status, text = match.groups()
            verdicts[name] = (status, re.sub(r" \((at least|at most)[^)]*\)", "", text))
    return verdicts


def simulate(benches, corners, jobs, out, label, reuse, config=CONFIG, options=()):
    """Runs signoff sim, or with reuse reads back the last run's log, which must be of the same command."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), *options, "-j", str(jobs),
               "--out", str((out / label).relative_to(ROOT))]
    log = out / f"{label}.log"
    if reuse:
        if json.loads((out / f"{label}.json").read_text())["command"] != command:
            raise CrossingsError(f"{log} is from another command")
        return command, log.read_text()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    (out / f"{label}.json").write_text(json.dumps({"command": command}))
    return command, result.stdout + result.stderr


def run_stamp(out, reuse):
    """Commit and start time of this run, or with reuse those of the last one."""
    if reuse:
        return json.loads((out / "run.json").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"
    run = {"commit": commit, "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")}
    (out / "run.json").write_text(json.dumps(run))
    return run


def amplitude_lines(out, label, corner):
    log = out / label / "spec" / LO_BENCH / corner / "run.log"
    if not log.exists():
        return []
    return [line.strip() for line in log.read_text().splitlines() if line.startswith("emf ") and ":" in line]


# REPORT

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else " "))
    return lines + [""]


def lo_range(figures, corners):
    """The LO EMF range that is sound at every corner, or None where a corner has none."""
    lows, highs = [], []
    for corner in corners:
        values = figures.get((LO_BENCH, corner), {})
        if "emf_min_v" not in values or "emf_max_v" not in values:
            return None
        lows.append(float(values["emf_min_v"]))
        highs.append(float(values["emf_max_v"]))
    return max(lows), min(highs)


def rescap(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res if res == cap else f"R {res}, C {cap}"


def write_report(corners, locked, figures, verdicts, rows, commands, commit, started, sweeps, path):
    names = [corner["name"] for corner in corners]
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)

    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        ".. This file is generated by crossings/crossings.py (make crossings). Do not edit it by hand.",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's",
        "ranges that the locked corners leave out, and the LO buffer's input range was swept",
        "at those crossings and at the locked corners. The benches and cells are those of",
        "signoff/lunmix.toml, simulated through crossings/lunmix_crossings.toml. A cell with a",
        "layout key there (lunmix_core) is simulated extracted from its layout, the others as",
        "schematic transistors. signoff says 'on the schematic' for every row because not every",
        "cell has a layout.",
        "",
        f"Run of {started} UTC on commit {commit}:",
        "",
    ]
    for command in commands:
        lines.append(f"- ``{' '.join(command)}``")
    lines.append("")

    lines += ["Crossings", "---------", ""]
    table = []
    for corner in corners:
        table.append([corner["name"], corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
                      rescap(corner)])
    lines += rst_table(["Crossing", "Process", "Temperature", "Supply", "R and C"], table)

    misses = []
    lines += ["Row verdicts", "------------", "",
              "The verdict of every row whose figure these benches print, as `signoff sim` gave it",
              "at each crossing. Locked rows carry the specification's limits, project rows the",
              "project targets of signoff/lunmix.toml. A row with mismatch samples ran all of its",
              "samples at each crossing.", ""]
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES:
            continue
        cells = [row["name"], row["source"], f"``{row['figure']}``", limit_text(row)]
        for name in names:
            verdict = verdicts[name].get(row["name"])
            if verdict is None:
                cells.append("no verdict")
                misses.append((row["name"], name, "no verdict"))
            else:
                status, value = verdict
                if status == "not measured":
                    value = value.split(":")[0]
                value = value.replace(f" at {name} ", " at ").replace(f" at {name};", ";")
                value = re.sub(f" at {name}$", "", value)
                cells.append(f"{value}, {status}")
                if not status.startswith("met"):
                    misses.append((row["name"], name, f"{value}, {status}"))
        table.append(cells)
    lines += rst_table(["Row", "Kind", "Figure", "Limit", *names], table)

    lines += ["Misses", "------", ""]
    if misses:
        for row, corner, text in misses:
            lines.append(f"- {row} at {corner}: {text}")
    else:
        lines.append("Every row was met at every crossing.")
    lines.append("")

    for bench in BENCHES:
        title = f"Bench {bench}"
        lines += [title, "-" * len(title), ""]
        missing = [name for name in names if (bench, name) not in figures]
        for name in missing:
            lines.append(f"The bench printed no figure at {name} (see build/crossings/{name}.log).")
        if missing:
            lines.append("")
        printed = []
        for name in names:
            for figure in figures.get((bench, name), {}):
                if figure not in printed:
                    printed.append(figure)
        table = []
        for figure in printed:
            cells = [f"``{figure}``"]
            for name in names:
                cells.append(figures.get((bench, name), {}).get(figure, "not printed"))
            judged = by_figure.get(f"{bench}.{figure}", [])
            cells.append("; ".join(f"{row['name']}: {limit_text(row)}" for row in judged))
            table.append(cells)
        lines += rst_table(["Figure", *names, "Rows"], table)

    everywhere = [corner["name"] for corner in locked] + names
    lines += ["LO input range", "--------------", "",
              "The lorange bench drives the LO buffer, loaded by the quad, with a sine through 50 ohm",
              "on each pin and sweeps the EMF per pin. An amplitude is sound where each phase's duty",
              "is 50 to 56 %, LOP and LON cross at or above mid-rail, no edge is more than 10 %",
              "slower than at the nominal 0.4 V and the input gates stay within the rails. The range",
              "is the run of sound amplitudes around 0.4 V at each corner, locked corners and",
              "crossings alike.", ""]
    table = []
    for name in everywhere:
        values = figures.get((LO_BENCH, name), {})
        table.append([name] + [values.get(key, "not printed") for key in
                               ("emf_min_v", "emf_max_v", "duty_p_pct", "duty_n_pct", "edge_ps", "crossing_ratio")])
    lines += rst_table(["Corner", "Least EMF (V)", "Largest EMF (V)", "LOP duty at 0.4 V (%)",
                        "LON duty at 0.4 V (%)", "Slowest edge at 0.4 V (ps)", "Crossing at 0.4 V (of VDD)"], table)
    found = lo_range(figures, everywhere)
    if found is None:
        lines += ["At least one corner has no sound range, so the buffer has no stated LO input range.", ""]
    else:
        lines += [f"Sound at every corner: {found[0]:g} V to {found[1]:g} V EMF per pin.", ""]
    for name in everywhere:
        if sweeps.get(name):
            lines += [f"Sweep at {name}::", ""] + [f"   {line}" for line in sweeps[name]] + [""]

    path.write_text("\n".join(lines).rstrip() + "\n")


def finish(label, output, absent):
    """Exit status of a report run: 1 where a run gave no figure."""
    print(f"{label}: wrote {output.relative_to(ROOT)}")
    if absent:
        print(f"{label}: no figures from " + ", ".join(absent), file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff sim")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs and their logs")
    parser.add_argument("--reuse", action="store_true", help="write the report from the last run's logs")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners(ROOT / CONFIG)
    locked = crossing_corners(LIMITS)
    rows = spec_rows(LIMITS, "locked") + spec_rows(PROJECT, "project")
    run = run_stamp(out, args.reuse)
    commit, started = run["commit"], run["started"]

    figures, verdicts, commands, sweeps = {}, {}, [], {}
    for corner in corners:
        name = corner["name"]
        print(f"crossings: {name}", flush=True)
        command, text = simulate(BENCHES + [LO_BENCH], [name], args.jobs, out, name, args.reuse)
        commands.append(command)
        figures.update({key: value for key, value in parse_figures(text).items() if key[1] == name})
        verdicts[name] = parse_rows(text)
        sweeps[name] = amplitude_lines(out, name, name)

    print("crossings: LO range at the locked corners", flush=True)
    names = [corner["name"] for corner in locked]
    command, text = simulate([LO_BENCH], names, args.jobs, out, "locked", args.reuse)
    commands.append(command)
    figures.update({key: value for key, value in parse_figures(text).items() if key[1] in names})
    for name in names:
        sweeps[name] = amplitude_lines(out, "locked", name)

    write_report(corners, locked, figures, verdicts, rows, commands, commit, started, sweeps, OUTPUT)
    absent = [f"{bench} at {corner['name']}" for corner in corners for bench in BENCHES + [LO_BENCH]
              if (bench, corner["name"]) not in figures]
    absent += [f"{LO_BENCH} at {name}" for name in names if (LO_BENCH, name) not in figures]
    return finish("crossings", OUTPUT, absent)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")
