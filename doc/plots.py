#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from snm import SnmError, read_table, snm_mv  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
PLOTTED_ROWS = ["t_access_std", "t_access_low", "wl_crit", "wl_crit_off", "nbl_depth_std",
                "nbl_depth_low", "snm_halfsel"]
DPI = 80
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:purple",
           "fs_hot": "tab:orange"}


class PlotError(Exception):
    pass


class Point:
    def __init__(self, row, corner, settings, sample, statistic, value, unit):
        self.row = row
        self.corner = corner
        self.settings = settings
        self.sample = sample
        self.statistic = statistic
        self.value = value
        self.unit = unit

    def where(self):
        words = [self.corner] + [f"{key}={value:g}" for key, value in sorted(self.settings.items())]
        return " ".join(words)


def parse_where(text):
    """Split signoff's place of a value: 'ss_cold lowv=0 temp=85 vdd=1.08', with an optional
    ' sample N' or ', 3sigma of 30 samples' after it."""
    head, _, statistic = text.partition(",")
    words = head.split()
    if not words or "=" in words[0]:
        raise PlotError(f"no corner in '{text}'")
    corner, settings, sample = words[0], {}, None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
            continue
        key, equals, value = word.partition("=")
        try:
            settings[key] = float(value)
        except ValueError:
            raise PlotError(f"cannot read '{word}' in '{text}'") from None
        if not equals or not key:
            raise PlotError(f"cannot read '{word}' in '{text}'")
        index += 1
    return corner, settings, sample, statistic.strip() or None


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    points = []
    with path.open(newline="") as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header != HEADER:
            raise PlotError(f"{path}: header is {header}, expected {HEADER}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, value, unit, _ = fields
            try:
                number_value = float(value)
            except ValueError:
                raise PlotError(f"{path}:{number}: value '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise PlotError(f"{path}:{number}: value '{value}' is not finite")
            try:
                corner, settings, sample, statistic = parse_where(where)
            except PlotError as error:
                raise PlotError(f"{path}:{number}: {error}") from None
            points.append(Point(row, corner, settings, sample, statistic, number_value, unit))
    if not points:
        raise PlotError(f"{path}: no values")
    return points


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open("rb") as source:
        data = tomllib.load(source)
    corners = [corner["name"] for corner in data.get("corner", [])]
    specs = {spec["name"]: spec for spec in data.get("spec", [])}
    goals = {goal["figure"]: goal for goal in data.get("goal", [])}
    if not corners or not specs:
        raise PlotError(f"{path}: no corners or no rows")
    return corners, specs, goals


def select(points, row):
    chosen = [point for point in points if point.row == row]
    if not chosen:
        raise PlotError(f"no '{row}' row in the values")
    return chosen


def margin(value, low, high):
    """Distance to the nearer limit, negative outside them."""
    if low is None and high is None:
        raise PlotError("a row without a limit has no worst value")
    below = value - low if low is not None else math.inf
    above = high - value if high is not None else math.inf
    return min(below, above)


def worst(points, spec):
    """The point nearest its limit, as signoff reports a row."""
    low, high = spec.get("min"), spec.get("max")
    return min(points, key=lambda point: margin(point.value, low, high))


def check_corners(points, spec, corners):
    expected = spec.get("corners", corners)
    present = {point.corner for point in points}
    missing = [corner for corner in expected if corner not in present]
    if missing:
        raise PlotError(f"'{spec['name']}' has no value at {', '.join(missing)}")
    return [corner for corner in corners if corner in expected]


def spread(points, row):
    """Lower and upper value of a row's mean - 3 sigma and mean + 3 sigma pair."""
    if len(points) != 2:
        raise PlotError(f"'{row}' has {len(points)} values at {points[0].where()}, expected 2")
    values = sorted(point.value for point in points)
    return values[0], values[1]


def at(points, corner, **settings):
    found = [point for point in points
             if point.corner == corner
             and all(math.isclose(point.settings.get(key, math.nan), value) for key, value in settings.items())]
    if not found:
        text = " ".join(f"{key}={value:g}" for key, value in settings.items())
        raise PlotError(f"'{points[0].row}' has no value at {corner} {text}")
    return found


def save(figure, path, description):
    metadata = {"Software": "doc/plots.py", "Description": f"Generated by doc/plots.py: {description}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size / 1000:.1f} kB)")


def report(points, spec):
    point = worst(points, spec)
    statistic = f", {point.statistic}" if point.statistic else ""
    print(f"{spec['name']}: worst {point.value:.4g} {point.unit} at {point.where()}{statistic}, "
          f"{len(points)} values")
    return point


# Access time against supply

def plot_access(points, specs, corners, run, path):
    standard, low = select(points, "t_access_std"), select(points, "t_access_low")
    check_corners(standard, specs["t_access_std"], corners)
    shown = check_corners(low, specs["t_access_low"], corners)
    worst_standard = report(standard, specs["t_access_std"])
    worst_low = report(low, specs["t_access_low"])

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    supplies = [low[0].settings["vdd"], standard[0].settings["vdd"]]
    for corner in shown:
        for temperature, style in ((0, "-"), (85, "--")):
            times = [at(low, corner, temp=temperature)[0].value, at(standard, corner, temp=temperature)[0].value]
            axes.plot(supplies, times, style, marker="o", color=COLOURS.get(corner),
                      label=f"{corner}, {temperature} C")

    # draw the limits and mark the worst points
    for supply, row in zip(supplies, ("t_access_low", "t_access_std")):
        axes.hlines(specs[row]["max"], supply - 0.03, supply + 0.03, colors="black", linewidth=2)
        axes.annotate(f"limit {specs[row]['max']:g} ns", (supply, specs[row]["max"]),
                      textcoords="offset points", xytext=(0, 5), ha="center", fontsize=8)
    for point in (worst_low, worst_standard):
        axes.annotate(f"{point.value:.3f} ns", (point.settings["vdd"], point.value),
                      textcoords="offset points", xytext=(8, -12), fontsize=8)

    axes.set_xticks(supplies, [f"{supplies[0]:.2f} V\nLOWV = 1", f"{supplies[1]:.2f} V\nLOWV = 0"])
    axes.set_xlim(supplies[0] - 0.06, supplies[1] + 0.06)
    axes.set_ylim(0, max(specs["t_access_low"]["max"], specs["t_access_std"]["max"]) + 1)
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title(f"Read access time, macro with the extracted column\n{run}", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, f"read access time, {run}")


# WL_crit with and without the assist

def plot_wl_crit(points, specs, goals, corners, run, path):
    assisted, unassisted = select(points, "wl_crit"), select(points, "wl_crit_off")
    shown = check_corners(assisted, specs["wl_crit"], corners)
    check_corners(unassisted, specs["wl_crit_off"], corners)
    worst_on = report(assisted, specs["wl_crit"])
    worst_off = report(unassisted, specs["wl_crit_off"])
    ratio = worst_on.value / worst_off.value
    goal = goals.get("wl_crit_ratio", {}).get("max")
    print(f"wl_crit_ratio: {ratio:.3f} ({worst_on.value:.4g} / {worst_off.value:.4g} ns)")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for offset, row, series, colour in ((-0.12, "wl_crit", assisted, "tab:blue"),
                                        (0.12, "wl_crit_off", unassisted, "tab:gray")):
        label = "assisted" if row == "wl_crit" else "unassisted"
        for index, corner in enumerate(shown):
            lower, upper = spread(at(series, corner), row)
            axes.vlines(index + offset, lower, upper, colors=colour, linewidth=1)
            axes.plot(index + offset, upper, "o", color=colour, label=label if index == 0 else None)
            axes.annotate(f"{upper:.3f}", (index + offset, upper), textcoords="offset points",
                          xytext=(0, 5), ha="center", fontsize=7)
    axes.axhline(specs["wl_crit"]["max"], color="black", linewidth=1)
    axes.annotate(f"limit {specs['wl_crit']['max']:g} ns (assisted)", (len(shown) - 0.5, specs["wl_crit"]["max"]),
                  textcoords="offset points", xytext=(0, -4), ha="right", va="top", fontsize=8)

    goal_text = f", goal at most {goal:g}" if goal is not None else ""
    axes.text(0.02, 0.96, f"worst assisted / worst unassisted = {ratio:.3f}{goal_text}\n"
              f"unassisted stretch limit {specs['wl_crit_off']['max']:g} ns, off the scale",
              transform=axes.transAxes, va="top", fontsize=8)
    axes.set_xticks(range(len(shown)), shown)
    axes.set_xlim(-0.6, len(shown) - 0.4)
    axes.set_ylim(0, specs["wl_crit"]["max"] * 1.2)
    vdd = assisted[0].settings.get("vdd", math.nan)
    axes.set_ylabel(f"WL_crit at {vdd:.2f} V (ns)")
    axes.set_title("WL_crit of a drawn cell, bit slice with the extracted column\n"
                  f"dot at mean + 3 sigma, line down to mean - 3 sigma, {run}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    save(figure, path, f"WL_crit, {run}")
    return ratio


# NBL depth in both ranges

def plot_nbl(points, specs, corners, run, path):
    figure, panels = plt.subplots(1, 2, figsize=(7.6, 3.8), sharey=True)
    for axes, row, title in zip(panels, ("nbl_depth_std", "nbl_depth_low"),
                                ("Standard range, LOWV = 0", "Low range, LOWV = 1")):
        series, spec = select(points, row), specs[row]
        shown = check_corners(series, spec, corners)
        report(series, spec)
        supplies = sorted({point.settings["vdd"] for point in series})
        axes.axhspan(spec["min"], spec["max"], color="tab:green", alpha=0.12)
        axes.axhline(spec["min"], color="black", linewidth=1)
        axes.axhline(spec["max"], color="black", linewidth=1)
        for number, supply in enumerate(supplies):
            offset = (number - (len(supplies) - 1) / 2) * 0.25
            marker = "o" if number == 0 else "s"
            for index, corner in enumerate(shown):
                lower, upper = spread(at(series, corner, vdd=supply), row)
                axes.vlines(index + offset, lower, upper, colors=COLOURS.get(corner), linewidth=1)
                axes.plot([index + offset] * 2, [lower, upper], marker, color=COLOURS.get(corner),
                          markersize=4, label=f"{supply:.2f} V" if index == 0 else None,
                          markerfacecolor="white" if number else None)
        axes.set_xticks(range(len(shown)), shown, fontsize=8)
        axes.set_title(f"{title}, limits {spec['min']:g} to {spec['max']:g} %", fontsize=9)
        axes.grid(alpha=0.3, axis="y")
        legend = axes.legend(fontsize=7, loc="lower right")
        for handle in legend.legend_handles:
            handle.set_color("black")
    panels[0].set_ylabel("Depth below VSS (% of VDD)")
    panels[0].set_ylim(0, 22)
    figure.suptitle("NBL depth, bit slice with the extracted column, peak (top) and at word-line fall "
                    f"(bottom)\n{run}", fontsize=9)
    figure.tight_layout()
    save(figure, path, f"NBL depth, {run}")


# Half-selected butterfly

def butterfly_runs(folder, corner):
    runs = []
    for run_folder in sorted(folder.glob(f"{corner}_*sample_*")):
        table = run_folder / "butterfly.txt"
        if not table.is_file():
            raise PlotError(f"{run_folder}: no butterfly.txt")
        sample = run_folder.name.rsplit("_", 1)[1]
        if not sample.isdigit():
            raise PlotError(f"{run_folder}: no sample number in its name")
        curves = read_table(table)
        runs.append((snm_mv(*curves), int(sample), curves))
    return runs


def plot_butterfly(points, specs, values_path, run, path):
    series, spec = select(points, "snm_halfsel"), specs["snm_halfsel"]
    point = report(series, spec)
    folder = Path(values_path).parent / "halfsel"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, so the butterfly of the half-selected cell is left out")
    runs = butterfly_runs(folder, point.corner)
    if not runs:
        raise PlotError(f"{folder}: no {point.corner} run keeps butterfly data, so the butterfly is left out")
    margin_mv, sample, (vin_a, vout_a, vin_b, vout_b) = min(runs, key=lambda entry: entry[0])
    print(f"butterfly: {point.corner} sample {sample}, {margin_mv:.1f} mV, smallest of {len(runs)} samples")

    figure, axes = plt.subplots(figsize=(4.6, 4.6))
    axes.plot(vin_a, vout_a, color="tab:blue", label="half cell A")
    axes.plot(vout_b, vin_b, color="tab:red", label="half cell B, mirrored")
    axes.plot([0, max(vin_a)], [0, max(vin_a)], ":", color="gray", linewidth=0.8)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    vdd = point.settings.get("vdd", math.nan)
    axes.set_title(f"Half-selected read butterfly, schematic cell, {point.corner}, {vdd:.2f} V\n"
                   f"sample {sample}: SNM {margin_mv:.1f} mV, smallest of {len(runs)}\n{run}", fontsize=9)
    axes.text(0.97, 0.97, f"row: {point.value:.1f} mV at mean - 3 sigma\nlimit at least {spec['min']:g} mV",
              transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, f"half-selected butterfly, {run}")


# Sequence of a read and a write

# Target event times from the CLK edge, worst corner, 0.90 V (ns). Edges with no target are
# drawn dashed at a place that keeps their order only.
READ_EVENTS = {"ACT": 0.5, "WL": 1.5, "SAE": 3.0, "Q": 4.5}
WRITE_EVENTS = {"ACT": 0.5, "NBLF": 1.5, "WL": 2.0, "WL pulse": 1.6}
CYCLE = 10.0
CLOCK_HIGH = 1.0
UNTIMED = {"read": {"WL": 3.4, "SAE": 5.4, "ACT": 5.0}, "write": {"WL": 3.6, "NBLF": 5.1, "ACT": 5.4}}
SIGNALS = ["CLK", "CE", "WE", "A", "D", "ACT", "WL", "SAE", "NBLF", "Q"]


def level_trace(axes, level, edges, start, end, untimed=()):
    """Digital trace from a start level and the times at which it toggles."""
    times, values, state = [start], [0], 0
    for time in edges:
        times += [time, time]
        values += [state, 1 - state]
        state = 1 - state
    times.append(end)
    values.append(state)
    scaled = [level + 0.7 * value for value in values]
    axes.plot(times, scaled, color="black", linewidth=1.2)
    for time in untimed:
        axes.plot([time, time], [level, level + 0.7], color="white", linewidth=1.6)
        axes.plot([time, time], [level, level + 0.7], "--", color="black", linewidth=1.0)


def bus_trace(axes, level, changes, labels, start, end):
    """Bus with a crossing at each change and a label in each stretch."""
    points = [start] + list(changes) + [end]
    for left, right, label in zip(points[:-1], points[1:], labels):
        if label is None:
            axes.fill_between([left + 0.1, right - 0.1], level, level + 0.7, color="lightgray", hatch="///",
                              edgecolor="gray", linewidth=0)
            continue
        x = [left, left + 0.1, right - 0.1, right, right - 0.1, left + 0.1, left]
        y = [level + 0.35, level + 0.7, level + 0.7, level + 0.35, level, level, level + 0.35]
        axes.plot(x, y, color="black", linewidth=1.0)
        axes.text((left + right) / 2, level + 0.35, label, ha="center", va="center", fontsize=7)


def plot_sequence(path):
    start, end = -2.0, CYCLE + 0.5
    figure, panels = plt.subplots(1, 2, figsize=(9.0, 4.6), sharey=True)
    for axes, kind in zip(panels, ("read", "write")):
        levels = {name: len(SIGNALS) - 1 - index for index, name in enumerate(SIGNALS)}
        untimed = UNTIMED[kind]
        events = READ_EVENTS if kind == "read" else WRITE_EVENTS

        # pins
        level_trace(axes, levels["CLK"], [0.0, CLOCK_HIGH, CYCLE], start, end)
        bus_trace(axes, levels["CE"], [CLOCK_HIGH], ["1", None], start, end)
        bus_trace(axes, levels["WE"], [CLOCK_HIGH], ["0" if kind == "read" else "1", None], start, end)
        bus_trace(axes, levels["A"], [CLOCK_HIGH], ["A", None], start, end)
        bus_trace(axes, levels["D"], [CLOCK_HIGH], [None, None] if kind == "read" else ["D", None], start, end)

        # inner signals
        level_trace(axes, levels["ACT"], [events["ACT"], untimed["ACT"]], start, end, [untimed["ACT"]])
        if kind == "read":
            level_trace(axes, levels["WL"], [events["WL"], untimed["WL"]], start, end, [untimed["WL"]])
            level_trace(axes, levels["SAE"], [events["SAE"], untimed["SAE"]], start, end, [untimed["SAE"]])
            level_trace(axes, levels["NBLF"], [], start, end)
            bus_trace(axes, levels["Q"], [events["Q"]], ["last word read", "word at A"], start, end)
            marks = [("ACT", events["ACT"]), ("WL", events["WL"]), ("SAE", events["SAE"]), ("Q", events["Q"])]
        else:
            wl_fall = events["WL"] + events["WL pulse"]
            level_trace(axes, levels["WL"], [events["WL"], wl_fall], start, end)
            level_trace(axes, levels["SAE"], [], start, end)
            level_trace(axes, levels["NBLF"], [events["NBLF"], untimed["NBLF"]], start, end, [untimed["NBLF"]])
            bus_trace(axes, levels["Q"], [], ["last word read, held"], start, end)
            marks = [("ACT", events["ACT"]), ("NBLF", events["NBLF"]), ("WL", events["WL"]), ("WL", wl_fall)]

        # target times
        for number, (name, time) in enumerate(marks):
            height = levels["CLK"] + 0.9 + 0.35 * (number % 2)
            axes.vlines(time, levels[name] - 0.15, height, colors="tab:blue", linestyles=":", linewidth=0.8)
            axes.text(time, height + 0.05, f"{time:g}", ha="center", fontsize=7, color="tab:blue")
        axes.set_yticks([levels[name] + 0.35 for name in SIGNALS], SIGNALS, fontsize=8)
        axes.set_xlim(start, end)
        axes.set_ylim(-0.4, len(SIGNALS) + 0.6)
        axes.set_xlabel("ns from the CLK edge", fontsize=8)
        axes.tick_params(axis="x", labelsize=8)
        axes.set_title(f"{kind.capitalize()}", fontsize=9)
        for side in ("top", "right", "left"):
            axes.spines[side].set_visible(False)
    figure.suptitle("Access sequence at 0.90 V, target times at the worst corner (blue)\n"
                    "A diagram of the sequence, not a simulated waveform. Dashed edges have no target time.",
                    fontsize=9)
    figure.tight_layout()
    save(figure, path, "read and write sequence, target times")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of a sign-off run for the datasheet")
    parser.add_argument("values", nargs="?", default="build/signoff/mausel/spec/values.csv")
    parser.add_argument("--run", required=True, help="name of the run, printed in every title")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "mausel.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # read the run
    try:
        print(f"reading {arguments.values}")
        points = read_values(arguments.values)
        corners, specs, goals = read_limits(arguments.limits)
        for row in PLOTTED_ROWS:
            if row not in specs:
                raise PlotError(f"{arguments.limits}: no row '{row}'")
            select(points, row)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    # draw each plot
    failed = False
    steps = [
        (lambda: plot_access(points, specs, corners, arguments.run, out / "access_time.png")),
        (lambda: plot_wl_crit(points, specs, goals, corners, arguments.run, out / "wl_crit.png")),
        (lambda: plot_nbl(points, specs, corners, arguments.run, out / "nbl_depth.png")),
        (lambda: plot_butterfly(points, specs, arguments.values, arguments.run, out / "butterfly.png")),
        (lambda: plot_sequence(out / "sequence.png")),
    ]
    for step in steps:
        try:
            step()
        except (PlotError, SnmError, OSError) as error:
            print(f"plots.py: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
