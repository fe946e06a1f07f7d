# Butterfly SNM tests
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from snm import snm_mv

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "snm.py"
VDD = 1.0


def inverter(trip, gain=1000.0, points=2001):
    """Steep piecewise-linear inverter that switches at trip."""
    vin = [i * VDD / (points - 1) for i in range(points)]
    vout = [min(VDD, max(0.0, VDD / 2 - gain * (x - trip))) for x in vin]
    return vin, vout


def write_table(path, a, b):
    rows = [f"{x:.6e} {y:.6e} {u:.6e} {v:.6e}" for x, y, u, v in zip(*a, *b)]
    path.write_text("\n".join(rows) + "\n")


def test_symmetric_square():
    print("checking two ideal inverters at VDD/2")
    assert snm_mv(*inverter(0.5), *inverter(0.5)) == pytest.approx(500, abs=2)


def test_smaller_eye_wins_both_orders():
    # Eyes of 400 and 500 mV when A switches at 0.4 V and B at 0.5 V.
    print("checking unequal eyes in both orders")
    assert snm_mv(*inverter(0.4), *inverter(0.5)) == pytest.approx(400, abs=2)
    assert snm_mv(*inverter(0.5), *inverter(0.4)) == pytest.approx(400, abs=2)
    assert snm_mv(*inverter(0.3), *inverter(0.6)) == pytest.approx(300, abs=2)
    assert snm_mv(*inverter(0.6), *inverter(0.3)) == pytest.approx(300, abs=2)


def test_closed_eye_is_negative():
    print("checking a monostable butterfly")
    vin = [i / 100 for i in range(101)]
    low = [0.2 * (1 - x) for x in vin]
    high = [1 - 0.2 * x for x in vin]
    assert snm_mv(vin, low, vin, high) == pytest.approx(0, abs=1)


def test_command_line(tmp_path):
    print("checking the command line on a written table")
    path = tmp_path / "butterfly.txt"
    write_table(path, inverter(0.45), inverter(0.5))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(450, abs=2)


def test_signoff_dir(tmp_path, monkeypatch):
    print("checking a path relative to SIGNOFF_DIR")
    write_table(tmp_path / "butterfly.txt", inverter(0.5), inverter(0.5))
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT), "butterfly.txt"], capture_output=True,
                            text=True, env=environment, cwd="/")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("content", [
    None,
    "",
    "0 1 0\n0.5 0.5 0.5\n1 0 1\n",
    "0 1 0 1\n0.5 nan 0.5 0.5\n1 0 1 0\n",
    "0 1 0 1\n0.5 0.5 0.5 0.5\ngarbage here at line 3\n",
    "0 0.9 0 0.9\n0.25 0.85 0.25 0.85\n0.5 0.8 0.5 0.8\n",
])
def test_bad_input_fails(tmp_path, content):
    print(f"checking that a bad table fails: {content!r}")
    path = tmp_path / "butterfly.txt"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
