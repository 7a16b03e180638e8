import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.spectrum import SpectrumError, read_wrdata  # noqa: E402
from results import ResultsError, spec_rows  # noqa: E402

RECORD = ROOT / "doc/twotone_full.rst"
CONFIG = ROOT / "signoff/lunmix.toml"
LAYOUT = ROOT / "doc/lunmix_core_layout.png"
IF_MHZ = [5, 10, 25, 50, 100, 200]
MODES = {"hl": "high-linearity", "lp": "low-power"}
CONDITIONS = ["LO static", "LO buffer running"]
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONTRIBUTORS = {"main": "main", "bias": "bias", "switches": "switches", "lobuf": "LO buffer", "bleed": "bleed",
                "rl": "R_L", "re": "R_E", "rb": "R_B", "source": "source"}
AVERAGE_NS = 20.0   # 48 LO and 49 blocker periods, so both ripples average out
BLOCKER_START_NS = 80.0

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class PlotError(Exception):
    pass


# INPUTS

def limits(config=CONFIG):
    """Each row's bound by name, min or max, from the configuration and the limits file it includes."""
    try:
        rows = spec_rows(config)
    except ResultsError as error:
        raise PlotError(str(error)) from None
    return {row["name"]: row.get("min") if row.get("min") else row.get("max") for row in rows}


def bound(table, name):
    if table.get(name) is None:
        raise PlotError(f"no row {name} with a bound in the configuration")
    return float(table[name])


def printed_figures(folder, bench, corner):
    """The `name = value` lines of one signoff run, from its run.log or command.log."""
    run = Path(folder) / "spec" / bench / corner
    logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
    if not logs:
        raise PlotError(f"{run}: no run.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise PlotError(f"{log}: unreadable figure in {line.strip()!r}") from None
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where}: not printed: {', '.join(missing)}")
    return [figures[name] for name in names]


def record_tables(path):
    """The list-tables of a generated record, by section title, as lists of rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    tables, section, rows = {}, None, None
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and line and set(lines[index + 1]) == {"-"} and len(lines[index + 1]) == len(line):
            section, rows = line, None
        elif line.startswith(".. list-table::"):
            rows = tables.setdefault(section, [])
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif rows is not None and line.startswith("     - "):
            rows[-1].append(line[7:].strip())
    return tables


def transistor_iip2(path):
    """Worse-side IIP2 by LO condition, corner and mode from the two-tone record; None where it has no figure."""
    tables = record_tables(path)
    series = {}
    for condition in CONDITIONS:
        if condition not in tables:
            raise PlotError(f"{path}: no table '{condition}'")
        header, *rows = tables[condition]
        try:
            corner, mode, worse = (header.index(name) for name in ("Corner", "Mode", "Worse (dBm)"))
        except ValueError:
            raise PlotError(f"{path}: table '{condition}' has no Corner, Mode or Worse (dBm) column") from None
        for row in rows:
            try:
                value = float(row[worse])
            except ValueError:
                value = None
            series[(condition, row[corner], row[mode])] = value
    return series


def copies_column(path, column):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if column not in (reader.fieldnames or []):
            raise PlotError(f"{path}: no column {column}")
        try:
            values = np.array([float(row[column]) for row in reader])
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: column {column} is empty or holds NaN")
    return values


# PLOTS

def new_figure():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, color="0.85")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}")


def gain_plot(sheet, out, table):
    figures = printed_figures(sheet, "conv_if", "tt")
    figure, axes = new_figure()
    for (mode, label), color in zip(MODES.items(), ("C0", "C1")):
        gains = require(figures, [f"gain_{mode}_if{mhz}_db" for mhz in IF_MHZ], f"{sheet} conv_if")
        axes.semilogx(IF_MHZ, gains, "o-", color=color, label=label)
        limit = bound(table, f"gain_{mode}")
        axes.plot([25], [limit], "v", color=color, markersize=9, linestyle="none",
                  label=f"{label} limit {limit:g} dB at 25 MHz")
    pole = bound(table, "if_pole_loaded")
    axes.axvline(pole, color="0.4", linestyle=":", linewidth=1, label=f"loaded IF pole target {pole:g} MHz")
    axes.set_xticks(IF_MHZ, [str(mhz) for mhz in IF_MHZ])
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain at tt, both modes, LO 2.4 GHz")
    axes.legend(fontsize=7)
    save(figure, out / "gain_if.png")


def iip2_plot(record, model, out, table):
    series = transistor_iip2(record)
    corners = list(dict.fromkeys((LOCKED if model else []) + [corner for _, corner, _ in series]))
    positions = np.arange(len(corners))
    figure, axes = new_figure()
    styles = {("LO static", "hl"): ("C0", "o"), ("LO static", "lp"): ("C1", "o"),
              ("LO buffer running", "hl"): ("C0", "^"), ("LO buffer running", "lp"): ("C1", "^")}
    missing = []
    for (condition, mode), (color, marker) in styles.items():
        values = [series.get((condition, corner, MODES[mode])) for corner in corners]
        missing += [f"{condition}, {mode}, {corner}" for corner, value in zip(corners, values) if value is None]
        axes.plot(positions, [math.nan if value is None else value for value in values], marker, color=color,
                  fillstyle="none" if condition == "LO buffer running" else "full", linestyle="none",
                  label=f"{MODES[mode]}, {condition}")
    if model:
        for mode, color in (("hl", "C0"), ("lp", "C1")):
            values = [require(printed_figures(model, "model", corner), [f"iip2_se_{mode}_dbm"],
                              f"{model} model {corner}")[0] for corner in LOCKED]
            axes.plot([corners.index(corner) for corner in LOCKED], values, "s", color=color, fillstyle="none",
                      markersize=9, linestyle="none", label=f"{MODES[mode]}, model")
    for mode, color in (("hl", "C0"), ("lp", "C1")):
        limit = bound(table, f"iip2_se_{mode}")
        axes.axhline(limit, color=color, linestyle="--", linewidth=1, label=f"{MODES[mode]} limit {limit:+g} dBm")
    for name in missing:
        print(f"plots: no figure in the record for {name}", file=sys.stderr)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.4 * (high - low), high)  # room for the legend under the points
    axes.set_xticks(positions, corners, rotation=30, ha="right")
    axes.set_ylabel("Single-ended IIP2, worse side (dBm)")
    axes.set_title("Single-ended IIP2 by corner, extracted core")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    save(figure, out / "iip2_corners.png")
    return missing


def histogram_plot(copies, out, table):
    values = copies_column(copies, "iip2_diff_hl_dbm")
    worst = np.sort(values)[max(int(len(values) * 0.01) - 1, 0)]
    limit = bound(table, "iip2_diff_hl")
    figure, axes = new_figure()
    axes.hist(values, bins=40, color="C0")
    axes.axvline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {limit:+g} dBm")
    axes.axvline(worst, color="C3", linewidth=1, label=f"worst 1 %: {worst:+.1f} dBm")
    axes.set_xlabel("Differential IIP2 (dBm)")
    axes.set_ylabel("Copies")
    axes.set_title(f"Differential IIP2 over {len(values)} mismatch copies, high-linearity, tt")
    axes.legend()
    save(figure, out / "iip2_diff_histogram.png")


def share_plot(copies, out, table):
    figure, panels = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    for axes, (mode, color) in zip(panels, (("hl", "C0"), ("lp", "C1"))):
        suffix = "" if mode == "hl" else "_lp"
        worse = np.minimum(copies_column(copies, f"iip2_se_p{suffix}_dbm"),
                           copies_column(copies, f"iip2_se_n{suffix}_dbm"))
        limit, target = bound(table, f"iip2_se_{mode}"), bound(table, f"mc_share_{mode}")
        share = 100.0 * np.mean(worse >= limit)
        axes.grid(True, color="0.85")
        axes.hist(worse, bins=40, color=color, label=f"{MODES[mode]}: {share:.1f} % of copies over the limit")
        axes.axvline(limit, color="k", linestyle="--", linewidth=1,
                     label=f"limit {limit:+g} dBm, target {target:g} % of copies")
        axes.set_ylabel("Copies")
        axes.legend(fontsize=7, loc="upper left")
    panels[0].set_title(f"Worse-side IIP2 of {len(worse)} mismatch copies, LO running, tt")
    panels[1].set_xlabel("Single-ended IIP2, worse side (dBm)")
    save(figure, out / "iip2_se_share.png")


def blocker_plot(sheet, out, table):
    run = Path(sheet) / "spec" / "blocker_wave" / "tt"
    limit = bound(table, "blocker_shift")
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for axes, (mode, color) in zip(panels, (("hl", "C0"), ("lp", "C1"))):
        try:
            time, values = read_wrdata(run / f"blocker_{mode}.txt")
        except SpectrumError as error:
            raise PlotError(str(error)) from None
        current = values[:, 0] * 1e3
        width = int(round(AVERAGE_NS * 1e-9 / (time[1] - time[0])))
        average = np.convolve(current, np.ones(width) / width, mode="valid")
        middle = time[width // 2: width // 2 + average.size] * 1e9
        before = average[middle + AVERAGE_NS / 2 <= BLOCKER_START_NS].mean()
        axes.grid(True, color="0.85")
        axes.plot(middle, average, color=color, label=MODES[mode])
        for sign in (-1, 1):
            axes.axhline(before * (1 + sign * limit / 100), color="0.5", linestyle=":", linewidth=1,
                         label=f"limit ±{limit:g} %" if sign > 0 else None)
        axes.axvline(BLOCKER_START_NS, color="k", linestyle="--", linewidth=1, label="blocker on")
        axes.set_ylabel("M1 (mA)")
        axes.legend(loc="lower right", fontsize=7, ncol=3)
    panels[0].set_title(f"M1 current under the 400 mV blocker, {AVERAGE_NS:g} ns average, tt")
    panels[1].set_xlabel("Time (ns)")
    save(figure, out / "blocker_current.png")


def noise_plot(model, out, table):
    figures = printed_figures(model, "model", "tt")
    limit = bound(table, "nf_dsb")
    positions = np.arange(len(CONTRIBUTORS))
    figure, axes = new_figure()
    for offset, (mode, color) in zip((-0.2, 0.2), (("hl", "C0"), ("lp", "C1"))):
        names = [f"nf_share_{mode}_{name}_pct" for name in CONTRIBUTORS]
        shares = require(figures, names + [f"nf_dsb_{mode}_db"], f"{model} model tt")
        axes.bar(positions + offset, shares[:-1], width=0.4, color=color,
                 label=f"{MODES[mode]}, DSB NF {shares[-1]:.2f} dB, stretch limit {limit:g} dB")
    axes.set_xticks(positions, list(CONTRIBUTORS.values()), rotation=30)
    axes.set_ylabel("Share of the output noise (%)")
    axes.set_title("Noise contributors at tt, estimate from .noise densities")
    axes.legend(fontsize=8)
    save(figure, out / "noise_shares.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sheet", help="signoff sim folder of doc/lunmix_sheet.toml at tt")
    parser.add_argument("--record", default=str(RECORD), help="the two-tone record")
    parser.add_argument("--model", help="signoff sim folder of the model bench, for its IIP2 and noise figures")
    parser.add_argument("--mismatch", help="copies.csv of one mismatch seed")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    table = limits()
    if not LAYOUT.is_file():
        raise PlotError(f"{LAYOUT.relative_to(ROOT)} is missing (make png)")
    if args.sheet:
        gain_plot(args.sheet, out, table)
        blocker_plot(args.sheet, out, table)
    missing = iip2_plot(args.record, args.model, out, table)
    if args.model:
        noise_plot(args.model, out, table)
    if args.mismatch:
        histogram_plot(args.mismatch, out, table)
        share_plot(args.mismatch, out, table)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"plots: {error}")
