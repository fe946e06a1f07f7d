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
    assert f".meas tran r1b0 find v(Q0) at={expected:.3f}n" in lines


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


def test_split_is_judged_with_the_sign_of_the_expected_bit():
    print("a split under 100 mV or of the wrong sign at SAE is an error")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.memory = {2: 0xFF, 5: 0x00}
    sequence.cycle(address=5)
    sequence.cycle(address=2)
    lines, terms, margins = macro_decks.sign_checked_reads(sequence)
    text = "\n".join(lines)
    assert "rbl1b3 find v(xmem.xbit3.rbl) when v(xmem.sae)='vdd/2' rise=2" in text
    assert "rblb1b3 find v(xmem.xbit3.rblb) when v(xmem.sae)='vdd/2' rise=2" in text
    assert "m1b3 param='1*(rbl1b3 - rblb1b3)'" in text
    assert "m0b3 param='-1*(rbl0b3 - rblb0b3)'" in text
    assert "n1b3 param='m1b3 < 0.1 ? 1 : 0'" in text
    assert "e0b3 param='r0b3 > vdd/2 ? 1 : 0'" in text
    assert "n1b3" in terms and "e0b3" in terms and margins[0] == "m0b0"


def test_pattern_reads_alternate():
    print("every pattern read expects the complement of the one before")
    for part in (2, 4):
        sequence = macro_decks.pattern_quarter(part)
        words = [word for _, _, word in sequence.reads]
        assert len(words) == macro_decks.WORDS
        assert all(word in (0x00, 0xFF) for word in words)
        assert all(a ^ b == 0xFF for a, b in zip(words, words[1:]))


def test_function_reads_follow_their_complement():
    print("every walking word is read just after a word that holds its complement")
    reads = macro_decks.function_sequence().reads
    walking = [0, 1, 2, 4, 8, 16, 31]
    checked = [position for position, (_, address, _) in enumerate(reads) if address in walking]
    assert len(checked) == 10
    for position in checked:
        assert position > 0
        assert reads[position][2] ^ reads[position - 1][2] == 0xFF
    first_bytes = {address: word for _, address, word in reads[:14] if address in walking}
    assert len(set(first_bytes.values())) == len(walking)


def test_pattern_quarters_follow_the_lock():
    print("quarters 1 and 3 write over the other kind, 2 and 4 read their preset")
    cells = {}
    for part in (1, 2, 3, 4):
        sequence = macro_decks.pattern_quarter(part)
        writes = [cycle for cycle in sequence.cycles if cycle["CE"] and cycle["WE"]]
        reads = [cycle for cycle in sequence.cycles if cycle["CE"] and not cycle["WE"]]
        assert (len(writes), len(reads)) == ((32, 0) if part in (1, 3) else (0, 32))
        cells[part] = {cycle["A"]: cycle["D"] for cycle in writes} or dict(sequence.memory)
    assert cells[1] == cells[2]
    assert cells[3] == cells[4]
    assert all(cells[1][word] ^ cells[3][word] == 0xFF for word in range(32))
    assert cells[1][0] == 0x00 and cells[1][1] == 0xFF and cells[1][2] == 0xFF and cells[1][3] == 0x00


def test_cell_check_polarity():
    print("a cell holding 1 where 0 is expected counts")
    lines, terms = macro_decks.cell_checks(0, 100.0)
    text = "\n".join(lines)
    assert "c0x0q find v(xmem.xbit0.xcol.xpair_xcell0_q) at=100.000n" in text
    assert "c0x0b find v(xmem.xbit0.xcol.xpair_xcell0_qb) at=100.000n" in text
    assert "f0x0 param='c0x0q > c0x0b ? 1 : 0'" in text
    assert "f0x1 param='c0x1q > c0x1b ? 0 : 1'" in text
    assert len(terms) == 256


def test_pwl_times_rise_strictly_in_every_deck():
    print("every PWL source of every written deck rises strictly in time")
    import re
    for build in (macro_decks.function_deck, macro_decks.pattern_deck, macro_decks.access_deck,
                  macro_decks.energy_deck, macro_decks.leakage_deck):
        for line in build():
            match = re.search(r"PWL\((.*)\)", line)
            if not match:
                continue
            words = match.group(1).split()
            times = [float(word.rstrip("n")) for word in words[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line[:60]


def test_pwl_keeps_edges_past_one_microsecond():
    print("a 100 ps edge at 1002 ns keeps its width")
    text = macro_decks.pwl([(1002.0, 0), (1002.1, 1)])
    assert text == "1002.0000n 0 1002.1000n {vdd}"


def test_stopped_cycles_have_no_clock_edge():
    print("standby cycles leave CLK low")
    sequence = macro_decks.Sequence(period=10.0, high=1.0)
    sequence.cycle(address=0)
    sequence.idle(2, clock=False)
    rises = [time for time, level in sequence.waveform("CLK") if level == 1]
    assert rises and max(rises) < sequence.edge(1)


def test_access_edges_follow_the_preset_and_the_words():
    print("latches preset to 0xFF, word 31 reads 0x00 and word 30 reads 0xFF")
    deck = macro_decks.access_deck()
    text = "\n".join(deck)
    for bit in range(macro_decks.BITS):
        assert f".ic v(xmem.xbit{bit}.xcol.xsa_qs)={{vdd}} v(xmem.xbit{bit}.xcol.xsa_qr)=0" in text
    falls = [line for line in deck if line.startswith(".meas tran tfall")]
    rises = [line for line in deck if line.startswith(".meas tran trise")]
    assert len(falls) == len(rises) == macro_decks.BITS
    assert all("td=11.500n" in line and line.endswith("fall=1") for line in falls)
    assert all("td=21.500n" in line and line.endswith("rise=1") for line in rises)


def test_latch_preset_is_the_complement_of_each_bit():
    print("word 0x01 leaves bit 0 latched low and bit 1 latched high")
    lines = macro_decks.latch_preset(0x01)
    assert ".ic v(xmem.xbit0.xcol.xsa_qr)={vdd} v(xmem.xbit0.xcol.xsa_qs)=0 v(Q0)=0" in lines
    assert ".ic v(xmem.xbit1.xcol.xsa_qs)={vdd} v(xmem.xbit1.xcol.xsa_qr)=0 v(Q1)={vdd}" in lines

    print("every amplifier starts idle, SETB and RESETB high and SET and RESET low")
    for bit in range(macro_decks.BITS):
        idle = next(line for line in lines if f"xbit{bit}.xcol.xsa_setb" in line)
        for node, level in (("setb", "{vdd}"), ("resetb", "{vdd}"), ("set", "0"), ("reset", "0"), ("sn", "{vdd}"), ("sp", "{vdd}")):
            assert f"v(xmem.xbit{bit}.xcol.xsa_{node})={level}" in idle.split()
