#!/usr/bin/env python3
"""Control logic through the kit's OpenROAD flow"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "ihp-sg13g2/mausel_ctrl/base"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def parse_violations(log, report):
    """Detailed-routing DRC count from the router's log, checked against its report."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed-routing log")
    count = int(counts[-1])
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the router's log gives {count} violations and its report lists {listed}")
    return count


def parse_slacks(text, corner):
    """Worst setup and hold slack in ns from the timing script's summary line."""
    match = re.search(rf"^corner {corner} setup (\S+) hold (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"no slack summary for the {corner} corner")
    slacks = []
    for word in match.groups():
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"unreadable slack '{word}' at the {corner} corner") from None
        # An empty path group reports an infinite slack, so nothing was timed.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"no constrained path at the {corner} corner (slack {word})")
        slacks.append(value)
    return tuple(slacks)


def worst(slacks):
    """Worst setup and worst hold slack over the corners, each with its corner."""
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow(work, cores):
    # Start from an empty build
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run the stock flow
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    print(f"flow: ORFS in {work} on {cores} cores", flush=True)
    start = time.monotonic()
    run(["make", "-C", str(work), "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"NUM_CORES={cores}"], work / "flow.log")
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Read the routing DRC
    violations = parse_violations(read(work / "logs" / DESIGN / "5_2_route.log"),
                                  read(work / "reports" / DESIGN / "5_route_drc.rpt"))

    # Time the final database one corner at a time
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        read(results / name)
    slacks = {}
    for corner, liberty in CORNERS.items():
        read(liberty)
        env = dict(os.environ, MAUSEL_CORNER=corner, MAUSEL_LIB=str(liberty), MAUSEL_ODB=str(results / "6_final.odb"),
                   MAUSEL_SPEF=str(results / "6_final.spef"), MAUSEL_SDC=str(FLOW / "constraint.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, env)
        slacks[corner] = parse_slacks(read(log), corner)
        print(f"flow: {corner} corner, setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns",
              flush=True)
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)
    return violations, *worst(slacks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="build folder (default build/flow, or flow under SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = args.out or (pathlib.Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow")

    try:
        violations, setup, hold = flow(work.resolve(), args.cores)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"figures from the routed control logic (ORFS, 5 % derate): setup at the {setup[1]} corner, "
          f"hold at the {hold[1]} corner")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
