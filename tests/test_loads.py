"""Tests of the wire-load check against the extracted column"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spice"))

import loads  # noqa: E402

CHILD = """
.subckt leaf A B C VDD VSS
X1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends leaf
"""

EXTRACTED = """* leaf, extracted
.subckt leaf A B C VDD VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A VSS 2.5e-15
Cw1 B C 1e-16
.ends
"""

PARENT = """
.subckt top P Q VDD VSS
XL a b c VDD VSS leaf
XO b Q VDD VSS other
XCA a VSS cparasitic c=5f
XCB b VSS cparasitic c=3f
+ 
XCC c VSS cparasitic c=1f
.ends top
"""


def child_ports():
    ports, _ = loads.subckt(CHILD, "leaf")
    return ports


def test_load_on_a_net_only_the_child_reaches_is_found():
    print("a on the child alone, b shared with another block, c priced by coupling only")
    priced = loads.priced_ports(EXTRACTED, "leaf")
    assert priced == {"A", "B", "C", "VSS"}
    found = loads.duplicate_loads(PARENT, "top", "leaf", child_ports(), priced)
    assert ("XCA", "a", "A") in found
    assert all(net != "b" for _, net, _ in found)
    assert ("XCC", "c", "C") in found


def test_unpriced_port_keeps_its_estimate():
    print("a port without extracted wire keeps its load")
    found = loads.duplicate_loads(PARENT, "top", "leaf", child_ports(), {"B"})
    assert found == []


def test_garbled_extraction_fails():
    print("no subcircuit, or no wire, in the extracted netlist")
    with pytest.raises(ValueError):
        loads.priced_ports("* empty\n", "leaf")
    with pytest.raises(ValueError):
        loads.priced_ports(".subckt leaf A B\nX0 A B VSS VSS sg13_lv_nmos\n.ends\n", "leaf")


def test_parent_without_child_fails():
    print("a parent that does not hold the drawn block")
    with pytest.raises(ValueError):
        loads.duplicate_loads(".subckt top A\nXCA A 0 cparasitic c=1f\n.ends\n", "top", "leaf",
                              child_ports(), {"A"})


def test_bitslice_against_the_drawn_column(tmp_path):
    print("extract the drawn column and check the bit slice's estimated loads")
    if not (ROOT / "build" / "gds" / "column.gds").exists():
        pytest.fail("build/gds/column.gds is missing: run make layout first")
    subprocess.run(["signoff", "extract", "signoff/column.toml", "column", "--to", str(tmp_path),
                    "--out", str(tmp_path / "log")], cwd=ROOT, check=True)
    extracted = (tmp_path / "column.spice").read_text()
    priced = loads.priced_ports(extracted, "column")
    assert {"BL", "BLB", "RBL", "RBLB"} <= priced
    ports, _ = loads.subckt((ROOT / "spice" / "column.sp").read_text(), "column")
    bitslice = (ROOT / "spice" / "bitslice.sp").read_text()
    assert loads.duplicate_loads(bitslice, "bitslice", "column", ports, priced) == []

    print("the same bit slice with the drawn pair's old 11 fF loads put back")
    doubled = bitslice.replace(".ends bitslice", "XWBL0 bl0 VSS cparasitic c=11f\n"
                               "XWBLB0 blb0 VSS cparasitic c=11f\n.ends bitslice")
    found = loads.duplicate_loads(doubled, "bitslice", "column", ports, priced)
    assert sorted(load for load, _, _ in found) == ["XWBL0", "XWBLB0"]
