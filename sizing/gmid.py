#!/usr/bin/env python3
# gm/ID tables for sg13_lv
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

LENGTHS = [0.13, 0.2, 0.5, 1.0]
WIDTH = 1.0
VDS = 0.6
STEP = 0.005
TARGETS = [8, 12, 16, 20]


def sweep(device, length):
    """ID against VGS at VDS and VDS + 10 mV for a 1 um device, magnitudes for both types."""
    sign = 1 if device == "nmos" else -1
    folder = kit.run_folder(f"gmid/{device}_{length:g}")
    deck = "\n".join([
        f"* gm/ID {device} L={length}", kit.header("tt"),
        "VG g 0 0", f"VD d 0 {sign * VDS}",
        f"XM d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u",
        ".control",
        f"dc VG 0 {sign * 1.2} {sign * STEP}",
        "wrdata low.txt i(VD)",
        f"alter VD {sign * (VDS + 0.01)}",
        f"dc VG 0 {sign * 1.2} {sign * STEP}",
        "wrdata high.txt i(VD)",
        ".endc", ".end", "",
    ])
    kit.run(folder, "gmid.sp", deck)
    low = [[float(word) for word in line.split()] for line in (folder / "low.txt").read_text().split("\n") if line.strip()]
    high = [[float(word) for word in line.split()] for line in (folder / "high.txt").read_text().split("\n") if line.strip()]
    vgs = [abs(row[0]) for row in low]
    current = [abs(row[1]) for row in low]
    current_high = [abs(row[1]) for row in high]
    rows = []
    for i in range(1, len(vgs) - 1):
        gm = (current[i + 1] - current[i - 1]) / (vgs[i + 1] - vgs[i - 1])
        gds = (current_high[i] - current[i]) / 0.01
        if current[i] <= 0 or gds <= 0:
            continue
        rows.append((vgs[i], current[i] / WIDTH, gm / current[i], gm / gds))
    return rows


def main():
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        path = kit.BUILD / f"gmid_{device}.csv"
        summary = []
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds"])
            for length in LENGTHS:
                kit.say(f"sweeping {device} L = {length} um")
                rows = sweep(device, length)
                for vgs, density, gm_id, gain in rows:
                    writer.writerow([length, f"{vgs:.3f}", f"{1e6 * density:.4g}", f"{gm_id:.4g}", f"{gain:.4g}"])

                # pick the strongest point at or above each gm/ID
                for target in TARGETS:
                    found = [row for row in rows if row[2] >= target]
                    if found:
                        vgs, density, gm_id, gain = max(found, key=lambda row: row[1])
                        summary.append((length, target, vgs, 1e6 * density, gain))
        kit.say(f"{device} at VDS = {VDS} V, tt, written to {path.relative_to(kit.PROJECT)}")
        kit.say("  L um  gm/ID  VGS V  ID/W uA/um  gm/gds")
        for length, target, vgs, density, gain in summary:
            kit.say(f"  {length:4g}  {target:5d}  {vgs:5.3f}  {density:10.3g}  {gain:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
