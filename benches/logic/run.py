#!/usr/bin/env python3
"""Control logic benches in Icarus"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))

from icarus import IcarusError as BenchError, compile_bench, kit_sources  # noqa: E402

BENCHES = ROOT / "benches" / "logic"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_SOURCES = kit_sources(KIT_VERILOG)
SEED = 1

# Supply points: parameter file, cycle, CLK high time and the range's LOWV
POINTS = [
    ("0v90", "params_tt_0v90.txt", 10.0, 1.0, 1),
    ("1v20", "params_tt_1v20.txt", 6.0, 1.0, 0),
]


def parse_count(text, name):
    """The one 'name = N' line of a simulator log, N a whole number."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", lines[0])
    if not match:
        raise BenchError(f"unreadable line: {lines[0].strip()}")
    return int(match.group(1))


def check_log(text):
    """Fail on a log that stopped early or reports a fatal error."""
    if re.search(r"^(FATAL|ERROR)\b|\$fatal|Error:", text, re.MULTILINE):
        raise BenchError("the simulation reported an error")
    if "$finish called" not in text:
        raise BenchError("the simulation did not reach $finish")


def simulate(image, arguments, log):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    check_log(text)
    return text


def run(work, parameters):
    work.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" / "mausel_ctrl.sv"

    # Macro bench around the model
    image = work / "macro_tb.vvp"
    print("logic: compiling the macro bench", flush=True)
    compile_bench("macro_tb", [BENCHES / "macro_tb.sv", ROOT / "model" / "mausel.sv", rtl, *KIT_SOURCES],
                  image, work / "macro_tb_iverilog.log")
    failures = 0
    for name, file_name, period, high, lowv in POINTS:
        parameter_file = parameters / file_name
        if not parameter_file.is_file():
            raise BenchError(f"{parameter_file} not found")
        log = work / f"macro_tb_{name}.log"
        print(f"logic: {name}, {period:g} ns cycle, LOWV = {lowv}", flush=True)
        text = simulate(image, [f"+params={parameter_file}", f"+seed={SEED}", f"+period={period}",
                                f"+high={high}", f"+lowv={lowv}"], log)
        if parse_count(text, "checks") == 0:
            raise BenchError(f"no checks ran, see {log}")
        count = parse_count(text, "failures")
        for line in text.splitlines():
            if "FAIL" in line:
                print(f"  {line}")
        print(f"logic: {name}, {count} failures", flush=True)
        failures += count

    # Reset test of the control block alone
    image = work / "reset_tb.vvp"
    print("logic: reset test", flush=True)
    compile_bench("reset_tb", [BENCHES / "reset_tb.sv", rtl, *KIT_SOURCES], image, work / "reset_tb_iverilog.log")
    text = simulate(image, [], work / "reset_tb.log")
    if parse_count(text, "output_bits") == 0:
        raise BenchError("the reset test counted no output bits")
    unknown = parse_count(text, "unknown_outputs")
    for line in text.splitlines():
        if "unknown " in line:
            print(f"  {line}")
    return failures, unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="run folder (default build/logic, or SIGNOFF_DIR)")
    parser.add_argument("--params", type=pathlib.Path, default=ROOT / "model",
                        help="folder of the model's parameter files")
    args = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = args.out or (pathlib.Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic")

    try:
        failures, unknown = run(work.resolve(), args.params.resolve())
    except (BenchError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    print("figures from the RTL of mausel_ctrl with the kit cell models, around the behavioural model (Icarus)")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
