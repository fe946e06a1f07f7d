#!/usr/bin/env python3
"""Sweep the bitcell's pull-up width and access length on the drawn column, judged as the rows judge the cell.

For each pull-up width and access-device length the script copies the committed tree into build/sweep/, sets the width in
the copy's half-cell netlist and layout script, draws and extracts the column there, and runs two
benches with signoff sim on a configuration that holds only the rows it needs:

  wlcrit  at sf_cold, 0.90 V, LOWV = 1, 30 samples: the assisted and unassisted WL_crit,
          mean + 3 sigma, and their ratio (rows wl_crit, wl_crit_off and the goal wl_crit_ratio)
  nbl     at ff_hot and sf_cold, 1.32 V, LOWV = 0, 30 samples: the written flag and the level at
          word-line fall (row nbl_written_std)

    python3 sizing/cell_sweep.py run --width 0.15 0.2 --seed 1      runs points into build/sweep
    python3 sizing/cell_sweep.py run --width 0.15 --length 0.7      the same with a longer access device
    python3 sizing/cell_sweep.py table                              prints the table of every run
    python3 sizing/cell_sweep.py plot doc/cell_sweep.png            draws WL_crit against width and length
    python3 sizing/cell_sweep.py plot --recorded doc/cell_sweep.png the same from the typed figures

A run that gives no figure stops the script; the table shows only what the runs printed.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build" / "sweep"
PG_LENGTH = 0.6  # the committed access length; the access width stays 0.15 um
WIDTH_SWEEP_LENGTH = 0.5  # the access length at which the pull-up width was swept

# The points run so far, typed from each run's tables because build/ does not outlive the
# machine it ran on. Every point is "run --width W --length L --seed S -j 2" on the tree of
# commit ee1f718 with the point's sizes, C1 4.5 x 5.6 um and C2 3.0 x 4.2 um; the unwritten
# counts are of 30 samples and the level is the lowest at word-line fall, in % of VDD.
RECORDED = [
    # width, length, seed, on_ns, off_ns, slowest off, unwritten ff_hot, sf_cold, level
    (0.15, 0.5, 1, 0.380, 0.475, 0.459, 0, 0, 8.93),
    (0.20, 0.5, 1, 0.380, 0.457, 0.438, 0, 0, 8.81),
    (0.25, 0.5, 1, 0.382, 0.491, 0.506, 0, 0, 8.63),
    (0.15, 0.6, 1, 0.413, 1.053, 1.463, 0, 0, 8.76),
    (0.15, 0.6, 2, 0.400, 0.915, 1.234, 0, 0, 8.53),
    (0.15, 0.7, 1, 0.446, 3.198, 5.000, 1, 1, 0.00),
]

# the rows that a point is judged by, and the corners each bench runs at
ROWS = {"wlcrit": (["wl_crit", "wl_crit_off"], "sf_cold"),
        "nbl": (["nbl_written_std"], "ff_hot,sf_cold")}


def tag(width, length, seed):
    return f"pu{width:.2f}_pg{length:.2f}_seed{seed}"


def copy_tree(dest):
    """The committed files and the working copy's changes to them, into dest."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True).stdout.split()
    subprocess.run(["rsync", "-a", "--delete", "--files-from=-", str(ROOT) + "/", str(dest) + "/"],
                   input="\n".join(files), text=True, check=True)


def set_sizes(dest, width, length):
    """Rewrite the pull-up width and access length in the copy's netlist and layout script; fail if a line is missing."""
    edits = [(dest / "spice" / "bitcell_half.sp", r"(XPU OUT IN VDD VDD sg13_lv_pmos w=)[0-9.]+u", rf"\g<1>{width:g}u"),
             (dest / "spice" / "bitcell_half.sp", r"(XPG BIT WL OUT VSS sg13_lv_nmos w=0.15u l=)[0-9.]+u", rf"\g<1>{length:g}u"),
             (dest / "layout" / "colpair.py", r"^PU_WIDTH = [0-9.]+$", f"PU_WIDTH = {width:g}"),
             (dest / "layout" / "colpair.py", r"^PG_LENGTH = [0-9.]+$", f"PG_LENGTH = {length:g}")]
    for path, pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.M)
        if count != 1:
            sys.exit(f"no line {pattern!r} in {path}")
        path.write_text(text)


def spec_blocks(text):
    """Split a TOML text into its head and its [[spec]] blocks, keyed by row name."""
    parts = re.split(r"(?m)^(?=\[\[spec\]\])", text)
    blocks = {}
    for part in parts[1:]:
        name = re.search(r'(?m)^name = "([^"]+)"', part).group(1)
        blocks[name] = part
    return parts[0], blocks


def write_config(dest, bench):
    """A configuration with the limits' corners, the project's benches and this bench's rows."""
    limits_head, limits_rows = spec_blocks((dest / "signoff" / "mausel.limits.toml").read_text())
    own_head, own_rows = spec_blocks((dest / "signoff" / "mausel.toml").read_text())
    own_head = re.sub(r'(?m)^include = .*$', "", own_head)
    # the tables after the last row ([[cell]] with the column's layout, faults) stay; faults go
    tail = "\n[[" + "\n[[".join(list(own_rows.values())[-1].split("\n[[")[1:])
    tail = "".join(part for part in re.split(r"(?m)^(?=\[\[)", tail) if not part.startswith("[[fault]]"))
    rows = {**limits_rows, **own_rows}
    wanted = ROWS[bench][0]
    config = limits_head + own_head + "".join(rows[name].split("\n[[")[0] + "\n" for name in wanted) + tail
    path = dest / "signoff" / f"sweep_{bench}.toml"
    path.write_text(config)
    return path


def run_point(width, length, seed, cores):
    point = tag(width, length, seed)
    dest = SWEEP / point / "tree"
    dest.mkdir(parents=True, exist_ok=True)
    copy_tree(dest)
    set_sizes(dest, width, length)
    subprocess.run(["make", "-s", "build"], cwd=dest, check=True, stdout=subprocess.DEVNULL)
    jobs = []
    for bench, (_, corners) in ROWS.items():
        config = write_config(dest, bench)
        out = SWEEP / point / bench
        log = open(SWEEP / point / f"{bench}.log", "w")
        command = ["signoff", "sim", str(config.relative_to(dest)), bench, "--corner", corners,
                   "--seed", str(seed), "-j", str(cores), "--out", str(out)]
        jobs.append(subprocess.Popen(command, cwd=dest, stdout=log, stderr=subprocess.STDOUT))
    codes = [job.wait() for job in jobs]
    # signoff sim exits with 1 when a row is missed, which is a result of the sweep; a bench
    # that left no table made no figures, and stops the script
    for bench, code in zip(ROWS, codes):
        if code and not (SWEEP / point / bench / "spec" / "table.md").exists():
            sys.exit(f"signoff sim of {bench} at {point} failed (exit {code}); see {SWEEP / point / bench}.log")


def values(folder, bench):
    """{(name, corner): [value of each sample]} from every run's log, each printed line "name = value"."""
    found = {}
    runs = sorted((folder / "spec" / bench).glob("*_sample_*"))
    if not runs:
        sys.exit(f"no runs of {bench} in {folder}")
    for run in runs:
        corner = run.name.split("_lowv")[0]
        for line in (run / "run.log").read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                found.setdefault((match.group(1), corner), []).append(float(match.group(2)))
    return found


def three_sigma(samples):
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (len(samples) - 1))
    return mean + 3 * sigma


def summary(width, length, seed):
    folder = SWEEP / tag(width, length, seed)
    crit, nbl = values(folder / "wlcrit", "wlcrit"), values(folder / "nbl", "nbl")
    on, off = crit[("on_ns", "sf_cold")], crit[("off_ns", "sf_cold")]
    point = {"width": width, "length": length, "seed": seed, "samples": len(on),
             "on_ns": three_sigma(on), "off_ns": three_sigma(off),
             "off_slowest_ns": max(off), "on_slowest_ns": max(on)}
    point["ratio"] = point["on_ns"] / point["off_ns"]
    for corner in ("ff_hot", "sf_cold"):
        written = nbl[("written", corner)]
        levels = nbl[("depth_pct", corner)]
        point[f"unwritten_{corner}"] = sum(flag < 0.5 for flag in written)
        point[f"written_samples_{corner}"] = len(written)
        # depth_pct is printed twice, the dip and then the level at word-line fall
        point[f"level_min_{corner}"] = min(levels[1::2]) if len(levels) == 2 * len(written) else None
    return point


def points():
    found = []
    for folder in sorted(SWEEP.glob("pu*_pg*_seed*")):
        match = re.fullmatch(r"pu([0-9.]+)_pg([0-9.]+)_seed(\d+)", folder.name)
        if (folder / "wlcrit" / "spec" / "table.md").exists() and (folder / "nbl" / "spec" / "table.md").exists():
            found.append(summary(float(match.group(1)), float(match.group(2)), int(match.group(3))))
    return found


def recorded():
    found = []
    for width, length, seed, on, off, slowest, ff, sf, level in RECORDED:
        found.append({"width": width, "length": length, "seed": seed, "samples": 30, "on_ns": on, "off_ns": off,
                      "ratio": on / off, "off_slowest_ns": slowest, "unwritten_ff_hot": ff, "unwritten_sf_cold": sf,
                      "written_samples_ff_hot": 30, "written_samples_sf_cold": 30,
                      "level_min_ff_hot": level, "level_min_sf_cold": level})
    return found


def table(found):
    heading = ["PU um", "PG L um", "seed", "on ns", "off ns", "ratio", "slowest off ns", "unwritten ff_hot",
               "unwritten sf_cold", "level at WL fall %"]
    rows = []
    for p in found:
        level = [p[f"level_min_{c}"] for c in ("ff_hot", "sf_cold") if p[f"level_min_{c}"] is not None]
        rows.append([f"{p['width']:.2f}", f"{p['length']:.2f}", str(p["seed"]), f"{p['on_ns']:.3f}", f"{p['off_ns']:.3f}",
                     f"{p['ratio']:.3f}", f"{p['off_slowest_ns']:.3f}",
                     f"{p['unwritten_ff_hot']} of {p['written_samples_ff_hot']}",
                     f"{p['unwritten_sf_cold']} of {p['written_samples_sf_cold']}",
                     f"{min(level):.2f}" if level else "not printed"])
    widths = [max(len(r[i]) for r in rows + [heading]) for i in range(len(heading))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(heading, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows]
    return "\n".join(lines + [rule])


def plot(found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100, sharey=True)
    sweeps = ((panels[0], "width", lambda p: p["length"] == WIDTH_SWEEP_LENGTH,
               f"pull-up width (um), access 0.15/{WIDTH_SWEEP_LENGTH:g} um"),
              (panels[1], "length", lambda p: p["width"] == 0.15, "access length (um), pull-up 0.15/0.13 um"))
    for axes, key, keep, label in sweeps:
        for seed, marker in ((1, "o"), (2, "s")):
            chosen = sorted((p for p in found if p["seed"] == seed and keep(p)), key=lambda p: p[key])
            if not chosen:
                continue
            x = [p[key] for p in chosen]
            axes.plot(x, [p["on_ns"] for p in chosen], marker=marker, color="tab:blue", label=f"assisted, seed {seed}")
            axes.plot(x, [p["off_ns"] for p in chosen], marker=marker, color="tab:red", linestyle="--",
                      label=f"unassisted, seed {seed}")
        axes.axhline(1.0, color="grey", linewidth=0.8)
        axes.set_xlabel(label, fontsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("WL_crit, mean + 3 sigma (ns)")
    for axes in panels:
        axes.legend(fontsize=7)
    figure.suptitle("sf_cold, 0.90 V, LOWV = 1, 30 samples, extracted column (sizing/cell_sweep.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run")
    run.add_argument("--width", type=float, nargs="+", required=True)
    run.add_argument("--length", type=float, nargs="+", default=[PG_LENGTH])
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("-j", type=int, default=4, help="cores for each of the two benches")
    listed = sub.add_parser("table")
    drawn = sub.add_parser("plot")
    drawn.add_argument("png")
    for command in (listed, drawn):
        command.add_argument("--recorded", action="store_true", help="the typed figures of RECORDED, not build/sweep")
    args = parser.parse_args()
    if args.command == "run":
        for length in args.length:
            for width in args.width:
                run_point(width, length, args.seed, args.j)
                print(json.dumps(summary(width, length, args.seed)))
    elif args.command == "table":
        print(table(recorded() if args.recorded else points()))
    else:
        plot(recorded() if args.recorded else points(), args.png)


if __name__ == "__main__":
    main()
