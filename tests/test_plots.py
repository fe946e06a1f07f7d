# Datasheet plot tests
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from plots import PlotError, Point, parse_where, read_limits, read_values, worst  # noqa: E402

LIMITS = ROOT / "signoff" / "mausel.limits.toml"
VDD = 0.9


def point(value, corner="tt"):
    return Point("row", corner, {"vdd": 1.0}, None, None, value, "ns")


def inverter(trip, points=901):
    """Steep inverter of gain 1000 that switches at trip."""
    vin = [index * VDD / (points - 1) for index in range(points)]
    vout = [min(VDD, max(0.0, VDD / 2 - 1000.0 * (x - trip))) for x in vin]
    return vin, vout


def write_butterfly(folder, trip):
    folder.mkdir(parents=True)
    a, b = inverter(trip), inverter(VDD / 2)
    rows = [f"{w:.6e} {x:.6e} {y:.6e} {z:.6e}" for w, x, y, z in zip(*a, *b)]
    (folder / "butterfly.txt").write_text("\n".join(rows) + "\n")


def run_folder(tmp_path, trips):
    """A values.csv from the case with fs_hot butterflies beside it, one per sample."""
    shutil.copy(CASES / "plots_values.csv", tmp_path / "values.csv")
    for sample, trip in enumerate(trips, 1):
        write_butterfly(tmp_path / "halfsel" / f"fs_hot_lowv_1_vdd_0.9_sample_{sample}", trip)
    return tmp_path / "values.csv"


def test_where_with_statistic_and_sample():
    print("reading signoff's places of a value")
    assert parse_where("ss_cold lowv=0 temp=85 vdd=1.08") == ("ss_cold", {"lowv": 0, "temp": 85, "vdd": 1.08},
                                                               None, None)
    assert parse_where("tt lowv=1 vdd=0.9, 3sigma of 30 samples")[3] == "3sigma of 30 samples"
    assert parse_where("ff_hot lowv=0 vdd=1.32 sample 17")[2] == 17
    with pytest.raises(PlotError):
        parse_where("tt lowv")


def test_known_worst_of_each_row():
    print("finding the worst value of each plotted row in the case")
    points = read_values(CASES / "plots_values.csv")
    _, specs, _ = read_limits(LIMITS)
    expected = {
        "t_access_std": (3.9, "ss_cold", 85),
        "t_access_low": (6.5, "ss_cold", 0),
        "wl_crit": (0.48, "ss_cold", None),
        "wl_crit_off": (0.60, "ss_cold", None),
        "nbl_depth_std": (13.2, "ss_cold", None),
        "nbl_depth_low": (12.6, "ff_hot", None),
        "snm_halfsel": (95.0, "fs_hot", None),
    }
    for row, (value, corner, temperature) in expected.items():
        found = worst(plots.select(points, row), specs[row])
        assert found.value == value, row
        assert found.corner == corner, row
        if temperature is not None:
            assert found.settings["temp"] == temperature, row


def test_two_sided_row_takes_the_nearer_limit():
    print("checking the nearer limit on a two-sided row")
    _, specs, _ = read_limits(LIMITS)
    points = read_values(CASES / "plots_values.csv")
    depth = worst(plots.select(points, "nbl_depth_std"), specs["nbl_depth_std"])
    assert depth.settings["vdd"] == 1.32
    assert depth.value > 12, "the worst depth is at the ceiling, not the floor"


@pytest.mark.parametrize("spec, values, expected", [
    ({"max": 4.0}, [3.2, 3.9], 3.9),
    ({"max": 4.0}, [3.9, 3.2], 3.9),
    ({"min": 60}, [95.0, 140.0], 95.0),
    ({"min": 60}, [140.0, 95.0], 95.0),
    ({"min": 8, "max": 14}, [9.0, 12.9], 9.0),
    ({"min": 8, "max": 14}, [12.9, 9.0], 9.0),
    ({"min": 8, "max": 14}, [9.2, 13.5], 13.5),
    ({"min": 8, "max": 14}, [13.5, 9.2], 13.5),
    ({"max": 4.0}, [4.5, 3.9], 4.5),
])
def test_worst_in_both_orders(spec, values, expected):
    print(f"worst of {values} against {spec}")
    assert worst([point(value) for value in values], spec).value == expected


def test_row_without_a_limit_fails():
    with pytest.raises(PlotError):
        worst([point(1.0)], {})


def test_missing_file_fails(tmp_path):
    print("reading a values file that is not there")
    with pytest.raises(PlotError, match="no such file"):
        read_values(tmp_path / "values.csv")
    assert plots.main([str(tmp_path / "values.csv"), "--run", "test", "--out", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    print("reading a value that is not a number")
    with pytest.raises(PlotError, match="not a number"):
        read_values(CASES / "plots_garbled.csv")
    bad_header = tmp_path / "header.csv"
    bad_header.write_text("row,value\nwl_crit,0.4\n")
    with pytest.raises(PlotError, match="header"):
        read_values(bad_header)
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nwl_crit,tt vdd=0.9,0.4\n")
    with pytest.raises(PlotError, match="fields"):
        read_values(short)
    assert plots.main([str(CASES / "plots_garbled.csv"), "--run", "test", "--out", str(tmp_path)]) == 1


def test_missing_row_fails(tmp_path, capsys):
    print("dropping the nbl_depth_low row")
    values = tmp_path / "values.csv"
    lines = (CASES / "plots_values.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("nbl_depth_low")) + "\n")
    assert plots.main([str(values), "--run", "test", "--out", str(tmp_path)]) == 1
    assert "no 'nbl_depth_low' row" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_corner_fails(tmp_path, capsys):
    print("dropping wl_crit at sf_cold")
    values = run_folder(tmp_path, [0.30])
    lines = values.read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith('wl_crit,"sf_cold')) + "\n")
    assert plots.main([str(values), "--run", "test", "--out", str(tmp_path)]) == 1
    assert "'wl_crit' has no value at sf_cold" in capsys.readouterr().err


@pytest.mark.parametrize("trips, sample", [([0.30, 0.20], 2), ([0.20, 0.30], 1)])
def test_plots_and_smallest_butterfly(tmp_path, capsys, trips, sample):
    # Curve A switching at 0.30 or 0.20 V against B at 0.45 V leaves a smaller eye of 300 or 200 mV.
    print(f"drawing every plot, butterflies switching at {trips} V")
    values = run_folder(tmp_path, trips)
    out = tmp_path / "plots"
    assert plots.main([str(values), "--run", "case run", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    found = re.search(r"butterfly: fs_hot sample (\d+), ([\d.]+) mV, smallest of 2 samples", printed)
    assert found, printed
    assert int(found.group(1)) == sample
    assert float(found.group(2)) == pytest.approx(200, abs=2)
    assert "wl_crit_ratio: 0.800" in printed
    names = sorted(path.name for path in out.glob("*.png"))
    assert names == ["access_time.png", "butterfly.png", "nbl_depth.png", "sequence.png", "wl_crit.png"]


def test_missing_butterfly_is_said_and_fails(tmp_path, capsys):
    print("running without the halfsel folder")
    shutil.copy(CASES / "plots_values.csv", tmp_path / "values.csv")
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "values.csv"), "--run", "case run", "--out", str(out)]) == 1
    assert "butterfly of the half-selected cell is left out" in capsys.readouterr().err
    assert not (out / "butterfly.png").exists()
    assert (out / "wl_crit.png").exists()
