#!/usr/bin/env python3
# Crossing runs
import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/crossings/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

# corner, supply in volts, LOWV
CASES = [
    ("ss_cold", 0.90, 1),
    ("ss_cold", 1.08, 0),
    ("ff_hot", 0.90, 1),
    ("ff_hot_rc_wcs", 0.90, 1),
    ("ff_hot_rc_wcs", 1.32, 0),
    ("ss_cold_rc_bcs", 0.90, 1),
    ("ss_cold_rc_bcs", 1.08, 0),
]

# block, bench, figures judged with their labels
BENCHES = [
    ("Read path, CLK to Q", "access", {"t_ns": "access time, ns"}),
    ("Write driver", "nbl", {"depth_pct": "depth at the dip and at word-line fall, % of VDD",
                             "written": "cell written"}),
    ("Sense amplifier", "offset", {"mv": "offset, mV"}),
    ("Bit cell and half-selected column", "halfsel", {"snm_mv": "half-selected SNM, mV",
                                                      "flips": "flipped cells"}),
    ("Unaccessed cells of the column", "unaccessed", {"flips": "flipped cells"}),
]

FIGURE_LINE = re.compile(r"^(\w+) (\S+(?: \w+=\S+)*): (.*)$")
VERDICT_LINE = re.compile(r"^row (\w+), (\w+)(?: on the ([\w ]+?))?: (\S+) (.*?) \((.*?)\) at (.*?)(?:; (.*))?$")
LOG_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at=.*)?\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def load_config(path, seen=None):
    seen = seen or set()
    if path in seen:
        raise SystemExit(f"crossings: {path} includes itself")
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        part = load_config(included, seen)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def as_list(value):
    return value if isinstance(value, list) else [value]


def close(a, b):
    return abs(float(a) - float(b)) < 1e-6


def same(logged, shown):
    return abs(logged - shown) <= 1e-3 * max(1.0, abs(shown))


def rows_for(specs, figure, vdd, lowv):
    # Take the rows whose own point is the case, else those of its range, else any of the figure.
    rows = [spec for spec in specs if spec["figure"] == figure and not spec.get("stretch")]

    def holds(spec, key, value):
        at = spec.get("at", {})
        return key not in at or any(close(item, value) for item in as_list(at[key]))

    exact = [spec for spec in rows if holds(spec, "vdd", vdd) and holds(spec, "lowv", lowv)]
    same_range = [spec for spec in rows if holds(spec, "lowv", lowv)]
    return exact or same_range or rows


def parse_value(text):
    low, _, high = text.partition("..")
    values = [low] + ([high] if high else [])
    if all(NUMBER.match(value) for value in values):
        return [float(value) for value in values]
    return None


def parse_output(bench, text):
    figures, verdicts, unparsed = {}, {}, []
    kind, truncated = None, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("row "):
            match = VERDICT_LINE.match(line)
            if not match:
                unparsed.append(line)
                continue
            name, word, netlist, _, _, limit, _, _ = match.groups()
            verdicts[name] = {"met": word == "met", "limit": limit}
            kind = kind or netlist
            continue
        if line.startswith("Not a sign-off."):
            kind = kind or line.split(".")[1].split(" of ")[0].strip().lower()
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench:
            body, more = re.subn(r" and \d+ more$", "", match.group(3))
            truncated = truncated or more > 0
            for item in body.split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    unparsed.append(line)
                    break
                figures[name] = parse_value(value)
            continue
        unparsed.append(line)
    return figures, verdicts, unparsed, kind, truncated


def figures_from_logs(folder, names):
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "*.log"))):
        with open(log, errors="replace") as handle:
            for line in handle:
                match = LOG_FIGURE.match(line)
                if match and match.group(1) in names:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def command_for(bench, corner, temp, vdd, lowv, out):
    # Pass the temperature as well, because the access rows sweep 0 and 85 C in their own at.
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={vdd:g}",
            "--at", f"lowv={lowv}", "--at", f"temp={temp:g}", "--samples", "0", "-j", "1",
            "--out", out]


def run_one(job, timeout):
    start = time.time()
    print(f"start  {job['bench']:10} {job['corner']} {job['vdd']:.2f} V LOWV={job['lowv']}", flush=True)
    os.makedirs(os.path.dirname(job["log"]), exist_ok=True)
    try:
        result = subprocess.run(job["command"], capture_output=True, text=True, timeout=timeout)
        job["rc"], output = result.returncode, result.stdout + result.stderr
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or ""
        job["rc"] = "timeout"
        output = partial.decode(errors="replace") if isinstance(partial, bytes) else partial
    except OSError as error:
        job["rc"], output = "no signoff", str(error)
    with open(job["log"], "w") as handle:
        handle.write(output)
    job["output"] = output
    job["seconds"] = time.time() - start
    print(f"done   {job['bench']:10} {job['corner']} {job['vdd']:.2f} V LOWV={job['lowv']}"
          f"  rc={job['rc']}  {job['seconds']:.0f} s", flush=True)
    return job


def format_number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def judge(job, specs):
    figures, verdicts, unparsed, kind, truncated = parse_output(job["bench"], job["output"])

    # Find figures that the summary line left off in the run logs
    missing = [name for name in job["figures"] if figures.get(name) is None]
    if missing and truncated:
        figures.update(figures_from_logs(job["out"], missing))

    # Take repeated figures in the order printed, because the summary line gives only their range
    for name, values in figures_from_logs(job["out"], list(job["figures"])).items():
        shown = figures.get(name)
        if shown and len(values) > 1 and same(min(values), min(shown)) and same(max(values), max(shown)):
            figures[name] = values

    # Count the run as made only with every figure and every verdict read
    job["kind"] = kind or "unknown"
    job["unparsed"] = unparsed
    job["values"] = {name: figures.get(name) for name in job["figures"]}
    job["checks"] = []
    job["ran"] = job["rc"] in (0, 1) and all(job["values"][name] for name in job["figures"])
    job["ran"] = job["ran"] and not any(line.startswith("row ") for line in unparsed)

    # Judge each figure by signoff's verdict where it printed one, else by the row's own bounds
    for name in job["figures"]:
        values = job["values"][name]
        for spec in rows_for(specs, f"{job['bench']}.{name}", job["vdd"], job["lowv"]):
            unit = spec.get("unit", "")
            verdict = verdicts.get(spec["name"])
            if values is None:
                job["checks"].append((spec["name"], limit_text(spec), unit, False, "no figure"))
            elif verdict:
                job["checks"].append((spec["name"], verdict["limit"], unit, verdict["met"], "signoff"))
            else:
                # A sigma row has no sign, so the nominal offset is judged by its magnitude.
                judged = [abs(v) for v in values] if spec.get("statistic") == "sigma" else values
                met = all(not math.isnan(v) for v in judged)
                met = met and all(spec.get("min", -math.inf) <= v <= spec.get("max", math.inf) for v in judged)
                job["checks"].append((spec["name"], limit_text(spec), unit, met, "bounds"))
    job["passed"] = job["ran"] and all(check[3] for check in job["checks"])
    return job


def case_text(job):
    return f"{job['corner']}, {job['vdd']:.2f} V, LOWV = {job['lowv']}"


def values_text(values):
    return " and ".join(format_number(v) for v in values) if values else "none"


def figure_text(job):
    return ", ".join(f"{name} {values_text(job['values'][name])}" for name in job["figures"])


def check_text(check):
    name, limit, unit, _, source = check
    where = {"signoff": "signoff verdict", "bounds": "row bounds, nominal run"}.get(source, source)
    return f"``{name}`` {limit} {unit} ({where})".replace("  ", " ")


def rst_cell(items, first=False):
    lead = "   * - " if first else "     - "
    if isinstance(items, str):
        return [lead + items]
    lines = [lead + "* " + items[0]]
    return lines + ["       * " + item for item in items[1:]]


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines += rst_cell(cell, index == 0)
    return lines + [""]


def write_doc(jobs, corners):
    kinds = sorted({job["kind"] for job in jobs})
    lines = [
        "Crossing runs",
        "=============",
        "",
        "Every block of the macro is run with its shortest bench at the corners where the supply",
        "ranges cross the process, temperature and passive corners. Slow devices are taken cold at",
        "the bottom of each range and fast devices hot at 0.90 V. The resistors and MIM capacitors",
        "are then turned against the transistors at 0.90 V and at the harder end of the standard",
        "range (1.32 V with fast devices, 1.08 V with slow ones). Each run is nominal, with no",
        "mismatch samples. In every run the column is its extracted layout and the rest of the",
        "macro its schematic, since ``signoff/mausel.toml`` gives the column its layout; signoff",
        "labels the runs " + " and ".join(f'"{kind}"' for kind in kinds) + " because the other cells are not drawn. The runs",
        f"are those of ``benches/crossings.py`` under ``{OUT}``.",
        "",
        "You can repeat the runs with ``make crossings`` from the project's root.",
        f"The script calls ``signoff sim`` on ``{CONFIG}``, two runs at a time,",
        "takes about ten minutes and rewrites this page. It exits with 1 when a case misses a row",
        "and with 2 when a run could not be made.",
        "",
        "Corners",
        "-------",
        "",
        "The ss_cold and ff_hot corners are the locked ones. The two corners with the passives",
        "turned against the transistors are added by the crossings configuration. The temperature",
        "of the corner is passed to every run, because the access rows otherwise sweep 0 and 85 C.",
        "",
    ]
    corner_rows = []
    for name in dict.fromkeys(case[0] for case in CASES):
        corner = corners[name]
        supplies = [f"{vdd:.2f} V, LOWV = {lowv}" for c, vdd, lowv in CASES if c == name]
        corner_rows.append([name, corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                            corner.get("hbt", "typ"), f"{corner['temp']:g}", supplies])
    lines += rst_table(["Corner", "Devices", "res", "cap", "hbt", "Temperature, C", "Supplies"], corner_rows)
    lines += [
        "Judging",
        "-------",
        "",
        "A figure is judged by the row of the same figure whose supply and range match the case.",
        "Where no row names the supply, the row of the same range is used, and where no row names",
        "the range either (the written flag and the offset in the low range), any row of the figure",
        "is used. The limit is taken from the verdict line that signoff prints for that row. Rows",
        "with mismatch samples are left out of a run with ``--samples 0``, so their figures are",
        "judged against the row's own bounds on the nominal run. The nominal offset is compared by",
        "magnitude with the bound of the sigma row. A run that crashed or printed no figure is a",
        "failure.",
        "",
        "Results",
        "-------",
        "",
    ]
    result_rows = []
    for job in jobs:
        if not job["ran"]:
            result = f"fail, did not run (exit {job['rc']})"
        elif job["passed"]:
            result = "pass"
        else:
            result = "fail"
        figures = [f"{name} {values_text(job['values'][name])} ({label})"
                   for name, label in job["figures"].items()]
        result_rows.append([job["block"], f"``{job['bench']}``", case_text(job), figures,
                            [check_text(check) for check in job["checks"]] or ["none"], result,
                            "``" + " ".join(job["command"]) + "``"])
    lines += rst_table(["Block", "Bench", "Case", "Figures", "Rows", "Result", "Command"], result_rows)

    failed = [job for job in jobs if not job["passed"]]
    lines += ["Failing cases", "-------------", ""]
    if not failed:
        lines += ["Every case meets its rows.", ""]
    for job in failed:
        if not job["ran"]:
            reason = f"the run could not be made (exit {job['rc']}), see ``{job['log']}``"
        else:
            misses = [check_text(check) for check in job["checks"] if not check[3]]
            reason = "it misses " + " and ".join(misses)
        lines += [f"* ``{job['bench']}`` at {case_text(job)} gives {figure_text(job)}, so {reason}."]
    lines.append("")

    os.makedirs(os.path.dirname(DOC), exist_ok=True)
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side (at most 2)")
    args = parser.parse_args()
    jobs_side_by_side = max(1, min(args.jobs, 2))

    # Read corners, benches and rows
    config = load_config(CONFIG)
    corners = {corner["name"]: corner for corner in config["corner"]}
    minutes = {bench["name"]: bench.get("minutes", 10) for bench in config["bench"]}
    for corner, _, _ in CASES:
        if corner not in corners:
            raise SystemExit(f"crossings: {CONFIG} has no corner {corner}")

    # List the runs, longest bench first
    jobs = []
    for block, bench, figures in BENCHES:
        for corner, vdd, lowv in CASES:
            temp = corners[corner]["temp"]
            case = f"{corner}_{vdd:.2f}v_lowv{lowv}"
            out = os.path.join(OUT, case, bench)
            jobs.append({"block": block, "bench": bench, "figures": figures, "corner": corner,
                         "vdd": vdd, "lowv": lowv, "temp": temp, "out": out,
                         "log": os.path.join(OUT, case, f"{bench}.log"),
                         "command": command_for(bench, corner, temp, vdd, lowv, out)})

    # Run them, two at a time
    print(f"crossings: {len(jobs)} runs, {jobs_side_by_side} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs_side_by_side) as pool:
        futures = [pool.submit(run_one, job, minutes[job["bench"]] * 60 + 300) for job in jobs]
        jobs = [future.result() for future in futures]

    # Judge and write the page
    specs = config["spec"]
    for job in jobs:
        judge(job, specs)
        state = "pass" if job["passed"] else ("fail" if job["ran"] else "did not run")
        print(f"{state:12} {job['bench']:10} {case_text(job):32} {figure_text(job)}", flush=True)
        for line in job["unparsed"]:
            print(f"    unparsed: {line}", flush=True)
    write_doc(jobs, corners)
    print(f"crossings: wrote {DOC}", flush=True)

    not_run = [job for job in jobs if not job["ran"]]
    failed = [job for job in jobs if not job["passed"]]
    print(f"crossings: {len(jobs) - len(failed)} passed, {len(failed) - len(not_run)} failed, "
          f"{len(not_run)} did not run", flush=True)
    if not_run:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
