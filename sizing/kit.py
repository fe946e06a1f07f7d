# Sizing run helper
import os
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
PROJECT = Path(__file__).resolve().parent.parent
BUILD = PROJECT / "build" / "sizing"
SPICE = PROJECT / "spice"

# name: process, temperature, res, cap, hbt (the project's sign-off corners)
CORNERS = {
    "tt": ("tt", 27, "typ", "typ", "typ"),
    "ss_cold": ("ss", 0, "wcs", "wcs", "wcs"),
    "ff_hot": ("ff", 85, "bcs", "bcs", "bcs"),
    "sf_cold": ("sf", 0, "typ", "bcs", "typ"),
    "fs_hot": ("fs", 85, "typ", "wcs", "typ"),
}

TRANSIENT_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16"


def say(text):
    print(text, flush=True)


def header(corner, mismatch=False, temp=None):
    """Model sections of the corner, at its temperature unless temp is given."""
    process, corner_temp, res, cap, hbt = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    end = "_mismatch" if mismatch else ""
    diode = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def run_folder(name):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder


def run(folder, deck_name, text):
    """Write a deck into its run folder, run ngspice in batch and return its standard output."""
    deck = folder / deck_name
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "simulation interrupted" in result.stdout:
        sys.exit(f"ngspice failed on {deck}, see {deck.stem}.log")
    return result.stdout


def values(output, *names):
    """Pick `name = number` lines from ngspice output; fail on a missing or failed measure."""
    found = {}
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"measure not found: {', '.join(missing)}")
    return [found[name] for name in names]
