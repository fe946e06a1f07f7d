"""Icarus compile of the model and the control logic"""

import pathlib
import subprocess

# The kit cells that mausel_ctrl instantiates, as Verilog models
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")


class IcarusError(Exception):
    pass


def kit_sources(kit_verilog):
    """The kit's cell models in its Verilog folder."""
    return [pathlib.Path(kit_verilog) / name for name in KIT_FILES]


def compile_bench(top, sources, image, log):
    """Compile top from sources into image, keeping the compiler's output in log."""
    for path in sources:
        if not path.is_file():
            raise IcarusError(f"{path} not found")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed for {top}, see {log}")
