"""Tests of the logic benches' figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_run)


def case(name):
    return (CASES / name).read_text()


# Log parsing

def test_macro_bench_counts():
    text = case("logic_macro_tb.txt")
    logic_run.check_log(text)
    assert logic_run.parse_count(text, "failures") == 12
    assert logic_run.parse_count(text, "checks") == 1149


def test_failure_lines_match_the_count():
    text = case("logic_macro_tb.txt")
    assert sum("FAIL" in line for line in text.splitlines()) == logic_run.parse_count(text, "failures")


def test_reset_counts():
    assert logic_run.parse_count(case("logic_reset_tb.txt"), "unknown_outputs") == 0
    assert logic_run.parse_count(case("logic_reset_unreset.txt"), "unknown_outputs") == 8


def test_missing_count():
    with pytest.raises(logic_run.BenchError, match="found 0"):
        logic_run.parse_count(case("logic_macro_cut.txt"), "failures")


def test_garbled_count():
    text = case("logic_macro_tb.txt").replace("failures = 12", "failures = 1x")
    with pytest.raises(logic_run.BenchError, match="unreadable"):
        logic_run.parse_count(text, "failures")


def test_negative_count():
    text = case("logic_macro_tb.txt").replace("failures = 12", "failures = -12")
    with pytest.raises(logic_run.BenchError, match="unreadable"):
        logic_run.parse_count(text, "failures")


def test_repeated_count():
    text = case("logic_macro_tb.txt") + "failures = 0\n"
    with pytest.raises(logic_run.BenchError, match="found 2"):
        logic_run.parse_count(text, "failures")


def test_fatal_log():
    with pytest.raises(logic_run.BenchError, match="error"):
        logic_run.check_log(case("logic_macro_fatal.txt"))


def test_log_cut_off():
    with pytest.raises(logic_run.BenchError, match="finish"):
        logic_run.check_log(case("logic_macro_cut.txt"))


# Reset test in Icarus

def reset_test(rtl, work):
    image = work / "reset_tb.vvp"
    logic_run.compile_bench("reset_tb", [logic_run.BENCHES / "reset_tb.sv", rtl, *logic_run.KIT_SOURCES],
                            image, work / "iverilog.log")
    return logic_run.parse_count(logic_run.simulate(image, [], work / "reset_tb.log"), "unknown_outputs")


def test_reset_of_the_rtl(tmp_path):
    assert reset_test(ROOT / "rtl" / "mausel_ctrl.sv", tmp_path) == 0


def test_reset_finds_unreset_registers(tmp_path):
    # Take the reset off the D_Q flip-flops only, so exactly eight bits stay unknown.
    source = (ROOT / "rtl" / "mausel_ctrl.sv").read_text()
    assert source.count("if (reg_reset) D_Q <= '0;") == 1
    mutant = tmp_path / "mausel_ctrl.sv"
    mutant.write_text(source.replace("if (reg_reset) D_Q <= '0;", "if (1'b0) D_Q <= '0;"))
    assert reset_test(mutant, tmp_path) == 8


def test_missing_source(tmp_path):
    with pytest.raises(logic_run.BenchError, match="not found"):
        logic_run.compile_bench("reset_tb", [tmp_path / "nokit.v"], tmp_path / "x.vvp", tmp_path / "x.log")


def test_missing_parameters(tmp_path):
    with pytest.raises(logic_run.BenchError, match="not found"):
        logic_run.run(tmp_path / "run", tmp_path)
