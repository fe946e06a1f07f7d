#!/usr/bin/env python3
# Inverter FO4 delay table
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

LENGTHS = [0.13, 0.2, 0.5, 1.0]
SUPPLIES = [0.90, 1.08, 1.2]
CORNERS = ["tt", "ss_cold"]
WIDTH_N = 0.5
WIDTH_P = 1.0
EDGE = "100p"
WORKERS = 3


def fo4(corner, length, vdd):
    """Rising and falling 50% delays of an inverter in a chain where every stage drives four copies."""
    size = f"l={length}u"
    cell = "\n".join([
        ".subckt inverter in out vdd",
        f"XP out in vdd vdd sg13_lv_pmos w={WIDTH_P}u {size}",
        f"XN out in 0 0 sg13_lv_nmos w={WIDTH_N}u {size}",
        ".ends inverter",
    ])
    period = 4 + 40 * length
    deck = "\n".join([
        f"* FO4 {corner} L={length} VDD={vdd}", kit.header(corner), kit.TRANSIENT_OPTIONS, cell,
        f"VDD vdd 0 {vdd}",
        f"VIN source 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {period / 2}n {period}n)",
        "XSTAGE1 source a vdd inverter",
        "XSTAGE2 a b vdd inverter",
        "XTEST b c vdd inverter",
        "XSTAGE4 c d vdd inverter",
        "XSTAGE5 d e vdd inverter",
        "\n".join(f"XFAN{node}{i} {node} {node}{i} vdd inverter" for node in "abcd" for i in range(3)),
        ".control", f"tran 5p {1.5 * period + 0.2}n",
        f"meas tran fall trig v(b) val={vdd / 2} rise=1 targ v(c) val={vdd / 2} fall=1",
        f"meas tran rise trig v(b) val={vdd / 2} fall=1 targ v(c) val={vdd / 2} rise=1",
        ".endc", ".end", "",
    ])
    folder = kit.run_folder(f"delay/{corner}_{length:g}_{vdd:g}")
    fall, rise = kit.values(kit.run(folder, "fo4.sp", deck), "fall", "rise")
    return corner, length, vdd, 1e12 * fall, 1e12 * rise


def main():
    jobs = [(corner, length, vdd) for corner in CORNERS for length in LENGTHS for vdd in SUPPLIES]
    kit.say(f"running {len(jobs)} FO4 decks on {WORKERS} threads")
    results = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for result in pool.map(lambda job: fo4(*job), jobs):
            corner, length, vdd, fall, rise = result
            kit.say(f"  {corner:8s} L = {length:4g} um  VDD = {vdd:4.2f} V  FO4 = {(fall + rise) / 2:7.1f} ps")
            results.append(result)

    # write the table
    path = kit.BUILD / "delay_fo4.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "l_um", "vdd_v", "fall_ps", "rise_ps", "fo4_ps"])
        for corner, length, vdd, fall, rise in results:
            writer.writerow([corner, length, vdd, f"{fall:.1f}", f"{rise:.1f}", f"{(fall + rise) / 2:.1f}"])
    kit.say(f"written to {path.relative_to(kit.PROJECT)} (Wn {WIDTH_N} um, Wp {WIDTH_P} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
