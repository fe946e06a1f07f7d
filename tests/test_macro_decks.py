"""Tests of the macro testbench writer"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import macro_decks  # noqa: E402


def test_reads_expect_last_written_word():
    print("write, CE = 0 write, read")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(we=1, address=3, data=0x5A)
    sequence.cycle(ce=0, we=1, address=3, data=0xFF)
    sequence.cycle(address=3)
    assert sequence.reads == [(2, 3, 0x5A)]


def test_interrupted_write_is_not_checked():
    print("a write cut by reset leaves its word unknown")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(we=1, address=7, data=0x11)
    sequence.cycle(we=1, address=7, data=0x22, reset_at=1.0)
    sequence.cycle(address=7)
    assert sequence.reads == []


def test_check_polarity_for_each_bit():
    print("a bit read high is wrong exactly where the word holds 0")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(we=1, address=0, data=0b00000001)
    sequence.cycle(address=0)
    lines = "\n".join(macro_decks.read_checks(sequence))
    assert "e1b0 param='r1b0 > vdd/2 ? 0 : 1'" in lines
    assert "e1b1 param='r1b1 > vdd/2 ? 1 : 0'" in lines


def test_strobe_is_just_before_next_edge():
    print("strobe 0.2 ns before the next edge")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(we=1, address=1, data=1)
    sequence.cycle(address=1)
    lines = macro_decks.read_checks(sequence)
    expected = macro_decks.FIRST_EDGE + 2 * 10.0 - 0.2
    assert f".meas tran r1b0 find v(Q0) at={expected:.4g}n" in lines


def test_inputs_change_as_the_clock_falls():
    print("address bit 0 moves when CLK falls before its edge")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(address=0)
    sequence.cycle(address=1)
    points = sequence.waveform("A0")
    change = sequence.edge(0) + 1.0
    assert (change + macro_decks.EDGE, 0) in sequence.waveform("CLK")
    assert (change, 0) in points and (change + macro_decks.EDGE, 1) in points
    assert points.index((change, 0)) < points.index((change + macro_decks.EDGE, 1))


def test_clock_high_time_follows_setting():
    print("a 1 ns high time")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(address=0)
    points = sequence.waveform("CLK")
    rise = sequence.edge(0)
    assert (rise + macro_decks.EDGE, 1) in points and (rise + 1.0 + macro_decks.EDGE, 0) in points
    assert (rise + 2.0 + macro_decks.EDGE, 0) not in points


def test_unknown_pin_fails():
    print("a pin the macro lacks")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(address=0)
    with pytest.raises(ValueError):
        sequence.waveform("B0")


def test_small_split_counts_as_error():
    print("a split under 100 mV at SAE is an error")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(we=1, address=2, data=0xFF)
    sequence.cycle(address=5)
    sequence.cycle(address=2)
    lines = "\n".join(macro_decks.read_checks(sequence, split_mv=100))
    assert "p2b3 find v(xmem.xbit3.rbl,xmem.xbit3.rblb) when v(xmem.sae)='vdd/2' rise=2" in lines
    assert "n2b3 param='abs(p2b3) < 0.1 ? 1 : 0'" in lines
    sums = [line for line in lines.split("\n") if line.startswith(".meas tran s0 ")]
    assert sums and "n2b3" in sums[0]


def test_stopped_cycles_have_no_clock_edge():
    print("standby cycles leave CLK low")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(address=0)
    sequence.idle(2, clock=False)
    rises = [time for time, level in sequence.waveform("CLK") if level == 1]
    assert rises and max(rises) < sequence.edge(1)
