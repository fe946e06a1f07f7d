"""Output step shared by the netlist writers"""

import pathlib
import sys


def write(script, text):
    """Write text to the path given on the command line, or to the .sp file beside script."""
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(script).with_suffix(".sp"))
    target.write_text(text)
    print(f"wrote {target}")
